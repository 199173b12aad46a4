"""MiM capacitor generator and its value"""

from pathlib import Path

import pytest

from ensign_poles.kit import KitError, load_kit, read_kit
from ensign_poles.layout import readback
from ensign_poles.layout.draw import LayoutError
from ensign_poles.layout.mim import capacitance_ff, draw_mim, mim_schematic
from ensign_poles.layout.rpoly import draw_rpoly

from conftest import CASES

KIT = load_kit("sky130")


def written(tmp_path, **sizes):
    path = tmp_path / "mim.gds"
    draw_mim(KIT, **sizes, name="mim").write(path)
    return path


def test_cell_of_two_units(tmp_path):
    print("drawing two 22.2 by 22.2 um units")
    path = written(tmp_path, w=22.2, l=22.2, units=2)

    # 2 x (2.0 fF/um2 x 22.2 x 22.2 um2 + 0.19 fF/um x 4 x 22.2 um) = 2 x (985.68 + 16.872) fF
    value = capacitance_ff(KIT, path)
    print(f"capacitance = {value:.3f} fF, hand 2005.104 fF")
    assert value == pytest.approx(2005.104, rel=1e-4)

    plates = readback.pieces(KIT, path, "capm")
    assert len(plates) == 2
    for plate in plates:
        x0, y0, x1, y1 = plate.box
        assert (x1 - x0, y1 - y0) == pytest.approx((22.2, 22.2), abs=1e-6)


@pytest.mark.parametrize("w, l", [(10.0, 20.0), (20.0, 10.0)])
def test_unequal_sides_in_both_orders(tmp_path, w, l):
    print(f"drawing one unit of w = {w} and l = {l} um")
    path = written(tmp_path, w=w, l=l, units=1)

    # 2.0 x 200 um2 + 0.19 x 60 um = 411.4 fF either way round
    value = capacitance_ff(KIT, path)
    print(f"capacitance = {value:.3f} fF, hand 411.4 fF")
    assert value == pytest.approx(411.4, rel=1e-4)

    # w runs along x, l along y
    (plate,) = readback.pieces(KIT, path, "capm")
    x0, y0, x1, y1 = plate.box
    assert (x1 - x0, y1 - y0) == pytest.approx((w, l), abs=1e-6)


def test_ports_on_separate_metals(tmp_path):
    print("reading the port labels back")
    path = written(tmp_path, w=22.2, l=22.2, units=2)
    found = readback.labels(KIT, path)
    assert found["top"][0] == "met4"
    assert found["bot"][0] == "met3"


def test_schematic_puts_top_plate_first():
    print("writing the schematic devices")
    ports, devices = mim_schematic(KIT, 22.2, 22.2, 2)
    assert ports == ["top", "bot"]
    assert [device.nets for device in devices] == [["top", "bot"], ["top", "bot"]]
    assert devices[0].model == "sky130_fd_pr__cap_mim_m3_1"
    assert devices[0].params == {"W": "22.2", "L": "22.2"}


@pytest.mark.parametrize("w, l", [(1.0, 1.0), (30.0, 30.0)])
def test_sizes_at_the_limits_draw(tmp_path, w, l):
    print(f"drawing a unit of {w} by {l} um")
    path = written(tmp_path, w=w, l=l, units=1)
    assert capacitance_ff(KIT, path) == pytest.approx(2.0 * w * l + 0.19 * 2 * (w + l), rel=1e-6)


@pytest.mark.parametrize("w, l, units, reason", [
    (0.995, 22.2, 2, "below the capm minimum"),
    (22.2, 0.995, 2, "below the capm minimum"),
    (30.005, 22.2, 2, "above the largest unit"),
    (22.2, 30.005, 2, "above the largest unit"),
    (0.0, 22.2, 2, "positive size"),
    (22.2, -22.2, 2, "positive size"),
    (22.2, 22.2, 0, "whole number of units"),
    (22.2, 22.2, 1.5, "whole number of units"),
    (22.201, 22.2, 2, "off the"),
])
def test_bad_sizes_raise(w, l, units, reason):
    print(f"refusing w = {w}, l = {l}, units = {units}")
    with pytest.raises(LayoutError, match=reason):
        draw_mim(KIT, w=w, l=l, units=units)
    with pytest.raises(LayoutError, match=reason):
        mim_schematic(KIT, w, l, units)


def test_value_of_a_missing_file_fails(tmp_path):
    print("reading a GDS that does not exist")
    with pytest.raises(FileNotFoundError):
        capacitance_ff(KIT, tmp_path / "absent.gds")


def test_value_of_a_garbled_file_fails():
    print("reading a text file as GDS")
    with pytest.raises(ValueError, match="not a readable GDS"):
        capacitance_ff(KIT, CASES / "not_a_gds.txt")


def test_value_without_plates_fails(tmp_path):
    print("reading a resistor as a capacitor")
    path = tmp_path / "rpoly.gds"
    draw_rpoly(KIT, w=0.35, l=5.0, name="rpoly").write(path)
    with pytest.raises(ValueError, match="no capm plate"):
        capacitance_ff(KIT, path)


def test_kit_without_capacitance_numbers_fails(tmp_path):
    print("reading a kit file that lacks rules.capm.area_cap")
    text = Path(KIT.source).read_text().replace("area_cap = 2.0\n", "")
    path = tmp_path / "kit.toml"
    path.write_text(text)
    with pytest.raises(KitError, match="rules.capm.area_cap"):
        read_kit(path)
