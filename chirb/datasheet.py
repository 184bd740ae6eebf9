"""One-page datasheets of Chirb's cells from the committed typical Liberty files, the GDS and the kit comparison.

python -m chirb.datasheet [--cells CELL ...]
"""

import argparse
import json
import os
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from . import build, compare, lef, liberty, runs

ROOT = runs.ROOT
POINTS = compare.POINTS
BIAS_NAMES = {"typ_1p20V_25C_nominal": "nominal", "typ_1p20V_25C_speedup": "speed-up", "typ_1p20V_25C_slowdown": "slow-down"}
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
GENERATOR = "python -m chirb.datasheet"
ROLES = {"CORE WELLTAP": "Well tap. It ties the isolated p-well to the VPW strap and the NWell to the VNW strap.",
         "ENDCAP PRE": "End cap. It closes the NWell ring around the isolated p-well at a row end.",
         "CORE SPACER": "Filler. It fills a row and keeps the row's p-well diffusion whole."}
# the middle entry of the slew and load indices is used wherever a single table value is shown
MIDDLE = 2


class DatasheetError(RuntimeError):
    """An input of a datasheet is missing or cannot be read; the message names the file."""


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such Liberty file; run make lib")
    try:
        library = liberty.read(path)
    except Exception as error:
        raise DatasheetError(f"{path}: not a readable Liberty file ({str(error).strip()[:160]})") from None
    if library is None or not library.get_groups("cell"):
        raise DatasheetError(f"{path}: not a readable Liberty file (no cell groups)")
    return library


def libraries(folder=ROOT / "lib"):
    return {point: (Path(folder) / f"chirb_{point}.lib", read_liberty(Path(folder) / f"chirb_{point}.lib")) for point in POINTS}


def _cell_group(library, path, name):
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') == name:
            return group
    raise DatasheetError(f"{path}: no cell {name}")


def _number(group, key, path, where):
    try:
        return float(group[key])
    except (TypeError, ValueError):
        raise DatasheetError(f"{path}: {where} has no readable {key}") from None


def _wells(path):
    """VPW and VNW of the file's voltage_map, in V."""
    found = dict(re.findall(rf"voltage_map\s*\(\s*(VPW|VNW)\s*,\s*({runs.NUMBER})\s*\)", Path(path).read_text()))
    if set(found) != {"VPW", "VNW"}:
        raise DatasheetError(f"{path}: no voltage_map for both VPW and VNW")
    return float(found["VPW"]), float(found["VNW"])


def cell_figures(name, libs):
    """Everything the page shows that comes from Liberty: area, pins, leakage and timing per bias point."""
    figures = {"pins": [], "leakage_pw": {}, "wells": {}, "arcs": {}, "area": None, "function": ""}
    for point, (path, library) in libs.items():
        figures["wells"][point] = _wells(path)
        group = _cell_group(library, path, name)
        figures["area"] = _number(group, "area", path, name)
        figures["leakage_pw"][point] = _number(group, "cell_leakage_power", path, name)
        pins = []
        for pin in group.get_groups("pin"):
            pin_name = str(pin.args[0]).strip('"')
            direction = str(pin["direction"])
            cap = _number(pin, "capacitance", path, f"{name} pin {pin_name}") if direction == "input" else None
            pins.append((pin_name, direction, cap))
            if pin["function"] is not None and point == POINTS[0]:
                figures["function"] += f"{pin_name} = {str(pin['function']).strip(chr(34))}  "
            for timing in pin.get_groups("timing"):
                kind = liberty.timing_type(timing)
                if kind not in ("combinational", "rising_edge"):
                    continue
                related, when = str(timing["related_pin"]).strip('"'), liberty.timing_when(timing)
                # a select pin has an arc for each side state, named here with its condition
                arc = f"{related} when {when}" if when else related
                for table in ("cell_rise", "cell_fall"):
                    try:
                        slews, loads, values = liberty.timing_table(library, name, pin_name, related, table, kind, when)
                    except (KeyError, ValueError, TypeError) as error:
                        raise DatasheetError(f"{path}: {name} {arc} to {pin_name} {table}: {error}") from None
                    if len(slews) <= MIDDLE or len(values) != len(slews) or any(len(row) != len(loads) for row in values):
                        raise DatasheetError(f"{path}: {name} {arc} to {pin_name} {table} is not a full table")
                    figures["arcs"].setdefault((arc, pin_name, table), {})[point] = (slews, loads, values)
        for pg in group.get_groups("pg_pin"):
            pins.append((str(pg.args[0]).strip('"'), str(pg["pg_type"]), None))
        if point == POINTS[0]:
            figures["pins"] = pins
    return figures


def describe(name, figures):
    options = build.settings(name)
    if options.get("kind") == "flipflop":
        outputs = {value: pin for pin, value in options["functions"].items()}
        return (f"D flip-flop, stored on the rising edge of {options['clocked_on']} and cleared while "
                f"{options['clear'].lstrip('!')} is low. {outputs['IQ']} follows the stored value and "
                f"{outputs['IQN']} is its complement.")
    if options.get("function") in ("0", "1"):
        rail = "VDD" if options["function"] == "1" else "VSS"
        return (f"Tie cell. {figures['function'].strip()}, driven from {rail} through a transistor, so that a "
                "constant input of a design is held by a cell and not tied to a rail.")
    if "function" in options:
        return "Combinational. " + figures["function"].strip()
    role = ROLES.get(options.get("class", ""))
    if role is None:
        raise DatasheetError(f"cells/{name}/cell.toml: no function and no known class for a datasheet")
    return role


def comparison_line(name, path=compare.RESULTS):
    if not build.settings(name).get("kit_cell"):
        return ""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no kit comparison; run python -m chirb.compare")
    try:
        results = json.loads(path.read_text())
        return compare.summary_line(name, results[name])
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no readable comparison of {name} ({error})") from None


def layout_picture(name, out, size=600):
    """The cell's GDS drawn by klayout with the kit's layer colours, as a PNG."""
    import klayout.lay as lay

    gds = ROOT / "build" / "gds" / f"{name}.gds"
    if not gds.is_file():
        raise DatasheetError(f"{gds}: no GDS; run make cells")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds))
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), size, size)
    return out


def page(name, figures, text, line, picture, pdf, png=None):
    fig = plt.figure(figsize=(8.27, 11.69))
    fig.suptitle(f"Chirb {name}", x=0.06, ha="left", fontsize=18, fontweight="bold")
    fig.text(0.06, 0.935, textwrap.fill(text, 110), fontsize=9)
    fig.text(0.06, 0.915, f"Area {figures['area']:.4g} um2 (3.36 um row). Typical, 1.2 V, 25 C, from the Liberty files.", fontsize=9)

    # layout
    axis = fig.add_axes((0.04, 0.58, 0.42, 0.32))
    axis.imshow(plt.imread(picture))
    axis.set_axis_off()
    axis.set_title("layout (build/gds)", fontsize=9)

    # pin table
    axis = fig.add_axes((0.52, 0.58, 0.44, 0.32))
    axis.set_axis_off()
    rows = [[pin, kind, f"{cap * 1e3:.2f}" if cap is not None else ""] for pin, kind, cap in figures["pins"]]
    leak = [["leakage (pW)", f"{BIAS_NAMES[point]}, VPW {figures['wells'][point][0]:g} V, VNW {figures['wells'][point][1]:g} V",
             f"{value:.1f}"] for point, value in figures["leakage_pw"].items()]
    table = axis.table(cellText=rows + leak, colLabels=["pin", "direction or type", "capacitance (fF)"], loc="upper center")
    table.auto_set_font_size(False)
    table.set_fontsize(8)

    if figures["arcs"]:
        # delay against load at the middle slew
        axis = fig.add_axes((0.09, 0.29, 0.38, 0.23))
        for (related, pin, kind), by_point in sorted(figures["arcs"].items()):
            for point, (slews, loads, values) in by_point.items():
                axis.plot([load * 1e3 for load in loads], [value * 1e3 for value in values[MIDDLE]], marker="o", markersize=3,
                          label=f"{related}>{pin} {kind[5:]} {BIAS_NAMES[point]}")
        axis.set_xlabel("load (fF)")
        axis.set_ylabel("delay (ps)")
        axis.set_title(f"delay against load, input slew {slews[MIDDLE]:g} ns", fontsize=9)
        axis.legend(fontsize=5, ncol=1)
        axis.grid(True, linewidth=0.3)

        # trim curve at the middle slew and load
        axis = fig.add_axes((0.59, 0.29, 0.37, 0.23))
        volts = {corner.name: corner.vpw for corner in runs.corners()}
        for (related, pin, kind), by_point in sorted(figures["arcs"].items()):
            points = sorted(by_point, key=lambda point: volts[point])
            axis.plot([volts[point] for point in points], [by_point[point][2][MIDDLE][MIDDLE] * 1e3 for point in points],
                      marker="o", label=f"{related}>{pin} {kind[5:]}")
        axis.set_xlabel("VPW (V), with VNW at VDD - VPW")
        axis.set_ylabel("delay (ps)")
        axis.set_title(f"trim curve, slew {slews[MIDDLE]:g} ns, load {loads[MIDDLE] * 1e3:g} fF", fontsize=9)
        axis.legend(fontsize=6)
        axis.grid(True, linewidth=0.3)
    else:
        fig.text(0.06, 0.45, "No timing: the cell has no input pin.", fontsize=10)

    if line:
        fig.text(0.06, 0.22, "Kit comparison (reports, Kit comparison)", fontsize=10, fontweight="bold")
        fig.text(0.06, 0.20, textwrap.fill(line, 120), fontsize=8, va="top")
    fig.text(0.06, 0.03, f"Generated by {GENERATOR} from lib/chirb_typ_1p20V_25C_*.lib and build/gds/{name}.gds.", fontsize=7)
    fig.savefig(pdf)
    if png:
        fig.savefig(png, dpi=80)
    plt.close(fig)


def markdown(name, figures, text, line):
    lines = [f"# {name}", "", f"This datasheet is generated by `{GENERATOR}` from the typical Liberty files and the "
             "cell's GDS; do not edit it.", "", text, "", f"The cell's area is {figures['area']:.4g} um2.", "",
             "| pin | direction or type | capacitance (fF) |", "|---|---|---|"]
    lines += [f"| {pin} | {kind} | {f'{cap * 1e3:.2f}' if cap is not None else ''} |" for pin, kind, cap in figures["pins"]]
    lines += ["", "| bias point | VPW (V) | VNW (V) | leakage (pW) |", "|---|---|---|---|"]
    lines += [f"| {BIAS_NAMES[point]} | {figures['wells'][point][0]:g} | {figures['wells'][point][1]:g} | {value:.1f} |"
              for point, value in figures["leakage_pw"].items()]
    if figures["arcs"]:
        lines += ["", "Delays at the middle input slew and load of the tables:", "",
                  "| arc | " + " | ".join(BIAS_NAMES[point] for point in POINTS) + " |", "|---|---|---|---|"]
        for (related, pin, kind), by_point in sorted(figures["arcs"].items()):
            cells = [f"{by_point[point][2][MIDDLE][MIDDLE] * 1e3:.1f} ps" for point in POINTS]
            lines.append(f"| {related} to {pin}, {kind} | " + " | ".join(cells) + " |")
    else:
        lines += ["", "The cell has no timing."]
    if line:
        lines += ["", line]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--cells", nargs="*", default=[name for name in build.CELLS if build.settings(name).get("class") != "BLOCK"])
    parser.add_argument("--lib", default=str(ROOT / "lib"))
    parser.add_argument("--results", default=str(compare.RESULTS))
    parser.add_argument("--out", default=str(ROOT / "build" / "datasheets"))
    parser.add_argument("--text", default=str(ROOT / "datasheets"))
    parser.add_argument("--png", action="store_true", help="also write each page as a PNG")
    args = parser.parse_args(argv)
    out, text_folder = Path(args.out), Path(args.text)
    out.mkdir(parents=True, exist_ok=True)
    text_folder.mkdir(parents=True, exist_ok=True)
    try:
        libs = libraries(args.lib)
        for name in args.cells:
            figures = cell_figures(name, libs)
            text = describe(name, figures)
            line = comparison_line(name, args.results)
            picture = layout_picture(name, out / f"{name}_layout.png")
            page(name, figures, text, line, picture, out / f"{name}.pdf", out / f"{name}.png" if args.png else None)
            (text_folder / f"{name}.md").write_text(markdown(name, figures, text, line))
            print(f"wrote {out / name}.pdf and {text_folder / name}.md")
    except (DatasheetError, lef.LefError) as error:
        print(f"chirb.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
