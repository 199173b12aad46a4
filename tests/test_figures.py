"""Reported figures against hand calculations"""

import math

import pytest

from ensign_poles.smallsignal.margin import crossings, pm_complex_pair, pm_three_poles
from ensign_poles.smallsignal.models import two_stage
from ensign_poles.smallsignal.poles import report
from ensign_poles.smallsignal.transfer import solve

# Fig. 2 at the budget point with CL 2.2 pF
BUDGET = dict(gm1=15e-6, R1=10e6, C1=150e-15, gmB=37.5e-6, Cc=2e-12, Rc=0.0, gm2=45e-6, ROUT=5e6, COUT=2.25e-12)


@pytest.fixture(scope="module")
def budget():
    numeric = solve(two_stage()).numeric(BUDGET)
    return numeric, report(numeric)


def test_adc(budget):
    # gm1 R1 gm2 ROUT = 15e-6 * 10e6 * 45e-6 * 5e6
    assert budget[0].adc == pytest.approx(33750, rel=1e-9)


def test_dominant_pole(budget):
    # 1/(R1 Cc gm2 ROUT) = 1/(10e6 * 2e-12 * 45e-6 * 5e6) = 222.2 rad/s, within 1 % of the exact root
    assert abs(budget[1].poles[0]) == pytest.approx(222.2, rel=0.01)
    assert budget[1].poles[0].real < 0


def test_pair_w0_and_q(budget):
    # w0 = sqrt(gmB gm2/(C1 COUT)) = sqrt(5e15) = 7.071e7 rad/s
    # Q = Cc/(Cc + COUT) sqrt(gm2 COUT/(gmB C1)) = (2/4.25) sqrt(18) = 1.997
    result = budget[1]
    assert result.form == "complex_pair"
    assert result.approximations["w0"] == pytest.approx(7.071e7, rel=0.02)
    assert result.approximations["Q"] == pytest.approx(1.997, rel=0.02)
    assert result.pair.q == pytest.approx(1.997, rel=0.03)


def test_zero(budget):
    # wz1 = gmB/Cc = 1.875e7 rad/s, in the left half-plane
    zeros = budget[1].zeros
    assert len(zeros) == 1
    assert zeros[0].real == pytest.approx(-1.875e7, rel=1e-6)


def test_gbw_and_crossing(budget):
    # ADC wp1 = gm1/Cc = 7.5e6 rad/s; the LHP zero lifts the exact crossing above it
    numeric = budget[0]
    assert numeric.adc / numeric.b[1] == pytest.approx(7.5e6, rel=0.01)
    found = crossings(numeric)
    assert len(found) == 1
    assert found[0].w == pytest.approx(8.25e6, rel=0.01)


def test_phase_margin(budget):
    # equation (21) at wGBW = 7.5e6: a2 = 0.1061, pair 3.08 deg, zero atan(0.4) = 21.80 deg: 108.72 deg
    assert pm_complex_pair(7.5e6, 7.071e7, 1.997, 1.875e7) == pytest.approx(108.72, abs=0.05)

    # exact at 8.25e6: 180 - 90.00 (dominant) - 3.45 (pair, w0 7.089e7, Q 1.96) + 23.75 (zero) = 110.31 deg
    assert crossings(budget[0])[0].pm_deg == pytest.approx(110.31, abs=0.1)


def test_equation_20_by_hand():
    # wGBW = 1, poles at 3 and 10, zero at 5: 90 - 18.43 - 5.71 + 11.31 = 77.17 deg
    assert pm_three_poles(1.0, 3.0, 10.0, 5.0) == pytest.approx(77.17, abs=0.01)
    # a pole nearer the crossing lowers the margin
    assert pm_three_poles(1.0, 2.0, 10.0, 5.0) < pm_three_poles(1.0, 3.0, 10.0, 5.0)


def test_equation_21_passes_ninety_degrees():
    # past w0 the pair's phase goes beyond 90 degrees: 90 - (180 - atan(2/(0.5 * 3))) = -36.87 deg with no zero
    assert pm_complex_pair(2.0, 1.0, 0.5, 1e12) == pytest.approx(90 - (180 - math.degrees(math.atan(4 / 3))), abs=0.01)
