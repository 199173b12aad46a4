"""MOS generator"""

import pytest

from ensign_poles.layout.draw import LayoutError
from ensign_poles.layout.mos import draw_mos, mos_schematic
from ensign_poles.layout.readback import gates, labels, load, region


def drawn(kit, tmp_path, kind, w, l, fingers):
    path = tmp_path / f"{kind}.gds"
    draw_mos(kit, kind, w, l, fingers, name="under_test").write(path)
    return path


@pytest.mark.parametrize("kind, w, l, fingers", [("nfet", 1.0, 2.0, 4), ("pfet", 2.0, 0.5, 2), ("pfet_lvt", 2.5, 1.0, 6)])
def test_fingers_and_sizes_read_back(sky130, tmp_path, kind, w, l, fingers):
    print(f"drawing {kind} {fingers} x {w}/{l}")
    path = drawn(sky130, tmp_path, kind, w, l, fingers)
    found = gates(sky130, path)

    # one gate a finger and a dummy at each end
    assert len(found) == fingers + 2
    for x0, y0, x1, y1 in found:
        assert x1 - x0 == pytest.approx(l, abs=1e-6)
        assert y1 - y0 == pytest.approx(w, abs=1e-6)

    # the dummies are the outermost gates, not joined to the gate bar
    layout, top = load(path)
    poly = region(sky130, layout, top, "poly")
    bar = [piece for piece in poly.each() if piece.bbox().width() > 2 * l / layout.dbu]
    assert len(bar) == 1
    joined = bar[0].bbox()
    assert joined.left > found[0][2] / layout.dbu
    assert joined.right < found[-1][0] / layout.dbu


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_ports_on_metal(sky130, tmp_path, kind):
    found = labels(sky130, drawn(sky130, tmp_path, kind, 1.0, 1.0, 2))
    print("labels", found)
    assert {name: layer for name, (layer, _x, _y) in found.items()} == {"d": "met2", "s": "met2", "g": "met1", "b": "met1"}


def test_wells_and_implants(sky130, tmp_path):
    layout, top = load(drawn(sky130, tmp_path, "nfet", 1.0, 1.0, 2))
    assert region(sky130, layout, top, "nwell").is_empty()
    layout, top = load(drawn(sky130, tmp_path, "pfet", 1.0, 1.0, 2))
    assert not region(sky130, layout, top, "nwell").is_empty()
    assert region(sky130, layout, top, "lvtn").is_empty()

    # the low-Vt implant covers every gate of an lvt device
    path = drawn(sky130, tmp_path, "pfet_lvt", 1.0, 1.0, 2)
    layout, top = load(path)
    channels = region(sky130, layout, top, "poly") & region(sky130, layout, top, "diff")
    assert (channels - region(sky130, layout, top, "lvtn")).is_empty()


@pytest.mark.parametrize("fingers", [0, -2, 2.5])
def test_too_few_or_fractional_fingers_are_refused(sky130, fingers):
    # an odd count is drawn since the cells follow the sizing (tests/test_guard_ring.py draws 1 and 3)
    with pytest.raises(LayoutError, match="fingers must be a whole number of at least 1"):
        draw_mos(sky130, "nfet", 1.0, 1.0, fingers)


def test_sizes_just_past_the_minimum(sky130):
    # the narrowest finger that still holds two met2 straps is drawn, one grid step less is refused
    draw_mos(sky130, "nfet", 0.97, 0.15, 2)
    with pytest.raises(LayoutError, match="too narrow"):
        draw_mos(sky130, "nfet", 0.965, 0.15, 2)
    with pytest.raises(LayoutError, match="minimum"):
        draw_mos(sky130, "nfet", 1.0, 0.145, 2)


def test_unknown_kind_is_refused(sky130):
    with pytest.raises(LayoutError, match="unknown device kind"):
        draw_mos(sky130, "nfet_3v3", 1.0, 1.0, 2)
    with pytest.raises(LayoutError, match="unknown device kind"):
        mos_schematic(sky130, "nfet_3v3", 1.0, 1.0, 2)


def test_schematic_has_one_device_a_finger(sky130):
    ports, devices = mos_schematic(sky130, "pfet", 2.0, 0.5, 4)
    assert ports == ["d", "g", "s", "b"]
    assert len(devices) == 4
    assert {device.model for device in devices} == {"sky130_fd_pr__pfet_01v8"}
    assert devices[0].params == {"W": "2", "L": "0.5"}
