"""MOS transistor with fingers, end dummies and a body tap row"""

from __future__ import annotations

from dataclasses import dataclass, field

from ..kit import Kit
from .draw import Drawing, LayoutError, fit

KINDS = ("nfet", "pfet", "pfet_lvt")


@dataclass
class Row:
    """Geometry of one diffusion strip with its gates, in the drawing's um."""

    x0: float
    x1: float
    y0: float
    y1: float
    gates: list = field(default_factory=list)     # (x0, x1) of every gate, dummies included
    regions: list = field(default_factory=list)   # centre x of every source or drain region
    stripe: tuple = (0.0, 0.0)                     # y span of the met1 stripes


def region_width(kit: Kit) -> float:
    """Width of a contacted source or drain region between two gates."""
    return kit.snap_up(kit.rule("licon", "size") + 2 * kit.rule("licon", "gate_space") + 0.03)


def end_width(kit: Kit) -> float:
    """Width of the diffusion beyond the outermost gate."""
    licon = kit.rule("licon", "size") + kit.rule("licon", "gate_space") + kit.rule("licon", "diff_enclosure_end")
    return kit.snap_up(max(licon, kit.rule("diff", "poly_extension")) + 0.01)


def via_strap_height(kit: Kit) -> float:
    return kit.snap_up(kit.rule("via1", "size") + 2 * kit.rule("via1", "met2_enclosure"))


@dataclass
class Column:
    """Cut centres and spans of one contacted source or drain region, along y."""

    licons: list
    li: tuple
    mcons: list
    met1: tuple


def column_layout(kit: Kit, y0: float, y1: float) -> Column:
    """Where the licon, li, mcon and met1 of a region from y0 to y1 go."""
    licon, mcon = kit.rule("licon", "size"), kit.rule("mcon", "size")
    inset = kit.rule("licon", "diff_enclosure_end")
    cuts = fit(y0 + inset, y1 - inset, licon, kit.rule("licon", "space"))
    if not cuts:
        raise LayoutError(f"a finger of {y1 - y0:.3f} um is too narrow for a contact")
    li0 = cuts[0] - licon / 2 - kit.rule("li", "licon_enclosure_end")
    li1 = cuts[-1] + licon / 2 + kit.rule("li", "licon_enclosure_end")
    mcons = fit(li0, li1, mcon, kit.rule("mcon", "space"))
    m0 = mcons[0] - mcon / 2 - kit.rule("mcon", "met1_enclosure_end")
    m1 = mcons[-1] + mcon / 2 + kit.rule("mcon", "met1_enclosure_end")
    return Column(cuts, (li0, li1), mcons, (m0, m1))


def contacted_column(d: Drawing, x: float, y0: float, y1: float) -> tuple[float, float]:
    """licon, li, mcon and met1 over one source or drain region from y0 to y1; returns the met1 span."""
    kit = d.kit
    licon, mcon = kit.rule("licon", "size"), kit.rule("mcon", "size")
    column = column_layout(kit, y0, y1)
    for y in column.licons:
        d.square("licon", x, y, licon)
    d.rect("li", x - licon / 2, column.li[0], x + licon / 2, column.li[1])
    for y in column.mcons:
        d.square("mcon", x, y, mcon)
    half = max(mcon / 2 + kit.rule("mcon", "met1_enclosure"), kit.rule("via1", "size") / 2 + kit.rule("via1", "met1_enclosure"))
    m0, m1 = column.met1
    d.rect("met1", x - half, m0, x + half, m1)
    return m0, m1


def draw_row(d: Drawing, kind: str, w: float, l: float, gates: int, x0: float, y0: float) -> Row:
    """A diffusion strip of one width with a number of gates, contacted in every region."""
    kit = d.kit
    if kind not in KINDS:
        raise LayoutError(f"unknown device kind '{kind}'; the kinds are {', '.join(KINDS)}")
    if w < kit.rule("diff", "width") or l < kit.rule("poly", "width"):
        raise LayoutError(f"W = {w} um and L = {l} um are below the kit's minimum")
    sd, end = region_width(kit), end_width(kit)
    length = 2 * end + gates * l + (gates - 1) * sd
    row = Row(x0, x0 + length, y0, y0 + w)

    # diffusion and implant
    d.rect("diff", row.x0, row.y0, row.x1, row.y1)
    enclosure = kit.rule("implant", "diff_enclosure")
    implant = "nsdm" if kind == "nfet" else "psdm"
    d.rect(implant, row.x0 - enclosure, row.y0 - enclosure, row.x1 + enclosure, row.y1 + enclosure)

    # gates
    endcap = kit.rule("poly", "endcap")
    for index in range(gates):
        gx = x0 + end + index * (l + sd)
        row.gates.append((gx, gx + l))
        d.rect("poly", gx, row.y0 - endcap, gx + l, row.y1 + endcap)

    # contacted regions between and beside the gates
    centres = [x0 + end - kit.rule("licon", "gate_space") - kit.rule("licon", "size") / 2]
    centres += [gx1 + sd / 2 for _gx0, gx1 in row.gates[:-1]]
    centres.append(row.gates[-1][1] + kit.rule("licon", "gate_space") + kit.rule("licon", "size") / 2)
    row.regions = centres
    for x in centres:
        row.stripe = contacted_column(d, x, row.y0, row.y1)
    return row


def strap(d: Drawing, row: Row, xs: list[float], y: float, name: str | None = None, height: float | None = None,
          span: tuple[float, float] | None = None) -> tuple[float, float]:
    """A met2 strap at height y over the listed regions, with a via1 on each; returns its y span.

    height widens the strap beyond the via1 minimum, and span makes it reach at least from span[0] to span[1].
    """
    kit = d.kit
    via = kit.rule("via1", "size")
    height = height or via_strap_height(kit)
    for x in xs:
        d.square("via1", x, y, via)
    reach = via / 2 + kit.rule("via1", "met2_enclosure_end")
    x0, x1 = min(xs) - reach, max(xs) + reach
    if span:
        x0, x1 = min(x0, span[0]), max(x1, span[1])
    d.rect("met2", x0, y - height / 2, x1, y + height / 2)
    if name:
        d.port(name, "met2", x0, y - height / 2, x1, y + height / 2)
    return y - height / 2, y + height / 2


def strap_heights(d: Drawing, row: Row) -> tuple[float, float]:
    """The y of a lower and an upper met2 strap inside the met1 stripes."""
    kit = d.kit
    inset = kit.rule("via1", "met1_enclosure_end") + kit.rule("via1", "size") / 2
    low, high = row.stripe[0] + inset, row.stripe[1] - inset
    if high - low < via_strap_height(kit) + kit.rule("met2", "space"):
        raise LayoutError(f"a finger of {row.y1 - row.y0:.3f} um is too narrow for two met2 straps")
    return low, high


def gate_bar_offset(kit: Kit) -> float:
    """Distance from the diffusion edge to the centre of a gate bar's contacts."""
    return kit.rule("licon", "poly_licon_diff_space") + 0.11 + kit.rule("licon", "size") / 2


def gate_bar(d: Drawing, row: Row, first: int, last: int, above: bool = True) -> tuple[float, float, float, float]:
    """Poly bar joining gates first..last beyond the diffusion, contacted to li, mcon and met1; returns the met1 box."""
    kit = d.kit
    licon, mcon = kit.rule("licon", "size"), kit.rule("mcon", "size")
    if above:
        cut_y = row.y1 + gate_bar_offset(kit)
    else:
        cut_y = row.y0 - gate_bar_offset(kit)
    bx0, bx1 = row.gates[first][0], row.gates[last][1]
    half = licon / 2 + kit.rule("licon", "poly_enclosure_end")
    least = licon / 2 + kit.rule("licon", "poly_enclosure")
    middle = (bx0 + bx1) / 2
    bx0, bx1 = min(bx0, middle - least), max(bx1, middle + least)
    d.rect("poly", bx0, cut_y - half, bx1, cut_y + half)

    # join each gate to the bar
    for index in range(first, last + 1):
        gx0, gx1 = row.gates[index]
        if above:
            d.rect("poly", gx0, row.y1, gx1, cut_y)
        else:
            d.rect("poly", gx0, cut_y, gx1, row.y0)

    # contacts along the bar
    cuts = fit(bx0 + kit.rule("licon", "poly_enclosure"), bx1 - kit.rule("licon", "poly_enclosure"), licon, kit.rule("licon", "space"))
    for x in cuts:
        d.square("licon", x, cut_y, licon)
    npc = kit.rule("licon", "npc_enclosure")
    d.rect("npc", cuts[0] - licon / 2 - npc, cut_y - licon / 2 - npc, cuts[-1] + licon / 2 + npc, cut_y + licon / 2 + npc)
    lx0 = cuts[0] - licon / 2 - kit.rule("li", "licon_enclosure_end")
    lx1 = cuts[-1] + licon / 2 + kit.rule("li", "licon_enclosure_end")
    d.rect("li", lx0, cut_y - licon / 2, lx1, cut_y + licon / 2)
    mcons = fit(lx0, lx1, mcon, kit.rule("mcon", "space"))
    for x in mcons:
        d.square("mcon", x, cut_y, mcon)
    half_m1 = mcon / 2 + max(kit.rule("mcon", "met1_enclosure"), 0.045)
    box = (mcons[0] - mcon / 2 - kit.rule("mcon", "met1_enclosure_end"), cut_y - half_m1,
           mcons[-1] + mcon / 2 + kit.rule("mcon", "met1_enclosure_end"), cut_y + half_m1)
    d.rect("met1", *box)
    return box


def tie_dummy(d: Drawing, row: Row, gate: int, outer: int, inner: int, above: bool = False) -> None:
    """Tie a dummy gate and the region beyond it to the next source region in li, below or above the diffusion."""
    kit = d.kit
    licon = kit.rule("licon", "size")
    gx0, gx1 = row.gates[gate]
    if above:
        edge, side = row.y1, 1
    else:
        edge, side = row.y0, -1
    cut_y = edge + side * (kit.rule("licon", "poly_licon_diff_space") + licon / 2)
    cx = (gx0 + gx1) / 2
    pad_half = max(licon / 2 + kit.rule("licon", "poly_enclosure"), (gx1 - gx0) / 2)
    pad_y = licon / 2 + kit.rule("licon", "poly_enclosure_end")
    if pad_half > (gx1 - gx0) / 2:
        # a pad wider than the gate starts clear of the diffusion beside the gate
        neck = edge + side * kit.rule("poly", "diff_space")
        d.rect("poly", gx0, neck, gx1, edge)
        d.rect("poly", cx - pad_half, cut_y + side * pad_y, cx + pad_half, neck)
    else:
        d.rect("poly", cx - pad_half, cut_y + side * pad_y, cx + pad_half, edge)
    d.square("licon", cx, cut_y, licon)
    npc = kit.rule("licon", "npc_enclosure")
    d.rect("npc", cx - licon / 2 - npc, cut_y - licon / 2 - npc, cx + licon / 2 + npc, cut_y + licon / 2 + npc)

    # li bar from the outer region over the dummy's pad to the inner region
    xs = sorted((row.regions[outer], row.regions[inner]))
    d.rect("li", xs[0] - licon / 2, cut_y - licon / 2, xs[1] + licon / 2, cut_y + licon / 2)
    inward = kit.rule("licon", "diff_enclosure_end")
    li0, li1 = column_layout(kit, row.y0, row.y1).li
    reach = min(row.y1 - inward, li1 - inward) if above else max(row.y0 + inward, li0 + inward)
    for x in xs:
        d.rect("li", x - licon / 2, cut_y, x + licon / 2, reach)


def tap_row(d: Drawing, kind: str, x0: float, x1: float, y0: float, y1: float, net: str) -> None:
    """A row of body taps from y0 to y1, contacted up to a labelled met1 rail."""
    kit = d.kit
    licon, mcon = kit.rule("licon", "size"), kit.rule("mcon", "size")
    d.rect("tap", x0, y0, x1, y1)
    enclosure = kit.rule("implant", "diff_enclosure")
    d.rect("psdm" if kind == "nfet" else "nsdm", x0 - enclosure, y0 - enclosure, x1 + enclosure, y1 + enclosure)
    y = (y0 + y1) / 2
    cuts = fit(x0 + kit.rule("licon", "diff_enclosure_end"), x1 - kit.rule("licon", "diff_enclosure_end"), licon, kit.rule("licon", "space"))
    for x in cuts:
        d.square("licon", x, y, licon)
    lx0 = cuts[0] - licon / 2 - kit.rule("li", "licon_enclosure_end")
    lx1 = cuts[-1] + licon / 2 + kit.rule("li", "licon_enclosure_end")
    d.rect("li", lx0, y - licon / 2, lx1, y + licon / 2)
    mcons = fit(lx0, lx1, mcon, kit.rule("mcon", "space"))
    for x in mcons:
        d.square("mcon", x, y, mcon)
    half = mcon / 2 + 0.045
    box = (mcons[0] - mcon / 2 - kit.rule("mcon", "met1_enclosure_end"), y - half,
           mcons[-1] + mcon / 2 + kit.rule("mcon", "met1_enclosure_end"), y + half)
    d.rect("met1", *box)
    d.port(net, "met1", *box)


def well(d: Drawing, kind: str, box: tuple[float, float, float, float], lvt_box=None) -> None:
    """N-well over a PMOS drawing, and the low-Vt implant over its gates where the kind asks."""
    kit = d.kit
    if kind == "nfet":
        return
    d.rect("nwell", *box)
    if kind == "pfet_lvt" and lvt_box:
        d.rect("lvtn", *lvt_box)


def check_size(kit: Kit, kind: str, w: float, l: float, fingers: int) -> None:
    """Refuse a kind, finger count or size that draw_mos cannot draw, so that its schematic refuses it too."""
    if kind not in KINDS:
        raise LayoutError(f"unknown device kind '{kind}'; the kinds are {', '.join(KINDS)}")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise LayoutError(f"fingers must be a whole number of at least 1, not {fingers!r}")
    if w < kit.rule("diff", "width") or l < kit.rule("poly", "width"):
        raise LayoutError(f"W = {w} um and L = {l} um are below the kit's minimum")


def draw_mos(kit: Kit, kind: str, w: float, l: float, fingers: int, name: str | None = None,
             nets: dict | None = None) -> Drawing:
    """A transistor of `fingers` gates of width w and length l, a dummy gate at each end and a body tap row below.

    Each dummy and the diffusion beyond it are tied to the region beside it: the source on the left, and on the
    right the source for an even count or the drain for an odd one. Ports: d and s on met2, g and b on met1.
    """
    check_size(kit, kind, w, l, fingers)
    nets = {"d": "d", "g": "g", "s": "s", "b": "b"} | (nets or {})
    d = Drawing.new(kit, name or f"{kind}_w{w:g}_l{l:g}_nf{fingers}".replace(".", "p"))
    row = draw_row(d, kind, w, l, fingers + 2, 0.0, 0.0)

    # dummies at both ends tied to the source beside them
    last = fingers + 1
    tie_dummy(d, row, 0, 0, 1)
    tie_dummy(d, row, last, last + 1, last)

    # sources on the lower strap, drains on the upper
    low, high = strap_heights(d, row)
    if fingers % 2 == 0:
        sources = [row.regions[i] for i in range(0, last + 2) if i in (0, last + 1) or i % 2 == 1]
        drains = [row.regions[i] for i in range(2, last, 2)]
    else:
        sources = [row.regions[i] for i in range(0, last) if i == 0 or i % 2 == 1]
        drains = [row.regions[i] for i in range(2, last + 2) if i % 2 == 0 or i == last + 1]
    strap(d, row, sources, low, nets["s"])
    strap(d, row, drains, high, nets["d"])

    # gates joined above the diffusion
    gx0, gy0, gx1, gy1 = gate_bar(d, row, 1, fingers, above=True)
    d.port(nets["g"], "met1", gx0, gy0, gx1, gy1)

    body_and_well(d, kind, row, nets["b"])
    return d


def body_and_well(d: Drawing, kind: str, row: Row, net: str) -> None:
    """A body tap row below a single-row device's dummy contacts, then the well and threshold implant over it."""
    kit = d.kit

    # body taps below the dummy contacts
    licon = kit.rule("licon", "size")
    pad_bottom = row.y0 - kit.rule("licon", "poly_licon_diff_space") - licon - kit.rule("licon", "poly_enclosure_end")
    tap_top = pad_bottom - 0.3
    tap_bottom = tap_top - kit.snap_up(licon + 2 * kit.rule("tap", "licon_enclosure"))
    tap_row(d, kind, row.x0, row.x1, tap_bottom, tap_top, net)

    # well and threshold implant
    x0, y0, x1, y1 = d.bbox()
    margin = kit.rule("nwell", "pdiff_enclosure") + 0.02
    gate_margin = kit.rule("lvtn", "gate_enclosure")
    well(d, kind, (row.x0 - margin, tap_bottom - margin, row.x1 + margin, y1 + margin),
         (row.x0 - gate_margin, row.y0 - gate_margin, row.x1 + gate_margin, row.y1 + gate_margin))


def mos_schematic(kit: Kit, kind: str, w: float, l: float, fingers: int) -> tuple[list[str], list]:
    """Ports and devices of draw_mos: one device a finger, the shorted dummies left out."""
    from ..netlist import Device, number

    check_size(kit, kind, w, l, fingers)
    model = kit.devices[kind]
    devices = [Device(f"XM{index + 1}", model, ["d", "g", "s", "b"], {"W": number(w), "L": number(l)})
               for index in range(fingers)]
    return ["d", "g", "s", "b"], devices
