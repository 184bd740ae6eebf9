"""Geometry checks of built cells against the template, which the sign-off does not make.

Each returns a list of problems, empty when the cell keeps the template.
"""

from pathlib import Path

import klayout.db as db

from .kit import LAYERS

TOLERANCE = 1  # nm


class CheckError(ValueError):
    """The input can't be checked: a missing file, cell or outline."""


def read(path, name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not readable as GDS ({error})") from None
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{path}: no cell {name}")
    return layout, cell


def _region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def outline(layout, cell):
    box = _region(layout, cell, "prBoundary").bbox()
    if box.empty():
        raise CheckError(f"{cell.name}: no prBoundary outline")
    return box


def _nm(um):
    return round(um * 1000)


def well_edges(layout, cell, template):
    """Horizontal NWell and pSD edges that reach a side of the cell must lie at the template's y."""
    box, problems = outline(layout, cell), []
    allowed = {
        "NWell": {_nm(template.strip_bottom), _nm(template.strip_top), _nm(template.nwell_edge),
                  _nm(template.height + template.top_overhang)},
        "pSD": {_nm(template.nwell_edge)},
    }
    for name, heights in allowed.items():
        region = _region(layout, cell, name)
        for edge in region.edges().each():
            if edge.dy() != 0:
                continue
            y = edge.p1.y
            # edges above the outline belong to a flipped neighbour's side of the shared rail
            if name == "pSD" and y > box.top:
                continue
            if min(edge.p1.x, edge.p2.x) > box.left + TOLERANCE and max(edge.p1.x, edge.p2.x) < box.right - TOLERANCE:
                continue
            if not any(abs(y - height) <= TOLERANCE for height in heights):
                problems.append(f"{cell.name}: {name} edge at y = {y / 1000:g} um reaches a side; the template allows "
                                + ", ".join(f"{h / 1000:g}" for h in sorted(heights)))
    return problems


def beyond_outline(layout, cell, template):
    """No poly or metal lies beyond the outline, but for the rails, centred on the bottom and top edges."""
    box, problems = outline(layout, cell), []
    half = _nm(template.metal1_width / 2)
    rails = db.Region([db.Box(box.left, box.bottom - half, box.right, box.bottom),
                       db.Box(box.left, box.top, box.right, box.top + half)])
    for name in ("GatPoly", "Metal1", "Metal2"):
        outside = _region(layout, cell, name) - db.Region(box)
        if name == "Metal1":
            outside -= rails
        for polygon in outside.each():
            problems.append(f"{cell.name}: {name} beyond the outline at {polygon.bbox().to_dtype(layout.dbu)}")
    return problems


def pwell_diffusion(layout, cell, template):
    """Diffusion in the NMOS part of a row cell starts within side_inset of each side and leaves no gap over max_gap."""
    box = outline(layout, cell)
    band = db.Box(box.left, _nm(template.strip_top), box.right, _nm(template.nwell_edge))
    active = _region(layout, cell, "Activ") & db.Region(band)
    if active.is_empty():
        return [f"{cell.name}: no diffusion in the NMOS part of the cell"]
    spans = sorted((polygon.bbox().left, polygon.bbox().right) for polygon in active.each())
    problems = []
    inset = _nm(template.side_inset)
    if spans[0][0] - box.left > inset + TOLERANCE:
        problems.append(f"{cell.name}: p-well diffusion starts {(spans[0][0] - box.left) / 1000:g} um from the left side")
    reach = max(right for _, right in spans)
    if box.right - reach > inset + TOLERANCE:
        problems.append(f"{cell.name}: p-well diffusion ends {(box.right - reach) / 1000:g} um from the right side")
    covered = spans[0][1]
    for left, right in spans[1:]:
        if left - covered > _nm(template.max_gap) + TOLERANCE:
            problems.append(f"{cell.name}: a gap of {(left - covered) / 1000:g} um in the p-well diffusion at x = {covered / 1000:g} um")
        covered = max(covered, right)
    return problems
