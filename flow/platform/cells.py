"""Every cell and pin that the platform's configuration names, found in the LEF and in the Liberty.

python cells.py CONFIG_MK LEF LIBERTY
"""

import re
import sys
from pathlib import Path

# the variables that name cells, and whether each cell is followed by pins
CELL_VARIABLES = {
    "DONT_USE_CELLS": False,
    "FILL_CELLS": False,
    "CTS_BUF_LIST": False,
    "CTS_ROOT_BUF": False,
    "CTS_SINK_BUF": False,
    "ABC_DRIVER_CELL": False,
    "TIEHI_CELL_AND_PORT": True,
    "TIELO_CELL_AND_PORT": True,
    "MIN_BUF_CELL_AND_PORTS": True,
}
ASSIGNMENT = re.compile(r"^(?:export\s+)?([A-Z_][A-Z0-9_]*)\s*(?:\?=|:=|=)\s*(.*?)\s*$")


class ConfigError(ValueError):
    pass


def named(text, source="the configuration"):
    """{variable: (cell, [pins])} of every cell-naming variable set in a make file's text, each set once."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#")[0].strip()
        match = ASSIGNMENT.match(line)
        if not match or match[1] not in CELL_VARIABLES:
            continue
        if match[1] in found:
            raise ConfigError(f"{source}:{number}: {match[1]} is set twice")
        words = match[2].split()
        if not words or any("$" in word for word in words):
            raise ConfigError(f"{source}:{number}: {match[1]} names no plain cell")
        found[match[1]] = [(words[0], words[1:])] if CELL_VARIABLES[match[1]] else [(word, []) for word in words]
    missing = sorted(set(CELL_VARIABLES) - set(found))
    if missing:
        raise ConfigError(f"{source}: {', '.join(missing)} not set")
    return found


def lef_pins(text):
    """{macro: {pins}} of a LEF text."""
    macros = {}
    for name, body in re.findall(r"(?ms)^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text):
        macros[name] = set(re.findall(r"(?m)^\s*PIN\s+(\S+)\s*$", body))
    return macros


def liberty_pins(text):
    """{cell: {pins}} of a Liberty text."""
    cells, current = {}, None
    for line in text.splitlines():
        cell = re.match(r"\s*cell\s*\(\s*\"?([^\"\s)]+)\"?\s*\)", line)
        if cell:
            current = cells.setdefault(cell[1], set())
            continue
        pin = re.match(r"\s*(?:pin|pg_pin)\s*\(\s*\"?([^\"\s)]+)\"?\s*\)", line)
        if pin and current is not None:
            current.add(pin[1])
    return cells


def problems(config, lef, liberty):
    """Each cell or pin that the configuration names and the LEF or the Liberty lacks."""
    views = {"the LEF": lef_pins(Path(lef).read_text()), "the Liberty": liberty_pins(Path(liberty).read_text())}
    for view, cells in views.items():
        if not cells:
            raise ConfigError(f"{lef if view == 'the LEF' else liberty}: no cell")
    found = []
    for variable, entries in named(Path(config).read_text(), config).items():
        for cell, pins in entries:
            for view, cells in views.items():
                if cell not in cells:
                    found.append(f"{variable} names {cell}, which {view} lacks")
                    continue
                found += [f"{variable} names {cell}/{pin}, which {view} lacks" for pin in pins if pin not in cells[cell]]
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python cells.py CONFIG_MK LEF LIBERTY", file=sys.stderr)
        return 1
    try:
        found = problems(*argv)
    except (OSError, ConfigError) as error:
        print(f"cells.py: {error}", file=sys.stderr)
        return 1
    for problem in found:
        print(f"cells.py: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
