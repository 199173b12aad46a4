"""Poly resistor generator and its value"""

from pathlib import Path

import gdstk
import pytest

from ensign_poles.kit import KitError, load_kit, read_kit
from ensign_poles.layout import readback
from ensign_poles.layout.draw import LayoutError
from ensign_poles.layout.mim import draw_mim
from ensign_poles.layout.rpoly import draw_rpoly, resistance_ohm, rpoly_schematic

from conftest import CASES

KIT = load_kit("sky130")


def written(tmp_path, **sizes):
    path = tmp_path / "rpoly.gds"
    draw_rpoly(KIT, **sizes, name="rpoly").write(path)
    return path


def test_narrow_long_body(tmp_path):
    print("drawing a 0.35 by 5 um body")
    path = written(tmp_path, w=0.35, l=5.0)

    # w' = 0.35 - 0.056 - 0.0672 (0.69 - 0.35) = 0.271152 um, body 2000 (5 - 0.0592) / 0.271152 = 36443.03 Ohm,
    # two heads of 188.2 / (0.271152 + 1.41) = 111.947 Ohm each, 36666.92 Ohm in all
    value = resistance_ohm(KIT, path)
    print(f"resistance = {value:.2f} Ohm, hand 36666.92 Ohm")
    assert value == pytest.approx(36666.92, rel=1e-4)
    assert readback.resistor_bodies(KIT, path) == [pytest.approx((5.0, 0.35), abs=1e-6)]


def test_wide_short_body(tmp_path):
    print("drawing a 5.73 by 2 um body, shorter than it is wide")
    path = written(tmp_path, w=5.73, l=2.0)

    # w' = 5.73 - 0.056 = 5.674 um (no narrow-width term), body 2000 (2 - 0.0592) / 5.674 = 684.10 Ohm,
    # two heads of 188.2 / (5.674 + 1.41) = 26.567 Ohm each, 737.24 Ohm in all
    value = resistance_ohm(KIT, path)
    print(f"resistance = {value:.2f} Ohm, hand 737.24 Ohm")
    assert value == pytest.approx(737.24, rel=1e-4)
    assert readback.resistor_bodies(KIT, path) == [pytest.approx((2.0, 5.73), abs=1e-6)]


def test_every_offered_width_draws(tmp_path):
    for w in KIT.rule("rpoly", "widths"):
        print(f"drawing width {w} um")
        path = written(tmp_path, w=w, l=0.5)
        assert readback.resistor_bodies(KIT, path) == [pytest.approx((0.5, w), abs=1e-6)]


def test_ports_on_met1(tmp_path):
    print("reading the port labels back")
    found = readback.labels(KIT, written(tmp_path, w=0.35, l=5.0))
    assert found["a"][0] == "met1" and found["b"][0] == "met1"
    assert found["a"][1] < 0.0 < 5.0 < found["b"][1]


def test_schematic_names_the_width_model():
    print("writing the schematic device")
    ports, (device,) = rpoly_schematic(KIT, 0.35, 5.0)
    assert ports == ["a", "b"]
    assert device.model == "sky130_fd_pr__res_xhigh_po_0p35"
    assert device.nets == ["a", "b", "0"]
    assert device.params == {"W": "0.35", "L": "5"}
    _ports, (wide,) = rpoly_schematic(KIT, 5.73, 2.0)
    assert wide.model == "sky130_fd_pr__res_xhigh_po_5p73"


@pytest.mark.parametrize("w, l, reason", [
    (0.3, 5.0, "below the minimum"),
    (0.345, 5.0, "below the minimum"),
    (0.5, 5.0, "not offered"),
    (0.355, 5.0, "not offered"),
    (0.0, 5.0, "positive size"),
    (-0.35, 5.0, "positive size"),
    (0.35, 0.495, "below the minimum"),
    (0.35, 0.0, "positive size"),
    (0.35, -5.0, "positive size"),
    (0.35, 5.001, "off the"),
])
def test_bad_sizes_raise(w, l, reason):
    print(f"refusing w = {w}, l = {l}")
    with pytest.raises(LayoutError, match=reason):
        draw_rpoly(KIT, w=w, l=l)
    with pytest.raises(LayoutError, match=reason):
        rpoly_schematic(KIT, w, l)


def test_value_of_a_missing_file_fails(tmp_path):
    print("reading a GDS that does not exist")
    with pytest.raises(FileNotFoundError):
        resistance_ohm(KIT, tmp_path / "absent.gds")


def test_value_of_a_garbled_file_fails():
    print("reading a text file as GDS")
    with pytest.raises(ValueError, match="not a readable GDS"):
        resistance_ohm(KIT, CASES / "not_a_gds.txt")


def test_value_without_a_body_fails(tmp_path):
    print("reading a capacitor as a resistor")
    path = tmp_path / "mim.gds"
    draw_mim(KIT, w=10.0, l=10.0, units=1, name="mim").write(path)
    with pytest.raises(ValueError, match="0 poly resistor bodies"):
        resistance_ohm(KIT, path)


def strip(tmp_path, marker_boxes, poly_boxes):
    """A GDS of bare poly and resistor-marker rectangles."""
    cell = gdstk.Cell("strip")
    for layer, boxes in (("poly", poly_boxes), ("poly_res", marker_boxes)):
        number, datatype = KIT.layer(layer)
        for x0, y0, x1, y1 in boxes:
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = tmp_path / "strip.gds"
    library.write_gds(str(path))
    return path


def test_body_with_one_head_fails(tmp_path):
    print("reading a body with poly beyond one end only")
    path = strip(tmp_path, [(0, 0, 5, 0.35)], [(-2.08, 0, 5, 0.35)])
    with pytest.raises(ValueError, match="one contact head at each end"):
        resistance_ohm(KIT, path)


def test_bent_body_fails(tmp_path):
    print("reading a bent body")
    path = strip(tmp_path, [(0, 0, 5, 0.35), (4.65, 0.35, 5, 3)], [(-2.08, 0, 5, 0.35), (4.65, 0, 5, 5.08)])
    with pytest.raises(ValueError, match="not straight"):
        resistance_ohm(KIT, path)


def test_two_bodies_fail(tmp_path):
    print("reading two bodies")
    path = strip(tmp_path, [(0, 0, 5, 0.35), (0, 2, 5, 2.35)], [(-2.08, 0, 7.08, 0.35), (-2.08, 2, 7.08, 2.35)])
    with pytest.raises(ValueError, match="2 poly resistor bodies"):
        resistance_ohm(KIT, path)


def test_kit_without_urpm_fails(tmp_path):
    print("reading a kit file that lacks the urpm layer")
    text = Path(KIT.source).read_text().replace("urpm = [79, 20]\n", "")
    path = tmp_path / "kit.toml"
    path.write_text(text)
    with pytest.raises(KitError, match="layers.urpm"):
        read_kit(path)


@pytest.mark.parametrize("w, l", [(0.35, 5.0), (5.73, 0.5), (1.41, 3.0)])
def test_value_against_an_ngspice_operating_point(tmp_path, w, l):
    from benchdecks import kit_header
    from ensign_poles.layout.rpoly import body_ohm
    from ensign_poles.spice.runner import run_ngspice

    print(f"1 uA through a {w} by {l} um res_xhigh_po at tt, 27 C")
    model = f"sky130_fd_pr__res_xhigh_po_{w:.2f}".replace(".", "p")
    deck = "\n".join(["* one poly resistor", kit_header()[0], ".temp 27", "iin 0 a 1u", "vb b 0 0",
                      f"xr a b 0 {model} l={l:g}", ".control", "set num_threads=1", "op",
                      "print v(a)", 'echo "resistor finished"', ".endc", ".end"]) + "\n"
    output = run_ngspice(deck, tmp_path / "run", "resistor finished")
    volts = float(next(line for line in output.splitlines() if line.startswith("v(a)")).split("=")[1])
    print(f"ngspice {volts / 1e-6:.2f} Ohm, kit equations {body_ohm(KIT, w, l):.2f} Ohm")
    assert volts / 1e-6 == pytest.approx(body_ohm(KIT, w, l), rel=0.005)
