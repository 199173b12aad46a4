"""MiM capacitor of metal3 and capm"""

from __future__ import annotations

from pathlib import Path

from ..kit import Kit
from . import readback
from .draw import Drawing, LayoutError


def on_grid(kit: Kit, value: float) -> bool:
    return abs(value / kit.grid - round(value / kit.grid)) < 1e-6


def check_unit(kit: Kit, w: float, l: float, units: int) -> None:
    """Refuse a unit size or count that the kit's rules or model do not allow."""
    if not isinstance(units, int) or isinstance(units, bool) or units < 1:
        raise LayoutError(f"a MiM capacitor needs a whole number of units, at least 1, not {units!r}")
    least, most = kit.rule("capm", "width"), kit.rule("capm", "max_size")
    for name, size in (("w", w), ("l", l)):
        if not isinstance(size, (int, float)) or size <= 0:
            raise LayoutError(f"MiM unit {name} must be a positive size in um, not {size!r}")
        if size < least - 1e-9:
            raise LayoutError(f"MiM unit {name} = {size} um is below the capm minimum width of {least} um (capm.1)")
        if size > most + 1e-9:
            raise LayoutError(f"MiM unit {name} = {size} um is above the largest unit of {most} um")
        if not on_grid(kit, size):
            raise LayoutError(f"MiM unit {name} = {size} um is off the {kit.grid} um grid")


def draw_mim(kit: Kit, w: float = 22.2, l: float = 22.2, units: int = 2, name: str | None = None) -> Drawing:
    """A row of `units` capm plates of w by l um on one met3 bottom plate, each contacted by via3 to one met4 top plate.

    w runs along x and l along y. Ports: top on met4, bot on a met3 strip below the plates.
    """
    check_unit(kit, w, l, units)
    d = Drawing.new(kit, name or f"mim_w{w:g}_l{l:g}_u{units}".replace(".", "p"))
    space = kit.rule("capm", "space")
    enclosure = kit.rule("capm", "met3_enclosure")
    via, via_space = kit.rule("via3", "size"), kit.rule("via3", "space")
    via_inset = kit.rule("capm", "via3_enclosure")

    # plates and their via3 arrays
    centres = []
    for index in range(units):
        x0 = index * (w + space)
        d.rect("capm", x0, 0.0, x0 + w, l)
        centres += d.cut_array("via3", x0 + via_inset, via_inset, x0 + w - via_inset, l - via_inset, via, via_space)

    # Magic's extraction does not let capm shield met4 from met3, so the pex netlist adds about 0.084 fF/um2 of this
    # plate between top and bot. The kit's own MiM generator draws the same full plate.
    reach = via / 2 + kit.rule("via3", "met4_enclosure")
    xs = [x for x, _y in centres]
    ys = [y for _x, y in centres]
    top = (min(xs) - reach, min(ys) - reach, max(xs) + reach, max(ys) + reach)
    d.rect("met4", *top)
    d.port("top", "met4", *top)

    # met3 bottom plate with a strip below the plates for the port
    strip = kit.snap_up(max(1.0, kit.rule("met3", "width")))
    right = (units - 1) * (w + space) + w
    d.rect("met3", -enclosure, -enclosure - strip, right + enclosure, l + enclosure)
    d.port("bot", "met3", -enclosure, -enclosure - strip, right + enclosure, -enclosure)
    return d


def mim_schematic(kit: Kit, w: float, l: float, units: int) -> tuple[list[str], list]:
    """Ports and devices of draw_mim: one device a unit, top plate first."""
    from ..netlist import Device, number

    check_unit(kit, w, l, units)
    model = kit.devices["mim"]
    devices = [Device(f"XC{index + 1}", model, ["top", "bot"], {"W": number(w), "L": number(l)})
               for index in range(units)]
    return ["top", "bot"], devices


def capacitance_ff(kit: Kit, path: Path | str, cell: str | None = None) -> float:
    """Capacitance in fF of the capm plates of a drawn GDS, from their area and perimeter."""
    plates = readback.pieces(kit, path, "capm", cell)
    if not plates:
        raise ValueError(f"{path} has no capm plate")
    area = sum(piece.area for piece in plates)
    perimeter = sum(piece.perimeter for piece in plates)
    return kit.rule("capm", "area_cap") * area + kit.rule("capm", "perimeter_cap") * perimeter
