"""The sign-off's bench bias_sweep: INV_X1 then CLKBUF_X4 on the klayout-pex segment along the trim path."""

import os
import re
import sys
from pathlib import Path

from .. import kpex
from ..runs import LIMITS, ROOT, BenchError, corners, simulate
from . import bench_main, environment

SEGMENT_NETLIST = ROOT / "build" / "kpex" / f"{kpex.SEGMENT}.spice"
# input edge, 20 % to 80 % of the supply, and output load: the middle slew of the Liberty tables
# and the middle load of CLKBUF_X4's tables
SLEW_NS = 0.08
LOAD_PF = 0.1
# each input level is held this long, which settles the output several times over at that load
HOLD_NS = 2.0
# With VPW moved alone (make sweep) the falling edge moves by about 1 ps a step, so the time step is capped
# at 1 ps, and reltol and chgtol are those of the characterisation settings.
STEP_NS = 0.001
OPTIONS = ".options reltol=1e-5 chgtol=1e-17\n"
STEP_V = 0.05
# bias values of the limits file are compared to within this
TOLERANCE_V = 1e-6
NOMINAL = 0.0
EDGES = ("rise", "fall")
# the segment's nets as the bench drives them; sub! is the substrate
SEGMENT_NETS = {"A": "in", "MID": "mid", "Y": "out", "VDD": "vdd", "VSS": "0", "VPW": "vpw", "VNW": "vnw", "SUB!": "0"}
CELL_NETS = {"INV_X1": {"A": "in", "Y": "mid"}, "CLKBUF_X4": {"A": "mid", "Y": "out"}}
SUPPLY_NETS = {"VDD": "vdd", "VSS": "0", "VPW": "vpw", "VNW": "vnw"}


def trim_path(path=LIMITS):
    """VPW along the trim path, in steps from the lowest to the highest VPW of the published bias points."""
    try:
        published = corners(path)
    except (KeyError, TypeError) as error:
        raise BenchError(f"{path}: a [[corner]] has no {error}") from None
    off = [c.name for c in published if abs(c.vnw - (c.vdd - c.vpw)) > TOLERANCE_V]
    if off:
        raise BenchError(f"{path}: {', '.join(off)} lie off the trim path, where VNW = VDD - VPW")

    ends = [min(c.vpw for c in published), max(c.vpw for c in published)]
    first, last = (round(vpw / STEP_V) for vpw in ends)
    if any(abs(vpw - k * STEP_V) > TOLERANCE_V for vpw, k in zip(ends, (first, last))):
        raise BenchError(f"{path}: the trim path's ends, VPW {ends[0]:g} and {ends[1]:g} V, are not on its "
                         f"{STEP_V:g} V steps")
    if not first <= round(NOMINAL / STEP_V) <= last or first == last:
        raise BenchError(f"{path}: the published VPW from {ends[0]:g} to {ends[1]:g} V give no trim path through "
                         f"nominal ({NOMINAL:g} V)")
    return [round(k * STEP_V, 2) for k in range(first, last + 1)]


def trim_points(vdd, sweep):
    """(VPW, VNW) at each step of the trim path, where VNW = VDD - VPW."""
    return [(vpw, round(vdd - vpw, 6)) for vpw in sweep]


def subcircuits(paths):
    """Every subcircuit defined in the files, with its ports, upper-cased names."""
    found = {}
    for path in paths:
        text = Path(path).read_text()
        text = re.sub(r"\n\+", " ", text)
        for name, ports in re.findall(r"(?im)^\s*\.subckt\s+(\S+)([^\n]*)$", text):
            found[name.upper()] = [port for port in ports.split() if "=" not in port]
    return found


def instance(name, cell, ports, nets):
    missing = [port for port in ports if port.upper() not in nets]
    if missing:
        raise BenchError(f"{cell} has ports {missing} that the bench does not drive")
    return f"x{name} " + " ".join(nets[port.upper()] for port in ports) + f" {cell}\n"


def stimulus(vdd):
    """The input ramp up and down, and the times of its two edges, in ns."""
    ramp = SLEW_NS / 0.6
    rise, fall = HOLD_NS, 2 * HOLD_NS + ramp
    stop = fall + ramp + HOLD_NS
    line = f"vin in 0 pwl(0 0 {rise:g}n 0 {rise + ramp:g}n {vdd:g} {fall:g}n {vdd:g} {fall + ramp:g}n 0)\n"
    return line, stop


def deck(title, header, includes, chain, vdd, points):
    """One deck that runs the chain at each (vpw, vnw) point; names delay_EDGE_K in s and ipw_K in A."""
    source, stop = stimulus(vdd)
    lines = [f"* {title}\n", header]
    lines += [f".include {path}\n" for path in includes]
    lines += [f"vdd vdd 0 {vdd:g}\n", f"vnw vnw 0 {points[0][1]:g}\n", f"vpw vpw 0 {points[0][0]:g}\n", source]
    lines += chain
    lines += [f"cload out 0 {LOAD_PF:g}p\n", OPTIONS, ".control\nset num_threads=1\n"]
    names, half = [], vdd / 2
    for k, (vpw, vnw) in enumerate(points):
        lines += [f"alter vpw dc = {vpw:g}\n", f"alter vnw dc = {vnw:g}\n", "op\n",
                  f"let ipw_{k} = -i(vpw)\n", f"print ipw_{k}\n",
                  f"tran {STEP_NS:g}n {stop:g}n 0 {STEP_NS:g}n\n",
                  f"meas tran delay_rise_{k} trig v(in) val={half:g} rise=1 targ v(out) val={half:g} fall=1\n",
                  f"meas tran delay_fall_{k} trig v(in) val={half:g} fall=1 targ v(out) val={half:g} rise=1\n"]
        names += [f"ipw_{k}", f"delay_rise_{k}", f"delay_fall_{k}"]
    lines.append(".endc\n.end\n")
    return "".join(lines), names


def segment_chain(netlist):
    cells = subcircuits([netlist])
    name = f"{kpex.SEGMENT}{kpex.SUFFIX}"
    if name not in cells:
        raise BenchError(f"{netlist} defines no {name}")
    return [instance("segment", name, cells[name], SEGMENT_NETS)]


def library_chain(netlists):
    cells = subcircuits(netlists)
    chain = []
    for cell, nets in CELL_NETS.items():
        if cell not in cells:
            raise BenchError(f"no {cell} in {', '.join(map(str, netlists))}")
        chain.append(instance(cell.lower(), cell, cells[cell], SUPPLY_NETS | nets))
    return chain


def run(folder, title, header, includes, chain, vdd, points):
    """Delays in ps on each edge and the current drawn from VPW in A, one entry per point."""
    text, names = deck(title, header, includes, chain, vdd, points)
    values = simulate(folder, text, names)
    found = {edge: [] for edge in EDGES} | {"ipw": []}
    for k in range(len(points)):
        for edge in EDGES:
            delay = values[f"delay_{edge}_{k}"] * 1e12
            if not delay > 0:
                raise BenchError(f"{folder}: delay_{edge}_{k} = {delay:g} ps is not a delay")
            found[edge].append(delay)
        found["ipw"].append(values[f"ipw_{k}"])
    return found


def judged(sweep, delays):
    """monotonic (1 when both edges fall strictly at every step) and the range of each edge and their smaller, in %."""
    if list(sweep) != sorted(sweep) or len(set(sweep)) != len(sweep):
        raise BenchError("the bias points must rise")
    if NOMINAL not in sweep:
        raise BenchError(f"the sweep has no nominal point ({NOMINAL:g} V)")
    nominal = list(sweep).index(NOMINAL)
    figures, falls = {}, []
    for edge in EDGES:
        values = delays.get(edge)
        if values is None or len(values) != len(sweep):
            raise BenchError(f"the {edge} edge has {0 if values is None else len(values)} delays for {len(sweep)} points")
        if not all(isinstance(v, (int, float)) and v > 0 for v in values):
            raise BenchError(f"the {edge} edge has a delay that is not a positive number")
        falls.append(all(b < a for a, b in zip(values, values[1:])))
        figures[f"range_{edge}_pct"] = (values[0] - values[-1]) / values[nominal] * 100
        figures[f"nominal_{edge}_ps"] = values[nominal]
    figures["monotonic"] = int(all(falls))
    figures["range_pct"] = min(figures[f"range_{edge}_pct"] for edge in EDGES)
    return figures


def printed(sweep, vdd, segment, library, figures):
    """The bench's output lines. Figures are printed in full, so a range just under the limit never rounds up to it."""
    lines = [f"* input slew {SLEW_NS * 1000:g} ps from 20 % to 80 %, load {LOAD_PF * 1000:g} fF, VNW = VDD - VPW"]
    for k, vpw in enumerate(sweep):
        lines.append(f"* vpw {vpw:+.2f} V, vnw {vdd - vpw:.2f} V: rise {segment['rise'][k]:.2f} ps, "
                     f"fall {segment['fall'][k]:.2f} ps, VPW current {segment['ipw'][k]:.3e} A")
    for name in ("monotonic", "range_pct", "range_rise_pct", "range_fall_pct", "nominal_rise_ps", "nominal_fall_ps"):
        lines.append(f"{name} = {figures[name]!r}")
    for edge in EDGES:
        lines.append(f"extracted_{edge}_ps = {library[edge][0]!r}")
    return lines


def signoff_lines():
    folder = Path(environment("SIGNOFF_DIR"))
    header_path = Path(environment("SIGNOFF_HEADER"))
    netlists = [Path(part) for part in re.split(rf"[\s{os.pathsep}]+", environment("SIGNOFF_NETLIST")) if part]
    vdd = float(environment("SIGNOFF_VDD"))
    corner = environment("SIGNOFF_CORNER")
    for path in [header_path, SEGMENT_NETLIST, *netlists]:
        if not path.is_file():
            raise BenchError(f"{path} is missing" + ("; make kpex writes it" if path == SEGMENT_NETLIST else ""))
    header = f".include {header_path.resolve()}\n"
    sweep = trim_path()

    segment = run(folder / "kpex", f"bias_sweep, klayout-pex segment, {corner}", header, [SEGMENT_NETLIST],
                  segment_chain(SEGMENT_NETLIST), vdd, trim_points(vdd, sweep))
    library = run(folder / "extracted", f"bias_sweep, signoff extract netlists, {corner}", header,
                  [path.resolve() for path in netlists], library_chain(netlists), vdd, [(NOMINAL, vdd)])
    return printed(sweep, vdd, segment, library, judged(sweep, segment))


def main():
    return bench_main("bias_sweep", signoff_lines)


if __name__ == "__main__":
    sys.exit(main())
