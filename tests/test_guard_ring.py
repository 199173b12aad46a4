"""Guard rings, the cells of the sized device groups, and the ring's planted fault"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ensign_poles.cells import draw_cell, read_cells
from ensign_poles.kit import KitError
from ensign_poles.layout import readback
from ensign_poles.layout.draw import LayoutError
from ensign_poles.layout.guard_ring import contact_pitch, draw_guard_ring, tap_width
from ensign_poles.layout.mos import draw_mos, mos_schematic
from ensign_poles.rules.guard_ring import check
from ensign_poles.tomlfile import read_toml

ROOT = Path(__file__).parent.parent
CELLS = ROOT / "designs" / "cells" / "sky130" / "cells.toml"
SIZES = ROOT / "designs" / "holdamp" / "sky130" / "sizes.toml"


# the ring generator
@pytest.mark.parametrize("kind, net", [("substrate", "vss"), ("nwell", "w")])
def test_ring_passes_the_rule(sky130, tmp_path, kind, net):
    drawing = draw_guard_ring(sky130, kind, net, width=7.3, height=4.1, space=0.8, name="ring")
    path = tmp_path / "ring.gds"
    drawing.write(path)
    found = check(path, kit=sky130)
    print([result.line() for result in found])
    assert all(result.passed for result in found)
    assert [port.name for port in drawing.ports] == [net]


def test_ring_keeps_its_space_and_pitch(sky130):
    width, height, space = 7.3, 4.1, 0.8
    drawing = draw_guard_ring(sky130, width=width, height=height, space=space)
    x0, y0, x1, y1 = drawing.record["loop"]
    half = tap_width(sky130) / 2
    print(f"centre line ({x0}, {y0})-({x1}, {y1}), {drawing.record['contacts']} contacts")
    assert x0 + half <= -space + 1e-9 and y0 + half <= -space + 1e-9
    assert x1 - half >= width + space - 1e-9 and y1 - half >= height + space - 1e-9
    pitch = contact_pitch(sky130)
    sides = round((x1 - x0) / pitch), round((y1 - y0) / pitch)
    assert abs(sides[0] * pitch - (x1 - x0)) < 1e-9 and abs(sides[1] * pitch - (y1 - y0)) < 1e-9
    assert drawing.record["contacts"] == 2 * (sides[0] + sides[1])


@pytest.mark.parametrize("arguments, message", [
    ({"kind": "ptap"}, "unknown ring kind"),
    ({"width": 0.0}, "positive size"),
    ({"height": -1.0}, "positive size"),
    ({"space": 0.1}, "at least 0.27 um"),
])
def test_ring_refuses(sky130, arguments, message):
    with pytest.raises(LayoutError, match=message):
        draw_guard_ring(sky130, **arguments)


def test_ring_is_sized_from_the_cell_it_surrounds(sky130):
    entries = read_cells(CELLS, sky130)
    ring = next(entry for entry in entries if entry.name == "nwell_ring")
    pair = draw_cell(sky130, next(entry for entry in entries if entry.name == "input_pair"))
    x0, y0, x1, y1 = pair.bbox()
    region = draw_cell(sky130, ring, entries).record["region"]
    print(f"input pair {x1 - x0:.3f} by {y1 - y0:.3f} um, ring region {region}")
    assert region[2] == pytest.approx(x1 - x0, abs=sky130.grid) and region[3] == pytest.approx(y1 - y0, abs=sky130.grid)
    with pytest.raises(LayoutError, match="surrounds names no other cell"):
        draw_cell(sky130, ring, [ring])


# cells of the sized device groups
def test_device_cells_follow_the_sizes_file(sky130):
    sizes = read_toml(SIZES, "sizes file", KitError)
    entries = {entry.name: entry for entry in read_cells(CELLS, sky130)}
    sized = [name for name in entries if name.startswith("m") and name[1:].rstrip("0123456789") in ("", "b")]
    print(f"cells from {SIZES.name}: {sized}")
    assert len(sized) == 15
    for name in sized:
        device = sizes["device"][name.upper()]
        assert {key: entries[name].params[key] for key in ("kind", "w", "l", "fingers")} == \
            {key: device[key] for key in ("kind", "w", "l", "fingers")}
    assert entries["cc"].params == {key: sizes["cc"][key] for key in ("w", "l", "units")}
    assert entries["rc"].params == {key: sizes["rc"][key] for key in ("w", "l")}


def test_a_new_size_moves_the_cell(tmp_path, sky130):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(SIZES.read_text().replace("[device.M7]\nkind = \"nfet\"\nfingers = 30",
                                               "[device.M7]\nkind = \"nfet\"\nfingers = 31"))
    assert sizes.read_text() != SIZES.read_text()
    cells = tmp_path / "cells.toml"
    cells.write_text(f'[[cell]]\nname = "m7"\ngenerator = "mos"\npart = "M7"\nsizes = "{sizes.as_posix()}"\n')
    entry, = read_cells(cells, sky130)
    assert entry.params["fingers"] == 31


@pytest.mark.parametrize("body, message", [
    ('generator = "mos"\npart = "M99"\nsizes = "{sizes}"', r"has no \[device.M99\]"),
    ('generator = "mos"\npart = "M7"\nsizes = "{sizes}"\nfingers = 4', "types fingers, which it takes"),
    ('generator = "mos"\npart = "M7"', "needs both part and sizes"),
    ('generator = "mos"\npart = "M7"\nsizes = "{missing}"', "does not exist"),
    ('generator = "guard_ring"\npart = "M7"\nsizes = "{sizes}"', "takes no sizes"),
])
def test_sized_cell_refuses(tmp_path, body, message):
    cells = tmp_path / "cells.toml"
    text = body.format(sizes=SIZES.as_posix(), missing=(tmp_path / "none.toml").as_posix())
    cells.write_text(f'[[cell]]\nname = "x"\n{text}\n')
    with pytest.raises(KitError, match=message):
        read_cells(cells)


def test_rc_of_several_bodies_is_refused(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text('[rc]\nw = 5.73\nl = 0.5\nunits = 2\nohm = 417.0\n')
    cells = tmp_path / "cells.toml"
    cells.write_text(f'[[cell]]\nname = "rc"\ngenerator = "rpoly"\npart = "rc"\nsizes = "{sizes.as_posix()}"\n')
    with pytest.raises(KitError, match="has 2 bodies"):
        read_cells(cells)


@pytest.mark.parametrize("fingers", [1, 3])
def test_odd_finger_count_draws_every_finger(sky130, tmp_path, fingers):
    path = tmp_path / "odd.gds"
    draw_mos(sky130, "pfet", 2.0, 1.0, fingers, name="odd").write(path)
    gates = readback.gates(sky130, path)
    print(f"{fingers} fingers: {len(gates)} gates drawn, dummies included")
    assert len(gates) == fingers + 2
    _, devices = mos_schematic(sky130, "pfet", 2.0, 1.0, fingers)
    assert len(devices) == fingers


# the planted fault
def test_ring_gap_patch_is_caught_on_a_copy(tmp_path, sky130):
    patch = ROOT / "tests" / "faults" / "guard_ring_gap.patch"
    text = patch.read_text()
    assert text.lower().startswith("deliberate test bug")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src")
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    print(applied.stdout.strip())
    assert applied.returncode == 0, applied.stderr
    script = ("import sys; from ensign_poles.kit import load_kit; "
              "from ensign_poles.layout.guard_ring import draw_guard_ring; "
              "draw_guard_ring(load_kit('sky130'), name='ring').write(sys.argv[1])")
    gds = tmp_path / "ring.gds"
    subprocess.run([sys.executable, "-c", script, str(gds)], cwd=copy, check=True,
                   env={"PYTHONPATH": str(copy / "src"), "PATH": "/usr/bin:/bin"})
    rule = subprocess.run([sys.executable, "-m", "ensign_poles.rules.guard_ring", str(gds)], cwd=copy,
                          capture_output=True, text=True, env={"PYTHONPATH": str(copy / "src"), "PATH": "/usr/bin:/bin"})
    print(rule.stdout)
    assert rule.returncode == 1 and "GR.a: FAIL no closed substrate ring" in rule.stdout


def test_series_chain_draws_and_names_its_inner_nodes(sky130, tmp_path):
    from ensign_poles.layout.series import draw_series, series_schematic

    path = tmp_path / "chain.gds"
    drawing = draw_series(sky130, "nfet", 1.0, 8.0, 5, name="chain")
    drawing.write(path)
    gates = readback.gates(sky130, path)
    print(f"{len(gates)} gates, ports {[port.name for port in drawing.ports]}")
    assert len(gates) == 7
    assert sorted(port.name for port in drawing.ports) == ["b", "d", "g", "s"]
    ports, devices = series_schematic(sky130, "nfet", 1.0, 8.0, 5)
    assert [device.nets[0] for device in devices] == ["d", "n1", "n2", "n3", "n4"]
    assert [device.nets[2] for device in devices] == ["n1", "n2", "n3", "n4", "s"]
