"""Back-annotation of the sizing loop"""

import copy
import dataclasses
import math
import re
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from ensign_poles.gmid.table import load_table
from ensign_poles.sizing import loop
from ensign_poles.sizing.annotate import annotated_roles, parse_op
from ensign_poles.sizing.design import Device, SizingError, read_design, read_limits
from ensign_poles.sizing.headroom import Margin
from ensign_poles.sizing.loop import MAX_PASSES, Candidate, settling
from ensign_poles.sizing.operating import Point
from ensign_poles.sizing.predict import Prediction, model_values
from ensign_poles.sizing.rc import LOADS as RC_LOADS, RcRow, rc_choices
from ensign_poles.sizing.rc import judge as judge_rc
from ensign_poles.spice.runner import SpiceError

from conftest import CASES

ROOT = Path(__file__).parent.parent
DESIGN = ROOT / "designs" / "holdamp" / "sky130"
LIMITS = ROOT / "signoff" / "holdamp_sky130.limits.toml"
TABLES = ROOT / "build" / "gmid" / "sky130"
KINDS = ("nfet", "pfet", "pfet_lvt")
OP_TT = CASES / "annotate_op_tt.out"

# relative step past and inside each limit
NUDGE = 1e-3


@pytest.fixture(scope="module")
def design():
    return read_design(DESIGN / "design.toml")


@pytest.fixture(scope="module")
def limits():
    return read_limits(LIMITS)


@pytest.fixture(scope="module")
def committed_sizes():
    return tomllib.loads((DESIGN / "sizes.toml").read_text())


@pytest.fixture(scope="module")
def fingers(committed_sizes):
    return {name: int(entry["fingers"]) for name, entry in committed_sizes["device"].items()}


@pytest.fixture(scope="module")
def devices(design, committed_sizes):
    """The devices of the committed sizes.toml with the Vds and Vsb estimates of the design file."""
    found = {}
    for name, entry in committed_sizes["device"].items():
        choice = design.devices[name]
        found[name] = Device(name, entry["kind"], float(entry["l"]), int(entry["fingers"]), entry["current_ua"] * 1e-6,
                             float(choice["vds"]), float(choice["vsb"]), entry["rule"],
                             float(entry.get("gm_id_tt", math.nan)))
    return found


@pytest.fixture(scope="module")
def op_text():
    return OP_TT.read_text()


def changed_line(text: str, device: str, parameter: str, value: str | None) -> str:
    """The output with one value of one device replaced, or its line dropped when value is None."""
    pattern = re.compile(rf"^(@m\.xdut\.x{device.lower()}_1\.m\S+\[{parameter}\] = )\S+$", re.M)
    assert len(pattern.findall(text)) == 1, f"{OP_TT.name} holds no single line of {parameter} of {device}"
    return pattern.sub("" if value is None else rf"\g<1>{value}", text)


# the mapping at one point against a hand calculation
def test_parse_op_reads_every_annotated_device(op_text, fingers):
    points = parse_op(op_text, fingers)
    print(f"{len(points)} devices from {OP_TT.name}: {', '.join(points)}")
    assert list(points) == [role.name for role in annotated_roles()]
    assert "MB6" not in points


def test_model_values_by_hand_from_the_op_output(op_text, fingers):
    values = model_values(parse_op(op_text, fingers), 1e-12, 0.0)
    m2, m6, m8 = fingers["M2"], fingers["M6"], fingers["M8"]
    print(f"fingers: M2 {m2}, M6 {m6}, M8 {m8}")

    # raw BSIM4 terms of the first finger at tt, from annotate_op_tt.out
    cdb8 = 3.980737e-16 - -1.17334e-16      # capbd - cbd
    cgd8 = -(-2.61486e-16) + 2.463135e-16   # -cgd + cgdo
    cdb2 = 5.206730e-16 - -1.02436e-19
    cgd2 = -(-1.94196e-19) + 5.000000e-17
    csb6 = 3.980641e-16 - -6.49606e-16      # capbs - cbs
    cgs6 = -(-3.73150e-15) + 2.463135e-16   # -cgs + cgso
    cx = m8 * (cdb8 + cgd8) + m2 * (cdb2 + cgd2) + m6 * (csb6 + cgs6)
    gm1 = m2 * 3.267226e-06

    print(f"Cx {values['Cx'] * 1e15:.6f} fF against {cx * 1e15:.6f} fF by the sum")
    print(f"gm1 {values['gm1'] * 1e6:.6f} uS against {gm1 * 1e6:.6f} uS")
    assert values["Cx"] == pytest.approx(cx, rel=1e-9)
    assert values["gm1"] == pytest.approx(gm1, rel=1e-9)

    # the fold's device, whose gmB the fifth-width case lowers
    assert values["gm6"] == pytest.approx(m6 * 6.589902e-06, rel=1e-9)
    assert values["gmb6"] == pytest.approx(m6 * 1.358923e-06, rel=1e-9)
    assert values["gds6"] == pytest.approx(m6 * 6.352328e-08, rel=1e-9)


def test_parse_op_keeps_vth_and_vdsat_of_one_finger(op_text, fingers):
    point = parse_op(op_text, fingers)["M2"]
    print(f"M2: vth {point.vth} V, vdsat {point.vdsat} V, id {point.id} A")
    assert point.vth == pytest.approx(6.306993e-01, rel=1e-9)
    assert point.vdsat == pytest.approx(6.666876e-02, rel=1e-9)
    assert point.id == pytest.approx(fingers["M2"] * 1.905315e-07, rel=1e-9)


# a missing or garbled operating point
@pytest.mark.parametrize("device, parameter, value, reason", [
    ("M6", "capbs", None, r"the operating point lacks capbs of M6$"),
    ("M9", "gm", "nan", r"unreadable operating point line '@m\.xdut\.xm9_1\.\S+\[gm\] = nan' \(M9\)"),
    ("M9", "gm", "1.2O4e-05", r"unreadable operating point line '@m\.xdut\.xm9_1\.\S+\[gm\] = 1\.2O4e-05' \(M9\)"),
], ids=["parameter_missing", "nan", "unreadable"])
def test_parse_op_faults(op_text, fingers, device, parameter, value, reason):
    text = changed_line(op_text, device, parameter, value)
    try:
        found = parse_op(text, fingers)
    except SpiceError as problem:
        print(problem)
        assert re.search(reason, str(problem)), str(problem)
    else:
        pytest.fail(f"{parameter} of {device} as {value!r} parsed to {found[device]}")


def test_parse_op_device_missing(op_text, fingers):
    text = "\n".join(line for line in op_text.splitlines() if not line.startswith("@m.xdut.xm10_1."))
    with pytest.raises(SpiceError, match=r"the operating point lacks id, gm, .* of M10$") as caught:
        parse_op(text, fingers)
    print(caught.value)


def test_parse_op_empty_output(fingers):
    with pytest.raises(SpiceError, match=r"the operating point lacks id, .* of M1$") as caught:
        parse_op("", fingers)
    print(caught.value)


# settling: just inside and just past each limit, in both orders
def one(crossings, corner="tt", load=1e-12) -> Prediction:
    return Prediction(corner, load, 80.0, list(crossings))


@pytest.mark.parametrize("move, settled", [(+0.01 * (1 - NUDGE), True), (+0.01 * (1 + NUDGE), False),
                                           (-0.01 * (1 - NUDGE), True), (-0.01 * (1 + NUDGE), False)],
                         ids=["rising_inside", "rising_past", "falling_inside", "falling_past"])
def test_settling_crossing_at_one_percent(move, settled):
    before, after = [one([(2e6, 60.0)])], [one([(2e6 * (1 + move), 60.0)])]
    movement = settling(before, after)
    print(f"crossing moved by {100 * move:+.4f} %: largest move {100 * movement.gbw:.4f} %, settled {movement.settled}")
    assert movement.gbw == pytest.approx(abs(move), rel=1e-9) and movement.pm == 0.0
    assert movement.settled is settled


@pytest.mark.parametrize("move, settled", [(+0.5 * (1 - NUDGE), True), (+0.5 * (1 + NUDGE), False),
                                           (-0.5 * (1 - NUDGE), True), (-0.5 * (1 + NUDGE), False)],
                         ids=["rising_inside", "rising_past", "falling_inside", "falling_past"])
def test_settling_phase_margin_at_half_a_degree(move, settled):
    before, after = [one([(2e6, 60.0)])], [one([(2e6, 60.0 + move)])]
    movement = settling(before, after)
    print(f"phase margin moved by {move:+.4f} deg: largest move {movement.pm:.4f} deg, settled {movement.settled}")
    assert movement.pm == pytest.approx(abs(move), rel=1e-9) and movement.gbw == 0.0
    assert movement.settled is settled


@pytest.mark.parametrize("order", ["past_first", "past_last"])
def test_settling_takes_the_largest_move_in_both_orders(order):
    # one corner just past on the crossing, the other just past on the phase margin, both else well inside
    before = [one([(2e6, 60.0)], "tt"), one([(3e6, 70.0)], "ss_hot")]
    after = [one([(2e6 * (1 + 0.01 * (1 + NUDGE)), 60.1)], "tt"),
             one([(3e6 * 1.002, 70.0 + 0.5 * (1 + NUDGE))], "ss_hot")]
    if order == "past_last":
        before, after = before[::-1], after[::-1]
    movement = settling(before, after)
    print(order, movement)
    assert movement.gbw == pytest.approx(0.01 * (1 + NUDGE), rel=1e-9)
    assert movement.pm == pytest.approx(0.5 * (1 + NUDGE), rel=1e-9)
    assert not movement.settled


def test_settling_second_crossing_counts():
    before = [one([(2e6, 60.0), (9e6, 40.0)])]
    after = [one([(2e6, 60.0), (9e6 * (1 + 0.01 * (1 + NUDGE)), 40.0)])]
    movement = settling(before, after)
    print(movement)
    assert not movement.settled and movement.gbw == pytest.approx(0.01 * (1 + NUDGE), rel=1e-9)


@pytest.mark.parametrize("order", ["one_then_two", "two_then_one"])
def test_settling_different_crossing_count(order):
    single, double = [one([(2e6, 60.0)])], [one([(2e6, 60.0), (9e6, 40.0)])]
    before, after = (single, double) if order == "one_then_two" else (double, single)
    movement = settling(before, after)
    print(order, movement)
    assert not movement.settled
    assert math.isinf(movement.gbw) and math.isinf(movement.pm)


def test_settling_different_corners():
    with pytest.raises(SizingError, match="two passes predicted different corners and loads"):
        settling([one([(2e6, 60.0)], "tt")], [one([(2e6, 60.0)], "ss_hot")])


# the loop over passes, with the tables, the netlist's operating points, the placement of Cc and the budgets replaced
@pytest.fixture
def passes_run(monkeypatch, tmp_path, devices, design):
    """size() with place_compensation giving candidates of the given tt crossings, one a pass; the views are written.

    Each pass places its own Cc, so that the model at the chosen Rc shows which pass it was taken from. The Rc
    sweep gives one row at the smallest drawable Rc that holds every binding row.
    """
    monkeypatch.chdir(ROOT)
    annotated, placed, swept, evaluated = [], [], [], []

    def run(crossings: list[float]):
        limits = read_limits(LIMITS)
        corners = [corner.name for corner in limits.corners]
        by_cc = {}

        def place_compensation(kit, design, limits, points, progress):
            frequency = crossings[len(placed)]
            cc = round(0.5 + 0.05 * len(placed), 6) * 1e-12
            placed.append(frequency)
            predictions = [one([(frequency if corner == "tt" else 3e6, 70.0)], corner, load)
                           for corner in corners for load in design.loads]
            progress(f"placed Cc with tt crossing {frequency / 1e6:.4f} MHz")
            by_cc[cc] = Candidate(cc, rc_choices(kit)[0].ohm, 11.575, predictions, True, "meets every row with margin")
            return by_cc[cc]

        def sweep_rc(result, work, jobs, progress):
            swept.append(result.passes)
            figures = {(corner, load): {"idd_ua": [8.0], "gain_db": [85.0], "gbw_mhz": [2.0], "pm_deg": [75.0],
                                        "gm_db": [13.0]} for corner in corners for load in RC_LOADS}
            return [judge_rc(RcRow(rc_choices(result.kit)[0], figures), limits, corners)]

        def evaluate(kit, design, limits, points, cc, rc):
            evaluated.append((cc, rc))
            return dataclasses.replace(by_cc[cc], rc=rc)

        def netlist_points(kit, corners, netlist, vcm, ibias, fingers, folder, jobs):
            netlist = Path(netlist)
            annotated.append((netlist, netlist.is_file()))
            return {corner.name: {"corner": corner.name, "source": "netlist"} for corner in corners}

        monkeypatch.setattr(loop, "load_all_tables", lambda kit, design, corners: {
            kind: {corner.name: None for corner in corners} for kind in KINDS})
        monkeypatch.setattr(loop, "size_devices", lambda kit, design, tables: copy.deepcopy(devices))
        monkeypatch.setattr(loop, "point_at",
                            lambda table, fingers, current, l, vds, vsb: Point(0.5, {"gm": 15 * current}))
        monkeypatch.setattr(loop, "operating_points",
                            lambda devices, tables, corner: {"corner": corner, "source": "tables"})
        monkeypatch.setattr(loop, "choose_tie", lambda design, devices, tables, limits: (
            "vdd", [Margin("vdd", "ff_hot", 0.2, "M10", 0.103, "tables")]))
        monkeypatch.setattr(loop.annotate, "operating_points", netlist_points)
        monkeypatch.setattr(loop, "place_compensation", place_compensation)
        monkeypatch.setattr(loop, "model_values", lambda points, cc, rc: points)
        monkeypatch.setattr(loop, "predict", lambda values, corner, load: one([(2.5e6, 65.0)], corner, load))
        monkeypatch.setattr(loop, "gmb_ratio", lambda values: 2.6)
        monkeypatch.setattr(loop, "second_crossing_ratio", lambda values, loads: 1.4)
        monkeypatch.setattr(loop, "spice_margins", lambda *args, **kwargs: [
            (Margin("vdd", "ff_hot", 0.2, "M10", 0.105, "ngspice"), 0.2002)])
        # the budgets run ngspice for minutes on the written netlist and are not what these cases are about
        fake_budget = SimpleNamespace(setup=SimpleNamespace(cload=5e-12),
                                      noise={name: SimpleNamespace(total=300e-6) for name in corners},
                                      offset=[SimpleNamespace(key="sinks", simulated=9e-3)])
        monkeypatch.setattr(loop, "run_budget", lambda *args, **kwargs: fake_budget)
        monkeypatch.setattr(loop, "group_powers", lambda summary: {"sinks": summary.total**2})
        monkeypatch.setattr(loop, "read_bodies", lambda kit, netlist: [])
        monkeypatch.setattr(loop, "budget_rst", lambda budget, command, bodies: "budget\n")
        monkeypatch.setattr(loop, "sweep_rc", sweep_rc)
        monkeypatch.setattr(loop, "evaluate", evaluate)
        return loop.size("sky130", DESIGN / "design.toml", tmp_path / "out", tmp_path / "work", progress=print, jobs=1)

    run.annotated, run.placed, run.swept, run.evaluated = annotated, placed, swept, evaluated
    run.out, run.netlist = tmp_path / "out", tmp_path / "work" / "views" / "holdamp.spice"
    return run


def test_size_does_not_settle(passes_run):
    # the tt crossing alternates by 5 % from pass to pass
    crossings = [2e6 if k % 2 == 0 else 2.1e6 for k in range(MAX_PASSES + 2)]
    reason = (rf"the prediction did not settle in {MAX_PASSES} passes; the last moved by 5\.00 % in crossing "
              rf"and 0\.00 deg in phase margin")
    with pytest.raises(SizingError, match=reason) as caught:
        passes_run(crossings)
    print(caught.value)
    print(f"{len(passes_run.placed)} placements, {len(passes_run.annotated)} annotation passes")
    assert len(passes_run.placed) == MAX_PASSES and len(passes_run.annotated) == MAX_PASSES - 1
    assert all(path == passes_run.netlist and existed for path, existed in passes_run.annotated)
    assert not passes_run.out.exists() and passes_run.swept == []


def test_size_settles_in_the_last_pass(passes_run):
    # alternating by 5 % until the last pass, which moves by 0.5 %
    crossings = [2e6 if k % 2 == 0 else 2.1e6 for k in range(MAX_PASSES - 1)]
    crossings.append(crossings[-1] * 1.005)
    result = passes_run(crossings)
    sizes = tomllib.loads((passes_run.out / "sizes.toml").read_text())
    print(f"settled after {result.passes} passes, tt crossing {result.candidate.predictions[0].gbw_hz / 1e6:.4f} MHz")
    assert result.passes == MAX_PASSES and sizes["bias"]["passes"] == MAX_PASSES
    assert len(passes_run.placed) == MAX_PASSES and len(passes_run.annotated) == MAX_PASSES - 1
    assert result.candidate.predictions[0].gbw_hz == crossings[-1]
    assert all(points["source"] == "netlist" for points in result.points.values())
    assert (passes_run.out / "holdamp.spice").is_file()

    # Rc is swept once, after the last pass, and the model is taken at the last pass's Cc and the chosen Rc
    smallest = rc_choices(result.kit)[0]
    last_cc = round(0.5 + 0.05 * (MAX_PASSES - 1), 6) * 1e-12
    assert passes_run.swept == [MAX_PASSES] and passes_run.evaluated == [(last_cc, smallest.ohm)]
    assert result.candidate.cc == last_cc and result.candidate.rc == smallest.ohm
    assert (sizes["rc"]["w"], sizes["rc"]["units"], len(sizes["rc_sweep"])) == (smallest.w, 1, 1)


# the loop with M6 at a fifth of its width
def all_tables(corners) -> dict:
    paths = [TABLES / f"{kind}_{corner.name}.npz" for kind in KINDS for corner in corners]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"missing gm/ID tables {', '.join(missing)}: make gmid builds them")
    return {kind: {corner.name: load_table("sky130", kind, corner.name, TABLES) for corner in corners}
            for kind in KINDS}


def test_fifth_width_lowers_gmb_at_every_corner(monkeypatch, sky130, design, limits, devices, committed_sizes):
    tables = all_tables(limits.corners)
    points = {corner.name: loop.operating_points(devices, tables, corner.name) for corner in limits.corners}
    side = float(committed_sizes["cc"]["w"])
    candidate = Candidate(0.55e-12, 0.0, side, [], True, "meets every row with margin")

    seen = {}

    def predict(values, corner, load):
        seen.setdefault(corner, []).append(dict(values))
        return one([(2.5e6, 65.0)], corner, load)

    monkeypatch.setattr(loop, "predict", predict)
    found = loop.fifth_width(sky130, design, limits, devices, tables, points, candidate)
    assert [(p.corner, p.load) for p in found] == [(c.name, load) for c in limits.corners for load in design.loads]

    lower = []
    for corner in limits.corners:
        full = model_values(points[corner.name], 0.55e-12, 0.0)
        full_gmb = full["gm6"] + full["gmb6"] + full["gds6"]
        fifth_gmb = [values["gm6"] + values["gmb6"] + values["gds6"] for values in seen[corner.name]]
        print(f"{corner.name}: gmB {full_gmb * 1e6:.3f} uS at {devices['M6'].fingers} fingers, "
              f"{fifth_gmb[0] * 1e6:.3f} uS at a fifth of the width")
        assert len(fifth_gmb) == len(design.loads) and max(fifth_gmb) == min(fifth_gmb)
        assert fifth_gmb[0] == pytest.approx(fifth_width_gmb(tables, devices, corner.name), rel=1e-12)
        assert seen[corner.name][0]["gm1"] == full["gm1"]
        lower.append(fifth_gmb[0] < full_gmb)
    assert all(lower), dict(zip((c.name for c in limits.corners), lower))


def fifth_width_gmb(tables, devices, corner: str) -> float:
    m6 = devices["M6"]
    point = loop.point_at(tables[m6.kind][corner], m6.fingers / 5, m6.current, m6.l, m6.vds, m6.vsb)
    return point.gm + point.gmb + point.gds
