"""Form rule of the pole report"""

import tomllib

import numpy as np
import pytest

from ensign_poles.smallsignal.poles import by_magnitude, choose_form, report, spacings
from ensign_poles.smallsignal.transfer import NumericTransfer

from conftest import CASES

CASE_LIST = tomllib.loads((CASES / "forms.toml").read_text())["case"]


def roots_of(case) -> list[complex]:
    if "real" in case:
        return [-float(p) for p in case["real"]]
    w0, q = case["pair"]
    return [-float(case["pole"])] + list(np.roots([1.0, w0 / q, w0 * w0]))


def transfer_of(roots) -> NumericTransfer:
    """1 over the product of (1 - s/p), as ascending coefficients."""
    denominator = np.real(np.poly(roots))[::-1]
    return NumericTransfer(np.array([denominator[0]]), denominator)


@pytest.mark.parametrize("case", CASE_LIST, ids=[case["name"] for case in CASE_LIST])
def test_form_in_both_orders(case):
    roots = roots_of(case)
    for order in (roots, roots[::-1]):
        form, reason = choose_form(order)
        print(case["name"], [f"{abs(r):.4g}" for r in order], form, reason)
        assert form == case["form"], reason


@pytest.mark.parametrize("case", CASE_LIST, ids=[case["name"] for case in CASE_LIST])
def test_reported_approximations_within_ten_percent(case):
    result = report(transfer_of(roots_of(case)))
    print(case["name"], result.form, result.errors(), result.statement)
    assert result.form in (case["form"], "exact")
    assert all(error <= 0.10 for error in result.errors().values())
    if result.form == "exact":
        assert result.approximations == {}
        assert "neither" in result.statement or "only the exact" in result.statement


def test_high_q_pair_inside_the_bound_falls_back():
    # p1/(Q w0) = 0.0995 passes the rule, yet Q = sqrt(b1 b3)/b2 comes out as
    # Q sqrt(1 + r/Q)/(1 + Q r) with r = p1/w0 = 0.199, that is 1.50 for Q = 2 (25 % low)
    roots = roots_of({"pole": 19.9, "pair": [100.0, 2.0]})
    assert choose_form(roots)[0] == "complex_pair"
    result = report(transfer_of(roots))
    print(result.statement)
    assert result.form == "exact"
    assert "Q misses its exact value by 25" in result.statement


def test_misfire_roots_are_all_real():
    roots = roots_of({"pole": 0.3, "pair": [1.0, 0.45]})
    assert np.allclose(np.imag(roots), 0)
    b1, b2, b3 = 1 / 0.3 + 1 / 0.45, 1 / (0.3 * 0.45) + 1, 1 / 0.3
    assert b2 ** 2 > 4 * b1 * b3 * 0 and b2 ** 2 < 4 * b1 * b3


def test_ordering_and_spacing():
    assert list(np.abs(by_magnitude([-100, -1, -10]))) == [1, 10, 100]
    assert spacings([-1000, -1, -10]) == pytest.approx([10, 100])
    assert spacings([-1, -10, -1000]) == pytest.approx([10, 100])


def test_right_half_plane_pole_is_exact_only():
    form, reason = choose_form([-1.0, 50.0, -1000.0])
    assert form == "exact" and "right" in reason


@pytest.mark.parametrize("roots, where", [
    ([-1e3, 2e6j, -2e6j], "a pair at plus and minus j w0"),
    ([0.0, -1e6, -1e9], "a pole at the origin"),
])
def test_pole_on_the_imaginary_axis_keeps_the_exact_form(roots, where):
    # a pair on the axis has Q infinite and would pass the complex-pair bound, and a pole at the origin would
    # pass the spacing of the real form; neither approximation holds there
    for order in (1, -1):
        form, reason = choose_form(np.array(roots[::order], dtype=complex))
        print(f"{where}: {form}, {reason}")
        assert form == "exact"
        assert "imaginary axis" in reason


def test_real_form_values_at_spacing_12():
    result = report(transfer_of([-1.0, -12.0, -144.0]))
    # by hand: b1 = 1 + 1/12 + 1/144 = 1.090278, b2 = 1/12 + 1/144 + 1/1728 = 0.090856, b3 = 1/1728
    assert result.approximations["wp1"] == pytest.approx(1 / 1.090278, rel=1e-5)
    assert result.approximations["wp2"] == pytest.approx(1.090278 / 0.090856, rel=1e-4)
    assert result.approximations["wp3"] == pytest.approx(0.090856 * 1728, rel=1e-4)


@pytest.mark.parametrize("case", CASE_LIST, ids=[case["name"] for case in CASE_LIST])
def test_form_case_against_ngspice(tmp_path, case):
    from ensign_poles.proof import prove_set
    from ensign_poles.smallsignal.models import pole_chain
    from ensign_poles.spice.runner import parse_pz

    # the same poles drawn as a chain of gm-C stages; .pz must find them, and the rule must pick the same form
    model = pole_chain(case["real"]) if "real" in case else pole_chain([case["pole"]], [tuple(case["pair"])])
    result = prove_set(model.name, {}, tmp_path / "run", model=model)
    print(case["name"], result.failures or "agrees", result.pole_error)
    assert result.passed, result.failures
    poles, _zeros = parse_pz((tmp_path / "run" / "run.out").read_text(), 3, 0)
    for order in (list(poles), list(poles)[::-1]):
        assert choose_form(order)[0] == case["form"]
