"""Liberty text of characterised cells, and reading it back with liberty-parser."""

import re

from liberty.parser import parse_liberty

GENERATOR = "python -m chirb.characterise"


def _row(values, digits=5):
    return ", ".join(f"{value:.{digits}g}" for value in values)


def _table(kind, template, slews, loads, values, indent):
    rows = ", \\\n".join(f'{indent}    "{_row(row)}"' for row in values)
    return (f"{indent}{kind} ({template}) {{\n{indent}  index_1 (\"{_row(slews)}\");\n"
            f"{indent}  index_2 (\"{_row(loads)}\");\n{indent}  values ( \\\n{rows});\n{indent}}}\n")


def _table_1d(kind, template, index, values, indent):
    return (f"{indent}{kind} ({template}) {{\n{indent}  index_1 (\"{_row(index)}\");\n"
            f"{indent}  values (\"{_row(values)}\");\n{indent}}}\n")


def when_of(levels):
    """Input levels as a Liberty when, such as "A0 & !A1"."""
    return " & ".join(pin if level else f"!{pin}" for pin, level in levels.items())


def _leakage(levels, watts, indent):
    """One leakage_power group; a cell without inputs, such as a tie cell, has one state and no condition."""
    when = f'{indent}  when : "{when_of(levels)}";\n' if levels else ""
    return f"{indent}leakage_power () {{\n{when}{indent}  value : {watts:.5g};\n{indent}}}\n"


def _pg_pins(ports, indent):
    kinds = {"VDD": "primary_power", "VSS": "primary_ground", "VNW": "nwell", "VPW": "pwell"}
    return "".join(f"{indent}pg_pin ({port}) {{\n{indent}  pg_type : {kinds[port]};\n{indent}  voltage_name : {port};\n{indent}}}\n"
                   for port in ports if port in kinds)


def cell_text(cell, arcs, states, config):
    slews = config["slews_ns"]
    loads = [load * cell.drive for load in config["loads_pf"]]
    leak = [watts * 1e12 for _, watts in states]
    out = [f"  cell ({cell.name}) {{\n", f"    area : {cell.area:g};\n",
           f"    cell_leakage_power : {sum(leak) / len(leak):.5g};\n"]
    for (levels, _), watts in zip(states, leak):
        out.append(_leakage(levels, watts, "    "))
    out.append(_pg_pins(cell.ports, "    "))
    # a pin with an arc for each side state takes the largest capacitance over them
    by_pin = {}
    for arc, tables in arcs.items():
        found = by_pin.setdefault(arc.pin, {})
        for edge, value in tables.capacitance.items():
            found[edge] = max(found.get(edge, value), value)
    for pin in cell.inputs:
        caps = by_pin[pin]
        out.append(f"    pin ({pin}) {{\n      direction : input;\n      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
                   f"      capacitance : {(caps['rise'] + caps['fall']) / 2:.5g};\n"
                   f"      rise_capacitance : {caps['rise']:.5g};\n      fall_capacitance : {caps['fall']:.5g};\n    }}\n")
    for output in cell.outputs:
        out.append(f"    pin ({output}) {{\n      direction : output;\n      function : \"{cell.function}\";\n"
                   f"      related_power_pin : VDD;\n      related_ground_pin : VSS;\n      max_capacitance : {loads[-1]:.5g};\n")
        for arc, tables in arcs.items():
            if arc.output != output:
                continue
            when = f"        when : \"{arc.when()}\";\n" if arc.conditional else ""
            out.append(f"      timing () {{\n        related_pin : \"{arc.pin}\";\n{when}        timing_sense : {arc.sense};\n"
                       "        timing_type : combinational;\n")
            for kind, source in (("cell_rise", tables.delay["rise"]), ("rise_transition", tables.slew["rise"]),
                                 ("cell_fall", tables.delay["fall"]), ("fall_transition", tables.slew["fall"])):
                out.append(_table(kind, "delay_5x5", slews, loads, source, "        "))
            out.append("      }\n")
            out.append(f"      internal_power () {{\n        related_pin : \"{arc.pin}\";\n{when}")
            for kind, source in (("rise_power", tables.energy["rise"]), ("fall_power", tables.energy["fall"])):
                out.append(_table(kind, "energy_5x5", slews, loads, source, "        "))
            out.append("      }\n")
        out.append("    }\n")
    out.append("  }\n")
    return "".join(out)


def _input_pin(pin, caps, indent, clock=False):
    return (f"{indent}pin ({pin}) {{\n{indent}  direction : input;\n" + (f"{indent}  clock : true;\n" if clock else "")
            + f"{indent}  related_power_pin : VDD;\n{indent}  related_ground_pin : VSS;\n"
            f"{indent}  capacitance : {(caps['rise'] + caps['fall']) / 2:.5g};\n"
            f"{indent}  rise_capacitance : {caps['rise']:.5g};\n{indent}  fall_capacitance : {caps['fall']:.5g};\n")


def _constraint(related, kind, tables, slews, clock_slews, indent):
    out = [f"{indent}timing () {{\n{indent}  related_pin : \"{related}\";\n{indent}  timing_type : {kind};\n"]
    for edge in ("rise", "fall"):
        if edge in tables:
            out.append(_table(f"{edge}_constraint", "constraint_3x3", slews, clock_slews, tables[edge], indent + "  "))
    return "".join(out) + f"{indent}}}\n"


def _widths(pin, widths, slews, indent):
    out = [f"{indent}timing () {{\n{indent}  related_pin : \"{pin}\";\n{indent}  timing_type : min_pulse_width;\n"]
    for kind, level in (("rise_constraint", "high"), ("fall_constraint", "low")):
        if level in widths:
            out.append(_table_1d(kind, "width_3", slews, widths[level], indent + "  "))
    return "".join(out) + f"{indent}}}\n"


def _pin_power(energies, slews, indent):
    out = []
    for when, edges in energies:
        out.append(f"{indent}internal_power () {{\n" + (f"{indent}  when : \"{when}\";\n" if when else ""))
        out += [_table_1d(f"{edge}_power", "energy_5", slews, edges[edge], indent + "  ") for edge in ("rise", "fall")]
        out.append(f"{indent}}}\n")
    return "".join(out)


def flipflop_text(flop, figures, states, config):
    """A flip-flop with an active-low clear: its ff group, constraints, pulse widths, arcs and power."""
    cell = flop.cell
    slews, loads = config["slews_ns"], [load * cell.drive for load in config["loads_pf"]]
    constrained, clock_slews = config["constrained_slews_ns"], config["clock_slews_ns"]
    leak = [watts * 1e12 for *_, watts in states]
    out = [f"  cell ({cell.name}) {{\n", f"    area : {cell.area:g};\n", f"    cell_leakage_power : {sum(leak) / len(leak):.5g};\n"]
    for (levels, stored, _), watts in zip(states, leak):
        # with the clear asserted the stored value is fixed, so the output is left out of the condition
        state = levels | ({flop.output: stored} if levels[flop.clear] else {})
        out.append(_leakage(state, watts, "    "))
    out.append(_pg_pins(cell.ports, "    "))
    out.append(f"    ff (IQ, IQN) {{\n      clocked_on : \"{flop.clock}\";\n      next_state : \"{flop.data}\";\n"
               f"      clear : \"!{flop.clear}\";\n    }}\n")
    energy = {pin: [(when, edges) for (found, when), edges in figures.pin_energy.items() if found == pin] for pin in cell.inputs}
    for pin in cell.inputs:
        out.append(_input_pin(pin, figures.capacitance[pin], "    ", clock=pin == flop.clock))
        if pin == flop.data:
            for kind in ("setup", "hold"):
                out.append(_constraint(flop.clock, f"{kind}_rising", figures.constraints[kind, pin], constrained, clock_slews, "      "))
        if pin == flop.clear:
            for kind in ("recovery", "removal"):
                out.append(_constraint(flop.clock, f"{kind}_rising", figures.constraints[kind, pin], constrained, clock_slews, "      "))
        if pin in figures.widths:
            out.append(_widths(pin, figures.widths[pin], clock_slews if pin == flop.clock else constrained, "      "))
        out.append(_pin_power(energy[pin], slews, "      "))
        out.append("    }\n")
    for output, function in ((flop.output, "IQ"), (flop.inverted, "IQN")):
        out.append(f"    pin ({output}) {{\n      direction : output;\n      function : \"{function}\";\n"
                   f"      related_power_pin : VDD;\n      related_ground_pin : VSS;\n      max_capacitance : {loads[-1]:.5g};\n")
        # the clear moves the output down and its complement up. OpenSTA takes a clear arc as one that ends
        # low and drops it from an output without a cell_fall, so the complement's arc is of type preset
        clearing = ("clear", "positive_unate") if output == flop.output else ("preset", "negative_unate")
        for related, kind, sense in ((flop.clock, "rising_edge", "non_unate"), (flop.clear, *clearing)):
            tables = figures.arcs[related, output]
            out.append(f"      timing () {{\n        related_pin : \"{related}\";\n        timing_sense : {sense};\n"
                       f"        timing_type : {kind};\n")
            for edge in ("rise", "fall"):
                if edge in tables.delay:
                    out.append(_table(f"cell_{edge}", "delay_5x5", slews, loads, tables.delay[edge], "        "))
                    out.append(_table(f"{edge}_transition", "delay_5x5", slews, loads, tables.slew[edge], "        "))
            out.append("      }\n")
        for related in (flop.clock, flop.clear):
            tables = figures.arcs[related, output]
            out.append(f"      internal_power () {{\n        related_pin : \"{related}\";\n")
            for edge in ("rise", "fall"):
                if edge in tables.energy:
                    out.append(_table(f"{edge}_power", "energy_5x5", slews, loads, tables.energy[edge], "        "))
            out.append("      }\n")
        out.append("    }\n")
    out.append("  }\n")
    return "".join(out)


def physical_text(name, ports, area):
    return (f"  cell ({name}) {{\n    area : {area:g};\n    dont_touch : true;\n    dont_use : true;\n"
            f"    cell_leakage_power : 0;\n{_pg_pins(ports, '    ')}  }}\n")


def library(corner, config, results, physical):
    name = f"chirb_{corner.name}"
    slews, loads = config["slews_ns"], config["loads_pf"]
    pct = {key: round(config[key] * 100) for key in ("delay", "slew_low", "slew_high")}
    head = [f"/* Generated by {GENERATOR} from ngspice runs on the netlists of signoff extract; do not edit. */\n",
            f"library ({name}) {{\n",
            f"  comment : \"Chirb cells at {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, VPW {corner.vpw:g} V, VNW {corner.vnw:g} V\";\n",
            "  delay_model : table_lookup;\n  capacitive_load_unit (1,pf);\n  current_unit : \"1uA\";\n",
            "  leakage_power_unit : \"1pW\";\n  pulling_resistance_unit : \"1kohm\";\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n",
            f"  input_threshold_pct_fall : {pct['delay']};\n  input_threshold_pct_rise : {pct['delay']};\n",
            f"  output_threshold_pct_fall : {pct['delay']};\n  output_threshold_pct_rise : {pct['delay']};\n",
            f"  slew_lower_threshold_pct_fall : {pct['slew_low']};\n  slew_lower_threshold_pct_rise : {pct['slew_low']};\n",
            f"  slew_upper_threshold_pct_fall : {pct['slew_high']};\n  slew_upper_threshold_pct_rise : {pct['slew_high']};\n",
            "  slew_derate_from_library : 1;\n",
            f"  nom_process : 1;\n  nom_temperature : {corner.temp:g};\n  nom_voltage : {corner.vdd:g};\n",
            f"  default_max_transition : {slews[-1]:g};\n",
            f"  voltage_map (VDD, {corner.vdd:g});\n  voltage_map (VSS, 0);\n",
            f"  voltage_map (VNW, {corner.vnw:g});\n  voltage_map (VPW, {corner.vpw:g});\n",
            f"  operating_conditions ({corner.name}) {{\n    process : 1;\n    temperature : {corner.temp:g};\n    voltage : {corner.vdd:g};\n  }}\n",
            f"  default_operating_conditions : {corner.name};\n",
            "  lu_table_template (delay_5x5) {\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
            f"    index_1 (\"{_row(slews)}\");\n    index_2 (\"{_row(loads)}\");\n  }}\n",
            "  power_lut_template (energy_5x5) {\n    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n"
            f"    index_1 (\"{_row(slews)}\");\n    index_2 (\"{_row(loads)}\");\n  }}\n"]
    # a flip-flop is told apart by its clock pin
    if any(hasattr(cell, "clock") for cell, _, _ in results.values()):
        constrained, clock_slews = config["constrained_slews_ns"], config["clock_slews_ns"]
        head += ["  lu_table_template (constraint_3x3) {\n    variable_1 : constrained_pin_transition;\n"
                 f"    variable_2 : related_pin_transition;\n    index_1 (\"{_row(constrained)}\");\n"
                 f"    index_2 (\"{_row(clock_slews)}\");\n  }}\n",
                 "  lu_table_template (width_3) {\n    variable_1 : related_pin_transition;\n"
                 f"    index_1 (\"{_row(clock_slews)}\");\n  }}\n",
                 "  power_lut_template (energy_5) {\n    variable_1 : input_transition_time;\n"
                 f"    index_1 (\"{_row(slews)}\");\n  }}\n"]
    body = [(flipflop_text if hasattr(cell, "clock") else cell_text)(cell, arcs, states, config)
            for cell, arcs, states in results.values()]
    body += [physical_text(*entry) for entry in physical]
    return "".join(head + body) + "}\n"


def read(path):
    """The library group of a Liberty file, by liberty-parser."""
    with open(path) as handle:
        return parse_liberty(handle.read())


def numbers(text):
    return [float(x) for x in re.split(r"[,\s]+", str(text).strip('"').strip()) if x]


def timing_type(timing):
    return str(timing["timing_type"] or "combinational")


def timing_when(timing):
    """The when of a timing group without its quotes, "" where it has none."""
    return str(timing["when"] or "").strip('"')


def timing_table(library, cell, pin, related, kind, of_type=None, when=""):
    """(index_1, index_2, values) of one table of the arc related -> pin, as lists of floats; with of_type,
    of the timing group of that timing_type, and with when, of the group of that condition (by default the
    group that has none). A table of one index has index_2 [] and one row."""
    group = library.get_group("cell", cell).get_group("pin", pin)
    for timing in group.get_groups("timing"):
        if (str(timing["related_pin"]).strip('"') == related and of_type in (None, timing_type(timing))
                and timing_when(timing) == when):
            found = timing.get_groups(kind)
            if not found:
                continue
            table, = found
            second = table["index_2"]
            return (numbers(table["index_1"][0]), numbers(second[0]) if second else [],
                    [numbers(row) for row in table["values"]])
    raise KeyError(f"no {kind} of {related} to {pin}{f' when {when}' if when else ''} in {cell}")


CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")


def pin_capacitances(library, source):
    """{(cell, pin): {kind: pF}} for every input pin of every cell that has pins."""
    found = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            if str(pin["direction"]) != "input":
                continue
            values = {}
            for kind in CAPACITANCES:
                try:
                    values[kind] = float(pin[kind])
                except (TypeError, ValueError):
                    raise ValueError(f"{source}: {name} pin {pin.args[0]} has no readable {kind}") from None
            found[name, str(pin.args[0]).strip('"')] = values
    return found


def capacitance_spread(reference, other, limit_pct, names=("reference", "other")):
    """Each pin capacitance of other within limit_pct of reference's; a problem for each that is not, or is missing."""
    problems = []
    for key in sorted(set(reference) | set(other)):
        if key not in reference or key not in other:
            problems.append(f"{key[0]} pin {key[1]} is in {names[0] if key in reference else names[1]} only")
            continue
        for kind, value in reference[key].items():
            change = 100 * (other[key][kind] - value) / value
            if abs(change) > limit_pct:
                problems.append(f"{key[0]} pin {key[1]} {kind}: {other[key][kind]:g} pF in {names[1]} is {change:+.1f} % "
                                f"from {value:g} pF in {names[0]}")
    return problems


# the middle of a 5 by 5 delay table: its middle three input slews and its middle three loads
MIDDLE = slice(1, 4)


def rise_fall_spread(rise, fall):
    """(per cent, slew index, load index) of the largest difference between two 5 by 5 tables over their
    middle, in per cent of the smaller of the two values there."""
    for kind, table in (("cell_rise", rise), ("cell_fall", fall)):
        if len(table) != 5 or any(len(row) != 5 for row in table):
            raise ValueError(f"{kind} is not a 5 by 5 table")
    worst = None
    for i in range(5)[MIDDLE]:
        for j in range(5)[MIDDLE]:
            smaller = min(rise[i][j], fall[i][j])
            if not smaller > 0:
                raise ValueError(f"cell_rise {rise[i][j]} and cell_fall {fall[i][j]} at slew {i}, load {j}")
            spread = 100 * abs(rise[i][j] - fall[i][j]) / smaller
            if worst is None or spread > worst[0]:
                worst = (spread, i, j)
    return worst


def rise_fall_balance(library, cell, pin="Y", related="A"):
    """rise_fall_spread of cell_rise and cell_fall of a cell's arc related -> pin; a missing cell or table
    raises ValueError."""
    try:
        rise = timing_table(library, cell, pin, related, "cell_rise")[2]
        fall = timing_table(library, cell, pin, related, "cell_fall")[2]
    except (AssertionError, AttributeError, KeyError) as error:
        raise ValueError(f"{cell}: no cell_rise and cell_fall of {related} to {pin} ({error})") from None
    try:
        return rise_fall_spread(rise, fall)
    except ValueError as error:
        raise ValueError(f"{cell}: {error}") from None
