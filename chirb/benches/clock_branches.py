"""clock_branches: the earliest and the latest clock branch of the routed block in ngspice, against OpenSTA."""

import dataclasses
import re
import subprocess
import sys
import time
from pathlib import Path

from ..runs import NUMBER, ROOT, BenchError, simulate
from . import bench_main, environment

BLOCK = ROOT / "build" / "block"
DESIGN = "chirb_block"
CLOCK_PORT = "clk"
# the clock tree holds only these cells, each with its input and output pin
BUFFERS = {"CLKBUF_X4": ("A", "Y"), "CLKBUF_X8": ("A", "Y")}
REGISTERS = {"DFFR_X1": "CLK"}
# cells that clock-tree synthesis hangs on a clock net to balance its load, whose output drives nothing; a
# clock buffer whose output drives no net is such a load too
LOADS = {"INV_X1": ("A", "Y"), "INV_X2": ("A", "Y"), "INV_X4": ("A", "Y"), "BUF_X2": ("A", "Y")} | BUFFERS
SUPPLY_NETS = {"VDD": "vdd", "VSS": "0", "VNW": "vnw", "VPW": "vpw"}
# the Liberty's slew thresholds, 20 % to 80 % of the supply, with a derate of 1
SLEW_SHARE = 0.6
# a zero input slew would give ngspice a vertical edge, so the ramp takes at least this long
RAMP_FLOOR_NS = 0.001
# the reset is released before the clock edge, so that every register holds a known 0
RESET_NS = 0.05
EDGE_NS = 0.2
# a 0.5 ps step cap moved the block's arrivals by less than 0.01 ps from this one
STEP_NS = 0.002
OPTIONS = ".options reltol=1e-5 trtol=1 chgtol=1e-17\n"
UNITS = {"": 1.0, "K": 1e3, "M": 1e-3, "U": 1e-6, "N": 1e-9, "P": 1e-12, "F": 1e-15}

STA_SCRIPT = """read_liberty {liberty}
read_verilog {verilog}
link_design {design}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
puts "slew [get_property [get_ports {port}] slew_max_rise]"
foreach pin [all_registers -clock_pins] {{
  puts "arrival [get_full_name [get_cells -of_objects $pin]] [get_property $pin arrival_max_rise]"
}}
"""



@dataclasses.dataclass
class Net:
    name: str
    pins: dict = dataclasses.field(default_factory=dict)
    capacitors: list = dataclasses.field(default_factory=list)
    resistors: list = dataclasses.field(default_factory=list)


def _unit(line, path, number, base):
    parts = line.split()
    found = re.fullmatch(rf"([A-Z]?){base}", parts[2].upper()) if len(parts) == 3 else None
    if not found or not re.fullmatch(NUMBER, parts[1]) or found[1] not in UNITS:
        raise BenchError(f"{path}:{number}: cannot read the unit in {line!r}")
    return float(parts[1]) * UNITS[found[1]]


def unescaped(name):
    """A SPEF name as OpenSTA and the netlist write it: count\\[6\\] is count[6]."""
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(path):
    """Every net of a SPEF file by name, with its pins (name to direction and cell), and its
    capacitors (node, farad) and resistors (node, node, ohm). A coupling capacitor is grounded on
    the net's own side, as OpenSTA's read_spef does."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("*SPEF"):
        raise BenchError(f"{path}: not a SPEF file (no *SPEF line)")
    names, nets, scale = {}, {}, {"C": None, "R": None}
    section, net = None, None

    def expand(token, number):
        head, colon, pin = token.partition(":")
        if head.startswith("*"):
            if head not in names:
                raise BenchError(f"{path}:{number}: {head} is not in the name map")
            head = names[head]
        return unescaped(head) + colon + pin

    for number, line in enumerate(lines, 1):
        line = line.split("//")[0].strip()
        if not line:
            continue
        word = line.split()[0]
        if word in ("*C_UNIT", "*R_UNIT"):
            scale[word[1]] = _unit(line, path, number, "F" if word == "*C_UNIT" else "OHM")
        elif word in ("*NAME_MAP", "*PORTS", "*CONN", "*CAP", "*RES"):
            section = word
            if word in ("*CONN", "*CAP", "*RES") and net is None:
                raise BenchError(f"{path}:{number}: {word} outside a *D_NET")
        elif word == "*D_NET":
            if net is not None:
                raise BenchError(f"{path}:{number}: *D_NET before the *END of {net.name}")
            parts = line.split()
            if len(parts) != 3 or not re.fullmatch(NUMBER, parts[2]):
                raise BenchError(f"{path}:{number}: cannot read {line!r}")
            net = Net(expand(parts[1], number))
            section = None
        elif word == "*END":
            if net is None:
                raise BenchError(f"{path}:{number}: *END outside a *D_NET")
            nets[net.name] = net
            net = None
        elif section == "*NAME_MAP":
            parts = line.split()
            if len(parts) != 2 or not re.fullmatch(r"\*\d+", parts[0]):
                raise BenchError(f"{path}:{number}: cannot read the name map entry {line!r}")
            names[parts[0]] = parts[1]
        elif section == "*CONN":
            parts = line.split()
            if len(parts) < 3 or parts[0] not in ("*P", "*I") or parts[2] not in ("I", "O", "B"):
                raise BenchError(f"{path}:{number}: cannot read the connection {line!r}")
            cell = parts[parts.index("*D") + 1] if "*D" in parts[:-1] else None
            net.pins[expand(parts[1], number)] = (parts[2], cell)
        elif section == "*CAP":
            parts = line.split()
            if len(parts) not in (3, 4) or not re.fullmatch(NUMBER, parts[-1]):
                raise BenchError(f"{path}:{number}: cannot read the capacitor {line!r}")
            nodes = [expand(token, number) for token in parts[1:-1]]
            own = [node for node in nodes if node in net.pins or node.partition(":")[0] == net.name]
            if not own:
                raise BenchError(f"{path}:{number}: the capacitor {line!r} touches no node of {net.name}")
            net.capacitors.append((own[0], float(parts[-1]) * scale["C"]))
        elif section == "*RES":
            parts = line.split()
            if len(parts) != 4 or not re.fullmatch(NUMBER, parts[3]):
                raise BenchError(f"{path}:{number}: cannot read the resistor {line!r}")
            net.resistors.append((expand(parts[1], number), expand(parts[2], number), float(parts[3]) * scale["R"]))
        elif re.fullmatch(r"\*[A-Z_]+", word) and net is None:
            section = None
        elif section == "*PORTS":
            continue
        else:
            raise BenchError(f"{path}:{number}: cannot read {line!r}")
        if word in ("*CAP", "*RES") and scale["C" if word == "*CAP" else "R"] is None:
            raise BenchError(f"{path}:{number}: {word} before *{word[1]}_UNIT")
    if net is not None:
        raise BenchError(f"{path}: the net {net.name} has no *END")
    if not nets:
        raise BenchError(f"{path}: no *D_NET")
    for net in nets.values():
        unknown = {node for a, b, _ in net.resistors for node in (a, b)} - set(net.pins)
        unknown = {node for node in unknown if node.partition(":")[0] != net.name}
        if unknown:
            raise BenchError(f"{path}: a resistor of {net.name} ends on {sorted(unknown)[0]}, no node of the net")
    return nets


def clock_tree(nets, port=CLOCK_PORT):
    """The nets from the clock port to every register clock pin, the buffers between them, each register's
    clock pin node and each dummy load's input node, all from the SPEF's connections."""
    drives = {}
    for net in nets.values():
        for pin, (direction, cell) in net.pins.items():
            if direction == "O" and ":" in pin:
                drives.setdefault(pin.partition(":")[0], []).append(net.name)
    if port not in nets:
        raise BenchError(f"the SPEF has no net {port}")
    tree, buffers, registers, loads, queue = [], {}, {}, {}, [port]
    while queue:
        name = queue.pop(0)
        if name not in nets:
            raise BenchError(f"the SPEF has no net {name} on the clock tree")
        tree.append(name)
        for pin, (direction, cell) in nets[name].pins.items():
            if direction != "I" or ":" not in pin:
                continue
            instance, _, pin_name = pin.partition(":")
            if cell in REGISTERS and pin_name == REGISTERS[cell]:
                registers[instance] = (cell, pin)
            elif cell in BUFFERS and pin_name == BUFFERS[cell][0] and drives.get(instance):
                outputs = drives[instance]
                if len(outputs) != 1:
                    raise BenchError(f"the clock buffer {instance} drives {len(outputs)} nets in the SPEF")
                buffers[instance] = (cell, pin, f"{instance}:{BUFFERS[cell][1]}")
                queue.append(outputs[0])
            elif cell in LOADS and pin_name == LOADS[cell][0]:
                if drives.get(instance):
                    raise BenchError(f"the clock load {instance} drives {drives[instance][0]}, which the bench cannot model")
                loads[instance] = (cell, pin)
            else:
                raise BenchError(f"the clock net {name} reaches {pin} of {cell}, which the bench cannot model")
    return tree, buffers, registers, loads


def node(name):
    """A SPEF node as an ngspice node name."""
    return "n_" + re.sub(r"[^A-Za-z0-9_]", lambda m: f"_{ord(m[0]):02x}", name)


def wires(nets, names):
    """The resistors and grounded capacitors of the named nets as deck lines."""
    lines = []
    for name in names:
        net = nets[name]
        for k, (a, b, ohm) in enumerate(net.resistors):
            lines.append(f"r{node(name)}_{k} {node(a)} {node(b)} {ohm:g}\n")
        for k, (at, farad) in enumerate(net.capacitors):
            if farad > 0:
                lines.append(f"c{node(name)}_{k} {node(at)} 0 {farad:g}\n")
    return lines


def subcircuits(path):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    return {name.upper(): [port.upper() for port in ports.split() if "=" not in port]
            for name, ports in re.findall(r"(?im)^\s*\.subckt\s+(\S+)([^\n]*)$", text)}


def instance(name, cell, ports, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BenchError(f"{cell} has ports {missing} that the bench does not connect")
    return f"x{name} " + " ".join(nets[port] for port in ports) + f" {cell}\n"


def cells(buffers, registers, ports, loads=None):
    """Every buffer, register and dummy load of the tree, on its own extracted netlist. Each register's reset
    is held low until RESET_NS, its D is low and its outputs are left open, as are the loads' outputs."""
    lines = []
    for name, (cell, into, out) in buffers.items():
        if cell not in ports:
            raise BenchError(f"the extracted netlists hold no {cell}")
        ends = {BUFFERS[cell][0]: node(into), BUFFERS[cell][1]: node(out)}
        lines.append(instance(node(name), cell, ports[cell], SUPPLY_NETS | ends))
    for name, (cell, pin) in registers.items():
        if cell not in ports:
            raise BenchError(f"the extracted netlists hold no {cell}")
        ends = {REGISTERS[cell]: node(pin), "D": "0", "RESET_B": "reset", "Q": f"q_{node(name)}", "QN": f"qn_{node(name)}"}
        lines.append(instance(node(name), cell, ports[cell], SUPPLY_NETS | ends))
    for name, (cell, pin) in (loads or {}).items():
        if cell not in ports:
            raise BenchError(f"the extracted netlists hold no {cell}")
        ends = {LOADS[cell][0]: node(pin), LOADS[cell][1]: f"out_{node(name)}"}
        lines.append(instance(node(name), cell, ports[cell], SUPPLY_NETS | ends))
    return lines


def deck(title, header, netlist, nets, targets, slew_ns, vdd, vpw, vnw, ports):
    """One deck of the whole clock tree; arrival_K is the 50 % delay from the clock port to targets[K]."""
    tree, buffers, registers, loads = clock_tree(nets)
    for register in targets:
        if register not in registers:
            raise BenchError(f"the register {register} has no clock pin on the clock tree of the SPEF")
    ramp = max(slew_ns / SLEW_SHARE, RAMP_FLOOR_NS)
    stop = EDGE_NS + ramp + 2.0
    half = vdd / 2
    lines = [f"* {title}\n", header, f".include {Path(netlist).resolve()}\n",
             f"vdd vdd 0 {vdd:g}\n", f"vpw vpw 0 {vpw:g}\n", f"vnw vnw 0 {vnw:g}\n",
             f"vreset reset 0 pwl(0 0 {RESET_NS:g}n 0 {RESET_NS + 0.01:g}n {vdd:g})\n",
             f"vclk {node(CLOCK_PORT)} 0 pwl(0 0 {EDGE_NS:g}n 0 {EDGE_NS + ramp:g}n {vdd:g})\n"]
    lines += wires(nets, tree)
    lines += cells(buffers, registers, ports, loads)
    lines += [OPTIONS, ".control\nset num_threads=1\n", f"tran {STEP_NS:g}n {stop:g}n 0 {STEP_NS:g}n\n"]
    names = []
    for k, register in enumerate(targets):
        lines.append(f"meas tran arrival_{k} trig v({node(CLOCK_PORT)}) val={half:g} rise=1 "
                     f"targ v({node(registers[register][1])}) val={half:g} rise=1\n")
        names.append(f"arrival_{k}")
    lines.append(".endc\n.end\n")
    return "".join(lines), names


def read_sta(text):
    """The clock port's slew and every register's clock arrival, in ns, from the script's output."""
    slew = re.findall(rf"(?m)^slew ({NUMBER})\s*$", text)
    arrivals = {name: float(value) for name, value in re.findall(rf"(?m)^arrival (\S+) ({NUMBER})\s*$", text)}
    if len(slew) != 1 or not arrivals:
        raise BenchError("OpenSTA printed no clock slew or no register arrival")
    return float(slew[0]), arrivals


def run_sta(folder, liberty, block=BLOCK):
    folder.mkdir(parents=True, exist_ok=True)
    for path in [liberty] + [block / "6_final.v", block / "6_final.sdc", block / "block.spef"]:
        if not path.is_file():
            raise BenchError(f"{path} is missing" + ("; make block writes it" if path.parent == block else ""))
    script = folder / "arrivals.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, verilog=block / "6_final.v", design=DESIGN,
                                        sdc=block / "6_final.sdc", spef=block / "block.spef", port=CLOCK_PORT))
    run = subprocess.run(["sta", "-exit", "-no_init", str(script)], capture_output=True, text=True, cwd=folder)
    (folder / "sta.log").write_text(run.stdout + run.stderr)
    # a warning from read_spef means nets without parasitics, so it stops the bench as an error does
    problem = re.search(r"(?m)^(Error|Warning).*$", run.stdout + run.stderr)
    if run.returncode != 0 or problem:
        raise BenchError(f"OpenSTA failed ({problem[0] if problem else f'exit {run.returncode}'}); see {folder / 'sta.log'}")
    return read_sta(run.stdout)


def extremes(arrivals):
    """The registers with the earliest and the latest arrival, ties broken by name."""
    if len(arrivals) < 2:
        raise BenchError("the block has fewer than two registers")
    ordered = sorted(arrivals, key=lambda name: (arrivals[name], name))
    return ordered[0], ordered[-1]


def skew(arrivals, pair):
    """Arrival of the pair's second register less that of its first."""
    for register in pair:
        if register not in arrivals:
            raise BenchError(f"no arrival for the register {register}")
    return arrivals[pair[1]] - arrivals[pair[0]]


def figures(simulated, reported, pair):
    """arrival_error_pct, the larger branch difference as a share of OpenSTA's arrival, and
    skew_error_ps; arrivals in ns."""
    errors = []
    for register in pair:
        if register not in simulated or register not in reported:
            raise BenchError(f"no arrival for the register {register}")
        if not reported[register] > 0:
            raise BenchError(f"OpenSTA's arrival at {register} is {reported[register]:g} ns")
        errors.append(abs(simulated[register] - reported[register]) / reported[register] * 100)
    return {"arrival_error_pct": max(errors),
            "skew_error_ps": abs(skew(simulated, pair) - skew(reported, pair)) * 1000}


def signoff_lines():
    start = time.monotonic()
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    corner = environment("SIGNOFF_CORNER")
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    vdd, vpw, vnw = (float(environment(f"SIGNOFF_{name}")) for name in ("VDD", "VPW", "VNW"))
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")

    # OpenSTA at the corner's own Liberty
    slew, reported = run_sta(folder / "sta", ROOT / "lib" / f"chirb_{corner}.lib")
    pair = extremes(reported)

    # ngspice on the extracted cells and the routed wires
    nets = read_spef(BLOCK / "block.spef")
    text, names = deck(f"clock_branches, {pair[0]} and {pair[1]}, {corner}", f".include {header}\n",
                       netlist, nets, pair, slew, vdd, vpw, vnw, subcircuits(netlist))
    values = simulate(folder / "tree", text, names)
    simulated = {register: values[f"arrival_{k}"] * 1e9 for k, register in enumerate(pair)}
    for register, arrival in simulated.items():
        if not arrival > 0:
            raise BenchError(f"the simulated arrival at {register} is {arrival:g} ns")
    result = figures(simulated, reported, pair)

    lines = [f"* {role} {register}: OpenSTA {reported[register] * 1000:.2f} ps, ngspice {simulated[register] * 1000:.2f} ps"
             for role, register in zip(("earliest", "latest"), pair)]
    lines.append(f"* skew: OpenSTA {skew(reported, pair) * 1000:.2f} ps, ngspice {skew(simulated, pair) * 1000:.2f} ps, "
                 f"input slew {slew * 1000:.1f} ps, {time.monotonic() - start:.1f} s")
    return lines + [f"{name} = {value:.6g}" for name, value in result.items()]


def main():
    return bench_main("clock_branches", signoff_lines)


if __name__ == "__main__":
    sys.exit(main())
