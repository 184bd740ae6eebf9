"""Chirb's logic cells and flip-flop against the nearest kit cell, both as extracted by signoff extract.

python -m chirb.compare [--cells CELL ...] [--workers N]
"""

import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from . import build, lef, logic, runs, search, sequential
from .runs import CharacteriseError

ROOT = runs.ROOT
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_LEF = KIT / "lef" / "sg13g2_stdcell.lef"
KIT_CDL = KIT / "cdl" / "sg13g2_stdcell.cdl"
KIT_LIB = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CONFIG = "signoff/compare.toml"
REPORT = ROOT / "reports" / "kit_comparison.md"
RESULTS = ROOT / "build" / "compare" / "kit_comparison.json"
# the typical point at its three bias points; the kit cell has no well pins and is run at the first
POINTS = ("typ_1p20V_25C_nominal", "typ_1p20V_25C_speedup", "typ_1p20V_25C_slowdown")
FIXED_LOAD_PF = 0.010
FANOUT = 4
# the bench's input slew is an index of the Liberty tables, so that a table holds it without interpolation
SLEW_INDEX = 1
# master and slave latch nodes of the kit's flip-flop in its extracted netlist: net6 is the inverse of
# the master's value (D through the inverter db while CLK is low) and net2 the inverse of the stored value
KIT_LATCH_NODES = {"sg13g2_dfrbp_1": ("net6", "net2")}
# the flip-flop's constraints that both cells are searched for, at the typical nominal point only
CONSTRAINTS = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))


class CompareError(CharacteriseError):
    """A cell cannot be compared, or a run gave what could not be read."""


def kit_cell_of(name):
    """The kit cell that cell.toml names for a cell; a cell without one is refused."""
    found = build.settings(name).get("kit_cell")
    if not isinstance(found, str) or not found:
        raise CompareError(f"cells/{name}/cell.toml names no kit_cell, so {name} has no kit cell to be compared with")
    return found


def _subckt_ports(path, name):
    text = Path(path).read_text()
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if not found:
        raise CompareError(f"{path}: no subcircuit {name}")
    return tuple(found[1].split())


def _pin_directions(name, path=KIT_CDL):
    text = Path(path).read_text()
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s.*\n\*\.PININFO\s+(.*)$", text)
    if not found:
        raise CompareError(f"{path}: no PININFO of {name}")
    return dict(entry.split(":") for entry in found[1].split())


def kit_function(name, path=KIT_LIB):
    """The output function of a kit cell in the kit's Liberty notation turned into Chirb's (& | !)."""
    text = Path(path).read_text()
    start = re.search(rf"(?m)^\s*cell \(\"?{re.escape(name)}\"?\) {{", text)
    if not start:
        raise CompareError(f"{path}: no cell {name}")
    found = re.search(r'function : "([^"]+)"', text[start.end():start.end() + 20000])
    if not found:
        raise CompareError(f"{path}: {name} has no function")
    return found[1].replace("*", " & ").replace("+", " | ")


def load_kit_cell(name, drive, netlists):
    netlist = Path(netlists) / f"{name}.spice"
    if not netlist.is_file():
        raise CompareError(f"{netlist}: no extracted netlist; run signoff extract {CONFIG}")
    ports = _subckt_ports(netlist, name)
    directions = _pin_directions(name)
    width, height = runs.lef_size(name, KIT_LEF)
    inputs = tuple(p for p in ports if directions.get(p) == "I")
    outputs = tuple(p for p in ports if directions.get(p) == "O")
    function = kit_function(name) if len(outputs) == 1 else ""
    return runs.Cell(name, ports, inputs, outputs, function, drive, round(width * height, 6), netlist)


# logic cells

def arc_bench(cell, corner, arcs, config, folder):
    """Cin from a run at the fixed load, then one run at FO4 and the fixed load, for every side state of the
    arcs of one pin (one arc, or one for each side state of a select pin); the slowest side state of each
    output edge stands. Returns {"cin": pF, "fo4": pF, (edge, load index): (delay, slew, energy)}."""
    slew = config["slews_ns"][SLEW_INDEX]
    states = [(arc, side) for arc in arcs for side in arc.sides]
    if not states or len({arc.pin for arc in arcs}) != 1:
        raise CompareError(f"{cell.name}: the bench takes the arcs of one pin, not {[arc.label() for arc in arcs]}")
    first = []
    for n, (arc, side) in enumerate(states):
        values, _ = logic.timing_run(cell, corner, arc, side, slew, [FIXED_LOAD_PF], config, Path(folder) / f"cin_side{n}")
        first.append(sum(abs(values[f"charge_{into}_0"]) for into in ("rise", "fall")) / 2 / corner.vdd * 1e12)
    cin = max(first)
    loads = [FANOUT * cin, FIXED_LOAD_PF]
    found = {"cin": cin, "fo4": loads[0]}
    for n, (arc, side) in enumerate(states):
        run = Path(folder) / f"side{n}"
        values, windows = logic.timing_run(cell, corner, arc, side, slew, loads, config, run)
        keep_slowest(found, logic.run_figures(values, windows, corner, arc, loads, run))
    return found


def keep_slowest(found, figures):
    """Merge one side state's {key: (delay, slew, energy)} into found, where the slower delay stands."""
    for key, value in figures.items():
        if key not in found or value[0] > found[key][0]:
            found[key] = value
    return found


def logic_figures(cell, corner, config, folder, pool):
    """Future-backed figures of every arc and the leakage of one cell at one corner."""
    by_pin = {}
    for arc in logic.arcs(cell):
        by_pin.setdefault(arc.pin, []).append(arc)
    arcs = {pin: pool.submit(arc_bench, cell, corner, found, config, Path(folder) / f"{cell.name}_{pin}")
            for pin, found in by_pin.items()}
    leakage = logic.characterise_leakage(cell, corner, folder, pool)
    return arcs, leakage


def logic_result(cell, corner, started):
    arcs, (leakage, vectors) = started
    states = logic.leakage_states(cell, corner, leakage.result(), vectors)
    result = {"area": cell.area, "leakage_pw": sum(watts for _, watts in states) / len(states) * 1e12, "arcs": {}}
    for pin, future in arcs.items():
        found = future.result()
        result["arcs"][pin] = {"cin_ff": found["cin"] * 1e3, "fo4_ff": found["fo4"] * 1e3, **_edges(found)}
    return result


def _edges(found):
    """Delays and slews in ps, and the rise plus fall energy in fJ, at each load."""
    out = {}
    for k, label in enumerate(("fo4", "fixed")):
        for edge in ("rise", "fall"):
            delay, slew, _ = found[edge, k]
            out[f"delay_{edge}_{label}_ps"] = delay * 1e3
            out[f"slew_{edge}_{label}_ps"] = slew * 1e3
        out[f"energy_{label}_fj"] = sum(found[edge, k][2] for edge in ("rise", "fall")) * 1e3
    return out


# flip-flops

def kit_flipflop(cell):
    """The kit's flip-flop with its own pin names (Q_N for QN) and latch nodes."""
    if cell.name not in KIT_LATCH_NODES:
        raise CompareError(f"{cell.name}: no latch nodes known for this kit flip-flop")
    master, slave = KIT_LATCH_NODES[cell.name]
    for pin in ("CLK", "D", "RESET_B", "Q", "Q_N"):
        if pin not in cell.ports:
            raise CompareError(f"{cell.netlist}: {cell.name} has no pin {pin}")
    return sequential.FlipFlop(cell, "CLK", "D", "RESET_B", "Q", "Q_N", master, slave)


def flipflop_bench(flop, corner, config, folder):
    """CLK to Q on both edges at FO4 of the flop's own D and at the fixed load, with each pin's capacitance
    from the quiet deck and the leakage over every state."""
    folder = Path(folder)
    slew = config["slews_ns"][SLEW_INDEX]
    states = sequential.leakage(flop, corner, folder / "leakage")
    levels, stored, moves = sequential.quiet_moves(flop)
    values, events = sequential.event_run(flop, corner, config, "quiet", levels, stored, moves,
                                          [{flop.output: FIXED_LOAD_PF}], slew, folder / "quiet")
    charges = {}
    for e, event in enumerate(events):
        charges.setdefault(event.pin, []).append(abs(values[f"charge_{e}"]) / corner.vdd * 1e12)
    cin = {pin: max(found) for pin, found in charges.items()}
    loads = [FANOUT * cin[flop.data], FIXED_LOAD_PF]
    found = {"cin": cin, "fo4": loads[0]}
    for value in (1, 0):
        levels, stored, moves = sequential.capture_moves(flop, value)
        values, (event,) = sequential.event_run(flop, corner, config, f"capture{value}", levels, stored, moves,
                                                [{flop.output: load} for load in loads], slew, folder / f"capture{value}")
        edge = "rise" if value else "fall"
        for k, load in enumerate(loads):
            delay, out_slew = values[f"delay_0_{k}"] * 1e9, values[f"slew_0_{k}"] * 1e9
            if not (delay > 0 and out_slew > 0):
                raise CompareError(f"{folder}: CLK to {flop.output} {edge} at {load:g} pF gave {delay:g} ns, {out_slew:g} ns")
            energy = sequential.event_energy(values, corner, event, 0, k, states, load, value == 1)
            found[edge, k] = (delay, out_slew, energy)
    if corner.name == POINTS[0]:
        found["constraints"] = flipflop_constraints(flop, corner, config, folder / "constraints")
    leakage = sum(watts for _, _, watts in states) / len(states)
    return found, leakage


def flipflop_constraints(flop, corner, config, folder):
    """Setup and hold of D for each D edge, with D and CLK both at the bench's slew, each where CLK to Q is
    pushed out by the settings' push-out over its value with D set up long before: {"setup_rise": ns, ...}."""
    slew = config["slews_ns"][SLEW_INDEX]
    one = dict(config, clock_slews_ns=[slew])
    reference = sequential.references(flop, corner, one, Path(folder) / "references")
    low, high = config["first_bracket_ns"]
    found = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as runs:
        for kind, edge in CONSTRAINTS:
            point = sequential.Point(kind, edge, flop.data, slew, slew)
            output_edge = "rise" if sequential.expected_output(flop, point) else "fall"
            if (0, output_edge) not in reference:
                raise CompareError(f"{folder}: no CLK to {flop.output} {output_edge} reference at {slew:g} ns")
            delay = reference[0, output_edge]
            passes = sequential.passes_function(flop, corner, one, point, Path(folder) / f"{kind}_{edge}", runs, delay)
            found[f"{kind}_{edge}"] = search.find_edge(passes, (low + high) / 2, (high - low) / 2, one)
    return found


def constraint_figures(found):
    """The constraints of flipflop_constraints in ps, under the keys of ROWS."""
    return {f"{key}_ps": value * 1e3 for key, value in found.items()}


def flipflop_result(cell, future):
    found, leakage = future.result()
    arc = {"cin_ff": found["cin"]["D"] * 1e3, "fo4_ff": found["fo4"] * 1e3,
           "clock_cin_ff": found["cin"]["CLK"] * 1e3, **_edges(found), **constraint_figures(found.get("constraints", {}))}
    return {"area": cell.area, "leakage_pw": leakage * 1e12, "arcs": {"CLK": arc}}


# runs

def start(cell, flop, corner, config, folder, pool):
    if flop:
        return pool.submit(flipflop_bench, flop, corner, config, Path(folder) / flop.cell.name)
    return logic_figures(cell, corner, config, folder, pool)


def finish(cell, flop, corner, started):
    return flipflop_result(cell, started) if flop else logic_result(cell, corner, started)


def compare(names, netlists, out, workers, config):
    """{cell: {"kit": name, "points": {point: result}, "kit_result": result}}, every run in one pool."""
    corners = {corner.name: corner for corner in runs.corners()}
    missing = [point for point in POINTS if point not in corners]
    if missing:
        raise CompareError(f"{runs.LIMITS}: no corner {missing}")
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        try:
            for name in names:
                kit_name = kit_cell_of(name)
                is_flop = name in runs.FLIPFLOPS
                own = sequential.load(name, netlists).cell if is_flop else runs.load_cell(name, netlists)
                if not own.netlist.is_file():
                    raise CompareError(f"{own.netlist}: no extracted netlist; run make extract")
                kit = load_kit_cell(kit_name, own.drive, netlists)
                own_flop = sequential.load(name, netlists) if is_flop else None
                kit_flop = kit_flipflop(kit) if is_flop else None
                started = {point: start(own, own_flop, corners[point], config, Path(out) / point, pool) for point in POINTS}
                started["kit"] = start(kit, kit_flop, corners[POINTS[0]], config, Path(out) / "kit", pool)
                jobs[name] = (own, own_flop, kit, kit_flop, started)
            results = {}
            for name, (own, own_flop, kit, kit_flop, started) in jobs.items():
                results[name] = {"kit": kit.name, "kit_pins": _pin_map(own, kit),
                                 "points": {point: finish(own, own_flop, corners[point], started[point]) for point in POINTS},
                                 "kit_result": finish(kit, kit_flop, corners[POINTS[0]], started["kit"])}
        except CharacteriseError:
            pool.shutdown(cancel_futures=True)
            raise
    return results


def _pin_map(own, kit):
    """Chirb's signal pins against the kit's, in port order of each kind."""
    mapping = {}
    for mine, theirs in ((own.inputs, kit.inputs), (own.outputs, kit.outputs)):
        same = [pin for pin in mine if pin in theirs]
        mapping |= {pin: pin for pin in same}
        mapping |= dict(zip([pin for pin in mine if pin not in same], [pin for pin in theirs if pin not in same]))
    return mapping


# report

ROWS = (("area", "area (um2)", "{:.2f}"), ("cin_ff", "input capacitance (fF)", "{:.2f}"), ("clock_cin_ff", "CLK capacitance (fF)", "{:.2f}"),
        ("fo4_ff", "FO4 load (fF)", "{:.2f}"),
        ("delay_rise_fo4_ps", "delay, output rise, FO4 (ps)", "{:.1f}"), ("delay_fall_fo4_ps", "delay, output fall, FO4 (ps)", "{:.1f}"),
        ("slew_rise_fo4_ps", "slew, output rise, FO4 (ps)", "{:.1f}"), ("slew_fall_fo4_ps", "slew, output fall, FO4 (ps)", "{:.1f}"),
        ("delay_rise_fixed_ps", "delay, output rise, 10 fF (ps)", "{:.1f}"), ("delay_fall_fixed_ps", "delay, output fall, 10 fF (ps)", "{:.1f}"),
        ("slew_rise_fixed_ps", "slew, output rise, 10 fF (ps)", "{:.1f}"), ("slew_fall_fixed_ps", "slew, output fall, 10 fF (ps)", "{:.1f}"),
        ("energy_fo4_fj", "internal energy, rise plus fall, FO4 (fJ)", "{:.2f}"), ("energy_fixed_fj", "internal energy, rise plus fall, 10 fF (fJ)", "{:.2f}"),
        ("leakage_pw", "leakage, mean over states (pW)", "{:.1f}"),
        ("setup_rise_ps", "setup, D rise (ps)", "{:.1f}"), ("setup_fall_ps", "setup, D fall (ps)", "{:.1f}"),
        ("hold_rise_ps", "hold, D rise (ps)", "{:.1f}"), ("hold_fall_ps", "hold, D fall (ps)", "{:.1f}"))


def table(name, result):
    """Markdown rows of one cell: each figure at the three bias points and the kit cell's. A cell without an
    input, such as a tie cell, has its area and leakage alone."""
    kit = result["kit"]
    lines = []
    for pin in list(result["points"][POINTS[0]]["arcs"]) or [None]:
        kit_pin = result["kit_pins"].get(pin, pin)
        title = f"{name} {pin} (kit {kit} {kit_pin})" if pin else f"{name} (kit {kit})"
        lines += [f"| {title} | nominal | speed-up | slow-down | {kit} |", "|---|---|---|---|---|"]
        for key, label, form in ROWS:
            cells = []
            for source in [result["points"][point] for point in POINTS] + [result["kit_result"]]:
                if key in source or pin is None:
                    value = source.get(key)
                else:
                    value = source["arcs"][pin if source is not result["kit_result"] else kit_pin].get(key)
                cells.append(form.format(value) if value is not None else "")
            lines.append(f"| {label} | " + " | ".join(cells) + " |")
        lines.append("")
    return [line for line in lines if not line.endswith("|  |  |  |  |")]


def _commit():
    run = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True)
    commit = run.stdout.strip() or "unknown"
    return commit + (" with uncommitted changes" if dirty.stdout.strip() else "")


def _cores():
    """The cores this run may use, in words."""
    cores = sorted(os.sched_getaffinity(0))
    return "core " + str(cores[0]) if len(cores) == 1 else "cores " + ", ".join(map(str, cores[:-1])) + f" and {cores[-1]}"


def bias_points():
    """The wells of each compared point in words, from the locked corners."""
    corners = {corner.name: corner for corner in runs.corners()}
    words = []
    for point in POINTS:
        corner = corners[point]
        name = point.rsplit("_", 1)[1].replace("speedup", "speed-up").replace("slowdown", "slow-down")
        words.append(f"{name} with VPW at {corner.vpw:g} V and VNW at {corner.vnw:g} V")
    return ", ".join(words)


def report(results, command, seconds, workers):
    config = runs.settings()
    slew = config["slews_ns"][SLEW_INDEX]
    lines = ["# Kit comparison", "",
             "Each Chirb cell is set against the nearest cell of the kit's sg13g2_stdcell. Both netlists are written by "
             f"`signoff extract` (the kit cells from its own GDS and CDL through {CONFIG}) and both run on the same bench "
             f"with the kit's models at typ (tt, 1.2 V, 25 C). Every input edge is a {slew:g} ns ramp (20 to 80 %), delays "
             "are taken at 50 % and slews from 20 % to 80 %, as in the Liberty files. The FO4 load is four times the "
             "measured input capacitance of the cell's own input (D for the flip-flop), placed as a capacitor. "
             f"The Chirb cell is run at its three bias points ({bias_points()}). "
             "The kit cell has its bodies on VDD and VSS, so it has one column.", "",
             "Areas come from each library's LEF, so the kit's 3.78 um row is set against Chirb's 3.36 um row. "
             "Internal energy is the energy drawn from the supplies over the output's rise and fall, less the standing "
             "current and the load's C V squared, as in the Liberty power tables. The flip-flop's row gives CLK to Q "
             "with D set up long before the clock, and its energy is that of the two capturing clock edges. Its input "
             "capacitance row is D's, so its FO4 load differs from the kit cell's by the ratio of the two D pins, and "
             "the 10 fF rows set the two flip-flops against each other at the same load.", "",
             f"Both flip-flops' setup and hold rows are found at the typical nominal point alone, with D and CLK both "
             f"{slew:g} ns ramps and {config['load_pf'] * 1e3:g} fF on Q, by the searches that write the Liberty "
             f"constraint tables. Each is the setup or hold at which CLK to Q is pushed out by "
             f"{config['push_out'] * 100:g} % over its value with D set up long before.", ""]
    for name, result in results.items():
        lines += [f"## {name}", ""] + table(name, result)
    lines += ["## Run", "",
              f"This report was written by `{command}` on commit {_commit()}, in {seconds:.0f} s on {workers} workers ({_cores()}).", ""]
    return "\n".join(lines)


def summary_line(name, result):
    """One line for the datasheet: the FO4 delays at nominal bias, the area and the leakage against the kit cell's."""
    own, kit = result["points"][POINTS[0]], result["kit_result"]
    delays = ""
    if own["arcs"]:
        pin = next(iter(own["arcs"]))
        kit_pin = result["kit_pins"].get(pin, pin)
        mine, theirs = own["arcs"][pin], kit["arcs"][kit_pin]
        delays = (f"FO4 delay rise {mine['delay_rise_fo4_ps']:.1f} ps ({theirs['delay_rise_fo4_ps']:.1f} ps), "
                  f"fall {mine['delay_fall_fo4_ps']:.1f} ps ({theirs['delay_fall_fo4_ps']:.1f} ps), ")
    return (f"Against {result['kit']} at typ, nominal bias: {delays}"
            f"area {own['area']:.2f} um2 ({kit['area']:.2f} um2), leakage {own['leakage_pw']:.1f} pW ({kit['leakage_pw']:.1f} pW).")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m chirb.compare")
    parser.add_argument("--cells", nargs="*", default=[name for name in build.CELLS if build.settings(name).get("kit_cell")])
    parser.add_argument("--netlists", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--runs", default=str(ROOT / "build" / "compare" / "runs"))
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--results", default=str(RESULTS))
    parser.add_argument("--workers", type=int, default=min(3, len(os.sched_getaffinity(0))))
    args = parser.parse_args(argv)
    began = time.time()
    try:
        config = runs.settings()
        results = compare(args.cells, args.netlists, args.runs, args.workers, config)
    except (CharacteriseError, lef.LefError, OSError) as error:
        print(f"chirb.compare: {error}", file=sys.stderr)
        return 1
    for name, result in results.items():
        print("\n".join(table(name, result)))
    command = " ".join(["python -m chirb.compare"] + list(sys.argv[1:] if argv is None else argv))
    Path(args.results).parent.mkdir(parents=True, exist_ok=True)
    Path(args.results).write_text(json.dumps(results, indent=1))
    Path(args.report).write_text(report(results, command, time.time() - began, args.workers))
    print(f"wrote {args.report} and {args.results} in {time.time() - began:.0f} s on {args.workers} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
