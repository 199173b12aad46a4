"""Prediction report against ngspice"""

import cmath
import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from ensign_poles.sizing.report import (CROSSING_TOLERANCE, LINEAR_DB, LINEAR_DEG, PM_TOLERANCE, PZ_FINISHED,
                                        REBUILD_DB, REBUILD_DEG, Engine, PointResult, ReportError, exit_code, judge,
                                        model_lines, parse_roots, pm_rule, read_open_loop, read_setup,
                                        rebuild_mismatch, run_points)
from ensign_poles.sizing.report_match import Match, match_roots, pair_of
from ensign_poles.sizing.report_table import root_errors, worst
from ensign_poles.spice.runner import SpiceError, run_deck

from conftest import CASES
from test_loop_bench import BENCH, CLOAD, compose, kit_header, parse_figures

# the end-to-end point and its agreement with the loop bench
CORNER, LOAD = "tt", 2.2e-12
FREQUENCY_TOLERANCE = 0.03

# a model point: dominant pole, complex pair, mirror pole, LHP and RHP zeros, in rad/s
DOMINANT = -2 * math.pi * 70
PAIR = -0.8e8 + 1.2e8j
LHP, RHP = -8.3e7, 3.6e8


def engine(pair=(PAIR, PAIR.conjugate()), zeros=(LHP, RHP)) -> Engine:
    poles = np.array(sorted([DOMINANT, *pair, -3e9], key=abs), dtype=complex)
    return Engine(95.0, poles, np.array(sorted(zeros, key=abs), dtype=complex), [(4e6, 87.0)], [(4.3e6, 104.0)])


# parsing .pz
def test_parse_reads_every_root():
    poles, zeros = parse_roots((CASES / "report_two_fingers_pz.out").read_text())
    print(f"{len(poles)} poles, {len(zeros)} zeros, lowest pole {poles[-1]}")
    assert (len(poles), len(zeros)) == (11, 10)
    assert poles[-1] == pytest.approx(-9.973526e7, rel=1e-6)
    assert zeros[-1] == pytest.approx(1.994157e9, rel=1e-6)


def test_parse_fails_at_the_iteration_limit():
    with pytest.raises(SpiceError, match="iteration limit"):
        parse_roots((CASES / "report_pz_iteration_limit.out").read_text())


def test_parse_fails_on_truncated_output():
    text = (CASES / "report_pz_truncated.out").read_text()
    with pytest.raises(SpiceError, match=r"unreadable .pz line: 'pole\(200\)"):
        parse_roots(text)
    whole_lines = text.rsplit("\n", 1)[0] + "\n"
    print(f"the truncated output has {whole_lines.count('pole(')} whole pole lines")
    with pytest.raises(SpiceError, match="stops before the end"):
        parse_roots(whole_lines)


@pytest.mark.parametrize("text, message", [
    ("pole(1) = -1.0e+03,0.0e+00\nzero(1) = nan,0\n", "unreadable"),
    ("pole(1) = -1.0e+03,0.0e+00\npole(3) = -2.0e+03,0.0e+00\nzero(1) = -5.0e+03,0.0e+00\n", "with gaps"),
    ("pole(1) = -1.0e+03,0.0e+00\npole(1) = -2.0e+03,0.0e+00\nzero(1) = -5.0e+03,0.0e+00\n", "twice"),
    ("pole(1) = -1.0e+03,0.0e+00\n", "no zeros"),
    ("zero(1) = -1.0e+03,0.0e+00\n", "no poles"),
    ("Warning: singular matrix:  check nodes out and out\npole(1) = -1.0e+03,0.0e+00\nzero(1) = -5.0e+03,0.0e+00\n",
     "singular"),
])
def test_parse_refuses(text, message):
    print(f"expecting '{message}'")
    with pytest.raises(SpiceError, match=message):
        parse_roots(text + PZ_FINISHED + "\n")


def test_parse_leaves_model_warnings_alone():
    text = (CASES / "report_two_fingers_pz.out").read_text() + "Warning: Eta0 = -0.00264136 is negative.\n"
    poles, _ = parse_roots(text)
    assert len(poles) == 11


# the .pz roots held to .ac
def test_roots_of_a_good_run_rebuild_its_ac():
    poles, zeros = parse_roots((CASES / "report_two_fingers_pz.out").read_text())
    frequency, h, _ = read_open_loop(CASES / "report_two_fingers_ac.txt")
    decibels, degrees = rebuild_mismatch(poles, zeros, frequency, h)
    print(f"two fingers: the rebuilt transfer is {decibels:.3g} dB and {degrees:.3g} deg from .ac")
    assert decibels < 1e-3 and degrees < 1e-3


def test_lost_search_fails_its_point():
    poles, zeros = parse_roots((CASES / "report_pz_lost.out").read_text())
    result = PointResult("tt", LOAD)
    judge(result, poles, zeros, read_open_loop(CASES / "report_ac_tt.txt"))
    print(f"{len(poles)} poles, {len(zeros)} zeros: {result.pz_failure}")
    assert "rebuilt" in result.pz_failure and not result.matches
    # .pz is written down as failed; the point is judged by the margin, fit and root rules, not by .pz
    assert result.failures == []


def synthetic_run():
    poles = np.array([DOMINANT, PAIR, PAIR.conjugate(), -3e9])
    zeros = np.array([LHP, RHP])
    frequency = np.logspace(0, 9, 181)
    s = 2j * np.pi * frequency
    h = -5e4 * np.prod([1 - s / z for z in zeros], axis=0) / np.prod([1 - s / p for p in poles], axis=0)
    return poles, zeros, frequency, h


@pytest.mark.parametrize("step_db, step_deg, passes", [
    (0.99 * REBUILD_DB, 0.0, True), (1.01 * REBUILD_DB, 0.0, False),
    (-0.99 * REBUILD_DB, 0.0, True), (-1.01 * REBUILD_DB, 0.0, False),
    (0.0, 0.99 * REBUILD_DEG, True), (0.0, 1.01 * REBUILD_DEG, False),
    (0.0, -0.99 * REBUILD_DEG, True), (0.0, -1.01 * REBUILD_DEG, False),
])
def test_rebuild_limits_just_inside_and_past(step_db, step_deg, passes):
    poles, zeros, frequency, h = synthetic_run()
    h = h.copy()
    h[90] *= 10 ** (step_db / 20) * cmath.exp(1j * math.radians(step_deg))
    result = PointResult("tt", LOAD)
    judge(result, poles, zeros, (frequency, h, -h))
    print(f"step {step_db:+.3f} dB {step_deg:+.3f} deg: mismatch {result.rebuild}, {result.pz_failure or 'held'}")
    assert (result.pz_failure == "") == passes


def test_rebuild_fails_without_ac():
    poles, zeros, _, _ = synthetic_run()
    result = PointResult("tt", LOAD)
    judge(result, poles, zeros, None)
    assert "did not run" in result.pz_failure


# matching
def test_matching_takes_the_nearest_root_of_each_kind_in_both_orders():
    poles = [-1.04e-6, -1.05e-6, 0.9 * DOMINANT, 1.2 * DOMINANT, 1.1 * PAIR, 1.1 * PAIR.conjugate(), 0.95 * PAIR,
             0.95 * PAIR.conjugate(), -abs(PAIR), -3.1e9]
    zeros = [0.0, 0.8 * LHP, 1.1 * LHP, -RHP, 0.97 * RHP, 1.05 * RHP, 5e9 + 1e9j, 5e9 - 1e9j]
    found = []
    for order in (1, -1):
        matches = match_roots(engine().picked, np.array(poles[::order]), np.array(zeros[::order]))
        found.append({m.name: m.found for m in matches})
        print({m.name: f"{m.found:.4g} ({100 * m.error:+.1f} %)" for m in matches})
    assert found[0] == found[1]
    assert found[0]["dominant"] == pytest.approx(0.9 * DOMINANT)
    assert found[0]["pair"] == pytest.approx(0.95 * PAIR)
    assert found[0]["LHP"] == pytest.approx(1.1 * LHP)
    assert found[0]["RHP"] == pytest.approx(0.97 * RHP)
    w0, q = pair_of(matches)
    assert w0 == pytest.approx(0.95 * abs(PAIR)) and q == pytest.approx(abs(PAIR) / (-2 * PAIR.real))


def test_matching_of_a_real_pair_uses_each_root_once():
    pair = (-0.9e8 + 0j, -1.1e8 + 0j)
    poles = [DOMINANT, -1.0e8, -1.3e8, -2e10]
    found = []
    for order in (1, -1):
        matches = match_roots(engine(pair=pair, zeros=(-5e8, RHP)).picked, np.array(poles[::order]),
                              np.array([LHP, RHP]))
        found.append({m.name: m.found for m in matches})
        print(found[-1])
    assert found[0] == found[1]
    assert found[0]["dominant"] == DOMINANT
    assert {found[0]["pair_low"], found[0]["pair_high"]} == {-1.0e8, -1.3e8}


@pytest.mark.parametrize("poles, zeros, message", [
    ([DOMINANT, PAIR, PAIR.conjugate()], [LHP, -RHP], "real RHP zeros where the comparison needs 1"),
    ([DOMINANT, PAIR, PAIR.conjugate()], [RHP], "real LHP zeros where the comparison needs 1"),
    ([DOMINANT, -1e8, -2e8], [LHP, RHP], "complex pole pairs where the comparison needs 1"),
    ([PAIR, PAIR.conjugate(), 4e2], [LHP, RHP], "real poles in the left half-plane where the comparison needs 1"),
])
def test_matching_fails_where_a_root_is_missing(poles, zeros, message):
    with pytest.raises(SpiceError, match=message):
        match_roots(engine().picked, np.array(poles), np.array(zeros))


# the phase-margin rule
def test_margin_rule_just_inside_and_past():
    reference = [(4e6, 80.0)]
    for sign in (1, -1):
        assert pm_rule([(4e6, 80.0 + sign * (PM_TOLERANCE - 0.01))], reference) == []
        problems = pm_rule([(4e6, 80.0 + sign * (PM_TOLERANCE + 0.01))], reference)
        print(problems)
        assert problems and "more than 3 deg apart" in problems[0]


@pytest.mark.parametrize("share, holds", [(0.09, True), (-0.09, True), (0.11, False), (-0.11, False)])
def test_margin_rule_holds_the_crossing(share, holds):
    problems = pm_rule([(4e6 * (1 + share), 80.0)], [(4e6, 80.0)])
    print(f"model crossing {100 * share:+.0f} % from .ac: {problems or 'held'}")
    assert CROSSING_TOLERANCE == 0.10
    assert (problems == []) == holds
    if not holds:
        assert "more than 10 % apart" in problems[0]


def test_pz_root_errors_against_a_hand_calculation():
    # model: wp1 = 100, pair -3e6 +- 4e6j (w0 5e6, Q 5/6), zeros -2e7 and 5e7; .pz 80, -3.2e6 +- 2.4e6j
    # (w0 4e6, Q 4/6.4), -2.5e7 and 4e7
    model = Engine(90.0, np.array([-100, -3e6 + 4e6j, -3e6 - 4e6j, -1e9], dtype=complex),
                   np.array([-2e7, 5e7], dtype=complex), [(1e6, 70.0)], [(1e6, 80.0)])
    result = PointResult("tt", LOAD, engine=model)
    result.matches = [Match("dominant", -100, -80), Match("pair", -3e6 + 4e6j, -3.2e6 + 2.4e6j),
                      Match("LHP", -2e7, -2.5e7), Match("RHP", 5e7, 4e7)]
    errors = root_errors(result)
    print(errors)
    assert errors["wp1"] == pytest.approx(100 / 80 - 1)
    assert errors["w0"] == pytest.approx(5 / 4 - 1)
    assert errors["Q"] == pytest.approx((5 / 6) / (4 / 6.4) - 1)
    assert errors["LHP zero"] == pytest.approx(2 / 2.5 - 1)
    assert errors["RHP zero"] == pytest.approx(5 / 4 - 1)


def test_margin_rule_counts_crossings_in_both_orders():
    one, two = [(4e6, 80.0)], [(4e6, 80.0), (20e6, 10.0)]
    for model, spice in ((one, two), (two, one)):
        problems = pm_rule(model, spice)
        print(problems)
        assert problems and "unity crossings" in problems[0]


def test_margin_rule_refuses_nan_and_no_crossing():
    assert pm_rule([(4e6, math.nan)], [(4e6, 80.0)])
    assert pm_rule([(4e6, 80.0)], [(4e6, math.nan)])
    assert pm_rule([(4e6, 80.0)], []) == [".ac shows no unity crossing"]


def test_worst_error_in_both_orders():
    errors = [("tt at CL 1 pF", 0.011), ("ff_hot at CL 5 pF", -0.014), ("ss_hot at CL 5 pF", 0.013)]
    assert worst(errors) == worst(errors[::-1]) == ("ff_hot at CL 5 pF", -0.014)
    assert math.isnan(worst(errors + [("tt at CL 5 pF", math.nan)])[1])
    assert worst([]) is None


def test_exit_code():
    passing, failing = PointResult("tt", LOAD), PointResult("ss_hot", 5e-12, failures=[".pz: iteration limit"])
    assert exit_code([passing]) == 0
    assert exit_code([passing, failing]) == exit_code([failing, passing]) == 1
    assert exit_code([]) == 1


# inputs
def test_model_section_moves_the_passives(sky130):
    slow = "\n".join(model_lines(sky130, "ss", "high", "high"))
    typical = "\n".join(model_lines(sky130, "tt", "typ", "typ"))
    assert "parameters_fet_ss.spice" in slow and "parameters_cap_high.spice" in slow
    assert "res_high__cap_high.spice" in slow and "cap_nom" not in slow
    assert "parameters_cap_nom.spice" in typical and "res_typical__cap_typical.spice" in typical


@pytest.mark.parametrize("process, res, cap, message", [
    ("zz", "typ", "typ", "has no section zz"),
    ("ss", "typ", "high", "moves res and cap together"),
    ("ss", "top", "top", "does not exist"),
])
def test_model_section_refuses(sky130, process, res, cap, message):
    with pytest.raises(ReportError, match=message):
        model_lines(sky130, process, res, cap)


def test_unreadable_ac_data_fails(tmp_path):
    with pytest.raises(SpiceError, match="wrote no"):
        read_open_loop(tmp_path / "open_loop.txt")
    (tmp_path / "short.txt").write_text(" frequency t t\n 1.0 2.0 3.0\n 2.0 3.0 4.0\n")
    with pytest.raises(SpiceError, match="columns"):
        read_open_loop(tmp_path / "short.txt")
    (tmp_path / "nan.txt").write_text(" frequency h h t t\n 1.0 2.0 3.0 4.0 5.0\n 2.0 nan 3.0 4.0 5.0\n")
    with pytest.raises(SpiceError, match="not numbers"):
        read_open_loop(tmp_path / "nan.txt")


def test_missing_sizes_fail(tmp_path):
    design = tmp_path / "design.toml"
    design.write_text((CASES.parent.parent / "designs" / "holdamp" / "sky130" / "design.toml").read_text())
    with pytest.raises(ReportError, match="netlist"):
        read_setup("sky130", design)


# one point end to end against the loop bench
@pytest.fixture(scope="module")
def point(tmp_path_factory):
    folder = tmp_path_factory.mktemp("report_point")
    setup = read_setup("sky130")
    corner = next(c for c in setup.corners if c.name == CORNER)
    print(f"running the report at {CORNER} with CL {LOAD * 1e12:g} pF beside the loop bench")
    with ThreadPoolExecutor(2) as pool:
        bench = pool.submit(run_deck, compose(BENCH, CLOAD, kit_header()), folder / "bench", "pm_deg")
        result, = run_points(setup, [(corner, LOAD)], folder / "report", 3, progress=print)
        return result, parse_figures(bench.result().output)


def test_point_crossing_agrees_with_loop_bench(point):
    result, figures = point
    print(f"report .ac: {result.ac}; loop bench: {figures.crossings}")
    assert len(result.ac) == len(figures.crossings) == 1
    (frequency, _), (bench_mhz, _) = result.ac[0], figures.crossings[0]
    assert abs(frequency / (bench_mhz * 1e6) - 1) <= FREQUENCY_TOLERANCE


def test_point_meets_the_margin_rule(point):
    result, _ = point
    print(f"model {result.engine.crossings}, .ac {result.ac}: {result.pm_problems or 'within the rule'}")
    assert result.pm_problems == []


def test_point_writes_down_its_pz_state(point):
    # .pz of the transistor netlist fails at this point (Prediction report of the hold amplifier), and the
    # failure is written down as such, beside the linearised roots
    result, _ = point
    print(f".pz: {result.pz_failure or [f'{m.name} {m.found:.4g}' for m in result.matches]}")
    assert result.pz_failure and not result.matches


def test_point_linearisation_follows_ac(point):
    result, _ = point
    print(f"linearised loop {result.linear.fit} from .ac; crossings {result.linear.crossings} against {result.ac}")
    assert result.linear_failure == ""
    assert result.linear.fit[0] <= LINEAR_DB and result.linear.fit[1] <= LINEAR_DEG
    (mine, _), (theirs, _) = result.linear.crossings[0], result.ac[0]
    assert abs(mine / theirs - 1) <= 1e-3
    assert set(result.linear.pairs) >= {"wp1", "w0", "Q", "LHP zero", "RHP zero"}
