"""Build steps behind the Makefile: python -m chirb.build cells|lef [CELL ...]."""

import argparse
import importlib.util
import sys
import tomllib
from pathlib import Path

from . import lef, template

ROOT = Path(__file__).resolve().parent.parent
# cells in the order that the sign-off's configuration lists them
CELLS = tomllib.loads((ROOT / "signoff" / "chirb.toml").read_text())["library"]["cells"]


def settings(name):
    """A cell's cell.toml: its LEF class and, for a logic cell, its Liberty function and drive."""
    return tomllib.loads((ROOT / "cells" / name / "cell.toml").read_text())


def layout_module(name):
    path = ROOT / "cells" / name / "layout.py"
    spec = importlib.util.spec_from_file_location(f"chirb_cell_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cells(names, out):
    t = template.load()
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        layout_module(name).build(out / f"{name}.gds", t)
        print(f"wrote {out / f'{name}.gds'}")


def abstracts(names, gds, out):
    t = template.load()
    out.mkdir(parents=True, exist_ok=True)
    (out / "chirb.lef").write_text(lef.library([ROOT / "cells" / name for name in names], gds, t))
    (out / "chirb_site.lef").write_text(lef.site(t))
    print(f"wrote {out / 'chirb.lef'} and {out / 'chirb_site.lef'}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m chirb.build")
    parser.add_argument("step", choices=["cells", "lef"])
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    try:
        if args.step == "cells":
            cells(args.cells, Path(args.out or args.gds))
        else:
            abstracts(args.cells, Path(args.gds), Path(args.out or ROOT / "build" / "lef"))
    except (template.TemplateError, lef.LefError, ValueError) as error:
        print(f"chirb.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
