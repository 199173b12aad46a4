"""Guard-ring rules"""

from __future__ import annotations

import argparse
import math
import sys
from collections.abc import Iterator
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..kit import KITS, Kit, KitError, load_kit

RULES = ("GR.a", "GR.b", "GR.c", "GR.d", "GR.e")
IMPLANTS = {"substrate": "psdm", "n-well": "nsdm"}
# findings written out on one rule line; the rest are counted
SHOWN = 4


class RuleError(Exception):
    """A GDS or cell the rules cannot check."""


@dataclass(frozen=True)
class RuleResult:
    rule: str
    passed: bool
    detail: str = ""

    def line(self) -> str:
        return f"{self.rule}: pass" if self.passed else f"{self.rule}: FAIL {self.detail}"


@dataclass
class Ring:
    """One merged tap polygon with a hole, of the kind its implant gives."""

    polygon: db.Polygon
    kind: str | None
    holes: list[db.Polygon]


def load(path: Path | str, cell: str | None = None) -> tuple[db.Layout, db.Cell]:
    """A GDS file and the cell to check: the named one, or its single top cell."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} is not a readable GDS: {error}") from None
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise RuleError(f"{path} has no cell {cell}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise RuleError(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
    return layout, tops[0]


def shapes(kit: Kit, layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    """All shapes of one kit layer under a cell, flat."""
    index = layout.find_layer(*kit.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def box_text(box: db.Box, unit: float) -> str:
    return f"({box.left * unit:.3f}, {box.bottom * unit:.3f})-({box.right * unit:.3f}, {box.top * unit:.3f})"


def piece_text(piece: db.Polygon, unit: float) -> str:
    return box_text(piece.bbox(), unit) + (", a strip all round the loop" if piece.holes() else "")


def listed(findings: list[str]) -> str:
    text = "; ".join(findings[:SHOWN])
    return text + (f"; and {len(findings) - SHOWN} more" if len(findings) > SHOWN else "")


def ring_name(ring: Ring, unit: float) -> str:
    return f"{ring.kind or 'unimplanted'} ring at {box_text(ring.polygon.bbox(), unit)}"


def holes_of(polygon: db.Polygon) -> list[db.Polygon]:
    return [db.Polygon(list(polygon.each_point_hole(i))) for i in range(polygon.holes())]


def find_rings(tap: db.Region, layers: dict[str, db.Region]) -> list[Ring]:
    """Every closed tap shape, named substrate or n-well by the implant covering most of it."""
    rings = []
    for polygon in tap.each_merged():
        if polygon.holes() == 0:
            continue
        alone = db.Region(polygon)
        covered = {kind: (alone & layers[implant]).area() for kind, implant in IMPLANTS.items()}
        kind = max(covered, key=covered.get) if max(covered.values()) > 0 else None
        rings.append(Ring(polygon, kind, holes_of(polygon)))
    return rings


def arc_position(x: float, y: float, line: tuple[float, float, float, float]) -> float:
    """Arc length, counter-clockwise from the lower left corner, of the nearest point of a rectangle's edge."""
    x0, y0, x1, y1 = line
    width, height = x1 - x0, y1 - y0
    across, along = min(max(x, x0), x1), min(max(y, y0), y1)
    sides = [(math.hypot(x - across, y - y0), across - x0),
             (math.hypot(x - x1, y - along), width + along - y0),
             (math.hypot(x - across, y - y1), width + height + x1 - across),
             (math.hypot(x - x0, y - along), 2 * width + height + y1 - along)]
    return min(sides)[1] % (2 * (width + height))


def is_strap(polygon: db.Polygon, ring: Ring) -> bool:
    """Whether one met1 polygon covers the whole ring and has a hole around each of the ring's holes."""
    around = [db.Region(hole) for hole in holes_of(polygon)]
    covers = (db.Region(ring.polygon) - db.Region(polygon)).is_empty()
    return covers and all(any((db.Region(hole) - outer).is_empty() for outer in around) for hole in ring.holes)


def rule_a(tap: db.Region, layers: dict[str, db.Region], rings: list[Ring], unit: float) -> RuleResult:
    for implant in IMPLANTS.values():
        if any(polygon.holes() for polygon in (tap & layers[implant]).each_merged()):
            return RuleResult("GR.a", True)
    if rings:
        names = [ring_name(ring, unit) for ring in rings]
        return RuleResult("GR.a", False, "no closed ring in tap AND psdm or tap AND nsdm; closed tap not under "
                          f"its implant all round: {listed(names)}")
    opened = [box_text(polygon.bbox(), unit) for polygon in tap.each_merged()]
    return RuleResult("GR.a", False, f"no closed substrate ring: no tap shape has a hole; open tap at {listed(opened)}")


def rule_b(layers: dict[str, db.Region], rings: list[Ring], unit: float) -> RuleResult:
    findings = []
    for ring in rings:
        if ring.kind is None:
            findings.append(f"{ring_name(ring, unit)} lies under neither psdm nor nsdm")
            continue

        # a ring wholly under its implant makes the implant a loop around the hole
        implant = IMPLANTS[ring.kind]
        bare = db.Region(ring.polygon) - layers[implant]
        findings += [f"tap of the {ring_name(ring, unit)} not under {implant} at {piece_text(piece, unit)}"
                     for piece in bare.each_merged()]
    if not rings:
        findings.append("no closed tap ring to check")
    return RuleResult("GR.b", not findings, listed(findings))


def rule_c(met1: db.Region, rings: list[Ring], unit: float) -> RuleResult:
    findings = []
    for ring in rings:
        alone = db.Region(ring.polygon)
        bare = alone - met1
        findings += [f"tap of the {ring_name(ring, unit)} not under met1 at {piece_text(piece, unit)}"
                     for piece in bare.each_merged()]

        if not any(is_strap(polygon, ring) for polygon in met1.interacting(alone).each_merged()):
            findings.append(f"no closed met1 strap over the {ring_name(ring, unit)}")
    if not rings:
        findings.append("no closed tap ring to check")
    return RuleResult("GR.c", not findings, listed(findings))


def rule_d(gates: db.Region, rings: list[Ring], unit: float) -> RuleResult:
    # the hole of an outer ring holds any inner one, so the union of holes is the outermost rings' holes
    inside = db.Region()
    for ring in rings:
        if ring.kind == "substrate":
            inside.insert(ring.holes)
    if inside.is_empty() and not gates.is_empty():
        places = [box_text(gate.bbox(), unit) for gate in gates.each_merged()]
        return RuleResult("GR.d", False, f"no closed substrate ring around the gates; gate at {listed(places)}")

    # name each gate not wholly inside
    findings = []
    for gate in gates.each_merged():
        alone = db.Region(gate)
        if (alone - inside).is_empty():
            continue
        where = "crosses the substrate ring" if alone.interacting(inside).count() else "lies outside the substrate ring"
        findings.append(f"gate at {box_text(gate.bbox(), unit)} {where}")
    return RuleResult("GR.d", not findings, listed(findings))


def rule_e(licon: db.Region, rings: list[Ring], pitch: float, allowance: float, unit: float) -> RuleResult:
    findings = []
    for ring in rings:
        name = ring_name(ring, unit)
        if len(ring.holes) != 1 or not ring.holes[0].is_box():
            findings.append(f"the {name} has no rectangular hole, so its contact pitch cannot be checked")
            continue

        # take the centre line midway between the hole and the outer box
        hole, outer = ring.holes[0].bbox(), ring.polygon.bbox()
        line = tuple((a + b) / 2 * unit for a, b in ((hole.left, outer.left), (hole.bottom, outer.bottom),
                                                    (hole.right, outer.right), (hole.top, outer.top)))
        perimeter = 2 * (line[2] - line[0] + line[3] - line[1])

        # project the contacts on the ring onto the line
        centres = []
        for contact in licon.each():
            box = contact.bbox()
            if ring.polygon.inside(box.center()):
                x, y = (box.left + box.right) / 2 * unit, (box.bottom + box.top) / 2 * unit
                centres.append((arc_position(x, y, line), x, y))
        if not centres:
            findings.append(f"no licon on the {name}")
            continue
        centres.sort()

        # measure every gap, the wrap-around one included
        for (start, x0, y0), (end, x1, y1) in zip(centres, centres[1:] + centres[:1]):
            gap = (end - start) % perimeter or (perimeter if len(centres) == 1 else 0.0)
            if gap > pitch + allowance:
                findings.append(f"gap of {gap:.3f} um between the licons at ({x0:.3f}, {y0:.3f}) and "
                                f"({x1:.3f}, {y1:.3f}) on the {name}, pitch {pitch:.3f} um")
    if not rings:
        findings.append("no closed tap ring to check")
    return RuleResult("GR.e", not findings, listed(findings))


def results(kit: Kit, layout: db.Layout, cell: db.Cell) -> Iterator[RuleResult]:
    """The rules GR.a to GR.e on one cell, each as soon as it is checked."""
    unit = layout.dbu
    names = ("tap", "licon", "met1", "psdm", "nsdm", "poly", "diff")
    layers = {name: shapes(kit, layout, cell, name) for name in names}

    # refuse a cell without the layers every ring needs
    for name in ("tap", "licon", "met1"):
        if layers[name].is_empty():
            raise RuleError(f"cell {cell.name} has no {name} shapes at all")
    if layers["psdm"].is_empty() and layers["nsdm"].is_empty():
        raise RuleError(f"cell {cell.name} has no psdm or nsdm shapes at all")

    # find the rings and the gates
    rings = find_rings(layers["tap"], layers)
    gates = layers["poly"] & layers["diff"]
    pitch = kit.rule("licon", "size") + kit.rule("licon", "space")

    yield rule_a(layers["tap"], layers, rings, unit)
    yield rule_b(layers, rings, unit)
    yield rule_c(layers["met1"], rings, unit)
    yield rule_d(gates, rings, unit)
    yield rule_e(layers["licon"], rings, pitch, kit.grid / 2, unit)


def check(path: Path | str, cell: str | None = None, kit: Kit | None = None) -> list[RuleResult]:
    """The guard-ring rules on one cell of a GDS file; RuleError when it cannot be checked."""
    layout, top = load(path, cell)
    return list(results(kit or load_kit("sky130"), layout, top))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ensign_poles.rules.guard_ring",
                                     description="Check the guard rings of a GDS cell against rules GR.a to GR.e.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    parser.add_argument("--kit", default="sky130", choices=KITS, help="kit data (default: sky130)")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code if isinstance(stop.code, int) else 2

    # check the rules one by one
    failed = 0
    try:
        kit = load_kit(args.kit)
        layout, top = load(args.gds, args.cell)
        print(f"guard ring rules on {args.gds}, cell {top.name}, kit {kit.name}", flush=True)
        for result in results(kit, layout, top):
            print(result.line(), flush=True)
            failed += not result.passed
    except (RuleError, KitError) as error:
        print(f"guard ring rules: cannot check: {error}", file=sys.stderr)
        return 2
    print(f"guard ring rules: {failed} violation{'' if failed == 1 else 's'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
