"""Derived tables against the reference's"""

import pytest
import sympy as sp

from ensign_poles.smallsignal.tables import format_table, leading, rnmc_table, two_stage_table


@pytest.fixture(scope="module")
def two_stage():
    print("deriving the two-stage table")
    return two_stage_table()


@pytest.fixture(scope="module")
def three_stage():
    print("deriving the three-stage table")
    return rnmc_table()


@pytest.mark.parametrize("entry", ["ADC", "wp1", "wp2", "Q", "wz1", "GBW"])
def test_two_stage_entry_agrees(two_stage, entry):
    print(entry, two_stage.derived[entry], "against", two_stage.reference[entry])
    assert two_stage.agrees(entry)


@pytest.mark.parametrize("entry", ["ADC", "wp1", "wp2", "wp3", "wz1", "wz2", "GBW"])
def test_rnmc_entry_agrees(three_stage, entry):
    print(entry, three_stage.derived[entry], "against", three_stage.reference[entry])
    assert three_stage.agrees(entry)


def test_two_stage_real_pole_entries(two_stage):
    # equations (15) and (16) of the reference, from the same coefficients
    from ensign_poles.smallsignal.models import two_stage as model
    from ensign_poles.smallsignal.transfer import solve

    transfer = solve(model())
    s = {name: sp.Symbol(name, positive=True) for name in ("R1", "ROUT", "gm2", "gmB", "C1", "COUT", "Cc", "Rc")}
    wp2 = leading(transfer.b[1] / transfer.b[2], (s["R1"], s["ROUT"]))
    wp3 = leading(transfer.b[2] / transfer.b[3], (s["R1"], s["ROUT"]))
    assert sp.simplify(wp2 - 1 / ((1 / s["gm2"]) * s["C1"] * (1 + s["COUT"] / s["Cc"]))) == 0
    assert sp.simplify(wp3 - (s["Cc"] + s["COUT"]) / (s["Cc"] * s["COUT"] * (s["Rc"] + 1 / s["gmB"]))) == 0


def test_reference_values_are_consistent():
    # GBW = ADC wp1 at the reference's own figures: 50 dB and 40 kHz give 12.6 MHz against 14 MHz,
    # 91 dB and 122 Hz give 4.33 MHz against 4.7 MHz; both within the rounding of a gain in whole dB
    assert 10 ** (50 / 20) * 40e3 == pytest.approx(14e6, rel=0.12)
    assert 10 ** (91 / 20) * 122 == pytest.approx(4.7e6, rel=0.09)


def test_leading_term_by_hand():
    x, big = sp.symbols("x big", positive=True)
    assert leading(big * x + 3 + x, (big,)) == big * x
    assert leading((big + 1) / (big ** 2 + x), (big,)) == 1 / big


def test_table_text_names_every_entry(two_stage):
    text = format_table(two_stage)
    for entry in two_stage.derived:
        assert f"  {entry}" in text
