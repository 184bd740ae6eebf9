"""The bias_stress bench of the sign-off, which takes the largest voltage between two terminals of any device of
the logic cells and the largest forward bias of any junction while the cells switch.

python -m chirb.benches.bias_stress, which the sign-off runs as the bench bias_stress
"""

import concurrent.futures
import dataclasses
import itertools
import math
import os
import re
import sys
import tomllib
from pathlib import Path

from .. import build, logic, runs, sequential
from ..runs import CharacteriseError
from . import bench_main, environment

# The kit's slow, typical and fast corners run at these supplies. The locked corners hold only the first two,
# so every run checks all three, whatever its own corner.
SUPPLIES = (1.08, 1.20, 1.32)
# each process at the temperature of the kit's own corner of that process (slow 125 C, typical 25 C, fast -40 C)
TEMPERATURES = {"ss": 125.0, "tt": 25.0, "ff": -40.0}
ROW = "bias_stress"
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
TERMINALS = ("drain", "gate", "source", "body")
# each input level is held 0.8 ns, because at 0.6 ns the flip-flop's outputs had not switched at the slow
# corner with 1.08 V and VPW = -0.52 V
SLOT_NS = 0.8
RAMP_NS = 0.05
# A coarse step clips the peaks. With a 20 ps cap the largest value came out 2 mV (1.32 V, VPW = -0.28 V) and
# 7 mV (1.08 V, VPW = -0.52 V) under the result with a 1 ps cap, and with a 50 ps cap 8 mV under at the first.
STEP_NS = 0.02
# an output counts as switched within this share of the supply of its rail
OUTPUT_MARGIN = 0.1
WORKERS = 2
OWN = "the cell under test"
LV_MODELS = re.compile(r"(?im)^\s*\.lib\s+(\S*cornerMOSlv\.lib)\s+(\S+)\s*$")


@dataclasses.dataclass(frozen=True)
class Point:
    process: str
    vdd: float
    vpw: float
    vnw: float
    bias: str = "bias point"     # the published bias points and ends of the trim path that it stands for

    def label(self):
        return (f"{runs.MODELS[self.process]} at {TEMPERATURES[self.process]:g} C, VDD {self.vdd:.2f} V, "
                f"{self.bias} (VPW {self.vpw:+.2f} V, VNW {self.vnw:.2f} V)")


@dataclasses.dataclass(frozen=True)
class Device:
    instance: str      # the instance in the deck
    cell: str
    name: str
    model: str
    nodes: tuple       # deck nets of drain, gate, source and body
    owner: str         # the cell under test that the instance serves
    role: str = OWN    # OWN, or the driver or load that the instance is

    def where(self):
        return f"{self.name} of {self.cell} in {self.instance}, {self.role}"


@dataclasses.dataclass(frozen=True)
class Worst:
    volts: float
    point: Point
    device: Device
    terminals: tuple   # two (terminal, net); for a junction the positive side first

    def describe(self):
        (first, a), (second, b) = self.terminals
        return f"{self.device.where()}, {first} to {second} ({a} to {b}), {self.point.label()}"

    def describe_junction(self):
        (first, a), (second, b) = self.terminals
        if first == "body":
            node, terminal, body, side = b, second, a, "below"
        else:
            node, terminal, body, side = a, first, b, "above"
        return f"node {node} ({self.device.name} {terminal}) {side} {body}, {self.device.where()}, {self.point.label()}"


@dataclasses.dataclass(frozen=True)
class CellResult:
    cell: str
    terminal: Worst    # largest voltage between two terminals of a device
    forward: Worst     # largest forward bias of a drain or source junction


# limit and bias points

def stress_limit(path=runs.LIMITS):
    """The largest terminal voltage that the specification's row allows, in V."""
    rows = [row for row in tomllib.loads(Path(path).read_text()).get("spec", []) if row.get("name") == ROW]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise CharacteriseError(f"{path}: no single [[spec]] {ROW} with a max")
    return float(rows[0]["max"])


def over_limit(results, limit):
    """The cells whose terminal figure is above limit, in the order of results."""
    return [name for name, result in results.items() if result.terminal.volts > limit]


def bias_points(published, supplies=SUPPLIES, processes=tuple(TEMPERATURES)):
    """Every process at every supply against each published bias point and each end of the trim path.

    A published point is taken from its locked corner as VPW and the offset of VNW from that corner's VDD, and
    is named by the last word of the corner's name. The trim path's ends are its lowest and highest published
    VPW with VNW = VDD - VPW. Points that coincide are run once under all their names.
    """
    if not published:
        raise CharacteriseError("no locked corner to take the bias points from")
    offsets = {}
    for corner in published:
        key = (round(corner.vpw, 6), round(corner.vnw - corner.vdd, 6))
        offsets.setdefault(key, []).append(corner.name.rpartition("_")[2])
    low, high = min(corner.vpw for corner in published), max(corner.vpw for corner in published)
    offsets.setdefault((round(low, 6), round(-low, 6)), []).append("low end of the trim path")
    offsets.setdefault((round(high, 6), round(-high, 6)), []).append("high end of the trim path")
    points = []
    for process in processes:
        for vdd in supplies:
            for (vpw, offset), names in sorted(offsets.items()):
                names = list(dict.fromkeys(names))
                bias = " and ".join(filter(None, (", ".join(names[:-1]), names[-1])))
                points.append(Point(process, vdd, vpw, round(vdd + offset, 6), bias))
    return points


# models

def model_file(written):
    """The model file of a .lib line, found as ngspice finds it: a bare name in the kit's model folder."""
    path = Path(written)
    if not path.is_absolute():
        path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / path
    return path


def process_header(header, process):
    """The header with the LV MOS section and the temperature of process in place of its own, every other line
    kept as given. A header without exactly one .lib line of cornerMOSlv.lib, one that names a section the bench
    does not know, and a model file without the wanted section stop the bench."""
    found = LV_MODELS.findall(header)
    if len(found) != 1:
        raise CharacteriseError(f"the header holds {len(found)} .lib lines of cornerMOSlv.lib, not one")
    written, section = found[0]
    if section.lower() not in runs.MODELS.values():
        raise CharacteriseError(f"the header's cornerMOSlv.lib section {section} is none of the kit's plain "
                                f"sections {sorted(runs.MODELS.values())}")
    if process not in TEMPERATURES:
        raise CharacteriseError(f"process {process!r} has no temperature; the bench knows {sorted(TEMPERATURES)}")
    path = model_file(written)
    try:
        sections = {name.lower() for name in re.findall(r"(?im)^\s*\.lib\s+(\S+)\s*$", path.read_text())}
    except OSError as error:
        raise CharacteriseError(f"{path}: the header's model file cannot be read ({error.strerror})") from None
    wanted = runs.MODELS[process]
    if wanted not in sections:
        raise CharacteriseError(f"{path}: no section {wanted} for process {process}")
    if re.search(r"(?im)^\s*\.options?\b.*\btemp\s*=", header):
        raise CharacteriseError("the header sets the temperature in an .option line, which the bench cannot move")

    # swap the section and the temperature
    lines = []
    for line in header.splitlines():
        if LV_MODELS.match(line):
            line = f".lib {written} {wanted}"
        elif re.match(r"(?i)\s*\.temp\b", line):
            continue
        lines.append(line)
    lines.append(f".temp {TEMPERATURES[process]:g}")
    return "\n".join(lines) + "\n"


# netlist

def devices_of(netlist, cell):
    """(name, model, drain, gate, source, body) of each transistor of a cell's subcircuit; an element that is
    neither a known transistor, a resistor nor a capacitor stops the bench, because its terminals would go unchecked."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not body:
        raise CharacteriseError(f"{netlist}: no subcircuit {cell}")
    found = []
    for line in body[2].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind in "rc":
            continue
        plain = [word for word in words if "=" not in word]
        if kind != "x" or len(plain) != 6 or plain[5].lower() not in MOS_MODELS:
            raise CharacteriseError(f"{netlist}: {cell} holds {line.strip()[:80]!r}, which the bench does not know")
        found.append((plain[0], plain[5].lower(), *plain[1:5]))
    if not found:
        raise CharacteriseError(f"{netlist}: {cell} has no transistor")
    return found


def ports_of(netlist, cell):
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    header = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text)
    if not header:
        raise CharacteriseError(f"{netlist}: no subcircuit {cell}")
    return tuple(word for word in header[1].split() if "=" not in word)


# stimulus

def combinational_levels(inputs):
    """Input vectors in which every input rises and falls under every state of the others, then all together."""
    vectors = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for side in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, side))
            vectors += [state | {pin: 0}, state | {pin: 1}, state | {pin: 0}]
    vectors += [dict.fromkeys(inputs, 1), dict.fromkeys(inputs, 0), dict.fromkeys(inputs, 1), dict.fromkeys(inputs, 0)]
    return [v for k, v in enumerate(vectors) if k == 0 or v != vectors[k - 1]]


def flipflop_levels(flop):
    """Reset, capture of both values, data moving in either clock phase, and reset in either clock phase and
    across clock edges; one input moves at a time."""
    clk, d, rb = flop.clock, flop.data, flop.clear
    sequence = [(0, 0, 0), (0, 0, 1), (0, 1, 1), (1, 1, 1), (1, 0, 1), (0, 0, 1), (1, 0, 1), (1, 1, 1),
                (0, 1, 1), (1, 1, 1), (1, 1, 0), (1, 1, 1), (0, 1, 1), (1, 1, 1), (0, 1, 1), (0, 1, 0),
                (0, 0, 0), (0, 0, 1), (1, 0, 1), (0, 0, 1), (0, 0, 0), (1, 0, 0), (1, 1, 0), (0, 1, 0)]
    return [{clk: c, d: data, rb: r} for c, data, r in sequence]


def flipflop_outputs(flop, levels):
    """Output levels at the end of each slot: the state is cleared while the clear pin is low and takes the
    data at each rising clock edge otherwise."""
    stored, clock, found = 0, 0, []
    for level in levels:
        if not level[flop.clear]:
            stored = 0
        elif level[flop.clock] and not clock:
            stored = level[flop.data]
        clock = level[flop.clock]
        found.append({flop.output: stored, flop.inverted: 1 - stored})
    return found


def plan_of(name, netlists):
    """(input levels, output levels) of each slot of a cell."""
    options = build.settings(name)
    if options.get("kind") == "flipflop":
        flop = sequential.load(name, netlists)
        levels = flipflop_levels(flop)
        return levels, flipflop_outputs(flop, levels)
    if "function" in options:
        cell = runs.load_cell(name, netlists)
        if len(cell.outputs) != 1:
            raise CharacteriseError(f"{name}: a cell with a function must have one output")
        levels = combinational_levels(cell.inputs)
        return levels, [{cell.outputs[0]: int(logic.evaluate(cell.function, level))} for level in levels]
    raise CharacteriseError(f"cells/{name}/cell.toml: {name} is neither a function nor a flip-flop")


def pattern(levels, slots):
    """PWL of 0 and 1 that holds each level for one slot, repeating the list until slots are filled."""
    points, level = [(0.0, levels[0])], levels[0]
    for k in range(1, slots):
        new = levels[k % len(levels)]
        if new != level:
            start = k * SLOT_NS
            points += [(start, level), (start + RAMP_NS, new)]
            level = new
    return "pwl(" + " ".join(f"{t:.6g}n {v}" for t, v in points) + ")"



# deck

@dataclasses.dataclass
class Bench:
    circuit: str       # the deck between its header and its control block
    devices: list
    pairs: list        # net pairs whose largest difference is measured both ways
    samples: list      # (net, ns, expected level, what) of each output at the end of each slot
    stop: float


def bench(netlist, cells):
    """Every cell once, each input driven by an INV_X1 from an ideal source that follows VDD, each output
    loaded by an INV_X1. Every transistor of the deck is judged, drivers and loads included, and belongs to the
    cell under test that its instance serves."""
    netlists = Path(netlist).parent
    driver = "INV_X1"
    driver_ports = ports_of(netlist, driver)
    rails = {"VDD": "vdd", "VSS": "vss", "VNW": "vnw", "VPW": "vpw"}
    lines = [f".include {Path(netlist).resolve()}\n", "vvss vss 0 0\nvvdd vdd 0 1.2\nvvpw vpw 0 0\nvvnw vnw 0 1.2\n"]
    devices, samples = [], []
    plans = {name: plan_of(name, netlists) for name in cells}
    slots = max(len(levels) for levels, _ in plans.values())
    for name, (levels, outputs) in plans.items():
        ports = ports_of(netlist, name)
        cell = runs.load_cell(name, netlists)
        if tuple(p.upper() for p in ports) != tuple(p.upper() for p in cell.ports):
            raise CharacteriseError(f"{netlist}: {name} has ports {ports}, its CDL {cell.ports}")
        nets = rails | {pin: f"{name}_{pin}".lower() for pin in cell.inputs + cell.outputs}
        instances = [(f"x{name}".lower(), name, ports, nets, OWN)]

        # drivers, inverting: the source carries the complement of the wanted input
        for pin in cell.inputs:
            source = f"src_{name}_{pin}".lower()
            wave = pattern([1 - level[pin] for level in levels], slots)
            lines += [f"vpat_{source} pat_{source} 0 {wave}\n", f"b{source} {source} 0 v = v(vdd) * v(pat_{source})\n"]
            instances.append((f"xdrive_{name}_{pin}".lower(), driver, driver_ports,
                              rails | {"A": source, "Y": nets[pin]}, f"driver of {name}/{pin}"))

        # loads and output samples
        for pin in cell.outputs:
            instances.append((f"xload_{name}_{pin}".lower(), driver, driver_ports,
                              rails | {"A": nets[pin], "Y": f"load_{name}_{pin}".lower()}, f"load on {name}/{pin}"))
            for k in range(slots):
                samples.append((nets[pin], (k + 1) * SLOT_NS - RAMP_NS, outputs[k % len(outputs)][pin],
                                f"{name}/{pin} in slot {k}"))

        for instance, kind, port_list, port_nets, role in instances:
            lines.append(f"{instance} " + " ".join(port_nets[p] for p in port_list) + f" {kind}\n")
            local = {p.lower(): port_nets[p] for p in port_list}
            for device, model, *terminals in devices_of(netlist, kind):
                if "0" in terminals:
                    raise CharacteriseError(f"{netlist}: {kind} {device} has a terminal on ground")
                nodes = tuple(local.get(t.lower(), f"{instance}.{t.lower()}") for t in terminals)
                devices.append(Device(instance, kind, device, model, nodes, name, role))
    pairs = sorted({tuple(sorted(pair)) for device in devices
                    for pair in itertools.combinations(device.nodes, 2) if pair[0] != pair[1]})
    return Bench("".join(lines), devices, pairs, samples, slots * SLOT_NS)


def control(bench_, points, first):
    """One transient per point in one ngspice run. ab_P_K is the largest v(a) - v(b) of pair K = (a, b) at
    point P, ba_P_K the largest v(b) - v(a), and o_P_J output sample J."""
    lines = [".control\nset num_threads=1\n"]
    names = []
    for p, point in enumerate(points, first):
        lines.append(f"alter vvdd dc = {point.vdd:g}\nalter vvpw dc = {point.vpw:g}\nalter vvnw dc = {point.vnw:g}\n")
        lines.append(f"tran {STEP_NS:g}n {bench_.stop:g}n 0 {STEP_NS:g}n\n")
        for k, (a, b) in enumerate(bench_.pairs):
            lines.append(f"let ab_{p}_{k} = vecmax(v({a}) - v({b}))\nprint ab_{p}_{k}\n"
                         f"let ba_{p}_{k} = vecmax(v({b}) - v({a}))\nprint ba_{p}_{k}\n")
            names += [f"ab_{p}_{k}", f"ba_{p}_{k}"]
        for j, (net, at, _, _) in enumerate(bench_.samples):
            lines.append(f"meas tran o_{p}_{j} find v({net}) at={at:g}n\n")
            names.append(f"o_{p}_{j}")
        lines.append("destroy all\n")
    lines.append(".endc\n.end\n")
    return "".join(lines), names


# judging

def check_outputs(bench_, points, values):
    """Every output sample within OUTPUT_MARGIN of the supply from its expected rail, or the stimulus did not
    switch the cells as planned and their inner nodes may not have moved."""
    for p, point in enumerate(points):
        for j, (net, at, level, what) in enumerate(bench_.samples):
            name = f"o_{p}_{j}"
            if name not in values:
                raise CharacteriseError(f"no value of {name} ({what} at {point.label()})")
            if not abs(values[name] - level * point.vdd) <= OUTPUT_MARGIN * point.vdd:
                rail = "high" if level else "low"
                raise CharacteriseError(f"{what} is {values[name]:.3f} V at {at:g} ns, not {rail}, at {point.label()}")


def junctions(device):
    """((terminal, net), (terminal, net)) of the drain and source junctions, the side that forward bias raises
    first: the body of an NMOS, the drain or source of a PMOS."""
    body = device.nodes[3]
    found = []
    for t in (0, 2):
        node = device.nodes[t]
        if node == body:
            continue
        ends = ((TERMINALS[3], body), (TERMINALS[t], node))
        found.append(ends if device.model == "sg13_lv_nmos" else ends[::-1])
    return found


def cell_results(bench_, points, values, cells):
    """Each cell's CellResult over its own devices, its drivers and its loads at every point, the first of
    equals kept, with the cell's own devices ahead of its drivers and loads. A missing or unreadable value is
    an error."""
    index = {pair: k for k, pair in enumerate(bench_.pairs)}

    def rise(p, point, a, b):
        pair = tuple(sorted((a, b)))
        if pair not in index:
            raise CharacteriseError(f"no measured pair {a} to {b}")
        name = f"{'ab' if pair[0] == a else 'ba'}_{p}_{index[pair]}"
        if name not in values or not math.isfinite(values[name]):
            raise CharacteriseError(f"no value of {name} (v({a}) - v({b}) at {point.label()})")
        return values[name]

    results = {}
    for cell in cells:
        devices = sorted((device for device in bench_.devices if device.owner == cell), key=lambda d: d.role != OWN)
        if not devices:
            raise CharacteriseError(f"no device of {cell} to judge")
        terminal = forward = None
        for p, point in enumerate(points):
            for device in devices:
                for (i, a), (j, b) in itertools.combinations(enumerate(device.nodes), 2):
                    if a == b:
                        continue
                    volts = max(rise(p, point, a, b), rise(p, point, b, a))
                    if terminal is None or volts > terminal.volts:
                        terminal = Worst(volts, point, device, ((TERMINALS[i], a), (TERMINALS[j], b)))
                for ends in junctions(device):
                    volts = rise(p, point, ends[0][1], ends[1][1])
                    if forward is None or volts > forward.volts:
                        forward = Worst(volts, point, device, ends)
        if terminal is None or forward is None:
            raise CharacteriseError(f"{cell}: no bias point, or no junction, to judge")
        results[cell] = CellResult(cell, terminal, forward)
    return results


def largest(results, figure):
    """The largest of the cells' Worst for figure ("terminal" or "forward"), the first of equals."""
    if not results:
        raise CharacteriseError("no cell to judge")
    return max((getattr(result, figure) for result in results.values()), key=lambda w: w.volts)


# runs

def measure(header, netlist, cells, points, out, workers=WORKERS):
    """Run the points in up to workers ngspice runs at once, one run for each process and supply in its own
    folder, and return each cell's CellResult."""
    bench_ = bench(netlist, cells)
    headers = {process: process_header(header, process) for process in dict.fromkeys(p.process for p in points)}
    groups = {}
    for point in points:
        groups.setdefault((point.process, point.vdd), []).append(point)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs, order = [], []
        for (process, vdd), group in groups.items():
            section = runs.MODELS[process]
            title = (f"* bias_stress: every logic cell switching, {section} at {TEMPERATURES[process]:g} C, "
                     f"VDD {vdd:.2f} V, every bias point\n")
            text, names = control(bench_, group, len(order))
            folder = Path(out) / f"{section}_{vdd:.2f}V".replace(".", "p")
            jobs.append(pool.submit(runs.simulate, folder, title + headers[process] + bench_.circuit + text,
                                    names))
            order += group
        values = {}
        for job in jobs:
            values |= job.result()
    check_outputs(bench_, order, values)
    return cell_results(bench_, order, values, cells)


def run(header, netlists, out, cells=None, workers=WORKERS, limits=runs.LIMITS):
    """The whole bench: every logic cell (LOGIC_CELLS and FLIPFLOPS unless cells names others) under the kit's
    slow, typical and fast models, each at 1.08, 1.20 and 1.32 V, against every published bias point and both
    ends of the trim path.

    header is the text of a deck header with one .lib line of cornerMOSlv.lib (the sign-off's $SIGNOFF_HEADER,
    or runs.header of a corner). netlists are the SPICE files that hold the cells and INV_X1, joined
    into out/cells.spice when there are several. out is the run folder, and workers the number of ngspice runs
    at once.

    Returns a dict from each cell's name to its CellResult, in the order of cells. CellResult.terminal is the
    Worst of the largest voltage between two terminals of any device of the cell, its drivers or its loads, and
    CellResult.forward the Worst of the largest forward bias of a drain or source junction of the same devices
    (VPW above an NMOS node, a PMOS node above VNW). Each Worst holds volts (V), point (process, supply and
    bias point), device (its instance, cell, name and role) and terminals, and describe() and
    describe_junction() put them in words. A failed or unreadable run raises CharacteriseError.
    """
    cells = list(cells or runs.LOGIC_CELLS + runs.FLIPFLOPS)
    netlists = [Path(path) for path in ([netlists] if isinstance(netlists, (str, Path)) else netlists)]
    if not netlists:
        raise CharacteriseError("no netlist to run")
    netlist = netlists[0]
    if len(netlists) > 1:
        Path(out).mkdir(parents=True, exist_ok=True)
        netlist = Path(out) / "cells.spice"
        netlist.write_text("".join(path.read_text() + "\n" for path in netlists))
    return measure(header, netlist, cells, bias_points(runs.corners(limits)), out, workers)


def signoff_lines():
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = Path(environment("SIGNOFF_NETLIST"))
    out = Path(environment("SIGNOFF_DIR"))
    limit = stress_limit()
    results = run(header, netlist, out)
    terminal, forward = largest(results, "terminal"), largest(results, "forward")
    lines = []
    for name, result in results.items():
        lines.append(f"* {name}, largest terminal voltage {result.terminal.volts:.4f} V: {result.terminal.describe()}")
        lines.append(f"* {name}, largest forward bias {result.forward.volts:.4f} V: {result.forward.describe_junction()}")
    return lines + [f"* largest terminal voltage {terminal.volts:.4f} V: {terminal.describe()}",
                    f"* largest forward bias {forward.volts:.4f} V: {forward.describe_junction()}",
                    f"* over the specification's {limit:g} V: {', '.join(over_limit(results, limit)) or 'no cell'}",
                    f"max_terminal_v = {terminal.volts:.4f}",
                    f"max_forward_v = {forward.volts:.4f}"]


def main():
    return bench_main(ROW, signoff_lines)


if __name__ == "__main__":
    sys.exit(main())
