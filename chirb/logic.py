"""Liberty figures of the logic cells from ngspice runs on the netlists that signoff extract writes."""

import dataclasses
import itertools
import re
from pathlib import Path

from .liberty import when_of
from .runs import (CharacteriseError, Tables, at_rail, header, instance, options_line, simulate, step_cap,
                   stretched, supplies)


@dataclasses.dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str        # positive_unate or negative_unate
    sides: tuple      # each a tuple of (pin, level) for the other inputs
    conditional: bool = False   # an arc of one side state, written with that state as its when

    def when(self):
        """The side state of a conditional arc as a Liberty condition, such as "A0 & !A1"; "" for any other."""
        if not self.conditional:
            return ""
        if len(self.sides) != 1:
            raise CharacteriseError(f"{self.pin} to {self.output}: a conditional arc holds one side state, not {len(self.sides)}")
        return when_of(dict(self.sides[0]))

    def label(self):
        """A name for the arc's run folders: the pin, and the side state's levels where it is conditional."""
        return self.pin + "".join(f"_{pin}{level}" for pin, level in self.sides[0]) if self.when() else self.pin


def evaluate(function, levels):
    """A Liberty function (! & | ^ and parentheses) at the given levels of its pins."""
    text = function
    for pin in sorted(levels, key=len, reverse=True):
        text = re.sub(rf"\b{re.escape(pin)}\b", str(int(levels[pin])), text)
    text = text.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    if re.sub(r"\b(not|and|or)\b|!=|[01()\s]", "", text):
        raise CharacteriseError(f"function {function!r} names a pin that is not an input")
    return bool(eval(text, {"__builtins__": {}}))


def arcs(cell):
    """Each input's arc to the output, with every side state of the other inputs that lets it through.

    An input that moves the output one way under some side states and the other way under others, such
    as a multiplexer's select, has one conditional arc for each side state that lets it through, each with
    its own sense, so that every table holds the delay of exactly the state that its when names.
    """
    if len(cell.outputs) != 1:
        raise CharacteriseError(f"{cell.name}: only cells with one output are characterised")
    found = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        senses = {}
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            low, high = evaluate(cell.function, side | {pin: 0}), evaluate(cell.function, side | {pin: 1})
            if low != high:
                senses[tuple(side.items())] = "positive_unate" if high else "negative_unate"
        if not senses:
            continue
        if len(set(senses.values())) == 1:
            found.append(Arc(pin, cell.outputs[0], next(iter(senses.values())), tuple(senses)))
        else:
            found += [Arc(pin, cell.outputs[0], sense, (side,), True) for side, sense in senses.items()]
    return found


def timing_deck(cell, corner, arc, side, slew, loads, config, stretch=1):
    """One input ramp up then down, driving a copy of the cell per load; measure names end in _K for copy K.

    Each level is held stretch times the settings' hold, and settled_K tells how near the
    output came to its rail just before each input edge and at the end. After the transient, an
    operating point with the input low and one with it high give each supply's standing current.
    """
    vdd, ramp = corner.vdd, slew / (config["slew_high"] - config["slew_low"])
    hold = stretch * (config["hold_ns"] + config["hold_ns_per_pf"] * max(loads) / cell.drive) + ramp
    start, back = hold, 2 * hold + ramp
    stop = back + ramp + hold
    when = f" when {arc.when()}" if arc.conditional else ""
    lines = [f"* {cell.name} {arc.pin} to {arc.output}{when}, slew {slew:g} ns, corner {corner.name}\n", header(corner),
             f".include {cell.netlist}\n",
             f"vin in 0 dc 0 pwl(0 0 {start:g}n 0 {start + ramp:g}n {vdd:g} {back:g}n {vdd:g} {back + ramp:g}n 0)\n"]
    for pin, level in side:
        lines.append(f"v{pin.lower()} side_{pin} 0 {vdd * level:g}\n")
    levels = {"delay": config["delay"] * vdd, "low": config["slew_low"] * vdd, "high": config["slew_high"] * vdd}
    measures, names, standing = [], [], []
    # each edge's window opens a quarter hold before the edge, so that the whole edge is in it
    lead = hold / 4
    windows = {"rise": (start - lead, back - lead, start + ramp / 2), "fall": (back - lead, stop, back + ramp / 2)}
    rising_out = arc.sense == "positive_unate"
    for k, load in enumerate(loads):
        nets = {"VDD": f"vdd_{k}", "VSS": "0", "VNW": f"vnw_{k}", "VPW": f"vpw_{k}", arc.output: f"y_{k}", arc.pin: f"in_{k}"}
        nets |= {pin: f"side_{pin}" for pin, _ in side}
        lines += [supplies(corner, k), f"vi_{k} in in_{k} 0\n", instance(cell, k, nets), f"cl_{k} y_{k} 0 {load:g}p\n"]
        for n, at in enumerate((back, stop)):
            measures.append(f"meas tran settled_{n}_{k} find v(y_{k}) at={at - lead / 10:g}n")
            names.append(f"settled_{n}_{k}")
        for edge, at in enumerate((start, back)):
            into = "rise" if edge == 0 else "fall"
            begin, end, _ = windows[into]
            out = "rise" if rising_out == (edge == 0) else "fall"
            first, last = (levels["low"], levels["high"]) if out == "rise" else (levels["high"], levels["low"])
            tag = f"{into}_{k}"
            measures += [
                f"meas tran delay_{tag} trig v(in) val={levels['delay']:g} {into}=1 td={at:g}n targ v(y_{k}) val={levels['delay']:g} {out}=1 td={at:g}n",
                f"meas tran slew_{tag} trig v(y_{k}) val={first:g} {out}=1 td={at:g}n targ v(y_{k}) val={last:g} {out}=1 td={at:g}n",
                f"meas tran charge_{tag} integ i(vi_{k}) from={begin:g}n to={end:g}n",
            ]
            names += [f"delay_{tag}", f"slew_{tag}", f"charge_{tag}"]
            for supply in corner.levels():
                source = f"v{supply.lower()}_{k}"
                measures.append(f"meas tran q_{supply}_{tag} integ i({source}) from={begin:g}n to={end:g}n")
                names.append(f"q_{supply}_{tag}")
        for supply in corner.levels():
            standing.append((f"i_{supply}_{{level}}_{k}", f"i(v{supply.lower()}_{k})"))
    lines.append(options_line(config))
    lines.append(".control\nset num_threads=1\n")
    lines.append(f"tran {step_cap(config, ramp):g}n {stop:g}n 0 {step_cap(config, ramp):g}n\n")
    lines += [line + "\n" for line in measures]
    # the transient's last current would still hold the tail of a heavy load's edge, so the standing
    # currents come from operating points
    for level, volts in (("low", 0.0), ("high", vdd)):
        lines.append(f"alter vin dc = {volts:g}\nop\n")
        for name, current in standing:
            lines.append(f"let {name.format(level=level)} = {current}\nprint {name.format(level=level)}\n")
            names.append(name.format(level=level))
    lines.append(".endc\n.end\n")
    return "".join(lines), names, windows


def leakage_deck(cell, corner):
    """Every input vector as its own copy with its own supplies, at the operating point, with each output's level."""
    lines = [f"* {cell.name} leakage, corner {corner.name}\n", header(corner), f".include {cell.netlist}\n"]
    names, vectors = [], list(itertools.product((0, 1), repeat=len(cell.inputs)))
    for k, vector in enumerate(vectors):
        nets = {"VDD": f"vdd_{k}", "VSS": "0", "VNW": f"vnw_{k}", "VPW": f"vpw_{k}"}
        nets |= {pin: f"in{k}_{pin}" for pin in cell.inputs} | {pin: f"out{k}_{pin}" for pin in cell.outputs}
        lines.append(supplies(corner, k))
        lines += [f"vin{k}_{pin.lower()} in{k}_{pin} 0 {corner.vdd * level:g}\n" for pin, level in zip(cell.inputs, vector)]
        lines.append(instance(cell, k, nets))
        names += [f"i_{supply}_{k}" for supply in corner.levels()] + [f"v_{pin}_{k}" for pin in cell.outputs]
    lines.append(".control\nset num_threads=1\nop\n")
    lines += [f"let i_{supply}_{k} = i(v{supply.lower()}_{k})\nprint i_{supply}_{k}\n"
              for k in range(len(vectors)) for supply in corner.levels()]
    lines += [f"let v_{pin}_{k} = v(out{k}_{pin})\nprint v_{pin}_{k}\n" for k in range(len(vectors)) for pin in cell.outputs]
    lines.append(".endc\n.end\n")
    return "".join(lines), names, vectors


def supply_energy(values, corner, into, k, window):
    """Energy drawn from the supplies of copy k over an edge's window, less what the standing currents would
    have drawn: the state's before the input's midpoint and the next state's after it, in J."""
    begin, end, middle = window
    before, after = ("low", "high") if into == "rise" else ("high", "low")
    total = 0.0
    for supply, volts in corner.levels().items():
        charge = -values[f"q_{supply}_{into}_{k}"]
        standing = -(values[f"i_{supply}_{before}_{k}"] * (middle - begin) + values[f"i_{supply}_{after}_{k}"] * (end - middle)) * 1e-9
        total += volts * (charge - standing)
    return total


def settled(values, corner, arc, count):
    """Whether every copy's output reached its rail before the second edge and at the end."""
    rising_first = arc.sense == "positive_unate"
    for k in range(count):
        for n, high in enumerate((rising_first, not rising_first)):
            if not at_rail(values[f"settled_{n}_{k}"], high, corner.vdd):
                return False
    return True


def timing_run(cell, corner, arc, side, slew, loads, config, folder):
    """Run the deck, holding each level twice as long each time an output has not settled."""

    def attempt(stretch):
        deck, names, windows = timing_deck(cell, corner, arc, side, slew, loads, config, stretch)
        values = simulate(folder, deck, names)
        return (values, windows) if settled(values, corner, arc, len(loads)) else None

    return stretched(attempt, folder)


def submit_arc(cell, corner, arc, config, out, pool):
    """Start every run of one arc: {(slew index, side index): (future, folder)}."""
    loads = [load * cell.drive for load in config["loads_pf"]]
    jobs = {}
    for s, slew in enumerate(config["slews_ns"]):
        for n, side in enumerate(arc.sides):
            folder = Path(out) / f"{cell.name}_{arc.label()}_side{n}_slew{s}"
            jobs[s, n] = (pool.submit(timing_run, cell, corner, arc, side, slew, loads, config, folder), folder)
    return jobs


def characterise_arc(cell, corner, arc, config, out, pool):
    return collect_arc(cell, corner, arc, config, submit_arc(cell, corner, arc, config, out, pool))


def run_figures(values, windows, corner, arc, loads, folder):
    """{(output edge, load index): (delay ns, slew ns, energy pJ)} of one run, as the Liberty tables take them."""
    figures = {}
    for k, load in enumerate(loads):
        for into in ("rise", "fall"):
            out_edge = "rise" if (arc.sense == "positive_unate") == (into == "rise") else "fall"
            tag = f"{into}_{k}"
            delay, slew = values[f"delay_{tag}"] * 1e9, values[f"slew_{tag}"] * 1e9
            if not (delay > 0 and slew > 0):
                raise CharacteriseError(f"{folder}: {arc.pin} {into} at load {load:g} pF gave delay {delay:g} ns, slew {slew:g} ns")
            energy = supply_energy(values, corner, into, k, windows[into])
            if out_edge == "rise":
                energy -= load * 1e-12 * corner.vdd ** 2
            figures[out_edge, k] = (delay, slew, energy * 1e12)
    return figures


def collect_arc(cell, corner, arc, config, jobs):
    """The arc's tables from its finished runs."""
    slews, loads = config["slews_ns"], [load * cell.drive for load in config["loads_pf"]]
    empty = lambda: {edge: [[0.0] * len(loads) for _ in slews] for edge in ("rise", "fall")}
    tables = Tables(empty(), empty(), empty(), {})
    charges = {"rise": [], "fall": []}
    for (s, n), (future, folder) in jobs.items():
        values, windows = future.result()
        for (out_edge, k), (delay, slew, energy) in run_figures(values, windows, corner, arc, loads, folder).items():
            # the slowest side state stands in the tables
            if n == 0 or delay > tables.delay[out_edge][s][k]:
                tables.delay[out_edge][s][k] = delay
            tables.slew[out_edge][s][k] = max(tables.slew[out_edge][s][k], slew)
            tables.energy[out_edge][s][k] = max(tables.energy[out_edge][s][k], energy) if n else energy
        for into in ("rise", "fall"):
            if s == 0:
                charges[into].append(abs(values[f"charge_{into}_0"]) / corner.vdd * 1e12)
    tables.capacitance = {edge: max(found) for edge, found in charges.items()}
    return tables


def accuracy(fine, figures, time_pct=1.0, time_ps=1.0, energy_pct=1.0):
    """[(kind, share of its allowance, text)] for every figure of a run against the same point of the fine run.

    Delays and slews are allowed time_pct or time_ps, whichever is larger, and energies energy_pct of the
    pin's rise plus fall energy at the same point, because one edge's energy can lie near zero.
    """
    if not fine or set(fine) != set(figures):
        raise CharacteriseError(f"the runs differ in their points: {sorted(set(fine) ^ set(figures))}")
    found = []
    for (edge, k), (delay, slew, energy) in sorted(fine.items()):
        other = figures[edge, k]
        for label, reference, value in (("delay", delay, other[0]), ("slew", slew, other[1])):
            allowed = max(time_pct / 100 * abs(reference), time_ps / 1000)
            found.append((label, abs(value - reference) / allowed,
                          f"{edge} {label} at load {k}: {value * 1000:.2f} ps against {reference * 1000:.2f} ps"))
        both = sum(abs(fine[one, k][2]) for one in ("rise", "fall"))
        found.append(("energy", abs(other[2] - energy) / (energy_pct / 100 * both),
                      f"{edge} energy at load {k}: {other[2] * 1e3:.4f} fJ against {energy * 1e3:.4f} fJ "
                      f"(rise plus fall {both * 1e3:.4f} fJ)"))
    return found


def accuracy_problems(fine, figures, **allowances):
    """The texts of accuracy()'s figures that exceed their allowance."""
    return [text for _, share, text in accuracy(fine, figures, **allowances) if share > 1]


def characterise_leakage(cell, corner, out, pool):
    deck, names, vectors = leakage_deck(cell, corner)
    folder = Path(out) / f"{cell.name}_leakage"
    return pool.submit(simulate, folder, deck, names), vectors


def leakage_states(cell, corner, values, vectors):
    """[(input levels, watts)] for every input vector, from all supplies. An output away from the rail that the
    function gives, as a tie cell's would be with its function wrong, stops the build."""
    states = []
    for k, vector in enumerate(vectors):
        levels = dict(zip(cell.inputs, vector))
        high = evaluate(cell.function, levels)
        for pin in cell.outputs:
            if not at_rail(values[f"v_{pin}_{k}"], high, corner.vdd):
                raise CharacteriseError(f"{cell.name}: {pin} is at {values[f'v_{pin}_{k}']:.4g} V with inputs {levels or 'none'} "
                                        f"at {corner.name}, not at the {'high' if high else 'low'} rail that {cell.function!r} gives")
        watts = sum(volts * -values[f"i_{supply}_{k}"] for supply, volts in corner.levels().items())
        states.append((levels, watts))
    return states


def start(cell, corner, config, out, pool):
    """Start every run of a logic cell on the pool; returns what collect() takes."""
    if not cell.netlist.is_file():
        raise CharacteriseError(f"{cell.netlist}: no extracted netlist; run make extract")
    jobs = {arc: submit_arc(cell, corner, arc, config, out, pool) for arc in arcs(cell)}
    return cell, jobs, characterise_leakage(cell, corner, out, pool)


def collect(started, corner, config):
    """(cell, {arc: Tables}, leakage states) once every run has finished."""
    cell, jobs, (leakage, vectors) = started
    tables = {arc: collect_arc(cell, corner, arc, config, found) for arc, found in jobs.items()}
    return cell, tables, leakage_states(cell, corner, leakage.result(), vectors)
