"""Noise and offset budgets by device group"""

import math
import os
from pathlib import Path
from types import SimpleNamespace

import pytest

from ensign_poles.cli import main
from ensign_poles.sizing import budget, budget_spice
from ensign_poles.sizing.budget import GROUPS, GROUP_OF, HAND_GROUPS, evaluate, group_powers, note, signoff_sigma
from ensign_poles.sizing.budget_output import (NoiseSummary, parse_device_noise, parse_noise, parse_op, parse_sensitivities,
                                               read_number)
from ensign_poles.sizing.budget_spice import (FINISHED, OP_VALUES, STEP, BudgetError, follower_lines, read_netlist,
                                              spice_number)
from ensign_poles.sizing.topology import ROLES
from ensign_poles.spice.runner import run_ngspice

from conftest import CASES

ROOT = Path(__file__).parent.parent
NETLIST = ROOT / "designs" / "holdamp" / "sky130" / "holdamp.spice"

# the fingers of the cut-down noise summaries
SHORT = {"M1": 2, "M7": 1, "RC": 1}

# agreement of a group's hand estimate with its part of .noise, and of a whole step with the sensitivities
GROUP_TOLERANCE = 0.20
STEP_TOLERANCE = 0.05
GROUP_STEP = 3e-3


# parse the noise summary
def test_noise_summary_reads_a_real_output():
    summary = parse_noise((CASES / "budget_noise_short.out").read_text(), SHORT)
    print(f"onoise_total {summary.total:.6e} V from {len(summary.elements)} generators")
    assert summary.total == pytest.approx(9.050426e-05)
    assert len(summary.elements) == 5
    assert summary.parts[("M7", 1, "msky130_fd_pr__nfet_01v8")]["1overf"] == pytest.approx(5.878858e-05)
    assert math.sqrt(summary.power({"M7"}, "id")) == pytest.approx(5.465983e-05)
    assert summary.power({"RC"}) > 0
    assert summary.power() == pytest.approx(summary.total**2, rel=1e-4)


@pytest.mark.parametrize("case, message", [
    ("budget_noise_missing_finger.out", r"lacks M1 fingers \[2\]"),
    ("budget_noise_garbled.out", "line 95 of the noise summary is unreadable"),
    ("budget_noise_unbalanced.out", "sources of XM7_1 add up to"),
])
def test_noise_summary_refuses(case, message):
    print(f"parsing {case}")
    with pytest.raises(BudgetError, match=message):
        parse_noise((CASES / case).read_text(), SHORT)


def test_noise_summary_refuses_edited_outputs():
    text = (CASES / "budget_noise_short.out").read_text()
    total = next(line for line in text.splitlines() if line.startswith("onoise_total ="))
    edits = {
        "total twice": (text.replace(total, total + "\n" + total), "onoise_total 2 times"),
        "no total": (text.replace(total + "\n", ""), "onoise_total 0 times"),
        "unknown generator": (text.replace(total, total + "\nonoise_total.q.xdut.xq1_1 = 1.0e-06"), "cannot place"),
        "not a number": (text.replace(total, "onoise_total = nan"), "unreadable"),
        "total 1e-4 off": (text.replace(total, f"onoise_total = {9.050426e-05 * 1.0001:.6e}"), "add up to"),
        "empty": ("", "onoise_total 0 times"),
    }
    for name, (edited, message) in edits.items():
        print(f"refusing {name}")
        with pytest.raises(BudgetError, match=message):
            parse_noise(edited, SHORT)
    print("reading a total 4e-5 off, inside the limit in power")
    assert parse_noise(text.replace(total, f"onoise_total = {9.050426e-05 * 1.00004:.6e}"), SHORT).total > 0
    print("refusing a device the netlist does not hold")
    with pytest.raises(BudgetError, match="holds M7, which the netlist does not"):
        parse_noise(text, {"M1": 2, "RC": 1})


# group the generators
def test_groups_cover_every_role_once():
    roles = [role for group in GROUPS for role in group.roles]
    print(f"{len(GROUPS)} groups of {len(roles)} roles")
    assert sorted(roles) == sorted([role.name for role in ROLES] + ["RC"])
    assert len(roles) == len(set(roles))


def summary_of(values: dict) -> NoiseSummary:
    elements = {(role, 1, "m"): value for role, value in values.items()}
    return NoiseSummary(math.sqrt(sum(value**2 for value in values.values())), elements, {})


def test_grouping_in_both_orders():
    values = {"M1": 1.0, "M7": 3.0, "M8": 2.0, "MB1": 0.5, "RC": 0.25, "M9": 4.0}
    forward = group_powers(summary_of(values))
    backward = group_powers(summary_of(dict(reversed(list(values.items())))))
    print(forward)
    assert forward == backward
    assert forward["pair"] == pytest.approx(1.0)
    assert forward["sinks"] == pytest.approx(13.0)
    assert forward["second"] == pytest.approx(16.0)
    assert forward["bias"] == pytest.approx(0.25)
    assert forward["rc"] == pytest.approx(0.0625)
    assert forward["mirror"] == 0.0
    with pytest.raises(BudgetError, match="in no group"):
        group_powers(summary_of({"M1": 1.0, "MX": 1.0}))


def test_note_limits():
    for hand in (1.2999, 0.7001):
        print(f"estimate {hand} of the simulation")
        assert note(hand, 1.0, "why") == "within 30 %"
    for hand in (1.3001, 0.6999, None):
        assert note(hand, 1.0, "why") == "why"
    assert note(1.0, 0.0, "why") == "why"


# read numbers, netlist and kit data
def test_spice_numbers():
    for text, value in (("0.25u", 2.5e-7), ("5p", 5e-12), ("1meg", 1e6), ("2.5", 2.5), ("1e-3", 1e-3), ("3k", 3e3)):
        print(f"{text} = {spice_number(text):g}")
        assert spice_number(text) == pytest.approx(value)
    for text in ("abc", "", "nan", "1.2.3"):
        with pytest.raises(BudgetError):
            spice_number(text)


def test_netlist_of_the_design():
    netlist = read_netlist(NETLIST)
    counts = {role: netlist.count(role) for role in netlist.fingers}
    print(counts)
    assert set(counts) == {role.name for role in ROLES} | {"CC", "RC"}
    assert all(len(finger.nodes) == 4 for finger in netlist.mos())
    assert netlist.fingers["M7"][0].device == "m.xdut.xm7_1.msky130_fd_pr__nfet_01v8"


def test_netlist_refuses(tmp_path):
    text = NETLIST.read_text()
    count = text.count("\nXM7_")
    gap = ", ".join(str(finger) for finger in [1, *range(3, count + 2)])
    edits = {
        "no_m10.spice": ("\n".join(line for line in text.splitlines() if not line.startswith("XM10_")),
                         "fingers \\[\\] of M10"),
        "stranger.spice": (text.replace(".ends holdamp", "XQ1_1 a b c sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends holdamp"),
                           "XQ1_1, which is in no group"),
        "gap.spice": (text.replace("XM7_2 ", f"XM7_{count + 1} "), f"fingers \\[{gap}\\] of M7"),
        "no_subckt.spice": (text.replace(".subckt holdamp", ".subckt other"), "no subcircuit holdamp"),
        "open.spice": (text.replace(".ends holdamp", ""), "no end of the subcircuit holdamp"),
    }
    for name, (edited, message) in edits.items():
        print(f"refusing {name}")
        (tmp_path / name).write_text(edited)
        with pytest.raises(BudgetError, match=message):
            read_netlist(tmp_path / name)
    with pytest.raises(BudgetError, match="does not exist"):
        read_netlist(tmp_path / "absent.spice")


def test_bench_parameters_and_noise_load(tmp_path):
    (tmp_path / "bias.spice").write_text("* bench parameters\n.param ibias=0.25u\n")
    print(f"ibias {budget_spice.read_ibias(tmp_path / 'bias.spice'):g} A")
    assert budget_spice.read_ibias(tmp_path / "bias.spice") == pytest.approx(2.5e-7)
    for text, message in ((".param ibias=0.2.5u\n", "not a number"), ("* none\n", "0 times"),
                          (".param ibias=1u\n.param ibias=2u\n", "2 times"), (".param ibias=0\n", "positive")):
        (tmp_path / "bias.spice").write_text(text)
        with pytest.raises(BudgetError, match=message):
            budget_spice.read_ibias(tmp_path / "bias.spice")
    with pytest.raises(BudgetError, match="cannot be read"):
        budget_spice.read_ibias(tmp_path / "absent.spice")
    for loads in (["5p", "1p"], ["1p", "5p"]):
        limits = {"spec": [{"name": "noise", "at": {"cload": loads}}]}
        print(f"loads {loads}: {budget_spice.noise_load(limits, 'limits') * 1e12:g} pF")
        assert budget_spice.noise_load(limits, "limits") == pytest.approx(5e-12)
    assert budget_spice.noise_load({"spec": [{"name": "noise", "at": {"cload": "2p"}}]}, "limits") == pytest.approx(2e-12)
    for limits in ({"spec": [{"name": "noise", "at": {}}]}, {"spec": []}):
        with pytest.raises(BudgetError, match="no cload"):
            budget_spice.noise_load(limits, "limits")


def test_expression_evaluation():
    names = {"l": 2.0, "w": 1.0}.__getitem__
    assert evaluate("(0.008*8/l+0.992)*(0.035*7/w+0.965)", names) == pytest.approx((0.032 + 0.992) * (0.245 + 0.965))
    assert evaluate("sqrt(l*w)+max(l,w)-min(l,w)", names) == pytest.approx(math.sqrt(2) + 1)
    assert evaluate("max(w,l)-min(w,l)", names) == pytest.approx(1.0)
    for text, message in (("l**2", "cannot evaluate"), ("1/0", "cannot be evaluated"), ("sqrt(l,w)", "cannot evaluate"),
                          ("l +", "cannot be evaluated"), ("'a'", "cannot evaluate")):
        print(f"refusing {text}")
        with pytest.raises(BudgetError, match=message):
            evaluate(text, names)


@pytest.fixture(scope="module")
def setup():
    cwd = Path.cwd()
    os.chdir(ROOT)
    try:
        return budget.read_setup("sky130")
    finally:
        os.chdir(cwd)


def test_kit_mismatch_of_one_finger(setup):
    slopes = budget.read_slopes(setup)
    sigmas = budget.device_sigmas(setup, slopes)
    for model, slope in slopes.items():
        print(f"{model}: {slope.parameter} = {slope.value * 1e3:g} mV um")
    nfet, lvt = slopes["sky130_fd_pr__nfet_01v8"], slopes["sky130_fd_pr__pfet_01v8_lvt"]
    assert nfet.value == pytest.approx(3.356e-3)
    assert lvt.value == pytest.approx(10.89e-3)

    # the nfet scales its whole delvto by its size, the pfets add the draw alone
    sink = setup.netlist.fingers["M7"][0]
    w, l = sink.number("w"), sink.number("l")
    geometry = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    print(f"M7 finger {w} x {l} um: {sigmas[('M7', 1)] * 1e3:.4g} mV")
    assert sigmas[("M7", 1)] == pytest.approx(3.356e-3 / math.sqrt(w * l) * geometry)
    pair = setup.netlist.fingers["M1"][0]
    assert sigmas[("M1", 1)] == pytest.approx(10.89e-3 / math.sqrt(pair.number("w") * pair.number("l")))


def test_signoff_sigma_row(tmp_path):
    head = "row,where,value,unit,netlist\n"
    row = 'offset_sigma,"tt vcm=0.4, sigma of 30 samples",14.88401717242308,mV,schematic\n'
    other = "noise,tt cload=1p vcm=0.4,382.35022064,uV,schematic\n"
    (tmp_path / "good.csv").write_text(head + other + row)
    sigma, where = signoff_sigma(tmp_path / "good.csv")
    print(f"{sigma * 1e3:.4g} mV ({where})")
    assert sigma == pytest.approx(14.884e-3, rel=1e-4)
    cases = {"none.csv": (head + other, "1 times|0 times"), "twice.csv": (head + row + row, "2 times"),
             "garbled.csv": (head + row.replace("14.884", "14.8x4"), "not in mV"),
             "volts.csv": (head + row.replace(",mV,", ",V,"), "not in mV")}
    for name, (text, message) in cases.items():
        print(f"refusing {name}")
        (tmp_path / name).write_text(text)
        with pytest.raises(BudgetError, match=message):
            signoff_sigma(tmp_path / name)
    with pytest.raises(BudgetError, match="cannot be read"):
        signoff_sigma(tmp_path / "absent.csv")


# parse the operating point and the steps
def op_output(netlist) -> list[str]:
    return [f"@{finger.device}[{name}] = 1.000000e-06" for finger in netlist.mos() for name in OP_VALUES]


def test_operating_point_sums_fingers_and_refuses():
    netlist = read_netlist(NETLIST)
    lines = op_output(netlist)
    _, points = parse_op("\n".join(lines), netlist)
    print(points["M7"])
    assert points["M7"].gm == pytest.approx(netlist.count("M7") * 1e-6)
    edits = {"missing": (lines[1:], "lacks id of XM1_1"), "twice": (lines + lines[:1], "id of XM1_1 twice"),
             "garbled": ([lines[0].replace("1.000000e-06", "1.0e-0x")] + lines[1:], "line 1 of the operating point"),
             "empty": ([], "lacks")}
    for name, (edited, message) in edits.items():
        print(f"refusing {name}")
        with pytest.raises(BudgetError, match=message):
            parse_op("\n".join(edited), netlist)


def steps_output(netlist, baseline: dict, slope: float = 0.5, moved: dict | None = None) -> list[str]:
    """A sensitivity run that steps the first and last finger of every class; `moved` gives other slopes."""
    lines = ["v(out) = 4.000000000000e-01"]
    for finger in budget_spice.stepped(netlist.mos(), baseline):
        rate = (moved or {}).get((finger.role, finger.index), slope)
        for label, sign in (("plus", 1), ("minus", -1)):
            lines += [f"step X{finger.role}_{finger.index} {label}", f"v(out) = {0.4 + sign * rate * STEP:.12e}"]
    return lines


def test_sensitivities_from_steps_and_refusals():
    holder = SimpleNamespace(netlist=read_netlist(NETLIST))
    baseline = {(finger.role, finger.index): 0.0 for finger in holder.netlist.mos()}
    lines = steps_output(holder.netlist, baseline)
    out, sensitivities = parse_sensitivities("\n".join(lines), holder, baseline)
    print(f"out {out} V, {len(sensitivities)} fingers from {len(lines) // 4} stepped ones")
    assert out == pytest.approx(0.4)
    # M7's 30 fingers lie in parallel: the first and the 30th are stepped, the 9th takes the first's slope
    assert "step XM7_9 plus" not in lines and "step XM7_30 plus" in lines
    assert sensitivities[("M7", 9)] == pytest.approx(0.5) and len(sensitivities) == len(holder.netlist.mos())
    cut = lines.index("step XM7_1 plus")
    extra = ["step XM7_9 plus", "v(out) = 4.005e-01", "step XM7_9 minus", "v(out) = 3.995e-01"]
    edits = {"missing": (lines[:cut] + lines[cut + 4:], "lacks a step of XM7_1"),
             "twice": (lines + lines[1:3], "steps XM1_1 plus twice"),
             "not stepped": (lines + extra, "steps XM7_9, which is not the first or last"),
             "garbled": (lines[:2] + ["v(out) = 4.0e-0x"] + lines[3:], "unreadable v\\(out\\)"),
             "no start": (lines[1:], "v\\(out\\) 0 times")}
    for name, (edited, message) in edits.items():
        print(f"refusing {name}")
        with pytest.raises(BudgetError, match=message):
            parse_sensitivities("\n".join(edited), holder, baseline)


@pytest.mark.parametrize("last, passes", [(0.5 + 0.9e-4 * 0.5, True), (0.5 - 0.9e-4 * 0.5, True),
                                          (0.5 + 1.1e-4 * 0.5, False), (0.5 - 1.1e-4 * 0.5, False)])
def test_alike_fingers_must_agree(last, passes):
    # the largest sensitivity is 0.5, so the first and last of M7 may differ by 1e-4 of it
    holder = SimpleNamespace(netlist=read_netlist(NETLIST))
    baseline = {(finger.role, finger.index): 0.0 for finger in holder.netlist.mos()}
    text = "\n".join(steps_output(holder.netlist, baseline, moved={("M7", 30): last}))
    print(f"XM7_30 at {last:.8f} against 0.5")
    if passes:
        assert parse_sensitivities(text, holder, baseline)[1][("M7", 30)] == pytest.approx(0.5)
    else:
        with pytest.raises(BudgetError, match="XM7_1 and XM7_30 lie in parallel"):
            parse_sensitivities(text, holder, baseline)


def test_alike_classes_split_on_nodes_and_start():
    netlist = read_netlist(NETLIST)
    fingers = netlist.mos()
    baseline = {(finger.role, finger.index): 0.0 for finger in fingers}
    groups = budget_spice.alike(fingers, baseline)
    sizes = {group[0].role: len(group) for group in groups if group[0].role != "MB6"}
    print({role: size for role, size in sizes.items()}, f"and {sum(g[0].role == 'MB6' for g in groups)} of MB6")
    # MB6 is a chain in series, so none of its fingers share all nodes
    assert sizes["M7"] == 30 and sizes["M1"] == 45 and sum(group[0].role == "MB6" for group in groups) == 5
    # a finger with another starting delvto leaves its class
    moved = {**baseline, ("M7", 9): 1e-3}
    assert [len(group) for group in budget_spice.alike(fingers, moved) if group[0].role == "M7"] == [29, 1]


def test_read_number_needs_one_value():
    print("reading a = 1.5 once, twice and as inf")
    assert read_number(["a = 1.5"], "a", "here") == 1.5
    with pytest.raises(BudgetError, match="2 times"):
        read_number(["a = 1", "a = 2"], "a", "here")
    with pytest.raises(BudgetError, match="unreadable"):
        read_number(["a = inf"], "a", "here")


# refuse bad input
def test_command_refuses_bad_input(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    (tmp_path / "file").write_text("")
    cases = {
        "kit": (["--kit", "nokit"], "unknown kit 'nokit'"),
        "netlist": (["--netlist", str(tmp_path / "absent.spice")], "does not exist"),
        "values": (["--signoff-values", str(tmp_path / "absent.csv")], "cannot be read"),
        "out": (["--out", str(tmp_path / "file")], "is a file"),
    }
    for name, (arguments, message) in cases.items():
        out = tmp_path / f"out_{name}"
        argv = ["budget", *arguments] + ([] if "--out" in arguments else ["--out", str(out)])
        print("ensign-poles", " ".join(argv))
        code = main(argv)
        error = capsys.readouterr().err
        print(error)
        assert code == 2 and message in error
        assert not (out / "budget.rst").exists()


# run the budget at tt
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("budget_tt")
    cwd = Path.cwd()
    os.chdir(ROOT)
    try:
        return budget.run_budget("sky130", None, folder, jobs=2, corners=["tt"], progress=print), folder
    finally:
        os.chdir(cwd)


@pytest.mark.parametrize("group", HAND_GROUPS)
def test_group_noise_against_hand(runs, group):
    result, _ = runs
    simulated = math.sqrt(group_powers(result.noise["tt"])[group])
    hand = math.sqrt(result.hand_noise[group])
    for role in next(entry for entry in GROUPS if entry.key == group).roles:
        own = result.own[role]
        print(f"{role}: gamma {own.gamma:.3g}, flicker {own.flicker / (own.white + own.flicker):.0%} of its own noise,"
              f" .noise {math.sqrt(result.noise['tt'].power({role})) * 1e6:.4g} uV,"
              f" estimate {math.sqrt(budget.hand_power(role, result.setup, result.points, own)) * 1e6:.4g} uV")
    print(f"{group}: .noise {simulated * 1e6:.4g} uV, estimate {hand * 1e6:.4g} uV ({hand / simulated - 1:+.1%})")
    assert abs(hand / simulated - 1) <= GROUP_TOLERANCE


def test_noise_groups_add_up(runs):
    result, _ = runs
    summary = result.noise["tt"]
    powers = group_powers(summary)
    print({key: f"{math.sqrt(value) * 1e6:.4g} uV" for key, value in powers.items()})
    assert sum(powers.values()) == pytest.approx(summary.total**2, rel=1e-4)
    assert set(GROUP_OF[key[0]] for key in summary.elements) == {group.key for group in GROUPS}


def group_step(result, folder: Path, role: str, step: float) -> float:
    """The change of out when every finger of one device moves its delvto by step, from a second simulation."""
    setup, corner = result.setup, result.setup.corner("tt")
    fingers = setup.netlist.fingers[role]
    lines = follower_lines(setup, corner, f"out with {role} moved by {step:g} V", load=False)
    lines += [".control", "set num_threads=1", "set numdgt=12", "op", "print v(out)", 'echo "moved"']
    lines += [f"alter @{finger.device}[delvto] = {result.delvto[(role, finger.index)] + step:.9g}" for finger in fingers]
    lines += ["op", "print v(out)", f'echo "{FINISHED}"', ".endc", ".end"]
    output = run_ngspice("\n".join(lines) + "\n", folder / f"step_{role}", FINISHED)
    before, after = output.split("\nmoved\n")
    return read_number(after.splitlines(), "v(out)", "after") - read_number(before.splitlines(), "v(out)", "before")


@pytest.mark.parametrize("role", ["M7", "M2"])
def test_offset_route_against_a_whole_step(runs, role):
    result, folder = runs
    predicted = sum(value for key, value in result.sensitivities.items() if key[0] == role) * GROUP_STEP
    moved = group_step(result, folder, role, GROUP_STEP)
    print(f"{role} moved by {GROUP_STEP * 1e3:g} mV: out moves {moved * 1e3:.4f} mV,"
          f" the sensitivities give {predicted * 1e3:.4f} mV")
    assert abs(moved / predicted - 1) <= STEP_TOLERANCE


def test_threshold_and_current_checks_of_the_devices_alone(runs):
    result, folder = runs
    output = (folder / "devices_tt" / "run.out").read_text()
    tt, roles = result.setup.corner("tt"), budget.hand_roles()
    parse_device_noise(output, result.setup, tt, result.points, roles)

    # steps of vth and currents just inside and just past their limits
    head, rest = output.split("\nthreshold M7\n", 1)
    line = next(line for line in rest.splitlines() if "[vth]" in line)
    name = line.split("=")[0].strip()
    before = read_number(head.splitlines(), name, "the case")
    for factor, passes in ((0.995, True), (0.985, False), (1.015, False)):
        moved = head + "\nthreshold M7\n" + rest.replace(line, f"{name} = {before + factor * STEP:.9e}", 1)
        print(f"threshold step of {factor:g} mV")
        if passes:
            parse_device_noise(moved, result.setup, tt, result.points, roles)
        else:
            with pytest.raises(BudgetError, match="moves vth of M7"):
                parse_device_noise(moved, result.setup, tt, result.points, roles)
    wanted = result.points["M7"].id / result.points["M7"].fingers
    line = next(line for line in output.splitlines() if line.startswith("@m.xm7_1.") and "[id]" in line)
    for factor, passes in ((1.004, True), (0.996, True), (1.006, False), (0.994, False)):
        changed = output.replace(line, line.split("=")[0] + f"= {wanted * factor:.9e}")
        print(f"current {factor:g} of the follower's")
        if passes:
            parse_device_noise(changed, result.setup, tt, result.points, roles)
        else:
            with pytest.raises(BudgetError, match="alone draws"):
                parse_device_noise(changed, result.setup, tt, result.points, roles)


def test_budget_tables(runs):
    result, _ = runs
    text = budget.budget_rst(result, "ensign-poles budget --kit sky130")
    print(text.splitlines()[0])
    assert text.splitlines()[0] == ".. Generated by `ensign-poles budget --kit sky130`; do not edit."
    assert text.count(".. list-table::") == 6
    for group in GROUPS:
        assert f"   * - {group.title}" in text
