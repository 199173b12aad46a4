"""Bad input stops every command that writes before anything is written"""

import errno
import os
import random
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from ensign_poles.cells import read_cells
from ensign_poles.cli import main
from ensign_poles.gmid.sweep import GmidError
from ensign_poles.gmid.table import load_table, read_npz, read_slice
from ensign_poles.kit import KitError
from ensign_poles.layout.draw import LayoutError
from ensign_poles.layout.mos import mos_schematic

from conftest import CASES

ROOT = Path(__file__).parent.parent
CELLS = ROOT / "designs" / "cells" / "sky130" / "cells.toml"
DESIGN = ROOT / "designs" / "holdamp" / "sky130" / "design.toml"
CONFIG = ROOT / "signoff" / "holdamp_sky130.toml"
LIMITS = ROOT / "signoff" / "holdamp_sky130.limits.toml"
SLICES = CASES / "gmid_slice"
KINDS = ("nfet", "pfet", "pfet_lvt")


def refused(argv: list[str], capsys, *folders: Path) -> str:
    """Run a command that must refuse: exit 2, one line on stderr and no traceback, and every folder empty or absent.

    Returns the line.
    """
    print("ensign-poles", " ".join(argv))
    code = main(argv)
    captured = capsys.readouterr()
    print(captured.err)
    assert code == 2
    assert "Traceback" not in captured.err
    lines = captured.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("ensign-poles: ")
    for folder in folders:
        assert not folder.exists() or not any(folder.iterdir()), f"{folder} holds {list(folder.iterdir())}"
    return lines[0]


def slice_point(tables: Path, out: Path) -> list[str]:
    return ["gmid-slice", "--tables", str(tables), "--corner", "tt", "--l", "1", "--vds", "0.4", "--vsb", "0",
            "--out", str(out)]


# the commands that write, each with good inputs and an output folder
COMMANDS = {
    "layout": lambda out: ["layout", "--cells", str(CELLS), "--out", str(out)],
    "netlist": lambda out: ["netlist", "--cells", str(CELLS), "--out", str(out)],
    "gmid": lambda out: ["gmid", "--limits", str(LIMITS), "--out", str(out)],
    "gmid-slice": lambda out: slice_point(SLICES, out),
    "size": lambda out: ["size", "--design", str(DESIGN), "--out", str(out), "--work", str(out.parent.parent / "work")],
    "size work": lambda out: ["size", "--design", str(DESIGN), "--out", str(out.parent.parent / "sized"),
                              "--work", str(out)],
    "report": lambda out: ["report", "--out", str(out)],
    "sweep": lambda out: ["sweep", "--config", str(CONFIG), "--corners", "tt", "--out", str(out)],
    "proof": lambda out: ["proof", "--model", "two_stage", "--count", "1", "--out", str(out)],
}


@pytest.mark.parametrize("command", list(COMMANDS))
def test_folder_under_a_file_is_refused(tmp_path, monkeypatch, capsys, command):
    # the tests run as root, to whom a read-only folder is writable, so the folder lies under a regular file
    monkeypatch.chdir(ROOT)
    blocker = tmp_path / "file"
    blocker.write_text("not a folder\n")
    out = blocker / "out"
    line = refused(COMMANDS[command](out), capsys)
    assert str(out) in line and f"{blocker} is a file" in line
    assert blocker.read_text() == "not a folder\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["file"]


@pytest.mark.parametrize("command", ["layout", "netlist", "gmid-slice", "report", "sweep", "proof"])
def test_folder_that_is_a_file_is_refused(tmp_path, monkeypatch, capsys, command):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "out"
    out.write_text("")
    line = refused(COMMANDS[command](out), capsys)
    assert f"{out} is a file, not a folder" in line


def test_read_only_folder_is_refused(tmp_path, monkeypatch, capsys):
    # a read-only folder as a user other than root meets it, since root may write anywhere
    folder = tmp_path / "read_only"
    folder.mkdir()
    access = os.access

    def read_only(path, mode, **options):
        return Path(path) != folder and access(path, mode, **options)

    monkeypatch.setattr(os, "access", read_only)
    out = folder / "gds"
    line = refused(COMMANDS["layout"](out), capsys, folder)
    assert f"output folder {out} cannot be written: {folder} is not writable" in line


def test_failed_write_after_the_checks_names_the_path(tmp_path, monkeypatch, capsys):
    from ensign_poles.layout.draw import Drawing

    def full(self, path):
        raise OSError(errno.ENOSPC, "No space left on device", str(path))

    monkeypatch.setattr(Drawing, "write", full)
    out = tmp_path / "gds"
    line = refused(["layout", "--cells", str(CELLS), "--out", str(out), "--only", "rpoly"], capsys, out)
    assert line == f"ensign-poles: {out / 'rpoly.gds'}: No space left on device"


def garbled_tables(tmp_path: Path) -> Path:
    """The committed slices, and a pfet_lvt table beside them that is encrypted, which load_table reads first."""
    tables = tmp_path / "tables"
    tables.mkdir()
    for kind in KINDS:
        shutil.copy(SLICES / f"sky130_{kind}_tt.txt", tables)
    path = tables / "pfet_lvt_tt.npz"
    write_npz(read_slice(SLICES / "sky130_pfet_lvt_tt.txt"), path)
    patch_member(path, ENCRYPTED)
    return tables


# the commands that write, each with one bad input that is refused before any run: (arguments, cause)
BAD = {
    "layout": (lambda tmp, out: ["layout", "--cells", str(CASES / "cells_negative_width.toml"), "--out", str(out)],
               "cell mos_negative: w = -1 um is not a positive, finite size"),
    "layout undrawable": (lambda tmp, out: ["layout", "--cells", str(CASES / "cells_undrawable.toml"),
                                            "--out", str(out)],
                          "cell rpoly_narrow: resistor width 0.36 um is not offered"),
    "netlist": (lambda tmp, out: ["netlist", "--cells", str(CASES / "cells_negative_width.toml"), "--out", str(out)],
                "cell mos_negative: w = -1 um is not a positive, finite size"),
    "gmid": (lambda tmp, out: ["gmid", "--limits", str(CASES / "kit_garbled.toml"), "--out", str(out)],
             "kit_garbled.toml is not valid TOML"),
    "gmid-slice": (lambda tmp, out: slice_point(garbled_tables(tmp), out),
                   "pfet_lvt_tt.npz is not a readable npz file: RuntimeError"),
    "size": (lambda tmp, out: ["size", "--design", str(CASES / "sizing_design_garbled.toml"), "--out", str(out),
                               "--work", str(out)],
             "sizing_design_garbled.toml is not valid TOML"),
    "report": (lambda tmp, out: ["report", "--kit", "nokit", "--out", str(out)], "unknown kit 'nokit'"),
    "sweep": (lambda tmp, out: ["sweep", "--config", str(CONFIG), "--loads", "1p,two", "--out", str(out)],
              "the load 'two' is not a capacitance"),
    "proof": (lambda tmp, out: ["proof", "--model", "two_stage", "--count", "1", "--budget",
                                str(CASES / "proof_budget_garbled.toml"), "--out", str(out)],
              "proof_budget_garbled.toml: loads = [1e-12, '2.2p'] is not a list of numbers"),
}


@pytest.mark.parametrize("command", list(BAD))
def test_bad_input_writes_nothing(tmp_path, monkeypatch, capsys, command):
    monkeypatch.chdir(ROOT)
    arguments, cause = BAD[command]
    out = tmp_path / "out"
    out.mkdir()
    line = refused(arguments(tmp_path, out), capsys, out)
    assert cause in line


# sizes of the cell list
CELL = """[[cell]]
name = "mos_good"
generator = "mos"
kind = "nfet"
w = 1.0
l = 2.0
fingers = 2

[[cell]]
name = "{name}"
generator = "{generator}"
{sizes}
"""

SIZES = {
    "negative w": ("mos", 'kind = "nfet"\nw = -1.0\nl = 1.0\nfingers = 2',
                   "w = -1.0 um is not a positive, finite size"),
    "zero l": ("mos", 'kind = "nfet"\nw = 1.0\nl = 0\nfingers = 2', "l = 0 um is not a positive, finite size"),
    "nan w": ("mos", 'kind = "nfet"\nw = nan\nl = 1.0\nfingers = 2', "w = nan um is not a positive, finite size"),
    "infinite l": ("rpoly", "w = 0.35\nl = inf", "l = inf um is not a positive, finite size"),
    "off the grid": ("mos", 'kind = "nfet"\nw = 1.0025\nl = 1.0\nfingers = 2',
                     "w = 1.0025 um is off the kit's 0.005 um grid"),
    "text w": ("mim", 'w = "22.2"\nl = 22.2\nunits = 1', "w = '22.2' is not a size in um"),
    "true w": ("rpoly", "w = true\nl = 5.0", "w = True is not a size in um"),
    "half a finger": ("mos", 'kind = "nfet"\nw = 1.0\nl = 1.0\nfingers = 2.5',
                      "fingers = 2.5 is not a whole number of at least 1"),
    "no units": ("mim", "w = 22.2\nl = 22.2\nunits = 0", "units = 0 is not a whole number of at least 1"),
    "rows as a number": ("input_pair", 'kind = "pfet_lvt"\nw = 20.0\nl = 1.0\nfingers = 8\nrows = 5',
                         "rows = 5 is not a list of rows"),
}


@pytest.mark.parametrize("case", list(SIZES))
def test_bad_size_is_refused_naming_the_cell_and_size(tmp_path, sky130, case):
    generator, sizes, cause = SIZES[case]
    path = tmp_path / "cells.toml"
    path.write_text(CELL.format(name="bad_cell", generator=generator, sizes=sizes))
    print(case, "->", cause)
    assert len(read_cells(path)) == 2
    with pytest.raises(LayoutError) as refusal:
        read_cells(path, sky130)
    print(refusal.value)
    assert f"{path}: cell bad_cell: {cause}" in str(refusal.value)


def test_cell_names_that_are_no_file_or_subcircuit_name(tmp_path):
    path = tmp_path / "cells.toml"
    for name in ("../outside", "two words", "1st"):
        path.write_text(CELL.format(name=name, generator="rpoly", sizes="w = 0.35\nl = 5.0"))
        with pytest.raises(KitError, match="must be a letter followed by letters, digits and underscores"):
            read_cells(path)
    path.write_text('cell = "mos"\n')
    with pytest.raises(KitError, match=r"must be \[\[cell\]\] tables"):
        read_cells(path)


def test_schematic_refuses_what_the_layout_refuses(sky130):
    for fingers in (0, -1, 2.0):
        with pytest.raises(LayoutError, match="fingers must be a whole number of at least 1"):
            mos_schematic(sky130, "nfet", 1.0, 1.0, fingers)
    with pytest.raises(LayoutError, match="below the kit's minimum"):
        mos_schematic(sky130, "nfet", 0.1, 1.0, 2)


def test_only_an_unknown_cell_is_refused(tmp_path, capsys):
    out = tmp_path / "out"
    argv = ["netlist", "--cells", str(CELLS), "--out", str(out), "--only", "mos_nfet", "mos_nfett"]
    line = refused(argv, capsys, out)
    assert "lists no cell mos_nfett" in line


def test_committed_cells_still_draw_and_write(tmp_path, capsys):
    out = tmp_path / "gds"
    assert main(["layout", "--cells", str(CELLS), "--out", str(out), "--only", "mos_pfet", "rpoly"]) == 0
    assert sorted(path.name for path in out.iterdir()) == ["mos_pfet.gds", "rpoly.gds"]
    assert "wrote 2 GDS files" in capsys.readouterr().out


# the budget file of the proof
@pytest.mark.parametrize("text, cause", [
    ("loads = [1e-12]\nwiring = 50e-15\nresistances = [0.0]\n[two_stage]\ngm1 = 1e-6\n", "[two_stage] lacks C1, Cc"),
    ("loads = [1e-12]\nwiring = -1.0\nresistances = [0.0]\n", "wiring = -1.0 is not a number of at least 0"),
    ("loads = [1e-12]\nwiring = 0.0\nresistances = [0.0]\n", "holds none of the models"),
    ("loads = [1e-12\n", "is not valid TOML"),
], ids=["missing values", "negative wiring", "no model", "garbled toml"])
def test_garbled_budget_is_refused_before_any_run(tmp_path, capsys, text, cause):
    budget = tmp_path / "budget.toml"
    budget.write_text(text)
    out = tmp_path / "out"
    line = refused(["proof", "--count", "1", "--budget", str(budget), "--out", str(out)], capsys, out)
    assert str(budget) in line and cause in line


@pytest.mark.parametrize("option, value, cause", [("--count", "-1", "at least 0"), ("--scale-to", "0", "positive"),
                                                   ("--scale-to", "nan", "positive")],
                         ids=["negative count", "zero scale", "nan scale"])
def test_bad_proof_options_are_refused(tmp_path, capsys, option, value, cause):
    out = tmp_path / "out"
    line = refused(["proof", "--model", "two_stage", option, value, "--out", str(out)], capsys, out)
    assert option in line and cause in line


# npz tables damaged in their zip headers
def write_npz(table, path: Path, compressed: bool = True) -> Path:
    fields = {"kit": table.kit, "kind": table.kind, "model": table.model, "corner": table.corner,
              "process": table.process, "temp": table.temp, "w": table.w, "command": table.command,
              "l": table.l, "vgs": table.vgs, "vds": table.vds, "vsb": table.vsb} | dict(table.arrays)
    (np.savez_compressed if compressed else np.savez)(path, **fields)
    return path


# (offset in the local header, offset in the central directory entry, change of the 16-bit field)
ENCRYPTED = (6, 8, lambda flags: flags | 0x1)
METHODS = {"unknown method 99": 99, "implode": 6, "bzip2 on deflate data": 12, "lzma on deflate data": 14}


def patch_member(path: Path, field) -> None:
    """Change a 16-bit field of the first member, in its local header and its central directory entry."""
    local, central, change = field
    blob = bytearray(path.read_bytes())
    end = blob.rfind(b"PK\x05\x06")
    directory = struct.unpack_from("<I", blob, end + 16)[0]
    assert blob[directory:directory + 4] == b"PK\x01\x02"
    header = struct.unpack_from("<I", blob, directory + 42)[0]
    assert blob[header:header + 4] == b"PK\x03\x04"
    for at in (header + local, directory + central):
        struct.pack_into("<H", blob, at, change(struct.unpack_from("<H", blob, at)[0]))
    path.write_bytes(bytes(blob))


@pytest.fixture(scope="module")
def nfet():
    return read_slice(SLICES / "sky130_nfet_tt.txt")


@pytest.mark.parametrize("method", list(METHODS))
def test_npz_of_another_compression_names_the_file(tmp_path, nfet, method):
    path = write_npz(nfet, tmp_path / "nfet_tt.npz")
    patch_member(path, (8, 10, lambda _old: METHODS[method]))
    with pytest.raises(GmidError) as refusal:
        load_table("sky130", "nfet", "tt", tmp_path)
    print(method, "->", refusal.value)
    assert f"gm/ID table {path} is not a readable npz file" in str(refusal.value)


def test_encrypted_npz_names_the_file(tmp_path, nfet, capsys):
    path = write_npz(nfet, tmp_path / "nfet_tt.npz")
    patch_member(path, ENCRYPTED)
    with pytest.raises(GmidError, match="is encrypted") as refusal:
        read_npz(path)
    print(refusal.value)
    assert str(path) in str(refusal.value)
    line = refused(["lookup", "--tables", str(tmp_path), "nfet", "tt", "--l", "1", "--vds", "0.4", "--vsb", "0",
                    "--vgs", "0.6", "gm_id"], capsys)
    assert str(path) in line


@pytest.mark.parametrize("compressed", [True, False], ids=["compressed", "stored"])
def test_randomly_damaged_npz_names_the_file(tmp_path, nfet, compressed):
    # headers and the first bytes of each member, where a damaged byte reaches the zip and npy readers
    path = tmp_path / "nfet_tt.npz"
    blob = write_npz(nfet, path, compressed).read_bytes()
    spots = [at + offset for at in range(len(blob) - 4) if blob[at:at + 2] == b"PK" for offset in range(4, 160)
             if at + offset < len(blob)]
    draw = random.Random(7)
    refusals = 0
    for _ in range(150):
        damaged = bytearray(blob)
        for at in draw.sample(spots, draw.choice((1, 2, 3))):
            damaged[at] = draw.randrange(256)
        path.write_bytes(bytes(damaged))
        try:
            read_npz(path)
        except GmidError as refusal:
            assert str(path) in str(refusal)
            refusals += 1
    print(f"{refusals} of 150 damaged tables refused")
    assert refusals > 50


def test_cell_list_that_is_not_utf8_is_named(tmp_path, capsys):
    cells = tmp_path / "cells.toml"
    cells.write_bytes(b'[[cell]]\nname = "\xff\xfe"\n')
    out = tmp_path / "out"
    line = refused(["netlist", "--cells", str(cells), "--out", str(out)], capsys, out)
    assert str(cells) in line and "UTF-8" in line
