"""Read drawn cells back from GDS"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..kit import Kit


def load(path: Path | str, cell: str | None = None) -> tuple[db.Layout, db.Cell]:
    """A GDS file and its top cell, or the named cell."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path} is not a readable GDS: {error}") from None
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise ValueError(f"{path} has no cell {cell}")
    return layout, top


def region(kit: Kit, layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    """All shapes of one kit layer, flat and merged."""
    number, datatype = kit.layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def gates(kit: Kit, path: Path | str, cell: str | None = None) -> list[tuple[float, float, float, float]]:
    """Every gate (poly over diffusion) as (x0, y0, x1, y1) in um, sorted by y then x."""
    layout, top = load(path, cell)
    channels = region(kit, layout, top, "poly") & region(kit, layout, top, "diff")
    unit = layout.dbu
    boxes = [polygon.bbox() for polygon in channels.each()]
    return sorted(((b.left * unit, b.bottom * unit, b.right * unit, b.top * unit) for b in boxes),
                  key=lambda box: (round(box[1], 4), box[0]))


def labels(kit: Kit, path: Path | str, cell: str | None = None) -> dict[str, tuple[str, float, float]]:
    """Port labels of the top cell: name -> (routing layer, x, y) in um."""
    layout, top = load(path, cell)
    found = {}
    for layer_name, (number, datatype) in kit.labels.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (layer_name, shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    return found


@dataclass(frozen=True)
class Piece:
    """One merged polygon of a layer: area in um2, perimeter in um and bounding box in um."""

    area: float
    perimeter: float
    box: tuple[float, float, float, float]


def pieces(kit: Kit, path: Path | str, name: str, cell: str | None = None) -> list[Piece]:
    """Every merged polygon of one kit layer, sorted by y then x."""
    layout, top = load(path, cell)
    unit = layout.dbu
    found = []
    for polygon in region(kit, layout, top, name).each():
        b = polygon.bbox()
        found.append(Piece(polygon.area() * unit * unit, polygon.perimeter() * unit,
                           (b.left * unit, b.bottom * unit, b.right * unit, b.top * unit)))
    return sorted(found, key=lambda piece: (round(piece.box[1], 4), piece.box[0]))


def resistor_bodies(kit: Kit, path: Path | str, cell: str | None = None) -> list[tuple[float, float]]:
    """(length, width) in um of every straight poly resistor body, length running between its two contact heads.

    A body is poly under the resistor marker, and its heads are the poly beyond the marker at either end.
    """
    layout, top = load(path, cell)
    unit = layout.dbu
    poly = region(kit, layout, top, "poly")
    marker = region(kit, layout, top, "poly_res")
    heads = poly - marker
    found = []
    for polygon in (poly & marker).each():
        b = polygon.bbox()
        if not polygon.is_box():
            raise ValueError(f"{path}: the resistor body at ({b.left * unit:.3f}, {b.bottom * unit:.3f}) is not straight")
        touching = [h.bbox() for h in heads.interacting(db.Region(b.enlarged(1, 1))).each()]
        left = sum(h.right <= b.left for h in touching) == 1
        right = sum(h.left >= b.right for h in touching) == 1
        below = sum(h.top <= b.bottom for h in touching) == 1
        above = sum(h.bottom >= b.top for h in touching) == 1
        if len(touching) == 2 and left and right:
            found.append((b.width() * unit, b.height() * unit))
        elif len(touching) == 2 and below and above:
            found.append((b.height() * unit, b.width() * unit))
        else:
            raise ValueError(f"{path}: the resistor body at ({b.left * unit:.3f}, {b.bottom * unit:.3f}) "
                             f"needs one contact head at each end, not {len(touching)} heads")
    return found
