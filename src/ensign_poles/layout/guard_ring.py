"""Guard rings of taps"""

from __future__ import annotations

import math

from ..kit import Kit
from .draw import Drawing, LayoutError

# ring kind: (implant, well)
KINDS = {"substrate": ("psdm", None), "nwell": ("nsdm", "nwell")}


def contact_pitch(kit: Kit) -> float:
    """The densest licon pitch of the kit, which the ring keeps along its whole loop."""
    return kit.snap(kit.rule("licon", "size") + kit.rule("licon", "space"))


def tap_width(kit: Kit) -> float:
    return kit.snap_up(kit.rule("licon", "size") + 2 * kit.rule("tap", "licon_enclosure"))


def loop(kit: Kit, width: float, height: float, space: float) -> tuple[float, float, int, int]:
    """Lower-left corner and side counts, in pitches, of the ring's centre line around a width by height region.

    Each side of the centre line is a whole number of pitches, so that a contact sits on every corner and the
    loop keeps one pitch everywhere.
    """
    pitch = contact_pitch(kit)
    offset = space + tap_width(kit) / 2
    columns = math.ceil((width + 2 * offset) / pitch - 1e-9)
    rows = math.ceil((height + 2 * offset) / pitch - 1e-9)
    x0 = kit.snap((width - columns * pitch) / 2)
    y0 = kit.snap((height - rows * pitch) / 2)
    return x0, y0, columns, rows


def annulus(d: Drawing, layer: str, outer: tuple, inner: tuple) -> None:
    """A closed rectangular ring between two boxes, drawn as four overlapping sides."""
    x0, y0, x1, y1 = outer
    i0, j0, i1, j1 = inner
    d.rect(layer, x0, y0, x1, j0)
    d.rect(layer, x0, j1, x1, y1)
    d.rect(layer, x0, y0, i0, y1)
    d.rect(layer, i1, y0, x1, y1)


def grown(box: tuple, margin: float) -> tuple:
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def draw_guard_ring(kit: Kit, kind: str = "substrate", net: str = "vss", width: float = 20.0, height: float = 20.0,
                    space: float = 1.0, name: str | None = None) -> Drawing:
    """A closed ring of taps around a width by height region whose lower-left corner is the origin.

    A substrate ring is p+ tap in psdm, an n-well ring n+ tap in nsdm inside an n-well over the ring and the
    region. Licon sits at the kit's densest pitch along the whole loop, under a closed li ring, and mcon joins
    it to a closed met1 strap over the whole tap, which is the port `net`.
    """
    if kind not in KINDS:
        raise LayoutError(f"unknown ring kind '{kind}'; the kinds are {', '.join(KINDS)}")
    for label, value in (("width", width), ("height", height)):
        if not (math.isfinite(value) and value > 0):
            raise LayoutError(f"the region's {label} must be a positive size, not {value!r}")
    if not (math.isfinite(space) and space >= kit.rule("tap", "diff_space")):
        raise LayoutError(f"the ring must stand at least {kit.rule('tap', 'diff_space')} um from the region, "
                          f"not {space!r}")
    implant, well = KINDS[kind]
    d = Drawing.new(kit, name or f"ring_{kind}")
    pitch = contact_pitch(kit)
    x0, y0, columns, rows = loop(kit, width, height, space)
    x1, y1 = x0 + columns * pitch, y0 + rows * pitch
    centre = (x0, y0, x1, y1)

    # tap and implant
    half = tap_width(kit) / 2
    tap_outer, tap_inner = grown(centre, half), grown(centre, -half)
    annulus(d, "tap", tap_outer, tap_inner)
    enclosure = kit.rule("implant", "diff_enclosure")
    annulus(d, implant, grown(tap_outer, enclosure), grown(tap_inner, -enclosure))

    # licon at one pitch around the loop, corners included
    size = kit.rule("licon", "size")
    points = [(x0 + k * pitch, y) for k in range(columns + 1) for y in (y0, y1)]
    points += [(x, y0 + k * pitch) for k in range(1, rows) for x in (x0, x1)]
    for x, y in points:
        d.square("licon", x, y, size)

    # li over the contacts
    li_half = kit.snap_up(size / 2 + kit.rule("li", "licon_enclosure_end"))
    annulus(d, "li", grown(centre, li_half), grown(centre, -li_half))

    # mcon up to the met1 strap
    mcon = kit.rule("mcon", "size")
    mcon_pitch = kit.snap_up(mcon + kit.rule("mcon", "space")) + kit.grid
    for start, stop, fixed, horizontal in ((x0, x1, y0, True), (x0, x1, y1, True),
                                           (y0 + mcon_pitch, y1 - mcon_pitch, x0, False),
                                           (y0 + mcon_pitch, y1 - mcon_pitch, x1, False)):
        count = int(math.floor((stop - start) / mcon_pitch + 1e-9)) + 1
        step = (stop - start) / (count - 1) if count > 1 else 0.0
        for k in range(count):
            along = kit.snap(start + k * step)
            d.square("mcon", along if horizontal else fixed, fixed if horizontal else along, mcon)
    met1_half = max(half, kit.snap_up(mcon / 2 + kit.rule("mcon", "met1_enclosure_end")))
    annulus(d, "met1", grown(centre, met1_half), grown(centre, -met1_half))
    d.port(net, "met1", x0 - met1_half, y0 - met1_half, x0 + met1_half, y0 + met1_half)

    # well over the ring and the region
    if well:
        d.rect(well, *grown(tap_outer, kit.rule("nwell", "pdiff_enclosure")))
    d.record.update(kind=kind, net=net, region=(0.0, 0.0, width, height), loop=centre, contacts=len(points))
    return d


def guard_ring_schematic(kit: Kit, kind: str, net: str) -> tuple[list[str], list]:
    """A ring holds no device; its one port is its net."""
    if kind not in KINDS:
        raise LayoutError(f"unknown ring kind '{kind}'; the kinds are {', '.join(KINDS)}")
    return [net], []
