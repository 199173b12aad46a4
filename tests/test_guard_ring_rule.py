"""Guard-ring rules GR.a to GR.e"""

import random

import gdstk
import pytest

from ensign_poles.kit import load_kit
from ensign_poles.rules.guard_ring import RULES, check, main

KIT = load_kit("sky130")
LICON = KIT.rule("licon", "size")
PITCH = LICON + KIT.rule("licon", "space")
MCON = KIT.rule("mcon", "size")

# half widths and margins of the ring's layers about its centre line, in um
TAP = 0.205
IMPLANT = TAP + KIT.rule("implant", "diff_enclosure")
LI = 0.165
WELL = 0.5


def annulus(cell, name, box, half, cut=None):
    """A rectangle annulus of a layer, `half` either side of the centre line `box`, less an optional cut."""
    x0, y0, x1, y1 = box
    layer, datatype = KIT.layer(name)
    shape = gdstk.boolean(gdstk.rectangle((x0 - half, y0 - half), (x1 + half, y1 + half)),
                          gdstk.rectangle((x0 + half, y0 + half), (x1 - half, y1 - half)), "not")
    if cut:
        shape = gdstk.boolean(shape, gdstk.rectangle(*cut), "not")
    for polygon in shape:
        cell.add(gdstk.Polygon(polygon.points, layer=layer, datatype=datatype))


def square(cell, name, x, y, size):
    layer, datatype = KIT.layer(name)
    cell.add(gdstk.rectangle((x - size / 2, y - size / 2), (x + size / 2, y + size / 2),
                             layer=layer, datatype=datatype))


def loop_point(box, step):
    """The point `step` grid steps along the centre line, counter-clockwise from its lower left corner."""
    x0, y0, x1, y1 = (round(value / KIT.grid) for value in box)
    width, height = x1 - x0, y1 - y0
    step %= 2 * (width + height)
    if step < width:
        x, y = x0 + step, y0
    elif step < width + height:
        x, y = x1, y0 + step - width
    elif step < 2 * width + height:
        x, y = x1 - (step - width - height), y1
    else:
        x, y = x0, y1 - (step - 2 * width - height)
    return round(x * KIT.grid, 6), round(y * KIT.grid, 6)


def ring(cell, box, kind="substrate", cuts=None, drop=(), shift=None, licons=True):
    """The generator's ring on the centre line `box`, whose sides are whole pitches long.

    cuts maps a layer to a rectangle cut from it, drop lists contacts left out by number, and shift
    maps a contact's number to grid steps it moves along the loop.
    """
    cuts, shift = cuts or {}, shift or {}
    x0, y0, x1, y1 = box
    implant = "psdm" if kind == "substrate" else "nsdm"
    annulus(cell, "tap", box, TAP, cuts.get("tap"))
    annulus(cell, implant, box, IMPLANT, cuts.get(implant))
    annulus(cell, "li", box, LI, cuts.get("li"))
    annulus(cell, "met1", box, TAP, cuts.get("met1"))
    if kind == "nwell":
        layer, datatype = KIT.layer("nwell")
        cell.add(gdstk.rectangle((x0 - WELL, y0 - WELL), (x1 + WELL, y1 + WELL), layer=layer, datatype=datatype))

    # place the contacts a pitch apart all round, an mcon on every other one
    pitch = round(PITCH / KIT.grid)
    count = round(2 * (x1 - x0 + y1 - y0) / PITCH)
    for number in range(count):
        x, y = loop_point(box, number * pitch + shift.get(number, 0))
        if licons and number not in drop:
            square(cell, "licon", x, y, LICON)
        if number % 2 == 0:
            square(cell, "mcon", x, y, MCON)

    # name the strap
    layer, datatype = KIT.labels["met1"]
    cell.add(gdstk.Label("vss" if kind == "substrate" else "vdd", (x0, y0), layer=layer, texttype=datatype))
    return count


def gate(cell, x, y):
    """A poly strip crossing a diffusion, its gate centred on (x, y)."""
    for name, (dx, dy) in (("diff", (0.5, 0.35)), ("poly", (0.075, 0.6))):
        layer, datatype = KIT.layer(name)
        cell.add(gdstk.rectangle((x - dx, y - dy), (x + dx, y + dy), layer=layer, datatype=datatype))


BOX = (0.0, 0.0, 10 * PITCH, 8 * PITCH)
CENTRE = (1.7, 1.36)
# across the bottom side, clear of the contacts at 1.36 and 1.7
CUT = ((1.45, -1.0), (1.61, 1.0))


def written(tmp_path, *, extra_gate=None, name="ring", **options):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    ring(cell, BOX, **options)
    gate(cell, *CENTRE)
    if extra_gate:
        gate(cell, *extra_gate)
    path = tmp_path / f"{name}.gds"
    library.write_gds(path)
    return path


def outcome(path, cell=None):
    results = check(path, cell, KIT)
    for result in results:
        print(result.line())
    assert [result.rule for result in results] == list(RULES)
    return {result.rule: result for result in results}


def test_clean_ring_passes_every_rule(tmp_path):
    print("checking a clean substrate ring around one gate")
    found = outcome(written(tmp_path))
    assert all(result.passed for result in found.values())


def test_pitch_of_exactly_one_pitch_passes(tmp_path):
    print(f"checking a ring whose contacts all lie {PITCH:.3f} um apart")
    assert outcome(written(tmp_path))["GR.e"].passed


def test_missing_contact_fails_pitch(tmp_path):
    print("leaving out one contact, a gap of 0.68 um")
    found = outcome(written(tmp_path, drop=(5,)))
    assert not found["GR.e"].passed
    assert "gap of 0.680 um" in found["GR.e"].detail
    assert all(found[rule].passed for rule in ("GR.a", "GR.b", "GR.c", "GR.d"))


def test_contact_one_grid_step_off_fails_pitch(tmp_path):
    print("moving one contact one grid step along the loop, a gap of 0.345 um")
    found = outcome(written(tmp_path, shift={5: 1}))
    assert not found["GR.e"].passed
    assert "gap of 0.345 um" in found["GR.e"].detail


def test_wrap_around_gap_fails_pitch(tmp_path):
    print("leaving out the contact at the lower left corner, where the loop closes")
    found = outcome(written(tmp_path, drop=(0,)))
    assert not found["GR.e"].passed
    assert "gap of 0.680 um" in found["GR.e"].detail


def test_gap_in_tap_fails_closure(tmp_path):
    print("cutting a gap in the tap")
    found = outcome(written(tmp_path, cuts={"tap": CUT}))
    assert not found["GR.a"].passed
    assert "no closed substrate ring" in found["GR.a"].detail


def test_gap_in_implant_fails_implant(tmp_path):
    print("cutting a gap in the psdm only")
    found = outcome(written(tmp_path, cuts={"psdm": CUT}))
    assert not found["GR.b"].passed
    assert "not under psdm at (1.450, -0.205)-(1.610, 0.205)" in found["GR.b"].detail
    assert found["GR.c"].passed and found["GR.d"].passed and found["GR.e"].passed


def test_gap_in_strap_fails_strap(tmp_path):
    print("cutting a gap in the met1 only")
    found = outcome(written(tmp_path, cuts={"met1": CUT}))
    assert not found["GR.c"].passed
    assert "no closed met1 strap" in found["GR.c"].detail
    assert all(found[rule].passed for rule in ("GR.a", "GR.b", "GR.d", "GR.e"))


@pytest.mark.parametrize("where, place", [("outside", (6.0, 1.36)), ("crossing", (1.7, 0.0))])
def test_gate_not_inside_fails_enclosure(tmp_path, where, place):
    print(f"placing a second gate {where} the ring at {place}")
    found = outcome(written(tmp_path, extra_gate=place))
    assert not found["GR.d"].passed
    assert "crosses" in found["GR.d"].detail if where == "crossing" else "lies outside" in found["GR.d"].detail


def test_ring_with_notched_hole_fails_pitch(tmp_path):
    print("adding a tap notch on the inner edge, so that the hole is no rectangle")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("notched")
    ring(cell, BOX)
    gate(cell, *CENTRE)
    layer, datatype = KIT.layer("tap")
    cell.add(gdstk.rectangle((2.5, 0.1), (2.8, 0.5), layer=layer, datatype=datatype))
    path = tmp_path / "notched.gds"
    library.write_gds(path)
    found = outcome(path)
    assert not found["GR.e"].passed
    assert "no rectangular hole" in found["GR.e"].detail


def test_nwell_ring_passes(tmp_path):
    print("checking an n-well ring with nsdm")
    found = outcome(written(tmp_path, kind="nwell"))
    assert all(found[rule].passed for rule in ("GR.a", "GR.b", "GR.c", "GR.e"))

    # an n-well ring alone guards no gate
    assert not found["GR.d"].passed


def test_nwell_ring_inside_substrate_ring_passes(tmp_path):
    print("checking an n-well ring around a gate, inside a substrate ring around both gates")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("nested")
    ring(cell, (0.0, 0.0, 20 * PITCH, 16 * PITCH))
    ring(cell, (3 * PITCH, 3 * PITCH, 13 * PITCH, 11 * PITCH), kind="nwell")
    gate(cell, 2.7, 2.38)
    gate(cell, 5.8, 1.36)
    path = tmp_path / "nested.gds"
    library.write_gds(path)
    found = outcome(path)
    assert all(result.passed for result in found.values())


def test_main_exit_codes_and_lines(tmp_path, capsys):
    clean = written(tmp_path, name="clean")
    short = written(tmp_path, name="short", drop=(5,))
    codes = main([str(clean)]), main([str(short), "--cell", "short", "--kit", "sky130"])
    lines = capsys.readouterr().out.splitlines()
    print("ran main on a clean ring and on a ring short of one contact:")
    print("\n".join(lines))
    assert codes == (0, 1)

    # one header, one line per rule and one total for each run
    assert len(lines) == 2 * (len(RULES) + 2)
    clean_lines, short_lines = lines[:7], lines[7:]
    assert [line.split(":")[0] for line in clean_lines[1:6]] == list(RULES)
    assert all(line.endswith(": pass") for line in clean_lines[1:6])
    assert short_lines[5].startswith("GR.e: FAIL")
    assert clean_lines[-1] == "guard ring rules: 0 violations"
    assert short_lines[-1] == "guard ring rules: 1 violation"


def unreadable(tmp_path, case):
    if case == "no licon":
        return [str(written(tmp_path, licons=False))]
    if case == "missing file":
        return [str(tmp_path / "absent.gds")]
    if case == "garbled":
        path = tmp_path / "garbled.gds"
        path.write_bytes(random.Random(20).randbytes(4096))
        return [str(path)]
    if case == "no such cell":
        return [str(written(tmp_path)), "--cell", "other"]

    # two top cells and no --cell
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    ring(library.new_cell("first"), BOX)
    ring(library.new_cell("second"), BOX)
    path = tmp_path / "two.gds"
    library.write_gds(path)
    return [str(path)]


@pytest.mark.parametrize("case", ["no licon", "missing file", "garbled", "no such cell", "two top cells"])
def test_unreadable_input_exits_2(tmp_path, capsys, case):
    print(f"running main on: {case}")
    assert main(unreadable(tmp_path, case)) == 2
    error = capsys.readouterr().err
    print(error)
    assert "cannot check" in error
    if case == "no licon":
        assert "no licon shapes" in error
