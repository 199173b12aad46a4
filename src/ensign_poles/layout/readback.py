"""Read drawn cells back from GDS"""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ..kit import Kit


def load(path: Path | str, cell: str | None = None) -> tuple[db.Layout, db.Cell]:
    """A GDS file and its top cell, or the named cell."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no GDS at {path}")
    layout = db.Layout()
    layout.read(str(path))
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
