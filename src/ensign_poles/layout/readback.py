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


# conducting layers from the gate up, each joined to the next by overlap
STACK = ("poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3")


def devices(kit: Kit, path: Path | str, cell: str | None = None) -> list[dict]:
    """Every gate with the labelled nets of its poly and of the diffusion on its left and right.

    Each entry holds box (x0, y0, x1, y1) in um, and gate, left and right, each a net name or "" for an
    unlabelled net. Diffusion counts as source or drain only where no poly covers it. Sorted as gates() sorts.
    """
    layout, top = load(path, cell)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*kit.layer(name)), name) for name in STACK}
    diff = l2n.make_layer(layout.layer(*kit.layer("diff")), "diff")
    channels = diff & layers["poly"]
    regions = diff - layers["poly"]
    l2n.register(regions, "regions")

    # connect the stack, the source and drain regions and the labels
    for name in STACK:
        l2n.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(regions)
    l2n.connect(regions, layers["licon"])
    for metal, pair in kit.labels.items():
        if metal in layers:
            text = l2n.make_text_layer(layout.layer(*pair), f"{metal}_label")
            l2n.connect(layers[metal], text)
    l2n.extract_netlist()

    def net_at(layer, x: float, y: float) -> str:
        net = l2n.probe_net(layer, db.DPoint(x, y))
        return (net.name or "") if net else ""

    unit = layout.dbu
    step = 2 * kit.grid
    found = []
    for polygon in channels.each():
        b = polygon.bbox()
        x0, y0, x1, y1 = b.left * unit, b.bottom * unit, b.right * unit, b.top * unit
        y = (y0 + y1) / 2
        found.append({"box": (x0, y0, x1, y1), "gate": net_at(layers["poly"], (x0 + x1) / 2, y),
                      "left": net_at(regions, x0 - step, y), "right": net_at(regions, x1 + step, y)})
    return sorted(found, key=lambda entry: (round(entry["box"][1], 4), entry["box"][0]))


def on_metal(kit: Kit, path: Path | str, name: str, cell: str | None = None) -> bool:
    """Whether the port label `name` sits on a shape of its own routing layer."""
    found = labels(kit, path, cell).get(name)
    if found is None:
        return False
    layer, x, y = found
    layout, top = load(path, cell)
    shapes = region(kit, layout, top, layer)
    point = db.Point(round(x / layout.dbu), round(y / layout.dbu))
    return any(polygon.inside(point) for polygon in shapes.each())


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
