"""Input pair generator"""

import subprocess
from pathlib import Path

import pytest

from ensign_poles.cells import cell_netlist, draw_cell, read_cells
from ensign_poles.kit import load_kit
from ensign_poles.layout import input_pair, readback
from ensign_poles.layout.draw import LayoutError

KIT = load_kit("sky130")
ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "designs" / "cells" / "sky130" / "cells.toml"
ROWS = ["ABBA", "BAAB"]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory) -> Path:
    path = tmp_path_factory.mktemp("input_pair") / "input_pair.gds"
    print(f"drawing the input pair 20/1 in 8 fingers, rows {ROWS}")
    input_pair.draw_input_pair(KIT, "pfet_lvt", 20.0, 1.0, 8, ROWS).write(path)
    return path


@pytest.fixture(scope="module")
def found(drawn) -> list[dict]:
    print("reading gates and their nets back from the GDS")
    return readback.devices(KIT, drawn)


def of_gate(found: list[dict], net: str) -> list[dict]:
    return [entry for entry in found if entry["gate"] == net]


def rows_of(found: list[dict]) -> dict[float, list[dict]]:
    """Gates grouped by the bottom of their diffusion, each group sorted by x."""
    rows = {}
    for entry in found:
        rows.setdefault(round(entry["box"][1], 4), []).append(entry)
    return {y: sorted(entries, key=lambda entry: entry["box"][0]) for y, entries in sorted(rows.items())}


def centroid(entries: list[dict]) -> tuple[float, float]:
    xs = [(entry["box"][0] + entry["box"][2]) / 2 for entry in entries]
    ys = [(entry["box"][1] + entry["box"][3]) / 2 for entry in entries]
    return sum(xs) / len(xs), sum(ys) / len(ys)


# sizes read back from the GDS

@pytest.mark.parametrize("gate, drain", [("g1", "d1"), ("g2", "d2")])
def test_fingers_width_and_length(found, gate, drain):
    fingers = of_gate(found, gate)
    print(f"{gate}: {len(fingers)} fingers")
    assert len(fingers) == 8
    for entry in fingers:
        x0, y0, x1, y1 = entry["box"]
        assert x1 - x0 == pytest.approx(1.0, abs=1e-6)
        assert y1 - y0 == pytest.approx(2.5, abs=1e-6)
        assert {entry["left"], entry["right"]} == {"s", drain}

    # 8 fingers of 2.5 um make 20 um
    total = sum(entry["box"][3] - entry["box"][1] for entry in fingers)
    print(f"{gate}: W = {total:.3f} um in total")
    assert total == pytest.approx(20.0, abs=1e-6)


def test_record_names_the_same_gates(drawn, found):
    drawing = input_pair.draw_input_pair(KIT, "pfet_lvt", 20.0, 1.0, 8, ROWS)
    for device, gate in (("M1", "g1"), ("M2", "g2")):
        recorded = sorted(tuple(round(value, 4) for value in box) for box in drawing.record[device])
        read = sorted(tuple(round(value, 4) for value in entry["box"]) for entry in of_gate(found, gate))
        print(f"{device}: {len(recorded)} gates recorded, {len(read)} read on {gate}")
        assert recorded == read


def test_dummies_on_every_side(found):
    active = [entry for entry in found if entry["gate"] in ("g1", "g2")]
    dummies = [entry for entry in found if entry["gate"] not in ("g1", "g2")]
    print(f"{len(active)} active gates, {len(dummies)} dummy gates")

    # every dummy is shorted: gate, source and drain on one net of the cell
    for entry in dummies:
        assert entry["gate"] in ("s", "w")
        assert entry["left"] == entry["right"] == entry["gate"]

    # a dummy at both ends of each active row
    rows = rows_of(found)
    active_rows = [y for y, entries in rows.items() if any(entry["gate"] in ("g1", "g2") for entry in entries)]
    assert len(active_rows) == 2
    for y in active_rows:
        entries = rows[y]
        print(f"row at y = {y}: ends on {entries[0]['gate']} and {entries[-1]['gate']}")
        assert entries[0]["gate"] not in ("g1", "g2")
        assert entries[-1]["gate"] not in ("g1", "g2")

    # a row of dummies below and above, reaching past the active gates
    x0 = min(entry["box"][0] for entry in active)
    x1 = max(entry["box"][2] for entry in active)
    below = [y for y in rows if y < min(active_rows)]
    above = [y for y in rows if y > max(active_rows)]
    print(f"dummy rows below at {below}, above at {above}")
    assert below and above
    for y in (max(below), min(above)):
        entries = rows[y]
        assert all(entry["gate"] not in ("g1", "g2") for entry in entries)
        assert entries[0]["box"][0] <= x0 and entries[-1]["box"][2] >= x1


def test_centroids_coincide(found):
    (ax, ay), (bx, by) = centroid(of_gate(found, "g1")), centroid(of_gate(found, "g2"))
    print(f"M1 centroid ({ax:.4f}, {ay:.4f}), M2 centroid ({bx:.4f}, {by:.4f}) um")
    assert abs(ax - bx) <= KIT.grid / 2 and abs(ay - by) <= KIT.grid / 2

    # the row is 2 x 0.295 um of end diffusion, 10 gates of 1 um and 9 regions of 0.31 um, 13.38 um long
    assert ax == pytest.approx(13.38 / 2, abs=KIT.grid)


# arrangements that are refused

@pytest.mark.parametrize("rows", [["AABB", "AABB"], ["BBAA", "BBAA"], ["ABAB", "ABAB"]])
def test_off_centre_arrangement_refused(rows):
    print(f"rows {rows}")
    with pytest.raises(LayoutError, match="centroids"):
        input_pair.draw_input_pair(KIT, "pfet_lvt", 20.0, 1.0, 8, rows)


@pytest.mark.parametrize("rows", [["AB", "BA"], ["ABAB", "BABA"], ["ABBA", "ABBA"]])
def test_common_centroid_arrangement_drawn(rows):
    print(f"rows {rows}")
    fingers = 2 * sum(row.count("A") for row in rows)
    drawing = input_pair.draw_input_pair(KIT, "pfet_lvt", 2.5 * fingers, 1.0, fingers, rows)
    assert len(drawing.record["M1"]) == len(drawing.record["M2"]) == fingers


@pytest.mark.parametrize("rows", [["ABBA", "BA"], ["BA", "ABBA"]])
def test_unequal_rows_refused(rows):
    print(f"rows {rows}")
    with pytest.raises(LayoutError, match="differ in length"):
        input_pair.draw_input_pair(KIT, "pfet_lvt", 20.0, 1.0, 8, rows)


@pytest.mark.parametrize("rows", [["ABBA", "AABA"], ["ABBA", "BBAB"]])
def test_unequal_device_counts_refused(rows):
    print(f"rows {rows}")
    with pytest.raises(LayoutError, match="units"):
        input_pair.draw_input_pair(KIT, "pfet_lvt", 20.0, 1.0, 8, rows)


@pytest.mark.parametrize("rows", [["ABBA"], ["AB", "BA", "AB"], ["ABXA", "BAAB"], ["", ""], "ABBA"])
def test_garbled_arrangement_refused(rows):
    print(f"rows {rows!r}")
    with pytest.raises(LayoutError):
        input_pair.draw_input_pair(KIT, "pfet_lvt", 20.0, 1.0, 8, rows)


@pytest.mark.parametrize("shift", [(1.0, 0.0), (0.0, 1.0), (-1.0, 0.0), (0.0, -1.0)])
def test_centroid_check_near_the_grid(shift):
    grid = KIT.grid
    dx, dy = shift
    print(f"M2 one grid step from M1 by ({dx}, {dy})")
    with pytest.raises(LayoutError, match="centroids"):
        input_pair.check_centroids(KIT, {"A": (5.0, 5.0), "B": (5.0 + dx * grid, 5.0 + dy * grid)})
    with pytest.raises(LayoutError, match="centroids"):
        input_pair.check_centroids(KIT, {"B": (5.0, 5.0), "A": (5.0 + dx * grid, 5.0 + dy * grid)})

    # the limit is half a step
    for fraction in (0.55, -0.55):
        moved = (5.0 + dx * grid * fraction, 5.0 + dy * grid * fraction)
        with pytest.raises(LayoutError, match="centroids"):
            input_pair.check_centroids(KIT, {"A": (5.0, 5.0), "B": moved})
    for fraction in (0.45, -0.45):
        moved = (5.0 + dx * grid * fraction, 5.0 + dy * grid * fraction)
        input_pair.check_centroids(KIT, {"A": (5.0, 5.0), "B": moved})


# sizes that are refused

@pytest.mark.parametrize("fingers", [7, 4, 12, 0])
def test_bad_finger_count_refused(fingers):
    print(f"{fingers} fingers with rows {ROWS}")
    with pytest.raises(LayoutError):
        input_pair.draw_input_pair(KIT, "pfet_lvt", 2.5 * fingers, 1.0, fingers, ROWS)


def test_least_finger_width():
    least = input_pair.least_finger_width(KIT)
    print(f"least finger width {least} um")
    assert least >= KIT.rule("diff", "width")
    drawing = input_pair.draw_input_pair(KIT, "pfet_lvt", 8 * least, 1.0, 8, ROWS)
    assert len(drawing.record["M1"]) == 8
    with pytest.raises(LayoutError, match="below the least"):
        input_pair.draw_input_pair(KIT, "pfet_lvt", 8 * (least - KIT.grid), 1.0, 8, ROWS)


@pytest.mark.parametrize("kind, w, l", [("pfet_lvt", 1.0, 1.0), ("pfet_lvt", 0.8, 1.0), ("pfet_lvt", 20.0, 0.345),
                                        ("pfet_lvt", 20.0, 0.15), ("pfet", 20.0, 0.145), ("pfet", 20.0, 0.1)])
def test_size_under_minimum_refused(kind, w, l):
    print(f"{kind} W = {w} um, L = {l} um")
    with pytest.raises(LayoutError, match="below the least"):
        input_pair.draw_input_pair(KIT, kind, w, l, 8, ROWS)


@pytest.mark.parametrize("kind, l", [("pfet_lvt", 0.35), ("pfet", 0.15)])
def test_shortest_gate_drawn(kind, l):
    print(f"{kind} L = {l} um")
    drawing = input_pair.draw_input_pair(KIT, kind, 20.0, l, 8, ROWS)
    assert all(x1 - x0 == pytest.approx(l) for x0, _y0, x1, _y1 in drawing.record["M1"] + drawing.record["M2"])


def test_width_off_grid_refused():
    with pytest.raises(LayoutError, match="grid"):
        input_pair.draw_input_pair(KIT, "pfet_lvt", 20.01, 1.0, 8, ROWS)


def test_nfet_refused():
    with pytest.raises(LayoutError, match="pfet"):
        input_pair.draw_input_pair(KIT, "nfet", 20.0, 1.0, 8, ROWS)


# ports

@pytest.mark.parametrize("port", ["s", "d1", "d2", "g1", "g2", "w"])
def test_port_labelled_on_metal(drawn, port):
    found = readback.labels(KIT, drawn)
    print(f"{port}: {found.get(port)}")
    assert port in found
    assert found[port][0].startswith("met")
    assert readback.on_metal(KIT, drawn, port)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        readback.devices(KIT, tmp_path / "none.gds")


# schematic and cell list

def test_schematic_devices():
    ports, devices = input_pair.input_pair_schematic(KIT, "pfet_lvt", 20.0, 1.0, 8, ROWS)
    print(f"ports {ports}, {len(devices)} devices")
    assert ports == ["s", "d1", "d2", "g1", "g2", "w"]
    for drain, gate in (("d1", "g1"), ("d2", "g2")):
        mine = [device for device in devices if device.nets == [drain, gate, "s", "w"]]
        assert len(mine) == 8
        assert all(device.model == "sky130_fd_pr__pfet_01v8_lvt" for device in mine)
        assert all(device.params == {"W": "2.5", "L": "1"} for device in mine)
    assert len(devices) == 16


def test_cell_list_entry_and_committed_schematic():
    entry = next(entry for entry in read_cells(CELLS) if entry.name == "input_pair")
    print(f"cell list entry {entry.params}")
    assert entry.params["rows"] == ROWS
    drawing = draw_cell(KIT, entry)
    assert {port.name for port in drawing.ports} == {"s", "d1", "d2", "g1", "g2", "w"}
    text = cell_netlist(KIT, entry, CELLS.relative_to(ROOT).as_posix())
    assert " m=" not in text.lower()
    assert text == (CELLS.parent / "input_pair.spice").read_text()


# planted fault

def test_spacing_fault_patch_applies():
    patch = ROOT / "tests" / "faults" / "input_pair_spacing.patch"
    text = patch.read_text()
    print(f"{patch.name}: {text.splitlines()[0]}")
    assert text.lower().startswith("deliberate test bug")
    touched = [line.split()[-1] for line in text.splitlines() if line.startswith("+++ ")]
    assert touched == ["b/src/ensign_poles/layout/input_pair.py"]
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stdout + result.stderr
