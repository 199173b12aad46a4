"""The engine against ngspice .pz and .ac"""

import tomllib
from pathlib import Path

import numpy as np
import pytest

from ensign_poles.proof import (COUNT, SCALE_TO, SEED, ac_errors, draw, judge_ac, judge_roots, pair_roots, prove,
                                prove_set, summary, table_against_spice, TABLE_TOLERANCE)
from ensign_poles.smallsignal.network import read_model
from ensign_poles.smallsignal.transfer import NumericTransfer
from ensign_poles.spice import runner
from ensign_poles.spice.linear import Scaling, frequency_scale, impedance_scale, linear_netlist
from ensign_poles.spice.runner import SpiceError, parse_pz, read_ac, run_deck
from ensign_poles.smallsignal.models import two_stage

from conftest import CASES

BUDGET = tomllib.loads((CASES / "proof_budget.toml").read_text())


# pairing of roots
def test_pairing_of_unequal_lists_in_both_orders():
    engine, spice = [-1.0, -100.0 + 50j, -100.0 - 50j], [-100.2 - 50j, -1.001]
    for ours, theirs in ((engine, spice), (spice, engine)):
        pairing = pair_roots(ours, theirs)
        print(pairing)
        assert len(pairing.pairs) == 2
        assert len(pairing.unpaired_engine) + len(pairing.unpaired_spice) == 1
        assert judge_roots("pole", pairing)


def test_pairing_takes_the_nearest_root():
    pairing = pair_roots([-10.0, -1000.0], [-1001.0, -10.05])
    assert sorted((a.real, b.real) for a, b, _ in pairing.pairs) == [(-1000.0, -1001.0), (-10.0, -10.05)]
    assert pairing.worst == pytest.approx(0.005)


def test_missing_and_duplicated_roots_fail():
    assert judge_roots("zero", pair_roots([-5.0, 7.0], [-5.0]))
    assert judge_roots("pole", pair_roots([-5.0], [-5.0, -5.0]))
    assert judge_roots("pole", pair_roots([-5.0, -8.0], [-5.0, -5.0])) != []
    assert judge_roots("pole", pair_roots([], [-1.0]))


# the limits
def test_root_limit_just_inside_and_outside():
    assert judge_roots("pole", pair_roots([-100.0], [-100.99])) == []
    assert judge_roots("pole", pair_roots([-100.0], [-101.01]))
    assert judge_roots("zero", pair_roots([100.0], [99.01])) == []
    assert judge_roots("zero", pair_roots([100.0], [98.99]))


def test_ac_limits_just_inside_and_outside():
    assert judge_ac(0.099, 0.99) == []
    assert judge_ac(0.101, 0.5) and judge_ac(0.05, 1.01)
    assert judge_ac(float("nan"), 0.0)


def test_ac_errors_by_hand():
    # one pole at 1 rad/s: at w = 1 the engine gives 1/(1 + j); 0.1 dB higher and 1 degree later is outside
    transfer = NumericTransfer(np.array([1.0]), np.array([1.0, 1.0]))
    frequency = np.array([1 / (2 * np.pi)])
    shifted = (1 / (1 + 1j)) * 10 ** (0.1 / 20) * np.exp(-1j * np.radians(1.0))
    gain, phase = ac_errors(frequency, shifted, transfer)
    assert gain == pytest.approx(0.1, abs=1e-9) and phase == pytest.approx(1.0, abs=1e-9)
    with pytest.raises(ValueError):
        ac_errors(frequency, np.array([]), transfer)


# reading ngspice's output
def test_iteration_limit_fails():
    output = (CASES / "pz_iteration_limit.out").read_text()
    with pytest.raises(SpiceError, match="1 poles where the model has 6"):
        parse_pz(output, 6, 1)


def test_garbled_and_empty_output_fail():
    with pytest.raises(SpiceError, match="unreadable"):
        parse_pz((CASES / "pz_garbled.out").read_text(), 3, 1)
    with pytest.raises(SpiceError, match="0 poles"):
        parse_pz("", 3, 1)


def test_fewer_roots_than_the_model_order_fail():
    text = (CASES / "pz_truncated.out").read_text()
    poles, zeros = parse_pz(text, 2, 1)
    assert len(poles) == 2
    with pytest.raises(SpiceError, match="2 poles where the model has 3"):
        parse_pz(text, 3, 1)


def test_run_failures(tmp_path):
    with pytest.raises(SpiceError, match="exited with 1"):
        run_deck("* broken\nR1 a 0 1k\n.control\nsource nothing.spice\n.endc\n.end\n", tmp_path / "broken")
    with pytest.raises(SpiceError, match="printed 'Warning: a warning'"):
        run_deck("* warns\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho Warning: a warning\necho proof finished\n.endc\n.end\n", tmp_path / "warns")
    with pytest.raises(SpiceError, match="before the end"):
        run_deck("* stops early\nR1 a 0 1k\n.control\nop\n.endc\n.end\n", tmp_path / "early")
    with pytest.raises(SpiceError, match="no raw file"):
        read_ac(tmp_path / "none.raw", "v(vout)")
    (tmp_path / "bad.raw").write_text("Title: nothing\n")
    with pytest.raises(SpiceError, match="unreadable raw file"):
        read_ac(tmp_path / "bad.raw", "v(vout)")


def test_zero_rc_is_left_out_of_the_netlist():
    values = dict(BUDGET["two_stage"], COUT=2.25e-12, Rc=0.0)
    text = linear_netlist(two_stage(), values)
    print(text)
    assert "RCC " not in text and "CCC vout vx 2e-12" in text
    assert "RCC vout cc_mid 1000" in linear_netlist(two_stage(), values | {"Rc": 1e3})


# fixed cases at the budget point
FIXED = [(name, load, resistance) for name in ("two_stage", "folded_cascode") for load in BUDGET["loads"]
         for resistance in BUDGET["resistances"]]


@pytest.mark.parametrize("name, load, resistance", FIXED,
                         ids=[f"{name}-{load * 1e12:g}p-rc{resistance:g}" for name, load, resistance in FIXED])
def test_budget_point(tmp_path, name, load, resistance):
    values = dict(BUDGET[name], COUT=load + BUDGET["wiring"], Rc=resistance)
    result = prove_set(name, values, tmp_path / "run")
    print(name, load, resistance, result.failures or "agrees", result.pole_error, result.zero_error)
    assert result.passed, result.failures


def test_as_drawn_zeros_against_pz(tmp_path):
    # the as-drawn model's LHP zero near 5 MHz and RHP zero near 30 MHz, both found by .pz
    values = dict(BUDGET["folded_cascode"], COUT=2.25e-12, Rc=0.0)
    run = run_deck(linear_netlist(__import__("ensign_poles.proof", fromlist=["MODELS"]).MODELS["folded_cascode"](), values,
                                  fstart=1.0, fstop=1e10), tmp_path / "zeros")
    _poles, zeros = parse_pz(run.output, 5, 4)
    real = sorted((z for z in zeros if abs(z.imag) < 1e-6 * abs(z)), key=abs)
    print("real zeros in MHz", [z.real / 2 / np.pi / 1e6 for z in real])
    assert real[0].real < 0 and 4e6 < abs(real[0]) / (2 * np.pi) < 6e6
    assert real[1].real > 0 and 25e6 < abs(real[1]) / (2 * np.pi) < 35e6


@pytest.mark.parametrize("load", [1e-12, 2.2e-12, 5e-12], ids=["1p", "2.2p", "5p"])
def test_two_stage_table_against_pz(tmp_path, load):
    values = dict(BUDGET["two_stage"], COUT=load + BUDGET["wiring"], Rc=0.0)
    found = table_against_spice(values, tmp_path / "table")
    for entry, (table, spice) in found.items():
        print(f"{entry}: table {table:.5g}, ngspice {spice:.5g}")
        assert abs(table / spice - 1) <= TABLE_TOLERANCE, f"table entry {entry} is {100 * abs(table / spice - 1):.1f} % from .pz"


# the proof over fixed-seed draws
@pytest.fixture(scope="module")
def proofs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("proof")
    results = {}
    for name in ("two_stage", "folded_cascode", "rnmc"):
        print(f"proving {name}: {COUNT} sets, seed {SEED}")
        results[name] = prove(name, COUNT, SEED, folder, progress=print)
        print(summary(results[name]))
    return results


@pytest.mark.parametrize("name", ["two_stage", "folded_cascode", "rnmc"])
def test_solved_sets_agree(proofs, name):
    solved = [result for result in proofs[name] if not any("ngspice" in failure or ".pz printed" in failure
                                                         for failure in result.failures)]
    print(f"{name}: {len(solved)} of {COUNT} sets solved by ngspice")
    assert len(solved) >= COUNT * 0.8
    for result in solved:
        assert result.passed, f"set {result.index}: {result.failures}"


@pytest.mark.parametrize("name", ["two_stage", "folded_cascode", "rnmc"])
def test_ngspice_solved_every_set(proofs, name):
    failed = [result for result in proofs[name] if not result.passed]
    for result in failed:
        print(f"set {result.index}: {'; '.join(result.failures)}")
    assert not failed, f"{len(failed)} of {COUNT} sets failed: {[result.index for result in failed]}"


def test_draw_is_fixed_and_refuses_unknown_models():
    assert draw("rnmc", 3, SEED) == draw("rnmc", 3, SEED)
    assert draw("rnmc", 3, SEED) != draw("rnmc", 3, SEED + 1)
    with pytest.raises(ValueError, match="nokit_model"):
        draw("nokit_model", 1, SEED)


def test_real_form_must_match_the_pz_poles(tmp_path, monkeypatch):
    # an engine that claimed the real form for poles 10 apart must fail against .pz
    import ensign_poles.proof as proof
    from ensign_poles.smallsignal.models import pole_chain
    from ensign_poles.smallsignal.poles import PoleReport

    model = pole_chain([1.0, 10.0, 100.0])
    claimed = lambda numeric: PoleReport("real", numeric.poles(), numeric.zeros())
    monkeypatch.setattr(proof, "report", claimed)
    result = proof.prove_set(model.name, {}, tmp_path / "run", model=model)
    print(result.failures)
    assert any("widely separated" in failure for failure in result.failures)


def test_worst_errors_in_both_orders():
    transfer = NumericTransfer(np.array([1.0]), np.array([1.0, 1.0]))
    frequency = np.array([0.1, 1.0]) / (2 * np.pi)
    exact = transfer(2 * np.pi * frequency)
    off = exact * np.array([10 ** (0.02 / 20), 10 ** (0.07 / 20)])
    for order in ([0, 1], [1, 0]):
        gain, _phase = ac_errors(frequency[order], off[order], transfer)
        assert gain == pytest.approx(0.07, abs=1e-9)
    for engine, spice in (([-1.0, -100.0], [-1.002, -100.5]), ([-100.0, -1.0], [-100.5, -1.002])):
        assert pair_roots(engine, spice).worst == pytest.approx(0.005)


def test_count_within_one_percent_with_unpaired_roots():
    from ensign_poles.proof import within

    # three printed of six: two near and one far; the three unpaired engine roots count for nothing
    pairing = pair_roots([-1.0, -10.0, -100.0, -1e3, -1e4, -1e5], [-1.001, -10.02, -150.0])
    assert within(pairing) == 2
    assert within(pair_roots([-10.0, -1.0], [-1.001, -10.02])) == 2
    assert within(pair_roots([-1.0], [])) == 0


# scaling of the .pz netlist
LADDER_ROOTS = [(-3 + 5 ** 0.5) / 2 * 1e3, (-3 - 5 ** 0.5) / 2 * 1e3]
LADDER_SCALINGS = [Scaling(1e3, 1e4), Scaling(1e-2, 1e-3), Scaling(1e3, 1e-3), Scaling(1e-2, 1e4), Scaling(381.966, 2.5e-4)]
LADDER_IDS = ["frequency-up-impedance-up", "frequency-down-impedance-down", "frequency-up-impedance-down",
              "frequency-down-impedance-up", "exact-factors"]


def ladder():
    return read_model(CASES / "pz_ladder.toml")


def written_values(deck: str) -> dict[str, float]:
    """Element values of a linear deck by element name."""
    return {line.split()[0]: float(line.split()[-1]) for line in deck.splitlines() if line[:1] in ("R", "C")}


@pytest.mark.parametrize("scaling", LADDER_SCALINGS, ids=LADDER_IDS)
def test_scaled_ladder_by_hand(scaling):
    deck = linear_netlist(ladder(), analyses=("pz",), scaling=scaling)
    values = written_values(deck)
    print(scaling, values)

    # R times the impedance factor, C times frequency over impedance
    assert values["RR1"] == pytest.approx(1e3 * scaling.impedance, rel=1e-11)
    assert values["CC2"] == pytest.approx(1e-6 * scaling.frequency / scaling.impedance, rel=1e-11)

    # roots of R1 R2 C1 C2 s^2 + (R1 C1 + R2 C2 + R1 C2) s + 1 from the written values, scaled back
    r1, c1, r2, c2 = values["RR1"], values["CC1"], values["RR2"], values["CC2"]
    roots = scaling.roots(np.roots([r1 * r2 * c1 * c2, r1 * c1 + r2 * c2 + r1 * c2, 1.0]))
    print("roots scaled back", roots)
    for found, hand in zip(sorted(roots.real, reverse=True), LADDER_ROOTS):
        assert abs(found / hand - 1) <= 1e-9


@pytest.mark.parametrize("scaling", LADDER_SCALINGS[:4], ids=LADDER_IDS[:4])
def test_scaled_ladder_against_pz(tmp_path, scaling):
    run = run_deck(linear_netlist(ladder(), analyses=("pz",), scaling=scaling), tmp_path / "ladder")
    poles, zeros = parse_pz(run.output, 2, 0)
    poles = sorted(scaling.roots(poles).real, reverse=True)
    print(scaling, "poles scaled back", poles)
    for found, hand in zip(poles, LADDER_ROOTS):
        assert abs(found / hand - 1) <= 1e-5


def test_unit_scaling_leaves_the_netlist_as_it_is():
    values = dict(BUDGET["two_stage"], COUT=2.25e-12, Rc=1e3)
    assert linear_netlist(two_stage(), values, scaling=Scaling()) == linear_netlist(two_stage(), values)
    assert "Scaled" not in linear_netlist(two_stage(), values)


def test_scaled_deck_runs_pz_alone():
    model = ladder()
    scaled = linear_netlist(model, analyses=("pz",), scaling=Scaling(1e3, 1e-3))
    print(scaled)
    assert "pz vs 0 n2 0 vol pz" in scaled and "ac dec" not in scaled
    assert "times 1000 are the model's roots" in scaled
    unscaled_ac = linear_netlist(model, analyses=("ac",))
    assert "ac dec" in unscaled_ac and "pz vs" not in unscaled_ac
    with pytest.raises(ValueError, match="runs .pz alone"):
        linear_netlist(model, scaling=Scaling(1e3, 1e-3))
    for analyses in ((), ("pz", "noise")):
        with pytest.raises(ValueError, match="one or both of pz, ac"):
            linear_netlist(model, analyses=analyses)


def test_frequency_scale_in_both_orders_and_at_its_rounding():
    poles = [-1e3, -1e5 + 1e5j, -1e5 - 1e5j]
    for order in (poles, poles[::-1]):
        # geometric mean (2e13)^(1/3) = 2.7e4 rad/s
        assert frequency_scale(order) == 1e4
        assert frequency_scale(order, target=1e2) == 1e2
    assert frequency_scale([-3.1e4]) == 1e4 and frequency_scale([-3.2e4]) == 1e5
    assert frequency_scale([0.0, -2e3]) == 1e3


def test_frequency_scale_refuses_bad_poles_and_targets():
    for poles in ([], [float("nan"), -1.0], [0.0, 0.0], [complex("inf")]):
        with pytest.raises(ValueError, match="no frequency scale"):
            frequency_scale(poles)
    for target in (0.0, -1.0, float("nan"), True):
        with pytest.raises(ValueError, match="target"):
            frequency_scale([-1.0], target)


def test_impedance_scale_in_both_orders():
    model = ladder()
    # 1e-3 S and 1e-5 S: the geometric mean 1e-4 S
    values = dict(R1=1e3, R2=1e5, C1=1e-6, C2=1e-6)
    reversed_model = read_model(CASES / "pz_ladder.toml")
    reversed_model.elements.reverse()
    assert impedance_scale(model, values) == impedance_scale(reversed_model, values) == 1e-4
    assert impedance_scale(model) == 1e-3


def test_scaling_refuses_bad_factors():
    for frequency, impedance in ((0.0, 1.0), (1.0, -1e-3), (float("nan"), 1.0), (1.0, float("inf")), (True, 1.0)):
        with pytest.raises(ValueError, match="must be a positive finite number"):
            Scaling(frequency, impedance)


def test_scaled_pz_on_a_set_that_stalled(tmp_path):
    # as-drawn set 5 of seed 1: unscaled, .pz prints all six poles and no zero
    values = draw("folded_cascode", 6, SEED)[5]
    result = prove_set("folded_cascode", values, tmp_path / "set5", 5, scale_to=SCALE_TO)
    print(result.scaling, result.failures or "agrees", result.pole_error, result.zero_error)
    print("unscaled:", result.unscaled_failures)
    assert any("0 zeros where the model has 4" in failure for failure in result.unscaled_failures)
    assert result.passed, result.failures
    assert result.only_after_scaling and "only after scaling [5]" in summary([result])


def canned_scaled_run(monkeypatch, case: str):
    """ngspice as it is, except that the scaled .pz run prints the given case."""
    real = runner.run_ngspice

    def run(deck, folder, finished, *args, **kwargs):
        if Path(folder).name != "scaled":
            return real(deck, folder, finished, *args, **kwargs)
        Path(folder).mkdir(parents=True, exist_ok=True)
        output = (CASES / case).read_text()
        (Path(folder) / "run.out").write_text(output)
        return output

    monkeypatch.setattr(runner, "run_ngspice", run)


CANNED = [("pz_scaled_iteration_limit.out", "iteration limit reached"),
          ("pz_scaled_aberration.out", "numerical aberrations"),
          ("pz_scaled_one_pole.out", "1 poles where the model has 2"),
          ("pz_garbled.out", "unreadable .pz line"),
          ("pz_scaled_outside.out", "1.01 %")]


@pytest.mark.parametrize("case, message", CANNED, ids=[case for case, _message in CANNED])
def test_a_scaled_failure_fails_the_set(tmp_path, monkeypatch, case, message):
    canned_scaled_run(monkeypatch, case)
    result = prove_set("ladder", {}, tmp_path / "run", model=ladder(), scale_to=SCALE_TO)
    print(case, result.failures)
    assert result.scaling == Scaling(1e3, 1e-3)
    assert not result.passed and any(message in failure for failure in result.failures)
    assert result.unscaled_failures == [] and result.broken_by_scaling
    assert "unscaled it passes" in summary([result]) and "fail that pass unscaled [0]" in summary([result])


def test_scaled_roots_just_inside_the_limit_pass(tmp_path, monkeypatch):
    canned_scaled_run(monkeypatch, "pz_scaled_inside.out")
    result = prove_set("ladder", {}, tmp_path / "run", model=ladder(), scale_to=SCALE_TO)
    print(result.failures or "agrees", result.pole_error)
    assert result.passed and 0.0099 < result.pole_error < 0.01


def test_failed_scaled_run_counts_its_roots_scaled_back(tmp_path, monkeypatch):
    canned_scaled_run(monkeypatch, "pz_scaled_iteration_limit.out")
    result = prove_set("ladder", {}, tmp_path / "run", model=ladder(), scale_to=SCALE_TO)
    print(result.failures)
    assert "it printed 2 poles and 0 zeros, of which 2 and 0 lie within 1 %" in result.failures[0]


def test_budget_points_refuse_a_garbled_file():
    from ensign_poles.proof import budget_points

    assert len(budget_points(BUDGET)) == 20
    with pytest.raises(ValueError, match="lacks 'wiring'"):
        budget_points({key: value for key, value in BUDGET.items() if key != "wiring"})
    with pytest.raises(ValueError, match="none of the models"):
        budget_points({"loads": [1e-12], "wiring": 0.0, "resistances": [0.0]})


# figures that no set gives
def test_summary_prints_a_figure_no_set_gives_as_missing():
    from ensign_poles.proof import SetResult, missing_figures, worst_figures

    nan = float("nan")
    results = [SetResult("two_stage", index, {}, "real", nan, 0.01 * index, 0.02, 0.5) for index in (1, 2)]
    text = summary(results)
    print(text)
    assert "pole missing" in text and "FAILED: no set gave a finite pole error" in text
    assert missing_figures(results) == ["pole"]
    results[1].pole_error = 0.03
    assert missing_figures(results) == [] and "missing" not in summary(results)
    assert worst_figures(results)["pole"] == pytest.approx(3.0)
    assert worst_figures(results)["zero"] == worst_figures(results[::-1])["zero"] == pytest.approx(2.0)


def test_proof_command_fails_on_a_missing_figure(tmp_path, monkeypatch, capsys):
    from ensign_poles import proof
    from ensign_poles.cli import main
    from ensign_poles.proof import SetResult

    nan = float("nan")
    for gain, code in ((nan, 1), (0.02, 0)):
        fake = [SetResult("two_stage", 0, {}, "real", 0.001, 0.002, gain, 0.1)]
        monkeypatch.setattr(proof, "prove", lambda *args, **kwargs: fake)
        found = main(["proof", "--model", "two_stage", "--count", "1", "--out", str(tmp_path / f"run{code}")])
        print(capsys.readouterr().out)
        assert found == code
