"""Chain of MOS fingers in series"""

from __future__ import annotations

from ..kit import Kit
from .draw import Drawing
from .mos import body_and_well, check_size, draw_row, gate_bar, strap, strap_heights, tie_dummy


def draw_series(kit: Kit, kind: str, w: float, l: float, fingers: int, name: str | None = None) -> Drawing:
    """`fingers` gates of width w and length l in series on one diffusion, all on one gate net, with a dummy gate
    at each end and a body tap row below.

    The regions between the fingers are the chain's inner nodes and reach no port. The left dummy is tied to d
    and the right one to s. Ports: d and s on met2, g and b on met1.
    """
    check_size(kit, kind, w, l, fingers)
    d = Drawing.new(kit, name or f"{kind}_series_w{w:g}_l{l:g}_n{fingers}".replace(".", "p"))
    row = draw_row(d, kind, w, l, fingers + 2, 0.0, 0.0)

    # dummies tied to the ends of the chain
    last = fingers + 1
    tie_dummy(d, row, 0, 0, 1)
    tie_dummy(d, row, last, last + 1, last)

    # the chain's ends on met2, its inner regions left on their own stripes
    low, high = strap_heights(d, row)
    strap(d, row, [row.regions[0], row.regions[1]], high, "d")
    strap(d, row, [row.regions[last], row.regions[last + 1]], low, "s")

    # gates joined above the diffusion
    d.port("g", "met1", *gate_bar(d, row, 1, fingers, above=True))

    body_and_well(d, kind, row, "b")
    return d


def series_schematic(kit: Kit, kind: str, w: float, l: float, fingers: int) -> tuple[list[str], list]:
    """Ports and devices of draw_series: one device a finger from d to s through the inner nodes n1, n2 and on."""
    from ..netlist import Device, number

    check_size(kit, kind, w, l, fingers)
    model = kit.devices[kind]
    nodes = ["d", *(f"n{index}" for index in range(1, fingers)), "s"]
    devices = [Device(f"XM{index + 1}", model, [nodes[index], "g", nodes[index + 1], "b"],
                      {"W": number(w), "L": number(l)}) for index in range(fingers)]
    return ["d", "g", "s", "b"], devices
