"""LEF abstracts written from the cells' GDS: every piece of metal goes under a PIN or an OBS, and a bias pin
without metal lies on its well."""

import re
import tomllib
from pathlib import Path

import klayout.db as db

from .kit import LAYERS

METALS = ["Metal1", "Metal2"]
VIAS = {("Metal1", "Metal2"): "Via1"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND", "VNW": "POWER", "VPW": "GROUND"}
# masterslice layers of the platform's technology LEF that carry the bias pins of a cell without bias metal,
# and the GDS text layer of each well's label
WELLS = {"VNW": ("NWell", "NWell.pin"), "VPW": ("PWell", "Substrate.text")}


class LefError(ValueError):
    pass


def ports_of(cdl, name):
    """The .SUBCKT line's ports of name, in order."""
    text = Path(cdl).read_text()
    found = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not found:
        raise LefError(f"{cdl}: no .SUBCKT {name}")
    return found[1].split()


def directions_of(verilog, name):
    text = Path(verilog).read_text()
    if not re.search(rf"\bmodule\s+{re.escape(name)}\b", text):
        raise LefError(f"{verilog}: no module {name}")
    found = {}
    for kind, names in re.findall(r"\b(input|output|inout)\b([^;]*);", text):
        for pin in re.findall(r"[A-Za-z_]\w*", names):
            found[pin] = kind.upper() if kind != "inout" else "INOUT"
    return found


def _nets(layout, cell):
    """Connected metal as {net name or None: {metal: Region}}, joined through Via1 and named by the metals' labels."""
    pieces = []  # (metal, polygon)
    for metal in METALS:
        region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[metal]))).merged()
        pieces += [(metal, polygon) for polygon in region.each()]
    parent = list(range(len(pieces)))

    def root(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    for (lower, upper), via in VIAS.items():
        for cut in db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[via]))).each():
            touched = [k for k, (metal, polygon) in enumerate(pieces)
                       if metal in (lower, upper) and db.Region(polygon).interacting(db.Region(cut)).count()]
            for k in touched[1:]:
                parent[root(k)] = root(touched[0])
    names = {}
    for metal in METALS:
        for text in db.Texts(cell.begin_shapes_rec(layout.layer(*LAYERS[f"{metal}.text"]))).each():
            point = text.position()
            for k, (kind, polygon) in enumerate(pieces):
                if kind == metal and polygon.inside(point):
                    other = names.setdefault(root(k), text.string)
                    if other != text.string:
                        raise LefError(f"{cell.name}: labels {other} and {text.string} are on one piece of metal")
                    break
            else:
                raise LefError(f"{cell.name}: label {text.string} on {metal} lies on no {metal}")
    nets = {}
    for k, (metal, polygon) in enumerate(pieces):
        nets.setdefault(names.get(root(k)), {}).setdefault(metal, db.Region()).insert(polygon)
    return nets


def _wells(layout, cell, outline):
    """{port: Region} of each well inside the outline that holds its port's label: the NWell, and the isolated
    p-well (nBuLay outside the NWell)."""
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    inside = db.Region(outline)
    nwell = region("NWell") & inside
    areas = {"VNW": nwell, "VPW": (region("nBuLay") & inside) - nwell}
    found = {}
    for port, (_, text_layer) in WELLS.items():
        for text in db.Texts(cell.begin_shapes_rec(layout.layer(*LAYERS[text_layer]))).each():
            if text.string == port and areas[port].interacting(db.Region(db.Box(text.position(), text.position()).enlarged(1))).count():
                found[port] = areas[port]
    return found


def _shapes(region, dbu, indent):
    lines = []
    for polygon in region.merged().each():
        if polygon.is_box():
            box = polygon.bbox()
            lines.append(f"{indent}RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f} ;")
        else:
            points = " ".join(f"{p.x * dbu:.3f} {p.y * dbu:.3f}" for p in polygon.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def _layers(by_metal, dbu, indent):
    lines = []
    for metal in METALS:
        if metal in by_metal:
            lines.append(f"{indent}LAYER {metal} ;")
            lines += _shapes(by_metal[metal], dbu, indent + "  ")
    return lines


def macro(folder, gds, template):
    """The MACRO text of the cell in folder (cells/NAME), from its GDS."""
    folder = Path(folder)
    name = folder.name
    settings = tomllib.loads((folder / "cell.toml").read_text())
    ports = ports_of(folder / f"{name}.cdl", name)
    directions = directions_of(folder / f"{name}.v", name)
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{gds}: no cell {name}")
    dbu = layout.dbu
    outline = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["prBoundary"]))).bbox()
    if outline.empty() or outline.left != 0 or outline.bottom != 0:
        raise LefError(f"{name}: the outline must start at the origin")
    width, height = outline.width() * dbu, outline.height() * dbu
    if abs(height - template.height) > 1e-6:
        raise LefError(f"{name}: height {height:g} um is not the template's {template.height:g} um")
    nets = _nets(layout, cell)
    wells = _wells(layout, cell, outline)
    unknown = sorted(set(nets) - set(ports) - {None})
    if unknown:
        raise LefError(f"{name}: labelled metal {unknown} is no port of the CDL")
    lines = [f"MACRO {name}", f"  CLASS {settings['class']} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;", f"  SITE {template.name} ;"]
    for port in ports:
        use = SUPPLIES.get(port, "SIGNAL")
        direction = "INOUT" if port in SUPPLIES else directions.get(port)
        if direction is None:
            raise LefError(f"{name}: port {port} is neither a supply nor a pin of the Verilog")
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if port in ("VDD", "VSS"):
            lines.append("    SHAPE ABUTMENT ;")
        if port in nets:
            lines += ["    PORT", *_layers(nets[port], dbu, "      "), "    END"]
        elif port in WELLS:
            if port not in wells:
                raise LefError(f"{name}: bias port {port} has neither metal nor a label on its well")
            lines += ["    PORT", f"      LAYER {WELLS[port][0]} ;", *_shapes(wells[port], dbu, "        "), "    END"]
        elif use == "SIGNAL":
            raise LefError(f"{name}: signal port {port} has no labelled metal")
        lines.append(f"  END {port}")
    if None in nets:
        lines += ["  OBS", *_layers(nets[None], dbu, "    "), "  END"]
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def header(generator):
    return (f"# Generated by {generator} from the cells' GDS; do not edit.\n"
            "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n")


def library(cells, gds_folder, template, generator="chirb.build lef"):
    text = header(generator) + "\n".join(macro(folder, Path(gds_folder) / f"{Path(folder).name}.gds", template)
                                         for folder in cells)
    return text + "\nEND LIBRARY\n"


def site(template, generator="chirb.build lef"):
    return (header(generator) + f"SITE {template.name}\n  CLASS {template.values['class']} ;\n"
            f"  SYMMETRY {template.symmetry} ;\n  SIZE {template.width:.3f} BY {template.height:.3f} ;\n"
            f"END {template.name}\n\nEND LIBRARY\n")
