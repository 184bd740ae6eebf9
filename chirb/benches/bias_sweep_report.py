"""make sweep: the bias_sweep chain along the trim path and with each well moved alone, into reports/bias_sweep.md.

python -m chirb.benches.bias_sweep_report
"""

import concurrent.futures
import datetime
import os
import subprocess
import sys

from .. import runs
from ..runs import ROOT, CharacteriseError, Corner, corners, header
from . import bench_main, bias_stress, bias_sweep
from .bias_stress import stress_limit
from .bias_sweep import SEGMENT_NETLIST, STEP_V

OUT = ROOT / "build" / "sweep"
REPORT = ROOT / "reports" / "bias_sweep.md"
# the specification's limit of static forward bias of any junction
FORWARD_V = 0.3
# a well moved alone is taken this many steps past the last point within both limits
PAST = 2
# no well moved alone gets this far from nominal within the limits
MOST_STEPS = 40
FAST = Corner("fast_1p32V_m40C", "ff", 1.32, -40.0, 0.0, 1.32)
WORKERS = 2
SWEEPS = {"trim": "Trim path", "vpw": "VPW alone, VNW at VDD", "vnw": "VNW alone, VPW at 0 V"}


def sweep_corners():
    """typ and slow from the locked corners' nominal points, and the fast corner."""
    found = [Corner(c.name.removesuffix("_nominal"), c.process, c.vdd, c.temp, c.vpw, c.vnw)
             for c in corners() if c.name.endswith("_nominal")]
    return found + [FAST]


def static_stress(vdd, vpw, vnw):
    """The largest static voltage between two terminals, VSS, VDD, VPW and VNW taken pairwise."""
    levels = (0.0, vdd, vpw, vnw)
    return max(levels) - min(levels)


def static_forward(vdd, vpw, vnw):
    """The largest static forward bias, of the p-well over VSS or of VDD over VNW; negative is reverse bias."""
    return max(vpw, vdd - vnw)


def beyond(vdd, vpw, vnw, limit):
    """The limits that a bias point breaks."""
    found = []
    if static_stress(vdd, vpw, vnw) > limit + bias_sweep.TOLERANCE_V:
        found.append("stress")
    if static_forward(vdd, vpw, vnw) > FORWARD_V + bias_sweep.TOLERANCE_V:
        found.append("forward bias")
    return found


def moved_alone(vdd, limit, well):
    """One well moved in steps from nominal each way, up to the last point within both limits and PAST steps on."""
    def point(k):
        if well == "vpw":
            return round(k * STEP_V, 6), vdd
        return 0.0, round(vdd + k * STEP_V, 6)

    ends = []
    for direction in (-1, 1):
        k = 0
        while not beyond(vdd, *point(k + direction), limit):
            k += direction
            if abs(k) > MOST_STEPS:
                raise CharacteriseError(f"{well} moved alone at {vdd:g} V stays within the limits past {k} steps")
        ends.append(k + direction * PAST)
    return [point(k) for k in range(ends[0], ends[1] + 1)]


def sweep_points(corner, limit, kind):
    if kind == "trim":
        return bias_sweep.trim_points(corner.vdd, bias_sweep.trim_path())
    return moved_alone(corner.vdd, limit, kind)


def run_sweep(corner, kind, points):
    return bias_sweep.run(OUT / corner.name / kind, f"bias sweep, {SWEEPS[kind]}, {corner.name}", header(corner),
                          [SEGMENT_NETLIST], bias_sweep.segment_chain(SEGMENT_NETLIST), corner.vdd, points)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode != 0:
        raise CharacteriseError("git could not name the commit")
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def nominal_index(corner, points):
    found = [k for k, (vpw, vnw) in enumerate(points)
             if abs(vpw) < bias_sweep.TOLERANCE_V and abs(vnw - corner.vdd) < bias_sweep.TOLERANCE_V]
    if len(found) != 1:
        raise CharacteriseError(f"{corner.name}: the sweep has {len(found)} nominal points")
    return found[0]


def sweep_table(corner, limit, points, found):
    nominal = nominal_index(corner, points)
    lines = ["| VPW (V) | VNW (V) | rise (ps) | fall (ps) | rise, % of nominal | fall, % of nominal | VPW current (pA) "
             "| largest static voltage (V) | static forward bias (V) | beyond the limit of |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for k, (vpw, vnw) in enumerate(points):
        rise, fall = found["rise"][k], found["fall"][k]
        marks = beyond(corner.vdd, vpw, vnw, limit)
        lines.append(f"| {vpw:+.2f} | {vnw:.2f} | {rise:.1f} | {fall:.1f} | "
                     f"{100 * rise / found['rise'][nominal]:.1f} | {100 * fall / found['fall'][nominal]:.1f} | "
                     f"{found['ipw'][k] * 1e12:.3g} | {static_stress(corner.vdd, vpw, vnw):.2f} | "
                     f"{max(0.0, static_forward(corner.vdd, vpw, vnw)):.2f} | "
                     f"{', '.join(f'**{mark}**' for mark in marks)} |")
    return lines


def summary_row(corner, points, found):
    sweep = [vpw for vpw, _ in points]
    figures = bias_sweep.judged(sweep, found)
    return (f"| {corner.name} | mos_{corner.process} | {sweep[0]:+.2f} to {sweep[-1]:+.2f} | "
            f"{'yes' if figures['monotonic'] else 'no'} | {figures['range_rise_pct']:.2f} % | "
            f"{figures['range_fall_pct']:.2f} % | {figures['range_pct']:.2f} % |")


def report(results, limit, started, seconds, cores, forward=None):
    """The report's text; forward holds the lines of the section on transient forward bias, if there are any."""
    lines = ["# Bias sweep", "",
             "The chain of INV_X1 followed by CLKBUF_X4 is simulated on the klayout-pex netlist of the bench segment "
             f"(make kpex), driven by a straight input ramp of {bias_sweep.SLEW_NS * 1000:g} ps from 20 % to 80 % of the "
             f"supply and loaded by {bias_sweep.LOAD_PF * 1000:g} fF. Delays are taken at half the supply. The rise "
             "column belongs to the rising input edge. The VPW current is the current drawn from the VPW source at "
             "the operating point with the input low (negative where VPW takes current in).", "",
             "Three sweeps are run at each corner in steps of "
             f"{STEP_V:g} V. The trim path moves both wells, with VNW = VDD - VPW, from the lowest to the highest VPW "
             "of the locked corners' bias points, which are the slow-down and speed-up points. The other two sweeps "
             "move one well alone from nominal, VPW with VNW at VDD and VNW with VPW at 0 V. Each is taken both ways to "
             f"the last point within both limits and {PAST} steps further, so that the marks show where each limit "
             "lies.", "",
             f"Two limits are marked. The specification's {limit:g} V between any two terminals is taken here as the "
             "largest static voltage between any two of VSS, VDD, VPW and VNW. The specification's limit of "
             f"{FORWARD_V:g} V on static forward bias is taken as VPW above VSS or VDD above VNW. A point past either limit names it in the "
             "last column. Both limits are judged here on the static levels only. Output overshoot and stack nodes add "
             "to both in transients, which the bias_stress bench measures.", "",
             f"This run started at {started} UTC from commit {commit()}, took {seconds:.0f} s with at most {WORKERS} "
             f"ngspice runs at once on cores {cores}, and was written by make sweep.", ""]

    lines += ["## Summary", "",
              "| corner | models | trim path, VPW (V) | both edges fall at every step | rise change | fall change "
              "| smaller change |",
              "|---|---|---|---|---|---|---|"]
    lines += [summary_row(corner, *sweeps["trim"]) for corner, sweeps in results]
    lines += ["", "Each change is taken from the slow-down to the speed-up end of the trim path, as a share of the "
              "delay at nominal bias.", ""]

    for corner, sweeps in results:
        lines += [f"## {corner.name}", "", f"VDD {corner.vdd:g} V, {corner.temp:g} C, models mos_{corner.process}.", ""]
        for kind, title in SWEEPS.items():
            lines += [f"### {title}", ""]
            lines += sweep_table(corner, limit, *sweeps[kind])
            lines.append("")

    if forward:
        lines += ["## Transient forward bias", "", *forward, ""]
    return "\n".join(lines)


def transient_forward(out):
    """The bias_stress bench's largest transient forward bias of each logic cell, as the report's lines."""
    nominal = next(c for c in corners() if c.name.endswith("_nominal"))
    cells = runs.LOGIC_CELLS + runs.FLIPFLOPS
    extracted = ROOT / "build" / "extracted"
    netlists = [extracted / f"{name}.spice" for name in dict.fromkeys(["INV_X1", *cells])]
    missing = [str(path) for path in netlists if not path.is_file()]
    if missing:
        raise CharacteriseError(f"{', '.join(missing)} missing; make extract writes them")
    found = bias_stress.run(header(nominal), netlists, out, cells, WORKERS)
    lines = [f"The bias_stress bench (chirb/benches/bias_stress.py) switches every logic cell under the kit's slow, typical and fast "
             f"models at 1.08, 1.20 and 1.32 V at every published bias point, as the sign-off runs it. The table gives "
             f"the largest forward bias that any drain or source junction of the cell, its drivers or its loads "
             f"reaches in transients (VPW above an NMOS node, a PMOS node above VNW), beside the static limit of "
             f"{FORWARD_V:g} V. At speed-up the static forward bias is already {FORWARD_V:g} V, so the "
             "transient adds what an output overshoot or a floating node brings.", "",
             "| cell | largest transient forward bias (V) | over the static limit by (V) | where |", "|---|---|---|---|"]
    for name, result in found.items():
        worst = result.forward
        lines.append(f"| {name} | {worst.volts:.3f} | {max(0.0, worst.volts - FORWARD_V):.3f} | "
                     f"{worst.describe_junction()} |")
    return lines


def written_lines():
    if not SEGMENT_NETLIST.is_file():
        raise CharacteriseError(f"{SEGMENT_NETLIST} is missing; make kpex writes it")
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    cores = ",".join(str(core) for core in sorted(os.sched_getaffinity(0)))
    clock = datetime.datetime.now()
    limit = stress_limit()
    selected = sweep_corners()
    plans = {(c.name, kind): sweep_points(c, limit, kind) for c in selected for kind in SWEEPS}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = {(c.name, kind): pool.submit(run_sweep, c, kind, plans[c.name, kind])
                for c in selected for kind in SWEEPS}
        results = [(c, {kind: (plans[c.name, kind], jobs[c.name, kind].result()) for kind in SWEEPS})
                   for c in selected]
    forward = transient_forward(OUT / "stress")
    seconds = (datetime.datetime.now() - clock).total_seconds()
    REPORT.write_text(report(results, limit, started, seconds, cores, forward))
    return [f"wrote {REPORT}"]


def main():
    return bench_main("bias_sweep_report", written_lines)


if __name__ == "__main__":
    sys.exit(main())
