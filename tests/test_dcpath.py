"""Poly resistors in a DC path of the amplifier's netlist (DR-18)"""

from pathlib import Path

import pytest

from ensign_poles.sizing.dcpath import check_netlist

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "dcpath"


def test_committed_netlist_has_no_poly_in_a_dc_path():
    # the committed design keeps res_xhigh_po out of DC paths, so the node_voltage row of DR-18 is not built
    netlist = ROOT / "designs" / "holdamp" / "sky130" / "holdamp.spice"
    assert "res_xhigh_po" in netlist.read_text()
    assert check_netlist(netlist) == []


@pytest.mark.parametrize("case, found", [
    ("series_cc", []),
    ("degenerated", ["XRD_1: s7 to vss"]),
    ("tapped", ["XRC_1: mid to out"]),
    ("two_nets", ["XR_1: ibias to vdd"]),
])
def test_chains_in_a_dc_path(case, found):
    chains = check_netlist(CASES / f"{case}.sp")
    print(case, chains)
    assert chains == found


@pytest.mark.parametrize("case, message", [
    ("garbled", "cannot read the instance line"),
    ("two_ends", "XRC_1 has 2 nets"),
    ("nothing", "does not exist"),
])
def test_bad_netlists_fail(case, message):
    with pytest.raises(ValueError, match=message) as caught:
        check_netlist(CASES / f"{case}.sp")
    print(caught.value)


def test_other_cell_is_refused():
    with pytest.raises(ValueError, match="holds no subcircuit nokit_amp"):
        check_netlist(CASES / "series_cc.sp", cell="nokit_amp")
