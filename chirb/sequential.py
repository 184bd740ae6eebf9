"""Liberty figures of a flip-flop with an active-low clear, from ngspice runs on its extracted netlist."""

import concurrent.futures
import dataclasses
import itertools
import re
from pathlib import Path

from . import build, runs, search
from .runs import CharacteriseError, Tables, simulate


@dataclasses.dataclass(frozen=True)
class FlipFlop:
    cell: runs.Cell
    clock: str
    data: str
    clear: str
    output: str        # follows the stored value
    inverted: str      # its complement
    master: str        # master latch node, the inverse of the master's value
    slave: str         # slave latch node, the inverse of the stored value


# the cell.toml keys of a flip-flop, with their types
FLIPFLOP_KEYS = {"clocked_on": str, "next_state": str, "clear": str, "functions": dict,
                 "master_node": str, "slave_node": str}


def flipflop(cell, options, source):
    """A FlipFlop from a cell and its cell.toml; a missing or garbled key stops the build naming it."""
    for key, kind in FLIPFLOP_KEYS.items():
        if not isinstance(options.get(key), kind):
            raise CharacteriseError(f"{source}: {key} is missing or is not a {kind.__name__}")
    clear = re.fullmatch(r"!\s*(\w+)", options["clear"])
    if not clear:
        raise CharacteriseError(f"{source}: clear = {options['clear']!r} is not an active-low pin (!PIN)")
    functions = options["functions"]
    outputs = {value: pin for pin, value in functions.items()}
    if sorted(functions.values()) != ["IQ", "IQN"] or sorted(functions) != sorted(cell.outputs):
        raise CharacteriseError(f"{source}: functions = {functions!r} must give each of {list(cell.outputs)} IQ or IQN")
    pins = (options["clocked_on"], options["next_state"], clear[1])
    if sorted(pins) != sorted(cell.inputs):
        raise CharacteriseError(f"{source}: clocked_on, next_state and clear must name the inputs {list(cell.inputs)}")
    return FlipFlop(cell, *pins, outputs["IQ"], outputs["IQN"], options["master_node"], options["slave_node"])


def load(name, netlists):
    cell = runs.load_cell(name, netlists)
    return flipflop(cell, build.settings(name), f"cells/{name}/cell.toml")


def check_nodes(flop):
    """The latch nodes must be nets of the netlist's subcircuit, or the searches would probe nothing."""
    text = Path(flop.cell.netlist).read_text().lower()
    body = re.search(rf"(?ms)^\.subckt\s+{re.escape(flop.cell.name.lower())}\b(.*?)^\.ends", text)
    if not body:
        raise CharacteriseError(f"{flop.cell.netlist}: no subcircuit {flop.cell.name}")
    nets = set(re.findall(r"[^\s=()]+", body[1]))
    missing = [node for node in (flop.master, flop.slave) if node.lower() not in nets]
    if missing:
        raise CharacteriseError(f"{flop.cell.netlist}: no net {', '.join(missing)} in {flop.cell.name}; "
                                "the layout must label the master and slave latch nodes")


# waveforms

def share_at_threshold(rising, threshold):
    """How far along its ramp an edge crosses threshold (a share of the swing from the bottom)."""
    return threshold if rising else 1 - threshold


def edge_start(cross, rising, ramp, threshold):
    """When a straight ramp must start to cross threshold of its swing at cross."""
    return cross - share_at_threshold(rising, threshold) * ramp


def wave(vdd, first, edges, threshold):
    """PWL points [(ns, V)] from level first through edges [(crossing ns, new level, ramp ns)] in time order.

    An edge that starts before the one before it has ended cuts it short: the two ramps meet at their
    crossing, so a pulse narrower than its ramps still crosses threshold at both given times and peaks
    below the rail, and one that would not reach the threshold leaves no trace.
    """
    points, level = [(0.0, vdd * first)], first
    for cross, new, ramp in edges:
        if new == level:
            continue
        start = edge_start(cross, new > level, ramp, threshold)
        if len(points) >= 3 and start < points[-1][0]:
            (begin, low), (end, high) = points[-2], points[-1]
            meet = (begin + start + ramp) / 2
            if meet <= begin:
                points = points[:-2]
                level = new
                continue
            points[-1] = (meet, low + (high - low) * (meet - begin) / (end - begin))
            points.append((start + ramp, vdd * new))
        else:
            if start < points[-1][0]:
                raise CharacteriseError(f"an edge at {cross:g} ns would start before {points[-1][0]:g} ns")
            points += [(start, vdd * level), (start + ramp, vdd * new)]
        level = new
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


@dataclasses.dataclass
class Copy:
    """One instance of the cell in a deck: a PWL per input, a load per output, and the state at 0 ns."""
    waves: dict
    loads: dict
    levels: dict       # input levels at 0 ns
    stored: int


def latch_levels(flop, levels, stored):
    """Master and slave node levels for the input levels and stored value: each node holds the inverse of
    its latch's value, so the clear drives both high."""
    if not levels[flop.clear]:
        return 1, 1
    master_value = stored if levels[flop.clock] else levels[flop.data]
    return 1 - master_value, 1 - stored


def deck(flop, corner, config, title, copies, stop, ramp, measures):
    """A transient deck with one cell per copy, each with its own supplies and input sources, its latches
    set to the copy's state; the step is capped for the fastest ramp."""
    cell, vdd = flop.cell, corner.vdd
    lines = [f"* {cell.name} {title}, corner {corner.name}\n", runs.header(corner), f".include {cell.netlist}\n"]
    start = []
    for k, copy in enumerate(copies):
        nets = {"VDD": f"vdd_{k}", "VSS": "0", "VNW": f"vnw_{k}", "VPW": f"vpw_{k}"}
        nets |= {pin: f"{pin.lower()}_{k}" for pin in cell.inputs + cell.outputs}
        lines.append(runs.supplies(corner, k))
        for pin in cell.inputs:
            points = copy.waves.get(pin) or [(0.0, vdd * copy.levels[pin])]
            lines.append(f"v{pin.lower()}_{k} {pin.lower()}_{k} 0 {pwl(points)}\n")
        lines.append(runs.instance(cell, k, nets))
        for output, load in copy.loads.items():
            lines.append(f"c{output.lower()}_{k} {output.lower()}_{k} 0 {load:g}p\n")
        master, slave = latch_levels(flop, copy.levels, copy.stored)
        start.append(f"v(x{k}.{flop.master})={vdd * master:g} v(x{k}.{flop.slave})={vdd * slave:g}")
    # the latches start in their state through the operating point that the transient begins from
    lines += [f".ic {line}\n" for line in start]
    lines.append(runs.options_line(config))
    cap = runs.step_cap(config, ramp)
    # the run goes on a little past stop, so that a measure at stop lies inside it
    lines.append(f".control\nset num_threads=1\ntran {cap:g}n {stop + config['lead_ns']:g}n 0 {cap:g}n\n")
    lines += [line + "\n" for line in measures]
    lines.append(".endc\n.end\n")
    return "".join(lines)


def names_of(measures):
    return [line.split()[2] for line in measures]


def settle_time(flop, config, load):
    return config["hold_ns"] + config["hold_ns_per_pf"] * load / flop.cell.drive


# constraint decks: one copy, one candidate

@dataclasses.dataclass(frozen=True)
class Point:
    """One constraint search: its kind, the constrained edge and the table point's slews."""
    kind: str          # setup, hold, recovery, removal, width
    edge: str          # rise or fall of the constrained pin; for width, high or low (and the pin)
    pin: str
    slew: float        # of the constrained pin (for width, of the pulsed pin)
    clock_slew: float


# the searches judged by the push-out of the clock to output delay
PUSHED = ("setup", "hold", "recovery")
# D of each copy of a clock pulse's width run, each over the other value stored
WIDTH_DATA = (1, 0)


def ramp_of(config, slew):
    return slew / (config["slew_high"] - config["slew_low"])


def scenario(flop, config, point, value, vdd):
    """(copies, clock crossing ns, stop ns, fastest ramp ns) of one candidate value of a constraint.

    Times run from a clock crossing at 0 ns and are moved so that the first edge starts at lead.
    """
    th = config["delay"]
    ramp, clock_ramp = ramp_of(config, point.slew), ramp_of(config, point.clock_slew)
    load = {flop.output: config["load_pf"] * flop.cell.drive}
    clk, d, rb = flop.clock, flop.data, flop.clear
    if point.kind in ("setup", "hold"):
        rising = point.edge == "rise"
        before = 0 if rising else 1
        at = -value if point.kind == "setup" else value
        stored = before if point.kind == "setup" else 1 - before
        copies = [({clk: 0, d: before, rb: 1}, stored, {clk: [(0.0, 1, clock_ramp)], d: [(at, 1 - before, ramp)]})]
    elif point.kind in ("recovery", "removal"):
        levels = {clk: 0, d: 1, rb: 0}
        at = -value if point.kind == "recovery" else value
        copies = [(levels, 0, {clk: [(0.0, 1, clock_ramp)], rb: [(at, 1, ramp)]})]
    elif point.kind == "width" and point.pin == clk:
        high = point.edge == "high"
        copies = [({clk: 0 if high else 1, d: data, rb: 1}, 1 - data, {clk: [(0.0, int(high), ramp), (value, int(not high), ramp)]})
                  for data in WIDTH_DATA]
    elif point.kind == "width" and point.pin == rb:
        copies = [({clk: level, d: 1, rb: 1}, 1, {rb: [(0.0, 0, ramp), (value, 1, ramp)]}) for level in (0, 1)]
    else:
        raise CharacteriseError(f"no scenario for {point}")
    steps = [step for _, _, found in copies for edges in found.values() for step in edges]
    # no ramp starts earlier than a whole ramp before its crossing, nor ends later than a whole ramp after it
    shift = config["lead_ns"] - min(cross - ramp for cross, _, ramp in steps)
    stop = shift + max(cross + ramp for cross, _, ramp in steps) + settle_time(flop, config, load[flop.output])
    built = []
    for levels, stored, found in copies:
        waves = {pin: wave(vdd, levels[pin], [(cross + shift, new, r) for cross, new, r in steps], th)
                 for pin, steps in found.items()}
        built.append(Copy(waves, load, levels, stored))
    return built, shift, stop, min(ramp for *_, ramp in steps)


def expected_output(flop, point, copy=0):
    """The level the output of one copy of the scenario must reach, for the searches judged by it."""
    if point.kind == "setup":
        return 1 if point.edge == "rise" else 0
    if point.kind == "hold":
        return 0 if point.edge == "rise" else 1
    if point.kind == "width" and point.pin == flop.clock:
        return WIDTH_DATA[copy]
    if point.kind == "recovery":
        return 1
    return 0


def reference_deck(flop, corner, config, clock_slews):
    """Clock to output at each clock slew with no data edge near the clock, both output edges: the long
    setup and hold that the push-out is taken over. Copy 2s+e is slew s and edge e (rise, fall)."""
    vdd, th = corner.vdd, config["delay"]
    load = config["load_pf"] * flop.cell.drive
    copies, measures = [], []
    ramps = [ramp_of(config, slew) for slew in clock_slews]
    cross = config["lead_ns"] + ramps[-1]
    for s, ramp in enumerate(ramps):
        for e, edge in enumerate(("rise", "fall")):
            k = 2 * s + e
            data = 1 if edge == "rise" else 0
            levels = {flop.clock: 0, flop.data: data, flop.clear: 1}
            copies.append(Copy({flop.clock: wave(vdd, 0, [(cross, 1, ramp)], th)}, {flop.output: load}, levels, 1 - data))
            out = flop.output.lower()
            measures.append(f"meas tran reference_{k} trig v({flop.clock.lower()}_{k}) val={th * vdd:g} rise=1 "
                            f"targ v({out}_{k}) val={th * vdd:g} {edge}=1")
    stop = cross + ramps[-1] + settle_time(flop, config, load)
    return deck(flop, corner, config, "clock to output references", copies, stop, min(ramps), measures), names_of(measures)


def references(flop, corner, config, folder):
    """{(clock slew index, output edge): ns}."""
    slews = config["clock_slews_ns"]
    text, names = reference_deck(flop, corner, config, slews)
    values = simulate(folder, text, names)
    found = {}
    for s in range(len(slews)):
        for e, edge in enumerate(("rise", "fall")):
            delay = values[f"reference_{2 * s + e}"] * 1e9
            if not delay > 0:
                raise CharacteriseError(f"{folder}: clock to {flop.output} {edge} at clock slew {slews[s]:g} ns gave {delay:g} ns")
            found[s, edge] = delay
    return found


def candidate_deck(flop, corner, config, point, value, reference=None):
    """The deck of one candidate value and its measure names: the output's extreme and the latch nodes'
    levels at the end for removal, else the output at the end and, with a reference delay, the output at the push-out limit and
    the clock to output delay."""
    vdd, th = corner.vdd, config["delay"]
    copies, clock_at, stop, ramp = scenario(flop, config, point, value, vdd)
    out = flop.output.lower()
    measures = []
    if point.kind == "removal":
        measures += [f"meas tran output_max max v({out}_0) from=0 to={stop:g}n",
                     f"meas tran master_end find v(x0.{flop.master}) at={stop:g}n",
                     f"meas tran slave_end find v(x0.{flop.slave}) at={stop:g}n"]
    else:
        for k in range(len(copies)):
            measures.append(f"meas tran final_{k} find v({out}_{k}) at={stop:g}n")
        if reference is not None:
            limit = clock_at + (1 + config["push_out"]) * reference
            edge = "rise" if expected_output(flop, point) else "fall"
            measures += [f"meas tran at_limit find v({out}_0) at={limit:g}n",
                         f"meas tran delay trig v({flop.clock.lower()}_0) val={th * vdd:g} rise=1 "
                         f"targ v({out}_0) val={th * vdd:g} {edge}=1"]
    title = f"{point.kind} {point.pin} {point.edge} at {value:.5g} ns"
    return deck(flop, corner, config, title, copies, stop, ramp, measures), names_of(measures)


def judge(flop, config, point, values, vdd):
    """Whether a candidate's run passes: the output of each copy at its rail, in time where a reference is given, or for
    removal the output within the glitch limit of its cleared level throughout and both latch nodes within it
    at the end."""
    if point.kind == "removal":
        limit = config["glitch"] * vdd
        return values["output_max"] <= limit and values["master_end"] >= vdd - limit and values["slave_end"] >= vdd - limit
    finals = [name for name in values if name.startswith("final_")]
    if not all(runs.at_rail(values[name], expected_output(flop, point, int(name.removeprefix("final_"))), vdd) for name in finals):
        return False
    high = expected_output(flop, point)
    if "at_limit" in values:
        return (values["at_limit"] > config["delay"] * vdd) == bool(high)
    return True


def margin(flop, config, point, values, vdd, reference=None, folder=None):
    """How far a candidate's run lies past its limit, as a share of the limit: 0 or less where it passes as
    judge() has it, and -1 where nothing near the limit is seen.

    Setup, hold and recovery give the push-out of the clock to output delay over its reference, and None where
    the output does not end at its rail, which leaves nothing to step on. Removal gives the largest of the
    output's excursion from its cleared level and the latch nodes' distance from theirs at the end, as a share
    of the supply, over the glitch limit.
    """
    if point.kind == "removal":
        # a node that has swung the whole supply has flipped, whatever its overshoot
        excursion = min(max(values["output_max"], vdd - values["master_end"], vdd - values["slave_end"]), vdd)
        return excursion / vdd / config["glitch"] - 1
    if point.kind not in PUSHED or reference is None:
        raise CharacteriseError(f"no margin for {point.kind} without a reference delay")
    high = expected_output(flop, point)
    if not all(runs.at_rail(values[name], high, vdd) for name in values if name.startswith("final_")):
        return None
    if values.get("delay") is None:
        raise CharacteriseError(f"{folder}: {flop.output} ends at its rail but no clock to output delay was measured")
    return (values["delay"] * 1e9 / reference - 1) / config["push_out"] - 1


def passes_function(flop, corner, config, point, folder, pool, reference=None):
    """passes(value) for one bisection, each candidate run on the pool in the search's own folder."""

    def passes(value):
        text, names = candidate_deck(flop, corner, config, point, value, reference)
        values = pool.submit(simulate, folder, text, names, ("delay",)).result()
        return judge(flop, config, point, values, corner.vdd)

    return passes


def margin_function(flop, corner, config, point, folder, pool, reference=None):
    """margin(value) for one stepped search, each candidate run on the pool in the search's own folder."""

    def found(value):
        text, names = candidate_deck(flop, corner, config, point, value, reference)
        values = pool.submit(simulate, folder, text, names, ("delay",)).result()
        return margin(flop, config, point, values, corner.vdd, reference, folder)

    return found


def margin_of(config, kind):
    return {"removal": config["removal_margin_ns"], "width": config["width_margin_ns"]}.get(kind, 0.0)


def estimate(found, i, j, shifts=None):
    """Where the edge of point (i, j) is expected from the points before it: the one before it in its row,
    or above it in the first column, moved by the change that the row above shows between those columns. In
    the first row, which has no row above, the one before it is moved by shifts[j], where given."""
    if j == 0:
        return found[i - 1][0]
    if i == 0:
        return found[0][j - 1] + (shifts[j] if shifts else 0.0)
    return found[i][j - 1] + found[i - 1][j] - found[i - 1][j - 1]


def clock_shifts(flop, kind, edge, pin, references, count):
    """The change of a constraint from each clock slew to the next, as the references give it. A slower clock
    edge reaches the latches later by about the growth of the clock to output delay, so a constraint on an
    edge before the clock (setup, recovery) falls by that growth and one after it (hold, removal) grows by it."""
    sign = -1 if kind in ("setup", "recovery") else 1
    shifts = [0.0]
    for j in range(1, count):
        if kind == "removal":
            change = sum(references[j, out] - references[j - 1, out] for out in ("rise", "fall")) / 2
        else:
            out = "rise" if expected_output(flop, Point(kind, edge, pin, 0.0, 0.0)) else "fall"
            change = references[j, out] - references[j - 1, out]
        shifts.append(sign * change)
    return shifts


def search_table(flop, corner, config, kind, edge, pin, slews, clock_slews, references, out, pool, bisection=False):
    """A constraint table [slew][clock slew] in ns. The first point starts at start_ns, and each later one at
    the estimate that its neighbours and the references give, with the slope of the level at the point before
    it. With bisection, the table is searched as it first was: the first point bisected within
    first_bracket_ns and each later one within bracket_ns of the estimate that its neighbours alone give."""
    found = [[None] * len(clock_slews) for _ in slews]
    slopes = [[None] * len(clock_slews) for _ in slews]
    shifts = None if bisection else clock_shifts(flop, kind, edge, pin, references, len(clock_slews))
    for i, j in itertools.product(range(len(slews)), range(len(clock_slews))):
        point = Point(kind, edge, pin, slews[i], clock_slews[j])
        reference = None
        if kind in PUSHED:
            reference = references[j, "rise" if expected_output(flop, point) else "fall"]
        folder = Path(out) / f"{flop.cell.name}_{kind}_{pin}_{edge}_s{i}_c{j}"
        if bisection:
            passes = passes_function(flop, corner, config, point, folder, pool, reference)
            low, high = config["first_bracket_ns"]
            centre, width = ((low + high) / 2, (high - low) / 2) if i == j == 0 else (estimate(found, i, j), config["bracket_ns"])
            found[i][j] = search.find_edge(passes, centre, width, config)
            continue
        start, slope = config["start_ns"], None
        if i or j:
            start, slope = estimate(found, i, j, shifts), slopes[i][j - 1] if j else slopes[i - 1][0]
        margins = margin_function(flop, corner, config, point, folder, pool, reference)
        result = search.step_edge(margins, start, config, slope)
        found[i][j], slopes[i][j] = result.value, result.slope
    return [[value + margin_of(config, kind) for value in row] for row in found]


def search_widths(flop, corner, config, pin, edge, slews, out, pool):
    """Minimum pulse widths [slew] in ns, each after the first bracketed around the one before it. A width
    passes where each copy of its run ends at its value, so a clock pulse must store both a 1 over a 0 and a
    0 over a 1, and RESET_B's pulse must clear at both clock levels. That gives no margin to step on, so
    every width is bisected."""
    found = []
    for i, slew in enumerate(slews):
        point = Point("width", edge, pin, slew, slew)
        folder = Path(out) / f"{flop.cell.name}_width_{pin}_{edge}_s{i}"
        passes = passes_function(flop, corner, config, point, folder, pool)
        if i == 0:
            low, high = config["first_bracket_ns"]
            centre, width = (low + high) / 2, (high - low) / 2
        else:
            centre, width = found[-1], config["bracket_ns"]
        found.append(search.find_edge(passes, centre, width, config))
    return [value + config["width_margin_ns"] for value in found]


# table decks: every copy sees the same input edges

def next_stored(flop, before, after, stored):
    """The stored value once the inputs have moved from before to after."""
    if not after[flop.clear]:
        return 0
    if after[flop.clock] and not before[flop.clock]:
        return after[flop.data]
    return stored


def outputs_of(flop, stored):
    return {flop.output: stored, flop.inverted: 1 - stored}


@dataclasses.dataclass(frozen=True)
class Event:
    pin: str
    level: int
    at: float          # start of its ramp, ns
    middle: float      # its threshold crossing, ns
    window: tuple      # (begin, end) of its energy integral, ns
    before: tuple      # (input levels, stored value) before it
    after: tuple       # and after it


def event_deck(flop, corner, config, title, levels, stored, moves, loads, slew, stretch=1):
    """A deck whose inputs start at levels with the stored value and then make moves [(pin, level)], each
    held stretch times the settings' hold for the largest load. Copy k has loads[k] ({output: pF}).

    Returns (deck, measure names, events). Every copy's supplies are integrated over every event's
    window, and copy 0's pin current over the window of each of that pin's edges; each output that moves
    gets its delay and slew, and every output's level is read just before each edge and at the end.
    """
    vdd, th = corner.vdd, config["delay"]
    ramp = ramp_of(config, slew)
    largest = max((load for copy in loads for load in copy.values()), default=0.0)
    hold = stretch * settle_time(flop, config, largest) + ramp
    lead = hold / 4
    events, now, state = [], hold, (dict(levels), stored)
    for pin, level in moves:
        after_levels = state[0] | {pin: level}
        after = (after_levels, next_stored(flop, state[0], after_levels, state[1]))
        middle = now + share_at_threshold(level > state[0][pin], th) * ramp
        events.append(Event(pin, level, now, middle, (now - lead, now + hold - lead), state, after))
        state, now = after, now + hold
    stop = now
    waves = {pin: wave(vdd, levels[pin], [(event.middle, event.level, ramp) for event in events if event.pin == pin], th)
             for pin in flop.cell.inputs}
    copies = [Copy(waves, copy, levels, stored) for copy in loads]
    measures = []
    for e, event in enumerate(events):
        begin, end = event.window
        into = "rise" if event.level else "fall"
        measures.append(f"meas tran charge_{e} integ i(v{event.pin.lower()}_0) from={begin:g}n to={end:g}n")
        for k, copy in enumerate(loads):
            for supply in corner.levels():
                measures.append(f"meas tran q_{supply}_{e}_{k} integ i(v{supply.lower()}_{k}) from={begin:g}n to={end:g}n")
            before, after = outputs_of(flop, event.before[1]), outputs_of(flop, event.after[1])
            for output in copy:
                if before[output] == after[output]:
                    continue
                out_edge = "rise" if after[output] else "fall"
                first, last = (config["slew_low"], config["slew_high"]) if after[output] else (config["slew_high"], config["slew_low"])
                net, pin = f"{output.lower()}_{k}", f"{event.pin.lower()}_{k}"
                measures += [
                    f"meas tran delay_{e}_{k} trig v({pin}) val={th * vdd:g} {into}=1 td={begin:g}n "
                    f"targ v({net}) val={th * vdd:g} {out_edge}=1 td={begin:g}n",
                    f"meas tran slew_{e}_{k} trig v({net}) val={first * vdd:g} {out_edge}=1 td={begin:g}n "
                    f"targ v({net}) val={last * vdd:g} {out_edge}=1 td={begin:g}n"]
    for k in range(len(loads)):
        for output in flop.cell.outputs:
            for e, at in enumerate([event.at for event in events] + [stop]):
                measures.append(f"meas tran level_{e}_{k}_{output.lower()} find v({output.lower()}_{k}) at={at - lead / 10:g}n")
    text = deck(flop, corner, config, title, copies, stop, ramp, measures)
    return text, names_of(measures), events


def settled_outputs(flop, values, events, count, vdd):
    """Whether every output of every copy stood at its rail before each edge and at the end."""
    states = [event.before[1] for event in events] + [events[-1].after[1]]
    for k in range(count):
        for e, stored in enumerate(states):
            for output, level in outputs_of(flop, stored).items():
                if not runs.at_rail(values[f"level_{e}_{k}_{output.lower()}"], level, vdd):
                    return False
    return True


def event_run(flop, corner, config, title, levels, stored, moves, loads, slew, folder):
    """Run an event deck, doubling its holds while an output has not settled, as the logic cells' runs do."""

    def attempt(stretch):
        text, names, events = event_deck(flop, corner, config, title, levels, stored, moves, loads, slew, stretch)
        values = simulate(folder, text, names)
        return (values, events) if settled_outputs(flop, values, events, len(loads), corner.vdd) else None

    return runs.stretched(attempt, folder)


def output_loads(flop, config):
    """One copy per load on each output, the other output open: [{output: pF}]."""
    loads = [load * flop.cell.drive for load in config["loads_pf"]]
    return [{output: load} for output in (flop.output, flop.inverted) for load in loads]


def capture_moves(flop, value):
    """The clock edge that stores value over its complement."""
    return {flop.clock: 0, flop.data: value, flop.clear: 1}, 1 - value, [(flop.clock, 1)]


def clear_moves(flop, clock):
    """The clear of a stored 1 at a clock level. The data's level moved the clear by under 3 ps at typ
    nominal on the extracted netlist, so it is held low, its slower level, rather than run both ways."""
    return {flop.clock: clock, flop.data: 0, flop.clear: 1}, 1, [(flop.clear, 0)]


def quiet_moves(flop):
    """Edges that leave the outputs still: the clock with the data at the stored value, the data in either
    clock phase, and the clear with a 0 stored."""
    clk, d, rb = flop.clock, flop.data, flop.clear
    return ({clk: 0, d: 0, rb: 1}, 0,
            [(clk, 1), (d, 1), (d, 0), (clk, 0), (d, 1), (rb, 0), (rb, 1), (d, 0)])


# leakage

def leakage_states(flop):
    """[(input levels, stored value)]: every vector with each stored value, and with the clear asserted
    the vectors of the other inputs alone, since the clear fixes the stored value."""
    states = []
    for d, clk, stored in itertools.product((0, 1), repeat=3):
        states.append(({flop.data: d, flop.clock: clk, flop.clear: 1}, stored))
    for d, clk in itertools.product((0, 1), repeat=2):
        states.append(({flop.data: d, flop.clock: clk, flop.clear: 0}, 0))
    return states


# how long the leakage deck holds each copy in its state before the currents are read, in ns
LEAKAGE_HOLD_NS = 2.0


def leakage_deck(flop, corner):
    """Every state as its own copy with its own supplies; each copy's output is read so that a wrong state
    stops the build.

    The latch nodes start from .ic at the stored value and the currents are read after a short transient.
    An operating point with .nodeset lost the stored values where ngspice fell back to gmin stepping
    (the slow corner at speed-up), which drops the nodesets.
    """
    cell, vdd = flop.cell, corner.vdd
    lines = [f"* {cell.name} leakage, corner {corner.name}\n", runs.header(corner), f".include {cell.netlist}\n"]
    names, states = [], leakage_states(flop)
    for k, (levels, stored) in enumerate(states):
        nets = {"VDD": f"vdd_{k}", "VSS": "0", "VNW": f"vnw_{k}", "VPW": f"vpw_{k}"}
        nets |= {pin: f"{pin.lower()}_{k}" for pin in cell.inputs + cell.outputs}
        lines.append(runs.supplies(corner, k))
        lines += [f"v{pin.lower()}_{k} {pin.lower()}_{k} 0 {vdd * level:g}\n" for pin, level in levels.items()]
        lines.append(runs.instance(cell, k, nets))
        master, slave = latch_levels(flop, levels, stored)
        lines.append(f".ic v(x{k}.{flop.master})={vdd * master:g} v(x{k}.{flop.slave})={vdd * slave:g}\n")
    lines.append(f".control\nset num_threads=1\ntran {LEAKAGE_HOLD_NS / 20:g}n {LEAKAGE_HOLD_NS:g}n\n")
    for k in range(len(states)):
        for supply in corner.levels():
            lines.append(f"meas tran i_{supply}_{k} find i(v{supply.lower()}_{k}) at={LEAKAGE_HOLD_NS:g}n\n")
            names.append(f"i_{supply}_{k}")
        lines.append(f"meas tran level_{k} find v({flop.output.lower()}_{k}) at={LEAKAGE_HOLD_NS:g}n\n")
        names.append(f"level_{k}")
    lines.append(".endc\n.end\n")
    return "".join(lines), names, states


def leakage(flop, corner, folder):
    """[(input levels, stored value, watts)] from all supplies."""
    text, names, states = leakage_deck(flop, corner)
    values = simulate(folder, text, names)
    found = []
    for k, (levels, stored) in enumerate(states):
        if abs(values[f"level_{k}"] - corner.vdd * stored) > 0.1 * corner.vdd:
            raise CharacteriseError(f"{folder}: copy {k} did not hold {flop.output} = {stored} at its operating point")
        watts = sum(volts * -values[f"i_{supply}_{k}"] for supply, volts in corner.levels().items())
        found.append((levels, stored, watts))
    return found


def power_of(states, levels, stored):
    for found_levels, found_stored, watts in states:
        if found_levels == levels and found_stored == stored:
            return watts
    raise CharacteriseError(f"no leakage state for {levels} with {stored} stored")


# figures

def event_energy(values, corner, event, e, k, states, load=0.0, rising=False):
    """Energy in pJ drawn from copy k's supplies over the window of event e, less the leakage of the state
    before the input's crossing and of the state after it, and less the load's C V squared where it rises."""
    begin, end = event.window
    standing = (power_of(states, *event.before) * (event.middle - begin) + power_of(states, *event.after) * (end - event.middle)) * 1e-9
    drawn = sum(volts * -values[f"q_{supply}_{e}_{k}"] for supply, volts in corner.levels().items())
    if rising:
        drawn -= load * 1e-12 * corner.vdd ** 2
    return (drawn - standing) * 1e12


@dataclasses.dataclass
class Figures:
    """A flip-flop's figures: arcs {(related pin, output): Tables} as the logic cells', pin energies
    {(pin, when): {edge: [pJ per slew]}}, pin capacitances {pin: {edge: pF}}, constraint tables
    {(kind, pin): {edge: [[ns]]}} and minimum pulse widths {pin: {high or low: [ns per slew]}}."""
    arcs: dict
    pin_energy: dict
    capacitance: dict
    constraints: dict
    widths: dict


def output_figures(flop, corner, config, finished, states, decks):
    """Tables of the arcs from one pin to both outputs, from decks [(label, quiet edge)] whose one edge moves
    both outputs. Where two decks give the same output edge, each is a side state of the other inputs:
    the slowest delay, the largest slew and the largest energy stand in the tables.

    The edge's energy with the lightest load on either output is shared between the two outputs, and the
    energy of the quiet deck's edge of the same pin, which moves no output and which the pin's own power
    group holds, is taken out of both halves.
    """
    loads = [load * flop.cell.drive for load in config["loads_pf"]]
    count = len(loads)
    found = {}
    for s, (label, still) in itertools.product(range(len(config["slews_ns"])), decks):
        (values, (event,), folder), (quiet_values, quiet_events, _) = finished[label, s], finished["quiet", s]
        moved = outputs_of(flop, event.after[1])
        energies = {(output, k): event_energy(values, corner, event, 0, c * count + k, states, load, moved[output] == 1)
                    for c, output in enumerate((flop.output, flop.inverted)) for k, load in enumerate(loads)}
        base = (energies[flop.output, 0] + energies[flop.inverted, 0]) / 2
        unmoved = event_energy(quiet_values, corner, quiet_events[still], still, 0, states)
        for c, output in enumerate((flop.output, flop.inverted)):
            edge = "rise" if moved[output] else "fall"
            for k, load in enumerate(loads):
                copy = c * count + k
                delay, slew = values[f"delay_0_{copy}"] * 1e9, values[f"slew_0_{copy}"] * 1e9
                if not (delay > 0 and slew > 0):
                    raise CharacteriseError(f"{folder}: {event.pin} to {output} at load {load:g} pF gave delay "
                                            f"{delay:g} ns, slew {slew:g} ns")
                found.setdefault((output, edge, s, k), []).append((delay, slew, energies[output, k] - (base + unmoved) / 2))
    tables = {output: Tables({}, {}, {}, {}) for output in (flop.output, flop.inverted)}
    for (output, edge, s, k), sides in found.items():
        for n, name in enumerate(("delay", "slew", "energy")):
            table = getattr(tables[output], name).setdefault(edge, [[0.0] * count for _ in config["slews_ns"]])
            table[s][k] = max(side[n] for side in sides)
    return tables


def pin_figures(flop, corner, config, finished, states):
    """Pin energies over the slews and pin capacitances from the smallest slew's runs."""
    clk, d, rb = flop.clock, flop.data, flop.clear
    # the quiet deck's edges by pin, clock level and edge
    names = {(clk, "", "rise"): 0, (d, clk, "rise"): 1, (d, clk, "fall"): 2, (clk, "", "fall"): 3,
             (d, f"!{clk}", "rise"): 4, (rb, "", "fall"): 5, (rb, "", "rise"): 6, (d, f"!{clk}", "fall"): 7}
    energy = {}
    for (pin, when, edge), e in names.items():
        found = energy.setdefault((pin, when), {})
        found[edge] = [event_energy(finished["quiet", s][0], corner, finished["quiet", s][1][e], e, 0, states)
                       for s in range(len(config["slews_ns"]))]
    capacitance = {pin: {"rise": 0.0, "fall": 0.0} for pin in flop.cell.inputs}
    for label in ("capture1", "capture0", "clear0", "clear1", "quiet"):
        values, events, _ = finished[label, 0]
        for e, event in enumerate(events):
            edge = "rise" if event.level else "fall"
            charge = abs(values[f"charge_{e}"]) / corner.vdd * 1e12
            capacitance[event.pin][edge] = max(capacitance[event.pin][edge], charge)
    return energy, capacitance


CONSTRAINTS = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"), ("recovery", "rise"), ("removal", "rise"))


def start(flop, corner, config, out, pool):
    """Start every run of a flip-flop on the pool; the searches run in threads of their own, which wait on
    the pool for each candidate. Returns what collect() takes."""
    if not flop.cell.netlist.is_file():
        raise CharacteriseError(f"{flop.cell.netlist}: no extracted netlist; run make extract")
    check_nodes(flop)
    name, out = flop.cell.name, Path(out)
    chains = concurrent.futures.ThreadPoolExecutor(max_workers=len(CONSTRAINTS) + 3)
    reference = pool.submit(references, flop, corner, config, out / f"{name}_references")
    searches = {}
    for kind, edge in CONSTRAINTS:
        pin = flop.data if kind in ("setup", "hold") else flop.clear

        def table(kind=kind, edge=edge, pin=pin):
            return search_table(flop, corner, config, kind, edge, pin, config["constrained_slews_ns"],
                                config["clock_slews_ns"], reference.result(), out, pool)

        searches[kind, pin, edge] = chains.submit(table)
    widths = {(flop.clock, "high"): config["clock_slews_ns"], (flop.clock, "low"): config["clock_slews_ns"],
              (flop.clear, "low"): config["constrained_slews_ns"]}
    for (pin, edge), slews in widths.items():
        searches["width", pin, edge] = chains.submit(search_widths, flop, corner, config, pin, edge, slews, out, pool)
    chains.shutdown(wait=False)
    jobs = {}
    small = [{flop.output: config["loads_pf"][0] * flop.cell.drive}]
    decks = {"capture1": (capture_moves(flop, 1), output_loads(flop, config)),
             "capture0": (capture_moves(flop, 0), output_loads(flop, config)),
             "clear0": (clear_moves(flop, 0), output_loads(flop, config)),
             "clear1": (clear_moves(flop, 1), output_loads(flop, config)), "quiet": (quiet_moves(flop), small)}
    for s, slew in enumerate(config["slews_ns"]):
        for label, ((levels, stored, moves), loads) in decks.items():
            folder = out / f"{name}_{label}_slew{s}"
            jobs[label, s] = (pool.submit(event_run, flop, corner, config, f"{label} deck, slew {slew:g} ns",
                                          levels, stored, moves, loads, slew, folder), folder)
    return flop, jobs, pool.submit(leakage, flop, corner, out / f"{name}_leakage"), searches


def collect(started, corner, config):
    """(flop, Figures, leakage states [(levels, stored, watts)]) once every run has finished."""
    flop, jobs, leaking, searches = started
    states = leaking.result()
    finished = {key: (*job.result(), folder) for key, (job, folder) in jobs.items()}
    arcs = {}
    # each output-moving edge with the quiet deck's edge of the same pin that moves no output
    for pin, decks in ((flop.clock, (("capture1", 0), ("capture0", 0))), (flop.clear, (("clear0", 5), ("clear1", 5)))):
        for output, tables in output_figures(flop, corner, config, finished, states, decks).items():
            arcs[pin, output] = tables
    energy, capacitance = pin_figures(flop, corner, config, finished, states)
    constraints, widths = {}, {}
    for key, job in searches.items():
        if key[0] == "width":
            widths.setdefault(key[1], {})[key[2]] = job.result()
        else:
            constraints.setdefault(key[:2], {})[key[2]] = job.result()
    return flop, Figures(arcs, energy, capacitance, constraints, widths), states
