"""gm/ID lookups on synthetic tables of three or more points an axis"""

import numpy as np
import pytest

from ensign_poles.gmid.sweep import QUANTITIES, GmidError
from ensign_poles.gmid.table import build, read_npz, read_slice

LENGTHS = (0.5, 1.0, 2.0)
VSB = (0.0, 0.2, 0.6)
VDS = (0.2, 0.4, 1.0)
VGS = (0.0, 0.4, 0.8, 1.6)

# hold the unmoved axes here
MIDDLE = {"l": 1.0, "vsb": 0.2, "vds": 0.4, "vgs": 0.8}

FIELDS = {"kit": "sky130", "kind": "nfet", "model": "synthetic", "corner": "tt", "process": "synthetic",
          "command": "tests/test_gmid_grid.py", "temp": 27.0, "w": 1.0}

# give gm/ID along Vgs per length
RATIO_ROWS = ((30.0, 10.0, 20.0, 10.0), (30.0, 20.0, 15.0, 10.0), (10.0, 30.0, 20.0, 12.0))


def make_table(source, vgs, fill):
    """A table through the module's own build(), with each array filled by fill(name, l, vsb, vds, vgs)."""
    grids = np.meshgrid(LENGTHS, VSB, VDS, vgs, indexing="ij")
    arrays = {name: np.broadcast_to(fill(name, *grids), grids[0].shape).astype(float) for name in QUANTITIES}
    axes = {"l": LENGTHS, "vsb": VSB, "vds": VDS, "vgs": vgs}
    return build(source, dict(FIELDS), axes, arrays)


def squares(name, l, vsb, vds, vgs):
    # gm is curved in Vsb, Vds and Vgs on purpose: on data linear in an axis, a bracket of the wrong two grid
    # points still interpolates (or extrapolates) to the right value, and the fault would go unseen
    if name == "gm":
        return l + vsb**2 + vds**2 + vgs**2
    if name == "id":
        return 1 + vds + vgs
    return np.ones(l.shape)


def ratios(name, l, vsb, vds, vgs):
    # id is 1 everywhere, so that gm/ID is gm to the last bit and the two tens of the first row stay equal
    if name == "gm":
        return np.array(RATIO_ROWS)[:, None, None, :] * (1 + vsb**2)
    if name == "gds":
        return 1 + vgs
    return np.ones(l.shape)


@pytest.fixture(scope="module")
def grid():
    return make_table("synthetic grid", VGS, squares)


@pytest.fixture(scope="module")
def curves():
    return make_table("synthetic gm/ID curves", VGS, ratios)


def gm_at(grid, **moved):
    where = dict(MIDDLE, **moved)
    return grid.lookup("gm", where["l"], where["vds"], where["vsb"], vgs=where["vgs"])


# look up on grid points
ON_GRID = {
    "l first": ({"l": 0.5}, 0.5 + 0.04 + 0.16 + 0.64),
    "l middle": ({"l": 1.0}, 1.0 + 0.04 + 0.16 + 0.64),
    "l last": ({"l": 2.0}, 2.0 + 0.04 + 0.16 + 0.64),
    "vsb first": ({"vsb": 0.0}, 1.0 + 0.0 + 0.16 + 0.64),
    "vsb middle": ({"vsb": 0.2}, 1.0 + 0.04 + 0.16 + 0.64),
    "vsb last": ({"vsb": 0.6}, 1.0 + 0.36 + 0.16 + 0.64),
    "vds first": ({"vds": 0.2}, 1.0 + 0.04 + 0.04 + 0.64),
    "vds middle": ({"vds": 0.4}, 1.0 + 0.04 + 0.16 + 0.64),
    "vds last": ({"vds": 1.0}, 1.0 + 0.04 + 1.0 + 0.64),
    "vgs first": ({"vgs": 0.0}, 1.0 + 0.04 + 0.16 + 0.0),
    "vgs second": ({"vgs": 0.4}, 1.0 + 0.04 + 0.16 + 0.16),
    "vgs third": ({"vgs": 0.8}, 1.0 + 0.04 + 0.16 + 0.64),
    "vgs last": ({"vgs": 1.6}, 1.0 + 0.04 + 0.16 + 2.56),
    "every first": ({"l": 0.5, "vsb": 0.0, "vds": 0.2, "vgs": 0.0}, 0.5 + 0.0 + 0.04 + 0.0),
    "every last": ({"l": 2.0, "vsb": 0.6, "vds": 1.0, "vgs": 1.6}, 2.0 + 0.36 + 1.0 + 2.56),
}


@pytest.mark.parametrize("case", list(ON_GRID))
def test_gm_on_grid_points(grid, case):
    moved, expected = ON_GRID[case]
    found = gm_at(grid, **moved)
    print(f"{case}: gm {found:.6g} S, by hand {expected:.6g} S")
    assert found == pytest.approx(expected, rel=1e-12)


# look up between grid points
BETWEEN = {
    "vsb 0 to 0.2": ({"vsb": 0.1}, 1.0 + (0.0 + 0.04) / 2 + 0.16 + 0.64),
    "vsb 0.2 to 0.6": ({"vsb": 0.5}, 1.0 + (0.25 * 0.04 + 0.75 * 0.36) + 0.16 + 0.64),
    "vds 0.2 to 0.4": ({"vds": 0.3}, 1.0 + 0.04 + (0.04 + 0.16) / 2 + 0.64),
    "vds 0.4 to 1": ({"vds": 0.7}, 1.0 + 0.04 + (0.16 + 1.0) / 2 + 0.64),
    "vgs 0 to 0.4": ({"vgs": 0.2}, 1.0 + 0.04 + 0.16 + (0.0 + 0.16) / 2),
    "vgs 0.4 to 0.8": ({"vgs": 0.6}, 1.0 + 0.04 + 0.16 + (0.16 + 0.64) / 2),
    "vgs 0.8 to 1.6": ({"vgs": 1.0}, 1.0 + 0.04 + 0.16 + (0.75 * 0.64 + 0.25 * 2.56)),
    "vsb and vds inside the square": ({"vsb": 0.5, "vds": 0.7, "vgs": 1.0},
                                      1.0 + (0.25 * 0.04 + 0.75 * 0.36) + (0.16 + 1.0) / 2
                                      + (0.75 * 0.64 + 0.25 * 2.56)),
    "first intervals at the first length": ({"l": 0.5, "vsb": 0.1, "vds": 0.3, "vgs": 0.2},
                                            0.5 + (0.0 + 0.04) / 2 + (0.04 + 0.16) / 2 + (0.0 + 0.16) / 2),
}


@pytest.mark.parametrize("case", list(BETWEEN))
def test_gm_between_grid_points(grid, case):
    moved, expected = BETWEEN[case]
    found = gm_at(grid, **moved)
    print(f"{case}: gm {found:.6g} S, by hand {expected:.6g} S")
    assert found == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("length", [0.75, 1.5], ids=["0.5 to 1", "1 to 2"])
def test_lengths_between_are_refused(grid, length):
    print(f"L = {length} um, between two grid lengths")
    with pytest.raises(GmidError, match=rf"L = {length:g} um is not a length of .*; its lengths are 0\.5, 1, 2 um"):
        gm_at(grid, l=length)


def test_gm_id_is_formed_at_grid_points(grid):
    # work gm/ID per grid Vds
    first = (1.0 + 0.04 + 0.04 + 0.16) / (1 + 0.2 + 0.4)
    middle = (1.0 + 0.04 + 0.16 + 0.16) / (1 + 0.4 + 0.4)
    last = (1.0 + 0.04 + 1.0 + 0.16) / (1 + 1.0 + 0.4)

    # read the three grid points
    for vds, expected in ((0.2, first), (0.4, middle), (1.0, last)):
        found = grid.lookup("gm_id", 1.0, vds, 0.2, vgs=0.4)
        print(f"Vds {vds} V: gm/ID {found:.6g} /V, by hand {expected:.6g} /V")
        assert found == pytest.approx(expected, rel=1e-12)

    # read between them
    for vds, expected in ((0.3, (first + middle) / 2), (0.7, (middle + last) / 2)):
        found = grid.lookup("gm_id", 1.0, vds, 0.2, vgs=0.4)
        print(f"Vds {vds} V: gm/ID {found:.6g} /V, by hand {expected:.6g} /V")
        assert found == pytest.approx(expected, rel=1e-12)


# check the readers' bounds
def npz_with(path, vgs):
    table = {name: np.ones((len(LENGTHS), len(VSB), len(VDS), len(vgs))) for name in QUANTITIES}
    table["id"] = table["id"] * (1 + np.asarray(vgs))
    np.savez_compressed(path, **FIELDS, l=LENGTHS, vsb=VSB, vds=VDS, vgs=vgs, **table)
    return path


def slice_with(path, vgs):
    header = ["# generated by: tests/test_gmid_grid.py", *(f"# {name} = {FIELDS[name]}" for name in
              ("kit", "kind", "model", "corner", "process", "temp", "w")), "# l = 1", "# vds = 0.4", "# vsb = 0"]
    columns = " ".join(("vgs", *QUANTITIES))
    rows = [" ".join(f"{value:g}" for value in (point, *(1 + point if name == "id" else 1.0 for name in QUANTITIES)))
            for point in vgs]
    path.write_text("\n".join(header + [columns] + rows) + "\n")
    return path


READERS = {
    "npz": lambda folder, vgs: read_npz(npz_with(folder / "nfet_tt.npz", vgs)),
    "slice": lambda folder, vgs: read_slice(slice_with(folder / "sky130_nfet_tt.txt", vgs)),
}


@pytest.mark.parametrize("reader", list(READERS))
def test_one_vgs_point_is_refused(tmp_path, reader):
    read = READERS[reader]
    print(reader, "with one Vgs point")
    with pytest.raises(GmidError, match="is garbled: axis vgs holds fewer than two points"):
        read(tmp_path, (0.6,))


@pytest.mark.parametrize("reader", list(READERS))
def test_two_vgs_points_are_read(tmp_path, reader):
    table = READERS[reader](tmp_path, (0.4, 0.8))
    found = table.lookup("id", 1.0, 0.4, 0.0, vgs=0.6)
    print(reader, f"with two Vgs points: id {found:.6g} A at 0.6 V")
    assert list(table.vgs) == [0.4, 0.8]
    assert found == pytest.approx((1.4 + 1.8) / 2, rel=1e-12)


# look up against gm/ID
def test_curve_ends_and_range(curves):
    # average the Vsb factors
    scale = (1.0 + 1.04) / 2
    for l, row, peak in ((0.5, RATIO_ROWS[0], 0), (1.0, RATIO_ROWS[1], 0), (2.0, RATIO_ROWS[2], 1)):
        lowest, highest = curves.gm_id_range(l, 0.4, 0.1)
        print(f"L = {l} um: gm/ID from {lowest:.6g} to {highest:.6g} /V")
        assert lowest == pytest.approx(min(row[peak:]) * scale, rel=1e-12)
        assert highest == pytest.approx(max(row) * scale, rel=1e-12)


@pytest.mark.parametrize("vsb, scale", [(0.0, 1.0), (0.1, (1.0 + 1.04) / 2), (0.6, 1.36)],
                         ids=["vsb first", "vsb 0 to 0.2", "vsb last"])
def test_lowest_gm_id_takes_the_lowest_segment(curves, vsb, scale):
    # at 0.5 um gm/ID falls to 10, rises to 20 and falls to 10 again at the last Vgs
    lowest, _ = curves.gm_id_range(0.5, 0.4, vsb)
    print(f"Vsb {vsb} V: lowest gm/ID {lowest:.6g} /V, by hand {10.0 * scale:.6g} /V")
    assert lowest == pytest.approx(10.0 * scale, rel=1e-12)

    # take the first fall
    index, fraction = curves.segments(lowest, 0.5, 0.4, vsb)
    print("segment", index, "fraction", fraction)
    assert list(index) == [0] and fraction == pytest.approx([1.0], abs=1e-12)
    assert curves.lookup("vgs", 0.5, 0.4, vsb, gm_id=lowest) == pytest.approx(0.4, abs=1e-12)
    assert curves.lookup("gds", 0.5, 0.4, vsb, gm_id=lowest) == pytest.approx(1 + 0.4, rel=1e-12)

    # ask by the hand value too
    assert curves.lookup("vgs", 0.5, 0.4, vsb, gm_id=10.0 * scale) == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("l, vgs", [(1.0, 1.6), (2.0, 1.6)], ids=["falling from Vgs 0", "falling from Vgs 0.4"])
def test_lowest_gm_id_at_the_last_vgs(curves, l, vgs):
    lowest, _ = curves.gm_id_range(l, 0.4, 0.1)
    index, fraction = curves.segments(lowest, l, 0.4, 0.1)
    found = curves.lookup("vgs", l, 0.4, 0.1, gm_id=lowest)
    print(f"L = {l} um: gm/ID {lowest:.6g} /V at segment {index}, fraction {fraction}, Vgs {found:.6g} V")
    assert list(index) == [len(VGS) - 2] and fraction == pytest.approx([1.0], abs=1e-12)
    assert found == pytest.approx(vgs, abs=1e-12)
    assert curves.lookup("gds", l, 0.4, 0.1, gm_id=lowest) == pytest.approx(1 + vgs, rel=1e-12)


def test_gm_id_between_rows(curves):
    # ask halfway down the first fall
    found = curves.lookup("vgs", 0.5, 0.4, 0.0, gm_id=25.0)
    expected = 0.0 + (30.0 - 25.0) / (30.0 - 10.0) * (0.4 - 0.0)
    print(f"gm/ID 25 /V at Vgs {found:.6g} V, by hand {expected:.6g} V")
    assert found == pytest.approx(expected, abs=1e-12)
