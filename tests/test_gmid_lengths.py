"""gm/ID lookups at and between grid lengths"""

import copy
import dataclasses
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from ensign_poles.cli import main
from ensign_poles.cores import core_count
from ensign_poles.gmid import sweep
from ensign_poles.gmid.sweep import QUANTITIES, GmidError, build_tables
from ensign_poles.gmid.table import SNAP, load_table, worst_corner, write_slice, write_slices
from ensign_poles.sizing.design import SizingError, check_lengths, read_design, size_devices
from ensign_poles.spice.runner import run_deck

from conftest import CASES
from test_gmid_spice import printed, small_grid, tt_corner

SLICES = CASES / "gmid_slice"
DESIGN = Path(__file__).parent.parent / "designs" / "holdamp" / "sky130" / "design.toml"
KINDS = ("nfet", "pfet", "pfet_lvt")
VDS, VSB = 0.4, 0.0
BETWEEN = 0.7
LVT_LENGTHS = r"its lengths are 0\.35, 0\.5, 1, 2, 4, 8 um; lengths are not interpolated"

# the lone .op points between grid lengths, in um and V
NEIGHBOURS = (0.5, 1.0)
OP_VDS, OP_VSB = 0.6, 0.0
OP_VGS = (0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2)
ACCURACY = 0.02


def widened(table, lengths):
    """A slice repeated at every length of a grid, with id and gm scaled by 1, 2, 3... along L."""
    scale = np.arange(1, len(lengths) + 1, dtype=float)[:, None, None, None]
    arrays = {name: np.repeat(values, len(lengths), axis=0) for name, values in table.arrays.items()}
    arrays["id"] = arrays["id"] * scale
    arrays["gm"] = arrays["gm"] * scale
    return dataclasses.replace(table, l=np.array(lengths, dtype=float), arrays=arrays)


def save_npz(table, folder):
    fields = {"kit": table.kit, "kind": table.kind, "model": table.model, "corner": table.corner,
              "process": table.process, "temp": table.temp, "w": table.w, "command": table.command,
              "l": table.l, "vgs": table.vgs, "vds": table.vds, "vsb": table.vsb}
    path = folder / sweep.table_name(table.kind, table.corner)
    np.savez_compressed(path, **fields, **table.arrays)
    return path


@pytest.fixture(scope="module")
def slices():
    return {kind: load_table("sky130", kind, "tt", SLICES) for kind in KINDS}


@pytest.fixture(scope="module")
def grids(sky130, slices):
    """Every kind at the kit's own lengths, built from the committed slices."""
    return {kind: widened(slices[kind], sky130.gmid["lengths"][kind]) for kind in KINDS}


@pytest.fixture(scope="module")
def folder(grids, tmp_path_factory):
    found = tmp_path_factory.mktemp("grid")
    for table in grids.values():
        print("npz of the widened slice", save_npz(table, found))
    return found


# lengths on the grid
def test_grid_lengths_take_their_own_row(grids):
    table = grids["pfet_lvt"]
    base = table.arrays["id"][0, 0, 0] / table.w
    for i, length in enumerate(table.l):
        for asked in (length, length - SNAP / 2, length + SNAP / 2):
            found = table.curve("id_w", asked, VDS, VSB)
            print(f"L = {asked!r} um: row {i}")
            assert found == pytest.approx((i + 1) * base, rel=1e-12)


def test_lengths_just_off_the_grid_are_refused(grids):
    table = grids["pfet_lvt"]
    for length in table.l:
        for asked in (length - 2 * SNAP, length + 2 * SNAP):
            print(f"L = {asked!r} um")
            with pytest.raises(GmidError, match=rf"L = {re.escape(f'{asked:.10g}')} um is not a length of gm/ID table "
                                                rf"pfet_lvt tt \(sky130\); {LVT_LENGTHS}"):
                table.lookup("id_w", asked, VDS, VSB, vgs=0.6)


@pytest.mark.parametrize("asked", [0.15, 0.35 - 2 * SNAP, 8 + 2 * SNAP, 10.0, 0.0, -1.0, math.nan, math.inf],
                         ids=["nfet least", "under the first", "over the last", "10 um", "zero", "negative", "nan",
                              "inf"])
def test_lengths_beyond_the_grid_are_refused(grids, asked):
    print(f"L = {asked!r} um")
    with pytest.raises(GmidError, match=rf"um is not a length of gm/ID table pfet_lvt tt \(sky130\); {LVT_LENGTHS}"):
        grids["pfet_lvt"].lookup("id_w", asked, VDS, VSB, vgs=0.6)


# every path that takes a length
PATHS = {
    "lookup against vgs": lambda table, l: table.lookup("id_w", l, VDS, VSB, vgs=0.6),
    "lookup against gm/ID": lambda table, l: table.lookup("id_w", l, VDS, VSB, gm_id=10.0),
    "curve": lambda table, l: table.curve("gm_id", l, VDS, VSB),
    "gm/ID range": lambda table, l: table.gm_id_range(l, VDS, VSB),
    "segments": lambda table, l: table.segments(10.0, l, VDS, VSB),
    "fingers": lambda table, l: table.fingers_for(1e-6, 10.0, l, VDS, VSB),
    "worst corner": lambda table, l: worst_corner({"tt": table}, "gm_id", l, VDS, VSB, vgs=0.6, lowest=True),
}


@pytest.mark.parametrize("path", list(PATHS))
def test_every_path_refuses_a_length_between(grids, path):
    table = grids["pfet_lvt"]
    print(path, "at L = 1 um and at", BETWEEN, "um")
    PATHS[path](table, 1.0)
    with pytest.raises(GmidError, match=rf"L = 0\.7 um is not a length of gm/ID table pfet_lvt tt \(sky130\); "
                                        rf"{LVT_LENGTHS}"):
        PATHS[path](table, BETWEEN)


def test_write_slice_refuses_a_length_between(grids, tmp_path):
    path = tmp_path / "sky130_pfet_lvt_tt.txt"
    print("slice at", BETWEEN, "um")
    with pytest.raises(GmidError, match=LVT_LENGTHS):
        write_slice(grids["pfet_lvt"], BETWEEN, VDS, VSB, path, "a test command")
    assert not path.exists()


def test_write_slices_writes_none_for_a_length_of_some_kinds(sky130, folder, tmp_path):
    # 0.15 um is a length of nfet_01v8 and pfet_01v8 but not of pfet_01v8_lvt
    out = tmp_path / "slices"
    print("slices at 0.15 um")
    with pytest.raises(GmidError, match=rf"L = 0\.15 um is not a length of gm/ID table pfet_lvt tt \(sky130\); "
                                        rf"{LVT_LENGTHS}"):
        write_slices(sky130, folder, "tt", 0.15, VDS, VSB, out, "a test command", progress=print)
    assert not out.exists() or not list(out.iterdir())

    print("slices at 1 um")
    written = write_slices(sky130, folder, "tt", 1.0, VDS, VSB, out, "a test command", progress=print)
    assert [path.name for path in written] == [f"sky130_{kind}_tt.txt" for kind in KINDS]


# the command
@pytest.mark.parametrize("source, lengths", [("slice", "1 um"), ("table", r"0\.35, 0\.5, 1, 2, 4, 8 um")])
def test_lookup_command_refuses_a_length_between(capsys, folder, source, lengths):
    tables = SLICES if source == "slice" else folder
    argv = ["lookup", "--kit", "sky130", "--tables", str(tables), "pfet_lvt", "tt", "--l", "0.7", "--vds", "0.4",
            "--vsb", "0", "--gm-id", "12", "id_w", "vgs"]
    with capsys.disabled():
        print(f"ensign-poles lookup at L = 0.7 um on the {source} in {tables}")
    assert main(argv) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert re.match(rf"ensign-poles: L = 0\.7 um is not a length of gm/ID table pfet_lvt tt \(sky130\); its lengths "
                    rf"are {lengths}; lengths are not interpolated", captured.err)
    assert "Traceback" not in captured.err and len(captured.err.splitlines()) == 1


def test_lookup_command_at_a_grid_length(capsys, folder, grids):
    argv = ["lookup", "--kit", "sky130", "--tables", str(folder), "pfet_lvt", "tt", "--l", "0.5", "--vds", "0.4",
            "--vsb", "0", "--vgs", "0.6", "id_w"]
    with capsys.disabled():
        print("ensign-poles lookup at L = 0.5 um")
    assert main(argv) == 0
    found = float(capsys.readouterr().out.split("=")[1])
    assert found == pytest.approx(grids["pfet_lvt"].lookup("id_w", 0.5, VDS, VSB, vgs=0.6), rel=1e-5)


# the design lengths
@pytest.fixture
def design():
    return read_design(DESIGN)


def test_design_lengths_are_grid_lengths(sky130, design):
    print("lengths of", design.source)
    check_lengths(sky130, design)
    check_lengths(sky130, read_design(CASES / "sizing_design.toml"))


@pytest.mark.parametrize("name, length, lengths", [
    ("M1", BETWEEN, r"0\.35, 0\.5, 1, 2, 4, 8 um of pfet_lvt"),
    ("M7", 2 + 2 * SNAP, r"0\.15, 0\.25, 0\.5, 1, 2, 4, 8 um of nfet"),
    ("M3", 0.15 - 2 * SNAP, r"0\.15, 0\.25, 0\.5, 1, 2, 4, 8 um of pfet"),
])
def test_design_refuses_a_length_off_the_grid(sky130, design, name, length, lengths):
    changed = copy.deepcopy(design)
    changed.devices[name]["l"] = length
    print(name, "at L =", length, "um")
    with pytest.raises(SizingError, match=rf"\[device\.{name}\]: L = {re.escape(f'{length:.10g}')} um of {name} "
                                          rf"\(\w+\) is not a length of the gm/ID tables, which hold {lengths}"):
        size_devices(sky130, changed, {})


def test_design_takes_a_length_within_snap(sky130, design):
    changed = copy.deepcopy(design)
    changed.devices["M7"]["l"] = 2 + SNAP / 2
    print("M7 at L = 2 um plus half of SNAP")
    check_lengths(sky130, changed)


# the reason for the refusal: a lone .op between two grid lengths
def lone_op_deck(kit, kind, length, vgs):
    corner = tt_corner()
    model = kit.devices[kind]
    width = kit.finger_width(kind)
    area, perimeter = sweep.source_drain(kit, width)
    sign = -1 if kind in kit.spice["pmos"] else 1
    device = f"@m.x1.m{model}"
    return f"""* lone finger of {model} at {corner.name}, L = {length:g} um
.lib {sweep.model_library(kit)} {corner.process}
.temp {corner.temp}

vg g 0 {sign * vgs:.6g}
vd d 0 {sign * OP_VDS:.6g}
vb b 0 {-sign * OP_VSB:.6g}
x1 d g 0 b {model} W={width:g} L={length:g} ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}

.control
set num_threads=1
set numdgt=10
op
let op_id = abs({device}[id])
let op_gm = {device}[gm]
print op_id op_gm
echo "lone finger finished"
.endc
.end
"""


def test_interpolation_between_lengths_against_a_lone_op(sky130, tmp_path):
    kind = "pfet_lvt"
    kit = small_grid(sky130, list(NEIGHBOURS), {"start": 0.55, "stop": OP_VDS, "step": 0.05}, [OP_VSB])
    print(f"sweeping {kind} at tt at L = {NEIGHBOURS[0]} and {NEIGHBOURS[1]} um")
    build_tables(kit, [tt_corner()], tmp_path / "gmid", 1, "pytest tests/test_gmid_lengths.py", kinds=[kind])
    table = load_table(kit, kind, "tt", tmp_path / "gmid")
    with pytest.raises(GmidError, match=r"L = 0\.7 um is not a length of .*; its lengths are 0\.5, 1 um"):
        table.lookup("id_w", BETWEEN, OP_VDS, OP_VSB, vgs=OP_VGS[0])

    def work(vgs):
        run = run_deck(lone_op_deck(kit, kind, BETWEEN, vgs), tmp_path / f"lone_{vgs:g}", finished="lone finger finished")
        return printed(run.output)

    with ThreadPoolExecutor(max_workers=core_count()) as pool:
        runs = list(pool.map(work, OP_VGS))

    # interpolate the two grid lengths in log(L), as the lookup did before it refused
    t = math.log(BETWEEN / NEIGHBOURS[0]) / math.log(NEIGHBOURS[1] / NEIGHBOURS[0])
    j, k = 0, int(np.flatnonzero(np.isclose(table.vds, OP_VDS))[0])
    worst = {"id_w": 0.0, "gm_id": 0.0}
    for vgs, run in zip(OP_VGS, runs):
        assert {"op_id", "op_gm"} <= run.keys(), f"the lone .op at Vgs = {vgs} V printed {sorted(run)}"
        m = int(np.flatnonzero(np.isclose(table.vgs, vgs))[0])
        rows = [{name: table.arrays[name][i, j, k, m] for name in QUANTITIES} for i in range(2)]
        interpolated = {"id_w": ((1 - t) * rows[0]["id"] + t * rows[1]["id"]) / table.w,
                        "gm_id": (1 - t) * rows[0]["gm"] / rows[0]["id"] + t * rows[1]["gm"] / rows[1]["id"]}
        simulated = {"id_w": run["op_id"] / table.w, "gm_id": run["op_gm"] / run["op_id"]}
        errors = {name: interpolated[name] / simulated[name] - 1 for name in worst}
        worst = {name: max(worst[name], errors[name], key=abs) for name in worst}
        print(f"Vgs = {vgs:.2f} V: id_w .op {simulated['id_w']:.4g} A/um, interpolated {interpolated['id_w']:.4g} "
              f"({100 * errors['id_w']:+.1f} %), gm/ID .op {simulated['gm_id']:.3f} S/A, interpolated "
              f"{interpolated['gm_id']:.3f} ({100 * errors['gm_id']:+.1f} %)")
    print(f"largest error: id_w {100 * worst['id_w']:+.1f} %, gm/ID {100 * worst['gm_id']:+.1f} %")

    # the refusal stands while an interpolation would miss the 2 % of a lookup
    assert abs(worst["id_w"]) > ACCURACY or abs(worst["gm_id"]) > ACCURACY
