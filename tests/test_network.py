"""Model checks and the solver"""

import pytest
import sympy as sp

from ensign_poles.smallsignal.models import folded_cascode, rnmc, two_stage
from ensign_poles.smallsignal.network import Element, Model, ModelError, read_model
from ensign_poles.smallsignal.transfer import solve

BUDGET = dict(gm1=15e-6, R1=10e6, C1=150e-15, gmB=37.5e-6, Cc=2e-12, Rc=0.0, gm2=45e-6, ROUT=5e6, COUT=2.25e-12)


@pytest.mark.parametrize("name, message", [
    ("model_floating", "floating nodes"),
    ("model_unknown_control", "unknown node 'vq'"),
    ("model_duplicate", "used twice: R1"),
    ("model_missing_element", "output node 'vout' is on no element"),
    ("model_garbled", "not valid TOML"),
])
def test_bad_model_files_are_refused(cases, name, message):
    print("reading", name)
    with pytest.raises(ModelError, match=message):
        read_model(cases / f"{name}.toml")


def test_singular_model_is_refused(cases):
    model = read_model(cases / "model_singular.toml")
    with pytest.raises(ModelError, match="singular"):
        solve(model)


def test_absent_file_is_refused(tmp_path):
    with pytest.raises(ModelError, match="does not exist"):
        read_model(tmp_path / "none.toml")


@pytest.mark.parametrize("key, value", [("Cc", 0.0), ("Cc", -1e-12), ("R1", 0.0), ("gm2", float("nan"))])
def test_non_positive_values_are_refused(key, value):
    with pytest.raises(ModelError, match=key):
        two_stage(BUDGET | {key: value})


def test_zero_rc_is_allowed_and_missing_value_is_named():
    transfer = solve(two_stage())
    transfer.numeric(BUDGET)
    with pytest.raises(ModelError, match="no value for gmB"):
        transfer.numeric({key: value for key, value in BUDGET.items() if key != "gmB"})


def test_element_errors():
    with pytest.raises(ModelError, match="unknown kind"):
        Model("m", [Element("X", "inductor", "vout", "0", "L")], output="vout")
    with pytest.raises(ModelError, match="both ends"):
        Model("m", [Element("R", "resistor", "vout", "vout", "R")], output="vout")
    with pytest.raises(ModelError, match="cannot read"):
        Model("m", [Element("R", "resistor", "vout", "0", "R +* 2")], output="vout")


def test_two_stage_coefficients_by_hand():
    transfer = solve(two_stage())
    names = {name: sp.Symbol(name, positive=True) for name in ("gm1", "R1", "C1", "gm2", "ROUT", "COUT", "gmB", "Cc", "Rc")}
    g = type("g", (), names)
    assert transfer.order == (1, 3)
    assert sp.simplify(transfer.adc - g.gm1 * g.R1 * g.gm2 * g.ROUT) == 0

    # equation (11) of the reference, with Cc/gmB
    b1 = g.ROUT * g.Cc + g.Rc * g.Cc + g.ROUT * g.COUT + g.Cc / g.gmB + g.R1 * g.C1 + g.R1 * g.Cc * g.gm2 * g.ROUT
    assert sp.simplify(transfer.b[1] - b1) == 0
    assert sp.simplify(transfer.a[1] - g.Cc * (g.Rc + 1 / g.gmB)) == 0
    assert sp.simplify(transfer.b[3] - g.R1 * g.C1 * g.ROUT * g.COUT * g.Cc * (g.Rc + 1 / g.gmB)) == 0


def test_model_orders():
    print("solving the RNMC and the as-drawn models")
    assert solve(rnmc()).order == (2, 4)
    assert solve(folded_cascode()).order == (4, 6)
