"""Solver against lcapy"""

import pytest
import sympy as sp

from ensign_poles.smallsignal.models import rnmc, two_stage
from ensign_poles.smallsignal.transfer import lcapy_transfer, solve


# lcapy takes minutes on the six-pole folded cascode, which the ngspice proof covers instead
@pytest.mark.parametrize("build", [two_stage, rnmc], ids=["two_stage", "rnmc"])
def test_same_transfer_as_lcapy(build):
    model = build()
    print("solving", model.name, "with lcapy")
    theirs = lcapy_transfer(model)
    ours = solve(model).expression()
    assert sp.simplify(sp.cancel(sp.together(theirs - ours))) == 0


def test_a_sign_slip_is_seen():
    model = two_stage()
    ours = solve(model).expression()
    slipped = ours.subs(sp.Symbol("gmB", positive=True), -sp.Symbol("gmB", positive=True))
    point = {symbol: 1.0 + 0.1 * index for index, symbol in enumerate(sorted(ours.free_symbols, key=str))}
    assert abs(complex(lcapy_transfer(model).subs(point)) - complex(slipped.subs(point))) > 1e-6
