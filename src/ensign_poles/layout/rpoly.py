"""Extra-high-resistance poly resistor"""

from __future__ import annotations

from pathlib import Path

from ..kit import Kit
from . import readback
from .draw import Drawing, LayoutError, fit


def check_size(kit: Kit, w: float, l: float) -> None:
    """Refuse a body width the kit does not offer or a body length below its minimum."""
    widths = kit.rule("rpoly", "widths")
    if not isinstance(w, (int, float)) or w <= 0:
        raise LayoutError(f"resistor width must be a positive size in um, not {w!r}")
    if w < min(widths) - 1e-9:
        raise LayoutError(f"resistor width {w} um is below the minimum of {min(widths)} um")
    if not any(abs(w - offered) < 1e-6 for offered in widths):
        raise LayoutError(f"resistor width {w} um is not offered; the widths are {', '.join(f'{x:g}' for x in widths)} um")
    least = kit.rule("rpoly", "min_length")
    if not isinstance(l, (int, float)) or l <= 0:
        raise LayoutError(f"resistor length must be a positive size in um, not {l!r}")
    if l < least - 1e-9:
        raise LayoutError(f"resistor length {l} um is below the minimum of {least} um")
    if abs(l / kit.grid - round(l / kit.grid)) > 1e-6:
        raise LayoutError(f"resistor length {l} um is off the {kit.grid} um grid")


def model_name(kit: Kit, w: float) -> str:
    """The subcircuit of one body width, such as ..._0p35."""
    return f"{kit.devices['rpoly']}_{w:.2f}".replace(".", "p")


def contact_head(d: Drawing, x0: float, x1: float, w: float, port: str) -> None:
    """Slotted licons from x0 to x1 across a body of width w, with li and met1 over them and a labelled port."""
    kit = d.kit
    slot, inset = kit.rule("rpoly", "contact_width"), kit.rule("rpoly", "contact_enclosure")
    for y in fit(inset, w - inset, slot, kit.rule("rpoly", "contact_space")):
        d.rect("licon", x0, y - slot / 2, x1, y + slot / 2)

    # li and met1 cover the contact area, which reaches the licon's end enclosure into the body
    reach = kit.rule("li", "licon_enclosure_end")
    box = (min(x0, x1) - reach, 0.0, max(x0, x1) + reach, w)
    d.rect("li", *box)
    margin = kit.rule("mcon", "met1_enclosure_end")
    d.cut_array("mcon", box[0] + margin, box[1] + margin, box[2] - margin, box[3] - margin,
                kit.rule("mcon", "size"), kit.rule("mcon", "space"))
    d.rect("met1", *box)
    d.port(port, "met1", *box)


def draw_rpoly(kit: Kit, w: float = 0.35, l: float = 5.0, name: str | None = None) -> Drawing:
    """A straight res_xhigh_po body of width w and length l um along x, with a slotted contact head at each end.

    The length is that of the resistor marker, from the inner end of one contact to the other. Ports: a and b on met1.
    """
    check_size(kit, w, l)
    d = Drawing.new(kit, name or f"rpoly_w{w:g}_l{l:g}".replace(".", "p"))
    contact = kit.rule("rpoly", "contact_length")
    head = contact + kit.rule("rpoly", "contact_enclosure")

    # body, marker and heads
    d.rect("poly", -head, 0.0, l + head, w)
    d.rect("poly_res", 0.0, 0.0, l, w)
    contact_head(d, -contact, 0.0, w, "a")
    contact_head(d, l, l + contact, w, "b")

    # implants around the whole poly strip
    for layer, key in (("npc", "npc_enclosure"), ("psdm", "psdm_enclosure")):
        grow = kit.rule("rpoly", key)
        d.rect(layer, -head - grow, -grow, l + head + grow, w + grow)
    grow, least = kit.rule("rpoly", "urpm_enclosure"), kit.rule("rpoly", "urpm_width")
    half = max(w / 2 + grow, least / 2)
    d.rect("urpm", -head - grow, w / 2 - half, l + head + grow, w / 2 + half)
    return d


def rpoly_schematic(kit: Kit, w: float, l: float) -> tuple[list[str], list]:
    """Ports and device of draw_rpoly.

    The cell has no substrate tap, so the body terminal goes to ground (node 0), where the extracted netlist also ties
    the untied substrate. A body net of its own would float and leave the schematic without an operating point.
    """
    from ..netlist import Device, number

    check_size(kit, w, l)
    device = Device("XR1", model_name(kit, w), ["a", "b", "0"], {"W": number(w), "L": number(l)})
    return ["a", "b"], [device]


def body_ohm(kit: Kit, w: float, l: float) -> float:
    """Typical resistance of one res_xhigh_po body of w by l um with its two heads, by the kit model's equations."""
    rule = lambda key: float(kit.rule("rpoly", key))
    width = w - rule("width_offset") - rule("narrow_slope") * max(rule("narrow_width") - w, 0.0)
    body = rule("sheet_ohm") * (l - rule("length_offset")) / width
    return body + 2 * rule("head_ohm_um") / (width + rule("head_width"))


def resistance_ohm(kit: Kit, path: Path | str, cell: str | None = None) -> float:
    """Typical resistance in Ohm of the one resistor body of a drawn GDS, from its drawn length and width."""
    bodies = readback.resistor_bodies(kit, path, cell)
    if len(bodies) != 1:
        raise ValueError(f"{path} has {len(bodies)} poly resistor bodies, not one")
    length, width = bodies[0]
    return body_ohm(kit, width, length)
