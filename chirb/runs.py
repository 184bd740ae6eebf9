"""ngspice runs shared by both characterisers and the benches: settings, corners, cells, deck lines, the pool."""

import concurrent.futures
import contextlib
import dataclasses
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from . import build, lef

ROOT = Path(__file__).resolve().parent.parent
SETTINGS = ROOT / "spec" / "characterisation.toml"
LIMITS = ROOT / "signoff" / "chirb.limits.toml"
MODELS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
# cells with a Liberty function, and flip-flops, are characterised; the others are listed by area and pg_pins
LOGIC_CELLS = [name for name in build.CELLS if "function" in build.settings(name)]
FLIPFLOPS = [name for name in build.CELLS if build.settings(name).get("kind") == "flipflop"]
PHYSICAL_CELLS = [name for name in build.CELLS if name not in LOGIC_CELLS + FLIPFLOPS]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# an output counts as settled within this share of the supply of its rail
SETTLED = 0.002
# how many times a deck is run, its hold doubled each time, before an unsettled output stops the build
STRETCHES = 4


class CharacteriseError(RuntimeError):
    """A run failed or printed what could not be read; the message names its folder."""


class BenchError(CharacteriseError):
    """A bench of the sign-off could not form its figures; the message says why."""


class Unfinished(CharacteriseError):
    """A measurement ran past the end of its window: the output had not got there in time."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vpw: float
    vnw: float

    def levels(self):
        """The supplies that carry current and energy, with their voltages; VSS is 0 V."""
        return {"VDD": self.vdd, "VNW": self.vnw, "VPW": self.vpw}


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    function: str
    drive: float
    area: float
    netlist: Path


@dataclasses.dataclass
class Tables:
    """One arc's tables, [slew][load], in ns and pJ, and the pin capacitances in pF."""
    delay: dict
    slew: dict
    energy: dict
    capacitance: dict


# settings

# every key of the settings file, by table, with its type
KEYS = {
    "thresholds": {"delay": float, "slew_low": float, "slew_high": float},
    "tables": {"slews_ns": list, "loads_pf": list},
    "simulation": {"hold_ns": float, "hold_ns_per_pf": float, "step_per_ramp": float, "step_min_ns": float,
                   "step_max_ns": float, "reltol": float, "trtol": float, "chgtol": float},
    "constraints": {"constrained_slews_ns": list, "clock_slews_ns": list, "load_pf": float, "lead_ns": float,
                    "push_out": float, "glitch": float, "removal_margin_ns": float, "width_margin_ns": float,
                    "resolution_ns": float, "bisection_count": int, "first_bracket_ns": list, "start_ns": float,
                    "bracket_ns": float, "widen_count": int, "step_count": int, "monotonic_share": float,
                    "floor_share": float},
}
STEP_KEYS = ("step_per_ramp", "step_min_ns", "step_max_ns", "reltol", "trtol", "chgtol")


def _checked(path, name, table, keys):
    values = {}
    for key, kind in keys.items():
        if key not in table:
            raise CharacteriseError(f"{path}: [{name}] has no {key}")
        value = table[key]
        if kind is float and (isinstance(value, bool) or not isinstance(value, (int, float))):
            raise CharacteriseError(f"{path}: [{name}] {key} = {value!r} is not a number")
        if kind is int and (isinstance(value, bool) or not isinstance(value, int) or value < 1):
            raise CharacteriseError(f"{path}: [{name}] {key} = {value!r} is not a whole number of at least 1")
        if kind is list and not (isinstance(value, list) and all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in value)):
            raise CharacteriseError(f"{path}: [{name}] {key} = {value!r} is not a list of numbers")
        values[key] = value
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise CharacteriseError(f"{path}: [{name}] has unknown keys {unknown}")
    return values


def _step_settings(path, name, values):
    if not 0 < values["step_min_ns"] <= values["step_max_ns"]:
        raise CharacteriseError(f"{path}: [{name}] needs 0 < step_min_ns <= step_max_ns")
    for key in ("step_per_ramp", "reltol", "trtol", "chgtol"):
        if values[key] < 0 or (key != "step_per_ramp" and values[key] == 0):
            raise CharacteriseError(f"{path}: [{name}] {key} = {values[key]!r} is out of range")
    return values


def settings(path=SETTINGS, fine=False):
    """The settings file as one dict; with fine, the [fine] table's step and tolerances replace [simulation]'s."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{path}: {error}") from None
    values = {}
    for name, keys in KEYS.items():
        values |= _checked(path, name, table.get(name, {}), keys)
    unknown = sorted(set(table) - set(KEYS) - {"fine"})
    if unknown:
        raise CharacteriseError(f"{path}: unknown tables {unknown}")
    _step_settings(path, "simulation", values)
    if fine:
        values |= _step_settings(path, "fine", _checked(path, "fine", table.get("fine", {}), dict.fromkeys(STEP_KEYS, float)))
    slews, loads = values["slews_ns"], values["loads_pf"]
    if len(slews) != 5 or len(loads) != 5 or slews != sorted(slews) or loads != sorted(loads):
        raise CharacteriseError(f"{path}: slews and loads must be five rising values each")
    return _constraint_settings(path, values)


def _constraint_settings(path, values):
    def refuse(key, wanted):
        raise CharacteriseError(f"{path}: [constraints] {key} = {values[key]!r} must be {wanted}")

    for key in ("constrained_slews_ns", "clock_slews_ns"):
        found = values[key]
        if len(found) != 3 or found[0] <= 0 or any(a >= b for a, b in zip(found, found[1:])):
            refuse(key, "three rising values above 0")
    low, *rest = values["first_bracket_ns"]
    if len(rest) != 1 or not low < rest[0]:
        refuse("first_bracket_ns", "two rising values")
    for key in ("load_pf", "lead_ns", "resolution_ns", "bracket_ns"):
        if not values[key] > 0:
            refuse(key, "above 0")
    for key in ("push_out", "glitch"):
        if not 0 < values[key] < 0.5:
            refuse(key, "a share between 0 and 0.5")
    for key in ("monotonic_share", "floor_share"):
        if not 0 <= values[key] < 1:
            refuse(key, "a share of 0 or more and below 1")
    for key in ("removal_margin_ns", "width_margin_ns"):
        if values[key] < 0:
            refuse(key, "0 or more")
    return values


# corners and cells

def corners(path=LIMITS):
    found = []
    for entry in tomllib.loads(Path(path).read_text()).get("corner", []):
        params = entry.get("params", {})
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            float(params["vpw"]), float(params["vnw"])))
    if not found:
        raise CharacteriseError(f"{path}: no [[corner]]")
    return found


def load_cell(name, netlists):
    folder = ROOT / "cells" / name
    options = build.settings(name)
    directions = lef.directions_of(folder / f"{name}.v", name)
    ports = tuple(lef.ports_of(folder / f"{name}.cdl", name))
    box = lef_size(name)
    return Cell(name, ports, tuple(p for p in ports if directions.get(p) == "INPUT"),
                tuple(p for p in ports if directions.get(p) == "OUTPUT"), options.get("function", ""),
                float(options.get("drive", 1)), round(box[0] * box[1], 6), Path(netlists) / f"{name}.spice")


def lef_size(name, path=ROOT / "lef" / "chirb.lef"):
    text = Path(path).read_text()
    found = re.search(rf"MACRO {re.escape(name)}\n(?:.*\n)*?\s*SIZE ({NUMBER}) BY ({NUMBER}) ;", text)
    if not found:
        raise CharacteriseError(f"{path}: no SIZE for {name}")
    return float(found[1]), float(found[2])


# deck lines

def header(corner):
    return (f".lib cornerMOSlv.lib {MODELS[corner.process]}\n.temp {corner.temp:g}\n"
            ".options savecurrents=0\n")


def supplies(corner, suffix):
    return "".join(f"v{name.lower()}_{suffix} {name.lower()}_{suffix} 0 {value:g}\n" for name, value in corner.levels().items())


def instance(cell, name, nets):
    return f"x{name} " + " ".join(nets[port] for port in cell.ports) + f" {cell.name}\n"


def step_cap(config, ramp):
    """ngspice's largest internal step for a deck whose input edge takes ramp ns from rail to rail."""
    return min(config["step_max_ns"], max(config["step_min_ns"], config["step_per_ramp"] * ramp))


def options_line(config):
    return f".options reltol={config['reltol']:g} trtol={config['trtol']:g} chgtol={config['chgtol']:g}\n"


def at_rail(level, high, vdd):
    """Whether a node stands within SETTLED of the supply of its rail."""
    return abs(level - (vdd if high else 0.0)) <= SETTLED * vdd


# runs

FAILURE = r"(?i)^\s*(error|fatal)\b|could not find|no such file|simulation interrupted"


def read_values(text, names, folder, optional=()):
    """name = number for every name, from ngspice's output; anything missing or unreadable is an error.

    A measure named in optional may fail to find its edge, and its value is then None.
    """
    for line in text.splitlines():
        if not re.search(FAILURE, line) or any(re.search(rf"(?i)\bmeasure\s+{re.escape(name)}\b", line) for name in optional):
            continue
        kind = Unfinished if re.search(r"(?i)measure.*out of interval", line) else CharacteriseError
        raise kind(f"ngspice failed in {folder}: {line.strip()[:200]}")
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not found and name in optional and re.search(rf"(?im)^\s*meas\w*\s+\w+\s+{re.escape(name)}\s.*failed!$", text):
            values[name] = None
            continue
        if not found:
            raise CharacteriseError(f"{folder}: no value of {name} in the ngspice output")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise CharacteriseError(f"{folder}: {name} = {found[-1]} is not a number") from None
    return values


def simulate(folder, deck, names, optional=()):
    """Run one deck in its own folder with one ngspice thread; return its measured values."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=env)
    text = run.stdout + run.stderr
    (folder / "ngspice.out").write_text(text)
    if run.returncode != 0:
        raise CharacteriseError(f"ngspice exited with {run.returncode} in {folder}")
    return read_values(text, names, folder, optional)


def stretched(attempt, folder):
    """attempt(stretch) with stretch 1, 2, 4 and so on, up to STRETCHES runs, until it returns a result rather
    than None; a measurement that runs past the end of its deck counts as None."""
    last = "an output was still moving"
    for count in range(STRETCHES):
        try:
            found = attempt(2 ** count)
        except Unfinished as error:
            last = str(error)
            continue
        if found is not None:
            return found
    raise CharacteriseError(f"{folder}: an output had not settled to within {SETTLED:.1%} of its rail "
                            f"in {STRETCHES} runs with the hold doubled each time ({last})")


@contextlib.contextmanager
def pool(workers):
    """A pool of workers that each run one deck at a time; a failure cancels the runs not yet started."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as found:
        try:
            yield found
        except CharacteriseError:
            found.shutdown(cancel_futures=True)
            raise
