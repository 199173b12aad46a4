"""Rc chosen by the loop bench"""

import csv
import math
import os
import subprocess
import tomllib
from pathlib import Path

import pytest

from ensign_poles.sizing import rc
from ensign_poles.sizing.design import Limits, SizingError, read_design, read_limits
from ensign_poles.sizing.rc import (LOADS, RcChoice, RcRow, choose, judge, rc_choices, rc_rst, read_run_folders,
                                    read_run_log, run_loop)

from conftest import CASES

ROOT = Path(__file__).parent.parent
DESIGN = ROOT / "designs" / "holdamp" / "sky130"
LIMITS = ROOT / "signoff" / "holdamp_sky130.limits.toml"
CONFIG = ROOT / "signoff" / "holdamp_sky130.toml"
# the input level at which the sizing loop runs the loop bench
VCM = read_design(DESIGN / "design.toml").vcm

# relative step past and inside each limit
NUDGE = 1e-3

# the rows of the judge cases, at two corners
ROWS = Limits(corners=[], supply_ua=10.0, gain_db=60.0, gbw_mhz=1.0, pm_deg=55.0, source="judge cases")
CORNERS = ["tt", "ss_hot"]

# agreement of run_loop with the loop bench run through signoff sim directly
GM_TOLERANCE_DB = 0.01

# cores of the real run_loop; the direct run takes one
JOBS = 3
SIGNOFF_SECONDS = 600

# the widest and the narrowest single body
SMALL = RcChoice(5.73, 0.5, 1, 208.51)
LARGE = RcChoice(0.35, 0.5, 1, 3475.2)


def point(**change) -> dict:
    """Figures of one loop-bench run that meet every row of ROWS, changed where given."""
    base = {"idd_ua": [8.0], "gain_db": [80.0], "gbw_mhz": [2.0], "pm_deg": [70.0], "gm_db": [13.0]}
    return base | change


def figures() -> dict:
    return {(corner, load): point() for corner in CORNERS for load in LOADS}


def row(choice: RcChoice = SMALL, **change) -> RcRow:
    """A judged row with every point of point(), the point at ss_hot and CL 5 pF changed where given."""
    found = figures()
    found[("ss_hot", "5p")] = point(**change)
    return judge(RcRow(choice, found), ROWS, CORNERS)


# the drawable values
def test_rc_choices_rise_from_the_widest_body(sky130):
    rule = lambda key: sky130.rule("rpoly", key)
    assert rule("widths") == [0.35, 0.69, 1.41, 2.85, 5.73] and rule("min_length") == 0.5
    assert (rule("sheet_ohm"), rule("length_offset"), rule("width_offset")) == (2000.0, 0.0592, 0.056)
    assert (rule("narrow_width"), rule("head_ohm_um"), rule("head_width")) == (0.69, 188.2, 1.41)
    choices = rc_choices(sky130)
    for choice in choices:
        print(f"{choice.label}: {choice.ohm:.2f} Ohm")
    ohms = [choice.ohm for choice in choices]
    assert all(low < high for low, high in zip(ohms, ohms[1:])), ohms

    # each width once at the shortest length, then the narrowest body 2, 3 and 6 times in series
    assert sorted((c.w, c.l, c.units) for c in choices) == sorted(
        [(w, 0.5, 1) for w in (0.35, 0.69, 1.41, 2.85, 5.73)] + [(0.35, 0.5, units) for units in (2, 3, 6)])
    assert (choices[0].w, choices[0].l, choices[0].units) == (5.73, 0.5, 1)

    # w' = 5.73 - 0.056 = 5.674 um (no narrow-width term), body 2000 (0.5 - 0.0592) / 5.674 = 155.37540 Ohm,
    # two heads of 188.2 / (5.674 + 1.41) = 26.56691 Ohm each
    body, head = 155.37540, 26.56691
    print(f"by hand: {body} + 2 x {head} = {body + 2 * head:.5f} Ohm, rc_choices {choices[0].ohm:.5f} Ohm")
    assert body + 2 * head == pytest.approx(208.50922, abs=1e-5)
    assert choices[0].ohm == pytest.approx(body + 2 * head, abs=1e-4)
    assert choices[-1].ohm == pytest.approx(6 * choices[4].ohm, rel=1e-12)


# the run log of one loop-bench run
def test_read_run_log_of_a_real_run():
    found = read_run_log((CASES / "rc_run.out").read_text(), "rc_run.out")
    print(found)
    assert found == {"idd_ua": [7.9309938218], "gain_db": [87.603648406], "gbw_mhz": [2.0920337720],
                     "pm_deg": [89.168687857], "gm_db": [13.338329431]}


# the run folders of one signoff sim
def run_folders(spec: Path, names: list[str]) -> Path:
    """Run folders of the loop bench under spec, each with the real run log of tests/cases/rc_run.out."""
    for name in names:
        (spec / "loop" / name).mkdir(parents=True)
        (spec / "loop" / name / "run.log").write_text((CASES / "rc_run.out").read_text())
    return spec


def test_read_run_folders_one_run_a_corner_and_load(tmp_path):
    spec = run_folders(tmp_path / "spec", ["tt_cload_1p_vcm_0.4", "tt_cload_5p_vcm_0.4", "ss_hot_cload_1p_vcm_0.4"])
    figures = read_run_folders(spec)
    print(sorted(figures))
    assert sorted(figures) == [("ss_hot", "1p"), ("tt", "1p"), ("tt", "5p")]
    assert figures[("tt", "5p")]["gm_db"] == [13.338329431]


def test_read_run_folders_refuses_two_runs_at_one_point(tmp_path):
    print("a second vcm at tt and CL 1 pF, as signoff sim writes when vcm is not pinned")
    spec = run_folders(tmp_path / "spec", ["tt_cload_1p_vcm_0.2", "tt_cload_1p_vcm_0.4"])
    with pytest.raises(SizingError, match=r"two runs of the loop bench at tt with CL 1pF .* must be pinned") as caught:
        read_run_folders(spec)
    print(caught.value)


def test_read_run_folders_refuses_an_unnamed_folder(tmp_path):
    spec = run_folders(tmp_path / "spec", ["tt_cload_1p_vcm_0.4", "stray"])
    with pytest.raises(SizingError, match="names no corner and load"):
        read_run_folders(spec)


@pytest.mark.parametrize("name, reason", [
    ("rc_run_garbled.out", r"rc_run_garbled\.out: 'gm_db = 1\.33383294O1e\+01' is not a number"),
    ("rc_run_nan.out", r"rc_run_nan\.out: 'gm_db = nan' is not finite"),
], ids=["garbled", "nan"])
def test_read_run_log_faults(name, reason):
    with pytest.raises(SizingError, match=reason) as caught:
        read_run_log((CASES / name).read_text(), name)
    print(caught.value)


# judge: each binding row just past its limit and just inside
@pytest.mark.parametrize("change, problem", [
    ({"idd_ua": [10.0 * (1 + NUDGE)]}, "supply current above 10 uA at ss_hot at CL 5pF"),
    ({"idd_ua": [10.0 * (1 - NUDGE)]}, None),
    ({"gain_db": [60.0 * (1 - NUDGE)]}, "gain under 60 dB at ss_hot at CL 5pF"),
    ({"gain_db": [60.0 * (1 + NUDGE)]}, None),
    ({"gbw_mhz": [2.0, 1.0 * (1 - NUDGE)], "pm_deg": [70.0, 70.0]}, "a crossing under 1 MHz at ss_hot at CL 5pF"),
    ({"gbw_mhz": [2.0, 1.0 * (1 + NUDGE)], "pm_deg": [70.0, 70.0]}, None),
    ({"pm_deg": [55.0 * (1 - NUDGE)]}, "phase margin under 55 deg at ss_hot at CL 5pF"),
    ({"pm_deg": [55.0 * (1 + NUDGE)]}, None),
    ({"gbw_mhz": [2.0, 3.0], "pm_deg": [70.0, 55.0 * (1 - NUDGE)]}, "phase margin under 55 deg at ss_hot at CL 5pF"),
    ({"gbw_mhz": [2.0, 3.0], "pm_deg": [70.0, 55.0 * (1 + NUDGE)]}, None),
], ids=["supply_past", "supply_inside", "gain_past", "gain_inside", "second_gbw_past", "second_gbw_inside", "pm_past",
        "pm_inside", "second_pm_past", "second_pm_inside"])
def test_judge_at_each_limit(change, problem):
    judged = row(**change)
    print(change, "->", judged.problems)
    assert judged.problems == ([problem] if problem else [])
    assert judged.holds is (problem is None)


def test_judge_missing_point():
    found = figures()
    del found[("ss_hot", "5p")]
    judged = judge(RcRow(SMALL, found), ROWS, CORNERS)
    print(judged.problems)
    assert judged.problems == ["no run at ss_hot at CL 5pF"] and not judged.holds


@pytest.mark.parametrize("name", ["gm_db", "idd_ua", "gain_db", "gbw_mhz", "pm_deg"])
def test_judge_missing_figure(name):
    found = figures()
    del found[("ss_hot", "5p")][name]
    judged = judge(RcRow(SMALL, found), ROWS, CORNERS)
    print(name, "->", judged.problems)
    assert judged.problems == [f"{name} missing at ss_hot at CL 5pF"] and not judged.holds


@pytest.mark.parametrize("name", ["gm_db", "gain_db", "idd_ua"])
def test_judge_figure_printed_twice(name):
    judged = row(**{name: point()[name] * 2})
    print(name, "->", judged.problems)
    assert judged.problems == ["a figure printed twice at ss_hot at CL 5pF"] and not judged.holds


@pytest.mark.parametrize("change", [{"gbw_mhz": [2.0, 1.5], "pm_deg": [70.0]},
                                    {"gbw_mhz": [2.0], "pm_deg": [70.0, 60.0]}],
                         ids=["crossing_without_margin", "margin_without_crossing"])
def test_judge_crossings_and_margins_in_pairs(change):
    judged = row(**change)
    print(change, "->", judged.problems)
    assert not judged.holds and any("ss_hot at CL 5pF" in problem for problem in judged.problems)


def test_least_figures_over_every_point_in_both_orders():
    for first, second in ((11.0, 13.5), (13.5, 11.0)):
        found = figures()
        found[("tt", "1p")] = point(gm_db=[first], gbw_mhz=[2.0, 1.5], pm_deg=[70.0, 60.0])
        found[("ss_hot", "5p")] = point(gm_db=[second], gbw_mhz=[1.8], pm_deg=[65.0])
        judged = judge(RcRow(SMALL, found), ROWS, CORNERS)
        print(f"gm_db {first} at tt and {second} at ss_hot: least {judged.least_gm} dB, least PM {judged.least_pm} "
              f"deg, least crossing {judged.least_gbw} MHz, {judged.crossings} crossings")
        assert judged.holds and judged.least_gm == 11.0
        assert (judged.least_pm, judged.least_gbw, judged.crossings) == (60.0, 1.5, 2)


# choose: the largest least gain margin among the rows that hold
def test_choose_takes_the_largest_least_gain_margin_in_both_orders():
    low, high = row(SMALL, gm_db=[11.0]), row(LARGE, gm_db=[12.5])
    for order in ([low, high], [high, low]):
        chosen = choose(order)
        print([str(r.choice) for r in order], "->", chosen.choice)
        assert chosen is high


def test_choose_passes_over_a_larger_margin_that_misses_a_row():
    missing = row(SMALL, gm_db=[12.9], pm_deg=[55.0 * (1 - NUDGE)])
    holding = row(LARGE, gm_db=[11.0])
    assert missing.least_gm > holding.least_gm and not missing.holds
    for order in ([missing, holding], [holding, missing]):
        chosen = choose(order)
        print([str(r.choice) for r in order], "->", chosen.choice)
        assert chosen is holding


def test_choose_takes_the_lower_rc_of_equal_margins_in_both_orders():
    lower, higher = row(SMALL, gm_db=[12.0]), row(LARGE, gm_db=[12.0])
    for order in ([lower, higher], [higher, lower]):
        chosen = choose(order)
        print([str(r.choice) for r in order], "->", chosen.choice)
        assert chosen is lower


def test_rc_rst_marks_the_chosen_row_and_the_misses():
    print("the table of the sizing guide: one row a value, the chosen one marked, a miss with its reason")
    chosen = row(SMALL, gm_db=[12.5])
    series = row(RcChoice(0.35, 0.5, 2, 6950.4), gm_db=[10.25])
    missed = row(LARGE, pm_deg=[54.0])
    text = rc_rst([chosen, series, missed], chosen, "ensign-poles size --kit sky130")
    assert text.startswith(".. Generated by `ensign-poles size --kit sky130`; do not edit.")
    rows = text.split("   * - ")[1:]
    assert len(rows) == 4 and rows[0].startswith("Rc\n")
    assert rows[1].split("\n     - ") == ["209 Ohm", "5.73 by 0.5 um", "1", "70.0 deg", "12.50 dB", "2 MHz", "yes, chosen\n"]
    assert "2 of 0.35 by 0.5 um in series" in rows[2] and "6.95 kOhm" in rows[2] and "yes\n" in rows[2]
    assert "no, phase margin under 55 deg at ss_hot at CL 5pF" in rows[3]


def test_choose_without_a_holding_row():
    rows = [row(SMALL, pm_deg=[54.0]), row(LARGE, gain_db=[59.0])]
    reason = (r"no Rc holds every binding row of the loop bench \(0\.209 kOhm \(5\.73 by 0\.5 um\): phase margin under "
              r"55 deg at ss_hot at CL 5pF; 3\.48 kOhm \(0\.35 by 0\.5 um\): gain under 60 dB at ss_hot at CL 5pF\)")
    with pytest.raises(SizingError, match=reason) as caught:
        choose(rows)
    print(caught.value)
    with pytest.raises(SizingError, match="no Rc holds every binding row"):
        choose([])


# run_loop through signoff sim
def test_run_loop_without_signoff(monkeypatch, tmp_path):
    monkeypatch.setattr(rc.shutil, "which", lambda name: None)
    with pytest.raises(SizingError, match="signoff is not on the PATH, so the loop bench cannot run") as caught:
        run_loop(DESIGN / "holdamp.spice", DESIGN / "bias.spice", read_limits(LIMITS), tmp_path, ROOT, 1, SMALL, VCM)
    print(caught.value)
    assert list(tmp_path.iterdir()) == []


def direct_gain_margin(folder: Path) -> float:
    """gm_db of the loop bench at tt and CL 1 pF through signoff sim on the sign-off configuration, from values.csv."""
    command = ["signoff", "sim", CONFIG.relative_to(ROOT).as_posix(), "loop", "--schematic", "--corner", "tt",
               "--at", "cload=1p", "--at", f"vcm={VCM:g}", "--samples", "0", "--out", folder.as_posix(), "-j", "1"]
    print("$", " ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=SIGNOFF_SECONDS,
                          env=os.environ | {"OMP_NUM_THREADS": "1"}, stdin=subprocess.DEVNULL)
    print(done.stdout, done.stderr)
    assert done.returncode in (0, 1), f"signoff sim exited with {done.returncode}"
    with open(folder / "spec" / "values.csv", newline="") as table:
        found = [float(entry["value"]) for entry in csv.DictReader(table)
                 if entry["row"] == "gain_margin" and entry["where"].startswith("tt cload=1p ")]
    assert len(found) == 1, f"values.csv holds the gain margin at tt and CL 1 pF {len(found)} times"
    return found[0]


def test_run_loop_agrees_with_signoff_sim(tmp_path):
    limits = read_limits(LIMITS)
    sizes = tomllib.loads((DESIGN / "sizes.toml").read_text())
    entry = sizes["rc"]
    choice = RcChoice(float(entry["w"]), float(entry["l"]), int(entry["units"]), float(entry["ohm"]))

    # one sweep row on the committed netlist at every corner with CL 1 and 5 pF
    folder = tmp_path / "rc"
    folder.mkdir()
    print(f"run_loop at Rc {choice} on {JOBS} cores")
    found = run_loop(DESIGN / "holdamp.spice", DESIGN / "bias.spice", limits, folder, ROOT, JOBS, choice, VCM)
    for key, values in sorted(found.figures.items()):
        print(key, values)
    print(f"least gain margin {found.least_gm:.4f} dB, problems {found.problems}")
    assert sorted(found.figures) == sorted((corner.name, load) for corner in limits.corners for load in LOADS)
    assert found.holds, found.problems

    # the committed sweep row of this Rc, stored to 3 significant digits
    stored = [r for r in sizes["rc_sweep"] if (r["w"], r["l"], r["units"]) == (choice.w, choice.l, choice.units)]
    assert len(stored) == 1, f"sizes.toml holds {len(stored)} sweep rows of Rc {choice}"
    rounding = 0.5 * 10 ** (math.floor(math.log10(abs(stored[0]["least_gm_db"]))) - 2)
    print(f"committed sweep row: least gain margin {stored[0]['least_gm_db']} dB, {stored[0]['crossings']} crossings")
    assert abs(found.least_gm - stored[0]["least_gm_db"]) <= rounding * (1 + 1e-9)
    assert found.crossings == stored[0]["crossings"] and stored[0]["holds"]

    # the loop bench through signoff sim directly at tt and CL 1 pF
    gm_db = found.figures[("tt", "1p")]["gm_db"]
    direct = direct_gain_margin(tmp_path / "direct")
    print(f"gm_db at tt and CL 1 pF: run_loop {gm_db} dB, signoff sim {direct:.6f} dB")
    assert len(gm_db) == 1 and abs(gm_db[0] - direct) <= GM_TOLERANCE_DB
