"""Cell list, netlists and command line"""

from pathlib import Path

import pytest

from ensign_poles.cells import cell_netlist, read_cells
from ensign_poles.cli import main
from ensign_poles.kit import KitError
from ensign_poles.netlist import Device, render_cell

ROOT = Path(__file__).parent.parent
CELLS = ROOT / "designs" / "cells" / "sky130" / "cells.toml"


def test_shipped_cell_list_reads(sky130):
    entries = read_cells(CELLS)
    print("cells", [entry.name for entry in entries])
    assert {"mos_nfet", "mos_pfet"} <= {entry.name for entry in entries}


def test_duplicate_cell_is_refused(cases):
    with pytest.raises(KitError, match="twice"):
        read_cells(cases / "cells_duplicate.toml")


def test_missing_size_is_refused(cases):
    with pytest.raises(KitError, match="needs exactly"):
        read_cells(cases / "cells_missing_size.toml")


def test_garbled_or_absent_list_is_refused(cases, tmp_path):
    with pytest.raises(KitError, match="not valid TOML"):
        read_cells(cases / "kit_garbled.toml")
    with pytest.raises(KitError, match="does not exist"):
        read_cells(tmp_path / "absent.toml")


def test_netlist_names_its_generator(sky130):
    entry = read_cells(CELLS)[0]
    text = cell_netlist(sky130, entry, "designs/cells/sky130/cells.toml")
    assert text.splitlines()[1].startswith("* Written by `ensign-poles netlist`")
    assert f".subckt {entry.name} d g s b" in text


def test_port_without_device_is_refused():
    with pytest.raises(ValueError, match="reach no device"):
        render_cell("loose", ["a", "b", "c"], [Device("R1", "res", ["a", "b"], {})], "test")
    with pytest.raises(ValueError, match="no devices"):
        render_cell("empty", ["a"], [], "test")


def test_command_refuses_a_wrong_kit(tmp_path, capsys):
    code = main(["layout", "--kit", "nokit", "--cells", str(CELLS), "--out", str(tmp_path)])
    assert code == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_command_draws_and_writes(tmp_path):
    assert main(["layout", "--cells", str(CELLS), "--out", str(tmp_path / "gds"), "--only", "mos_nfet"]) == 0
    assert main(["netlist", "--cells", str(CELLS), "--out", str(tmp_path / "spice"), "--only", "mos_nfet"]) == 0
    assert (tmp_path / "gds" / "mos_nfet.gds").stat().st_size > 0
    assert (tmp_path / "spice" / "mos_nfet.spice").read_text().startswith("* mos_nfet")
