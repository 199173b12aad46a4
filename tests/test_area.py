"""The area estimate of the sized amplifier against the cells that the layout command writes"""

import re
import shutil
from pathlib import Path

import gdstk
import pytest

from ensign_poles.cli import main
from ensign_poles.kit import load_kit
from ensign_poles.sizing.area import area_limit, estimate

ROOT = Path(__file__).parent.parent
CASE = ROOT / "tests" / "cases" / "area_sizes.toml"
CELLS = ROOT / "designs" / "cells" / "sky130" / "cells.toml"
# the part of the estimate that each cell of the cell list stands for
CELL_OF = {"M7": "mos_nfet", "M3": "mos_pfet", "Cc": "mim", "Rc": "rpoly"}


@pytest.fixture(scope="module")
def sky130():
    return load_kit("sky130")


def gds_area(path: Path) -> float:
    library = gdstk.read_gds(str(path))
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    return (x1 - x0) * (y1 - y0)


def test_parts_match_the_layout_command(sky130, tmp_path):
    # a second route: the cells of the same sizes drawn by `ensign-poles layout` and measured by gdstk
    assert main(["layout", "--kit", "sky130", "--cells", str(CELLS), "--out", str(tmp_path)]) == 0
    parts = {part.name: part.area_um2 for part in estimate(sky130, CASE)}
    for name, cell in CELL_OF.items():
        drawn = gds_area(tmp_path / f"{cell}.gds")
        print(f"{name}: estimate {parts[name]:.3f} um2, {cell}.gds {drawn:.3f} um2")
        assert parts[name] == pytest.approx(drawn, rel=1e-6)


def test_cc_against_the_plates_by_hand(sky130):
    # two plates of 22.2 by 22.2 um are 985.7 um2; the box adds the space between them and the enclosures
    cc = {part.name: part.area_um2 for part in estimate(sky130, CASE)}["Cc"]
    plates = 2 * 22.2 * 22.2
    print(f"Cc box {cc:.1f} um2 against {plates:.1f} um2 of plates")
    assert plates < cc < 1.3 * plates


def test_odd_fingers_are_drawn_as_they_are(sky130, tmp_path):
    areas = {}
    for fingers in (2, 3, 4):
        case = tmp_path / f"f{fingers}.toml"
        case.write_text(CASE.read_text().replace("fingers = 4", f"fingers = {fingers}"))
        areas[fingers] = {part.name: part for part in estimate(sky130, case)}["M7"]
    print({fingers: round(part.area_um2, 3) for fingers, part in areas.items()})
    assert areas[4].area_um2 > areas[3].area_um2 > areas[2].area_um2
    assert "3 fingers" in areas[3].drawn


def test_total_is_the_sum_of_the_parts(sky130, capsys):
    assert main(["area", "--sizes", str(CASE)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    total = sum(part.area_um2 for part in estimate(sky130, CASE))
    assert f"{total:10.1f} um2" in printed.splitlines()[-2]
    assert "at most 15000 um2" in printed.splitlines()[-1]


@pytest.mark.parametrize("change, message", [
    (None, "does not exist"),
    ("garbled", "is not valid TOML"),
    (("w = 1.0", "w = -1.0"), r"\[device.M7\] w must be a positive number, not -1.0"),
    (("fingers = 4", "fingers = 2.5"), r"\[device.M7\] fingers must be a whole number, not 2.5"),
    (("kind = \"nfet\"", "kind = \"nokit_fet\""), "unknown device kind 'nokit_fet'"),
    (("[rc]", "[other]"), r"has no \[rc\] table"),
])
def test_bad_sizes_stop_with_a_message(tmp_path, capsys, change, message):
    case = tmp_path / "sizes.toml"
    if change == "garbled":
        case.write_text(CASE.read_text().replace("[device.M7]", "[device.M7", 1))
    elif change is not None:
        case.write_text(CASE.read_text().replace(*change, 1))
    assert main(["area", "--sizes", str(case)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert error.startswith("ensign-poles: ")
    assert re.search(message, error)


def test_limits_without_an_area_row_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    shutil.copy(ROOT / "signoff" / "holdamp_sky130.limits.toml", limits)
    limits.write_text(limits.read_text().replace('name = "area"', 'name = "nokit_area"'))
    with pytest.raises(ValueError, match="has no single area row"):
        area_limit(limits)
    assert area_limit(ROOT / "signoff" / "holdamp_sky130.limits.toml") == 15000
