"""Common-centroid input pair"""

from __future__ import annotations

from dataclasses import dataclass

from ..kit import Kit
from .draw import Drawing, LayoutError, fit
from .mos import (Row, column_layout, draw_row, end_width, gate_bar, gate_bar_offset, region_width, strap,
                  tap_row, tie_dummy, well)

KINDS = ("pfet", "pfet_lvt")

# row letter: (device, drain, gate)
LETTERS = {"A": ("M1", "d1", "g1"), "B": ("M2", "d2", "g2")}

PORTS = ["s", "d1", "d2", "g1", "g2", "w"]


@dataclass
class Plan:
    """Checked sizes of the array."""

    finger_width: float
    unit: int            # fingers of one arrangement letter
    gates: int           # gates of one row, end dummies included
    rows: list


def track_height(kit: Kit) -> float:
    """Height of a met2 strap or track that takes both a via1 and a via2."""
    via1 = kit.rule("via1", "size") + 2 * kit.rule("via1", "met2_enclosure")
    via2 = kit.rule("via2", "size") + 2 * kit.rule("via2", "met2_enclosure")
    return kit.snap_up(max(via1, via2))


def strap_inset(kit: Kit) -> float:
    """Distance from the end of a met1 stripe to the centre of a via1 on it."""
    return kit.rule("via1", "met1_enclosure_end") + kit.rule("via1", "size") / 2


def straps_fit(kit: Kit, finger_width: float) -> bool:
    """Whether a finger is wide enough for three met2 straps over its met1 stripes."""
    try:
        m0, m1 = column_layout(kit, 0.0, finger_width).met1
    except LayoutError:
        return False
    span = (m1 - strap_inset(kit)) - (m0 + strap_inset(kit))
    return span >= 2 * (track_height(kit) + kit.rule("met2", "space")) - 1e-9


def least_finger_width(kit: Kit) -> float:
    """The narrowest finger on the kit grid that takes three met2 straps."""
    width = kit.snap_up(kit.rule("diff", "width"))
    while not straps_fit(kit, width):
        width = kit.snap(width + kit.grid)
    return width


def plan(kit: Kit, kind: str, w: float, l: float, fingers: int, rows: list[str]) -> Plan:
    """Check the sizes and the arrangement; the centroids are checked once the rows are placed."""
    if kind not in KINDS:
        raise LayoutError(f"the input pair is drawn as {' or '.join(KINDS)}, not '{kind}'")
    rows = [str(row) for row in rows]
    if len(rows) != 2:
        raise LayoutError(f"the arrangement needs exactly two rows, not {len(rows)}")
    for row in rows:
        if not row or set(row) - set(LETTERS):
            raise LayoutError(f"row '{row}' must be a string of the letters A (M1) and B (M2)")
    if len(rows[0]) != len(rows[1]):
        raise LayoutError(f"rows '{rows[0]}' and '{rows[1]}' differ in length")
    units = {letter: sum(row.count(letter) for row in rows) for letter in LETTERS}
    if units["A"] != units["B"]:
        raise LayoutError(f"the arrangement gives M1 {units['A']} units and M2 {units['B']}")

    # fingers per unit
    if fingers < 2 or fingers % 2:
        raise LayoutError(f"fingers must be even and at least 2, not {fingers}")
    if fingers % units["A"] or (fingers // units["A"]) % 2:
        raise LayoutError(f"{fingers} fingers do not split into {units['A']} units of an even number of fingers")
    unit = fingers // units["A"]

    # finger width
    finger_width = w / fingers
    if abs(kit.snap(finger_width) - finger_width) > 1e-6:
        raise LayoutError(f"a finger of {w:g}/{fingers} um is not on the {kit.grid:g} um grid")
    finger_width = kit.snap(finger_width)
    least = least_finger_width(kit)
    shortest = kit.rule("lvtn", "pfet_length") if kind == "pfet_lvt" else kit.rule("poly", "width")
    if finger_width < least or l < shortest - 1e-9:
        raise LayoutError(f"a finger of W = {finger_width:g} um and L = {l:g} um is below the least of "
                          f"W = {least:g} um and L = {shortest:g} um for {kind}")
    return Plan(finger_width, unit, len(rows[0]) * unit + 2, rows)


def unit_gates(plan: Plan, index: int) -> range:
    """Gate indices of one unit of a row; gate 0 is the left dummy."""
    return range(1 + index * plan.unit, 1 + (index + 1) * plan.unit)


def centroids(plan: Plan, gate_x, row_y: list[float]) -> dict[str, tuple[float, float]]:
    """Centre of every finger of each device, averaged: letter -> (x, y)."""
    points = {letter: [] for letter in LETTERS}
    for row, y in zip(plan.rows, row_y):
        for index, letter in enumerate(row):
            points[letter] += [(gate_x(gate), y) for gate in unit_gates(plan, index)]
    return {letter: (sum(p[0] for p in found) / len(found), sum(p[1] for p in found) / len(found))
            for letter, found in points.items()}


def check_centroids(kit: Kit, found: dict[str, tuple[float, float]]) -> None:
    """Refuse centroids of M1 and M2 that are half a grid step or more apart in x or y."""
    (ax, ay), (bx, by) = found["A"], found["B"]
    if abs(ax - bx) > kit.grid / 2 or abs(ay - by) > kit.grid / 2:
        raise LayoutError(f"the centroids of M1 ({ax:.4f}, {ay:.4f}) and M2 ({bx:.4f}, {by:.4f}) um do not "
                          f"coincide on the {kit.grid:g} um grid")


def gate_box(row: Row, gate: int) -> tuple[float, float, float, float]:
    """The channel of one gate of a drawn row."""
    x0, x1 = row.gates[gate]
    return (x0, row.y0, x1, row.y1)


def runs(row: str) -> list[tuple[str, int, int]]:
    """Stretches of equal letters in a row as (letter, first unit, last unit)."""
    found = []
    for index, letter in enumerate(row):
        if found and found[-1][0] == letter:
            found[-1] = (letter, found[-1][1], index)
        else:
            found.append((letter, index, index))
    return found


def row_gaps(kit: Kit, finger_width: float) -> tuple[float, float]:
    """Diffusion gaps on the gate side (to a dummy row) and on the tie side (between the active rows)."""
    licon = kit.rule("licon", "size")
    m0, m1 = column_layout(kit, 0.0, finger_width).met1
    overhang = max(-m0, m1 - finger_width)

    # gate side: bar, two met2 tracks and a met1 jog, then the dummy row's stripe
    bar = gate_bar_offset(kit)
    jog_end = kit.rule("via1", "size") / 2 + kit.rule("via1", "met1_enclosure_end")
    pitch = track_height(kit) + kit.rule("met2", "space")
    gate_side = max(bar + pitch + jog_end + kit.rule("met1", "space") + overhang,
                    bar + licon / 2 + kit.rule("licon", "poly_licon_diff_space"),
                    bar + licon / 2 + kit.rule("licon", "poly_enclosure_end") + kit.rule("poly", "space")
                    + kit.rule("poly", "endcap"))

    # tie side: the dummy ties of both rows face each other
    tie = kit.rule("licon", "poly_licon_diff_space") + licon / 2
    pad = tie + licon / 2 + kit.rule("licon", "poly_enclosure_end")
    npc = tie + licon / 2 + kit.rule("licon", "npc_enclosure")
    li = tie + licon / 2
    tie_side = max(2 * pad + kit.rule("poly", "space"), 2 * npc + kit.rule("npc", "space"),
                   2 * li + kit.rule("li", "space"), 2 * overhang + kit.rule("met1", "space"),
                   pad + kit.rule("poly", "endcap") + kit.rule("poly", "space"))
    return kit.snap_up(gate_side), kit.snap_up(tie_side)


def draw_input_pair(kit: Kit, kind: str = "pfet_lvt", w: float = 20.0, l: float = 1.0, fingers: int = 8,
                    rows: list[str] | None = None, name: str = "input_pair") -> Drawing:
    """M1 and M2 of width w and length l in `fingers` fingers each, in two common-centroid rows.

    Each letter of a row is a unit of fingers that share their drains; A is M1 and B is M2. The rows have a dummy
    gate at each end, tied to s, and a dummy row above and below, tied to the n-well tap net w. Ports: s, d1, d2,
    g1 and g2 on met3, w on met1.
    """
    rows = rows if rows is not None else ["ABBA", "BAAB"]
    sizes = plan(kit, kind, w, l, fingers, rows)
    width, count = sizes.finger_width, sizes.gates
    licon = kit.rule("licon", "size")
    gate_side, tie_side = row_gaps(kit, width)

    # place the rows from the bottom: dummy, M-row 1, M-row 2, dummy
    bottoms = [0.0]
    for gap in (gate_side, tie_side, gate_side):
        bottoms.append(kit.snap(bottoms[-1] + width + gap))
    sd, end = region_width(kit), end_width(kit)

    def gate_x(gate: int) -> float:
        return end + gate * (l + sd) + l / 2

    check_centroids(kit, centroids(sizes, gate_x, [bottoms[1] + width / 2, bottoms[2] + width / 2]))

    d = Drawing.new(kit, name)
    d.record.update({"M1": [], "M2": [], "dummy": []})
    drawn = [draw_row(d, kind, width, l, count, 0.0, y) for y in bottoms]
    lower, first, second, upper = drawn
    xc = (first.x0 + first.x1) / 2

    # met3 columns: g1 d1 s d2 g2, centred on the array
    via2 = kit.rule("via2", "size")
    column = kit.snap_up(max(kit.rule("met3", "width"), via2 + 2 * kit.rule("via2", "met3_enclosure")))
    column_pitch = kit.snap_up(column + kit.rule("met3", "space"))
    order = ("g1", "d1", "s", "d2", "g2")
    columns = {net: xc + (index - 2) * column_pitch for index, net in enumerate(order)}
    landings = {net: [] for net in columns}

    # active rows: gate side outward, dummy ties inward
    for row, letters, outward in ((first, sizes.rows[0], -1), (second, sizes.rows[1], 1)):
        above = outward > 0
        last = count - 1
        tie_dummy(d, row, 0, 0, 1, above=not above)
        tie_dummy(d, row, last, last + 1, last, above=not above)
        d.record["dummy"] += [gate_box(row, 0), gate_box(row, last)]

        # sources, and the drains of each letter
        sources, drains = [row.regions[0], row.regions[-1]], {letter: [] for letter in LETTERS}
        for index, letter in enumerate(letters):
            gates = unit_gates(sizes, index)
            d.record[LETTERS[letter][0]] += [gate_box(row, gate) for gate in gates]
            for offset, region in enumerate(range(gates[0], gates[-1] + 2)):
                if offset % 2:
                    drains[letter].append(row.regions[region])
                else:
                    sources.append(row.regions[region])

        # three straps: outer drain, source, inner drain
        m0, m1 = row.stripe
        low, high = m0 + strap_inset(kit), m1 - strap_inset(kit)
        outer, inner = letters[0], "B" if letters[0] == "A" else "A"
        heights = {"s": (low + high) / 2, LETTERS[outer][1]: low if outward < 0 else high,
                   LETTERS[inner][1]: high if outward < 0 else low}
        height = track_height(kit)
        for net, xs in (("s", sources), (LETTERS["A"][1], drains["A"]), (LETTERS["B"][1], drains["B"])):
            reach = (columns[net] - via2 / 2 - kit.rule("via2", "met2_enclosure_end"),
                     columns[net] + via2 / 2 + kit.rule("via2", "met2_enclosure_end"))
            strap(d, row, sorted(set(xs)), heights[net], height=height, span=reach)
            landings[net].append(heights[net])

        # gate bars, the outer letter on the inner track and the inner letter jogged to the outer track
        bar_y = (row.y1 if above else row.y0) + outward * gate_bar_offset(kit)
        track_y = {outer: bar_y, inner: bar_y + outward * (height + kit.rule("met2", "space"))}
        vias = {letter: [] for letter in LETTERS}
        via1 = kit.rule("via1", "size")
        boxes = []
        for letter, start, stop in runs(letters):
            box = gate_bar(d, row, unit_gates(sizes, start)[0], unit_gates(sizes, stop)[-1], above=above)
            boxes.append(box)
            if letter == outer:
                inset = kit.rule("via1", "met1_enclosure_end")
                vias[letter] += fit(box[0] + inset, box[2] - inset, via1, kit.rule("via1", "space"))
            else:
                x = (box[0] + box[2]) / 2
                half = via1 / 2 + kit.rule("via1", "met1_enclosure")
                tip = track_y[letter] + outward * (via1 / 2 + kit.rule("via1", "met1_enclosure_end"))
                d.rect("met1", x - half, bar_y, x + half, tip)
                vias[letter].append(x)

        # one npc over all bars of the row, so that no narrow gap is left between them
        npc = licon / 2 + kit.rule("licon", "npc_enclosure")
        d.rect("npc", boxes[0][0], bar_y - npc, boxes[-1][2], bar_y + npc)

        # met2 tracks to the gate columns
        for letter in LETTERS:
            net = LETTERS[letter][2]
            for x in vias[letter]:
                d.square("via1", x, track_y[letter], via1)
            reach = via1 / 2 + kit.rule("via1", "met2_enclosure_end")
            x0 = min(vias[letter] + [columns[net] - via2 / 2]) - reach
            x1 = max(vias[letter] + [columns[net] + via2 / 2]) + reach
            d.rect("met2", x0, track_y[letter] - height / 2, x1, track_y[letter] + height / 2)
            landings[net].append(track_y[letter])

    # met3 columns with their via2 landings, labelled as the ports
    for net, x in columns.items():
        ys = landings[net]
        for y in ys:
            d.square("via2", x, y, via2)
        margin = via2 / 2 + kit.rule("via2", "met3_enclosure")
        d.rect("met3", x - column / 2, min(ys) - margin, x + column / 2, max(ys) + margin)
        d.port(net, "met3", x - column / 2, min(ys) - margin, x + column / 2, max(ys) + margin)

    # dummy rows: gates joined outward, tap rows beyond
    stripe_half = max(kit.rule("mcon", "size") / 2 + kit.rule("mcon", "met1_enclosure"),
                      via1 / 2 + kit.rule("via1", "met1_enclosure"))
    rail_width = 2 * stripe_half
    rail_x0 = first.regions[0] - stripe_half - kit.rule("met1", "space") - rail_width
    rail_x1 = first.regions[-1] + stripe_half + kit.rule("met1", "space") + rail_width
    tap_height = kit.snap_up(licon + 2 * kit.rule("tap", "licon_enclosure"))
    rails = []
    for row, outward in ((lower, -1), (upper, 1)):
        above = outward > 0
        box = gate_bar(d, row, 0, count - 1, above=above)
        d.record["dummy"] += [gate_box(row, gate) for gate in range(count)]
        poly_edge = (box[1] + box[3]) / 2 + outward * (licon / 2 + kit.rule("licon", "poly_enclosure_end"))
        tap_near = poly_edge + outward * 0.3
        tap_far = tap_near + outward * tap_height
        tap_row(d, kind, rail_x0, rail_x1, min(tap_near, tap_far), max(tap_near, tap_far), "w")
        rail = d.ports[-1].box
        rails.append(rail)

        # one plate from the rail to the stripes, so that no met1 hole is left between stripes and gate bar
        rail_y = (rail[1] + rail[3]) / 2
        d.rect("met1", row.regions[0] - stripe_half, rail_y, row.regions[-1] + stripe_half,
               row.stripe[1] if above else row.stripe[0])

        # rail reaches the side columns
        d.rect("met1", rail_x0, rail[1], rail[0] + rail_width, rail[3])
        d.rect("met1", rail[2] - rail_width, rail[1], rail_x1, rail[3])

    # side columns join the two tap rails
    bottom, top = rails
    d.rect("met1", rail_x0, bottom[1], rail_x0 + rail_width, top[3])
    d.rect("met1", rail_x1 - rail_width, bottom[1], rail_x1, top[3])

    # n-well over everything, low-Vt implant over every gate
    x0, y0, x1, y1 = d.bbox()
    margin = kit.rule("nwell", "pdiff_enclosure") + 0.02
    gate_margin = kit.rule("lvtn", "gate_enclosure")
    well(d, kind, (x0 - margin, y0 - margin, x1 + margin, y1 + margin),
         (first.x0 - gate_margin, lower.y0 - gate_margin, first.x1 + gate_margin, upper.y1 + gate_margin))
    return d


def input_pair_schematic(kit: Kit, kind: str = "pfet_lvt", w: float = 20.0, l: float = 1.0, fingers: int = 8,
                         rows: list[str] | None = None) -> tuple[list[str], list]:
    """Ports and devices of draw_input_pair: one device a finger, the shorted dummies left out."""
    from ..netlist import Device, number

    sizes = plan(kit, kind, w, l, fingers, rows if rows is not None else ["ABBA", "BAAB"])
    model = kit.devices[kind]
    devices = []
    for letter in LETTERS:
        device, drain, gate = LETTERS[letter]
        devices += [Device(f"X{device}_{index + 1}", model, [drain, gate, "s", "w"],
                           {"W": number(sizes.finger_width), "L": number(l)}) for index in range(fingers)]
    return list(PORTS), devices
