"""Figures and checks of the sizing loop"""

import copy
import math
import re
import tomllib

import pytest

from ensign_poles.cli import main
from ensign_poles.gmid.table import load_table
from ensign_poles.sizing.design import SizingError, mim_capacitance, mim_side, mirror_fingers, read_design, read_limits
from ensign_poles.sizing.headroom import least, parse_follower, run_follower, table_margins
from ensign_poles.sizing.loop import Candidate, Result, judge, write_views
from ensign_poles.sizing.operating import Point, point_at
from ensign_poles.sizing.predict import gmb_ratio, model_values, predict, second_crossing_ratio, worst
from ensign_poles.sizing.rc import rc_choices
from ensign_poles.sizing.topology import ROLES, render
from ensign_poles.smallsignal.study import AS_DRAWN, LOADS, WIRING, with_ratio
from ensign_poles.spice.runner import SpiceError

from conftest import CASES

from sizing_cases import (DESIGN, KINDS, MARGINS, NUDGE, ROWS, committed_sizes, design, devices, limits,  # noqa: F401
                          prediction, sweep_row)

TABLES = DESIGN.parent.parent.parent / "build" / "gmid" / "sky130"
SLICES = CASES / "gmid_slice"

# the point of the second simulation and its agreement
HEADROOM_CORNER, HEADROOM_VIN, HEADROOM_DEVICE = "ff_hot", 0.2, "M10"
HEADROOM_TOLERANCE = 0.030


def full_tables(kinds, corner: str) -> dict:
    """Full gm/ID tables of some kinds at one corner; missing tables fail the test."""
    paths = [TABLES / f"{kind}_{corner}.npz" for kind in kinds]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"missing gm/ID tables {', '.join(missing)}: make gmid builds them")
    return {kind: {corner: load_table("sky130", kind, corner, TABLES)} for kind in kinds}


# judge: each row just past its limit and just inside
@pytest.mark.parametrize("case, reason", [
    (prediction(gain_db=60.0 * (1 - NUDGE)), r"gain 59\.9 dB under 60 dB at tt at CL 1 pF"),
    (prediction(gain_db=60.0 * (1 + NUDGE)), None),
    (prediction(crossings=[]), r"no unity crossing at tt at CL 1 pF"),
    (prediction(crossings=[(2e6, 80.0), (9e6, 70.0)]), r"2 unity crossings at tt at CL 1 pF"),
    (prediction(crossings=[(1.2e6 * (1 - NUDGE), 80.0)]), r"crossing 1\.199 MHz under 1\.2 x 1 MHz at tt"),
    (prediction(crossings=[(1.2e6 * (1 + NUDGE), 80.0)]), None),
    (prediction(crossings=[(2e6, 70.0 * (1 - NUDGE))]), r"phase margin 69\.9 deg under 70 deg at tt"),
    (prediction(crossings=[(2e6, 70.0 * (1 + NUDGE))]), None),
], ids=["gain_past", "gain_inside", "no_crossing", "two_crossings", "crossing_past", "crossing_inside", "pm_past",
        "pm_inside"])
def test_judge_at_each_limit(case, reason):
    ok, text = judge([case], ROWS, MARGINS)
    print(f"gain {case.gain_db:.3f} dB, crossings {case.crossings}: {ok}, {text}")
    if reason is None:
        assert ok and text == "meets every row with margin"
    else:
        assert not ok
        assert re.search(reason, text), text


def test_judge_names_the_failing_corner_and_load():
    cases = [prediction(), prediction(corner="ss_hot", load=5e-12, crossings=[(2e6, 60.0)])]
    ok, text = judge(cases, ROWS, MARGINS)
    print(text)
    assert not ok and text == "phase margin 60.0 deg under 70 deg at ss_hot at CL 5 pF"


# mirror_fingers: a ratio just off whole and just inside
@pytest.mark.parametrize("scale, fingers", [(1.011, None), (0.989, None), (1.009, 3), (0.991, 3), (1.0, 3),
                                            (0.4 / 3, None)],
                         ids=["over_past", "under_past", "over_inside", "under_inside", "whole", "below_one"])
def test_mirror_fingers_at_one_percent(scale, fingers):
    current = 3 * 1e-6 * scale
    print(f"M10 at {current * 1e6:.4f} uA from MB1 at 1 uA in 1 finger")
    if fingers is None:
        with pytest.raises(SizingError, match=r"M10 would need [\d.]+ fingers to mirror MB1"):
            mirror_fingers(current, 1e-6, 1, "M10", "MB1")
    else:
        assert mirror_fingers(current, 1e-6, 1, "M10", "MB1") == fingers


# mim_side: the kit's capm width and max_size
@pytest.mark.parametrize("side, fits", [(1.0, True), (0.995, False), (30.0, True), (30.005, False)],
                         ids=["width_inside", "width_past", "max_inside", "max_past"])
def test_mim_side_at_the_kit_sizes(sky130, side, fits):
    assert sky130.rule("capm", "width") == 1.0 and sky130.rule("capm", "max_size") == 30.0
    cc = 2 * 2.0e-15 * (side + 0.15) ** 2
    print(f"Cc {cc * 1e15:.4f} fF in 2 units: side {side} um")
    if fits:
        assert mim_side(sky130, cc, 2) == side
    else:
        with pytest.raises(SizingError, match=rf"needs MiM units of {side} um, outside the kit's 1.0 to 30.0 um"):
            mim_side(sky130, cc, 2)


# pickers with unequal values in both orders
def test_worst_lowest_and_highest_in_both_orders():
    low = prediction(corner="ss_hot", gain_db=70.0, crossings=[(3e6, 80.0), (9e6, 40.0)])
    high = prediction(corner="ff_cold", gain_db=80.0, crossings=[(4e6, 75.0)])
    for order in ([low, high], [high, low]):
        print("order", [p.corner for p in order])
        assert worst(order, "gain_db") is low and worst(order, "gain_db", lowest=False) is high
        assert worst(order, "pm_deg") is low and worst(order, "pm_deg", lowest=False) is high
        assert worst(order, "gbw_hz") is low and worst(order, "gbw_hz", lowest=False) is high
    assert low.pm_deg == 40.0 and low.gbw_hz == 3e6

    # a tie goes to the first
    first, second = prediction(corner="tt"), prediction(corner="ss_cold")
    assert worst([first, second], "gain_db") is first and worst([second, first], "gain_db") is second
    with pytest.raises(ValueError, match="no predictions"):
        worst([], "gain_db")


def test_least_in_both_orders():
    for margins in ({"M7": 0.10, "M10": 0.12}, {"M10": 0.12, "M7": 0.10}):
        print(margins, least(margins))
        assert least(margins) == ("M7", 0.10)
    assert least({"M9": 0.2, "M8": 0.2}) == ("M9", 0.2)
    with pytest.raises(SizingError, match="no device margins"):
        least({})


# design and limits files
def test_read_design_of_the_test_case():
    design = read_design(CASES / "sizing_design.toml")
    print(design.currents, design.cc_range)
    assert design.currents == pytest.approx({"reference": 0.25e-6, "tail": 1.5e-6, "branch": 1.5e-6, "second": 3e-6})
    assert design.loads == pytest.approx([1e-12, 5e-12]) and design.cc_range == (0.5, 3.0, 0.05) and design.units == 2
    assert design.margins == {"gbw": 1.2, "pm_spread_deg": 10.0, "pm_extraction_deg": 5.0, "pm_deg": 15.0, "ratio": 1.3,
                              "saturation_mv": 50.0, "gain_margin_db": 12.0}
    assert set(design.devices) == {role.name for role in ROLES}


@pytest.mark.parametrize("name, reason", [
    ("sizing_design_absent.toml", r"design file \S+sizing_design_absent.toml does not exist"),
    ("sizing_design_garbled.toml", r"design file \S+sizing_design_garbled.toml is not valid TOML"),
    ("sizing_design_no_margins.toml", r"design file \S+sizing_design_no_margins.toml lacks margins"),
    ("sizing_design_no_gain_margin.toml", r"sizing_design_no_gain_margin.toml \[margins\]: gain_margin_db must be a "
                                          r"number, not None"),
    ("sizing_design_negative_allowance.toml", r"sizing_design_negative_allowance.toml: the phase-margin allowances must "
                                              r"not be negative"),
    ("sizing_design_no_m10.toml", r"devices missing M10, unknown none"),
    ("sizing_design_m12.toml", r"devices missing none, unknown M12"),
    ("sizing_design_two_rules.toml", r"\[device.M7\]: give exactly one of gm_id, mirror, replica, series"),
], ids=["missing", "garbled", "no_margins", "no_gain_margin", "negative_allowance", "device_missing", "device_unknown", "two_rules"])
def test_read_design_faults(name, reason):
    with pytest.raises(SizingError, match=reason) as caught:
        read_design(CASES / name)
    print(caught.value)


def test_read_limits_of_the_test_case():
    limits = read_limits(CASES / "sizing_limits.toml")
    print(limits)
    assert [(c.name, c.process, c.temp, c.vdd, c.cap) for c in limits.corners] == [
        ("tt", "tt", 27.0, 1.8, "typ"), ("ss_hot", "ss", 125.0, 1.8, "high")]
    assert (limits.supply_ua, limits.gain_db, limits.gbw_mhz, limits.pm_deg) == (10.0, 60.0, 1.0, 55.0)


@pytest.mark.parametrize("name, reason", [
    ("sizing_limits_absent.toml", r"limits file \S+sizing_limits_absent.toml does not exist"),
    ("sizing_limits_no_corner.toml", r"limits file \S+sizing_limits_no_corner.toml names no corner"),
    ("sizing_limits_no_pm.toml", r"limits file \S+sizing_limits_no_pm.toml has no min on the row phase_margin"),
], ids=["missing", "no_corner", "no_phase_margin"])
def test_read_limits_faults(name, reason):
    with pytest.raises(SizingError, match=reason) as caught:
        read_limits(CASES / name)
    print(caught.value)


# sizes.toml and the netlist rendered from it
def test_render_of_the_committed_sizes(sky130, committed_sizes):
    committed = (DESIGN / "holdamp.spice").read_text()
    source = re.search(r"^\* Written by .* from (\S+) and the template", committed, re.M)
    assert source, "the committed holdamp.spice names no sizes table it was written from"
    text = render(sky130, committed_sizes, source.group(1))
    print(f"{len(text.splitlines())} lines rendered from the committed sizes.toml as {source.group(1)}")
    assert text == committed


def test_render_unknown_well_tie(sky130, committed_sizes):
    sizes = copy.deepcopy(committed_sizes)
    sizes["bias"]["well_tie"] = "bulk"
    with pytest.raises(ValueError, match="well tie 'bulk' is not one of vdd, source"):
        render(sky130, sizes, "test")


def test_render_device_missing(sky130, committed_sizes):
    sizes = copy.deepcopy(committed_sizes)
    del sizes["device"]["M10"]
    try:
        render(sky130, sizes, "test")
    except ValueError as problem:
        print(problem)
        assert "M10" in str(problem)
    except Exception as problem:
        pytest.fail(f"a sizes table without M10 raised {type(problem).__name__}: {problem!r}, "
                    f"not a message that names the missing device")
    else:
        pytest.fail("a sizes table without M10 rendered a netlist")


def made_result(kit, design, limits, devices, side: float) -> Result:
    predictions = [prediction(corner="tt", gain_db=94.1, crossings=[(3.91e6, 91.7)]),
                   prediction(corner="ss_hot", load=5e-12, gain_db=92.2, crossings=[(3.12e6, 80.3)])]
    candidate = Candidate(0.55e-12, 0.0, side, predictions, True, "meets every row with margin")
    ratios = {"tt": (2.64, 1.4), "ss_hot": (2.6, None)}
    return Result(kit, design, limits, copy.deepcopy(devices), {}, candidate, ratios, "source")


def test_sizes_round_trip_keeps_the_devices(sky130, design, limits, devices, tmp_path):
    write_views(made_result(sky130, design, limits, devices, 11.5), tmp_path)
    sizes = tomllib.loads((tmp_path / "sizes.toml").read_text())
    netlist = (tmp_path / "holdamp.spice").read_text()
    print((tmp_path / "bias.spice").read_text())
    assert sizes["bias"]["well_tie"] == "source" and sizes["bias"]["ibias_ua"] == 0.25
    for name, device in devices.items():
        assert (sizes["device"][name]["fingers"], sizes["device"][name]["l"]) == (device.fingers, device.l)
        assert sum(line.startswith(f"X{name}_") for line in netlist.splitlines()) == device.fingers
    assert "XM1_1 vy inn vs vs " in netlist
    assert [r["second_crossing"] for r in sizes["ratio"]] == [1.4, 0]
    assert sizes["prediction"][1]["gbw_mhz"] == [3.12] and sizes["prediction"][1]["cl_pf"] == 5
    assert ".param ibias=0.25u" in (tmp_path / "bias.spice").read_text()


def test_sizes_round_trip_keeps_the_cc_side(sky130, design, limits, devices, tmp_path):
    # 11.03 um is on the kit's grid and is the side that the committed sizes.toml was priced at
    write_views(made_result(sky130, design, limits, devices, 11.03), tmp_path)
    sizes = tomllib.loads((tmp_path / "sizes.toml").read_text())
    drawn = [line for line in (tmp_path / "holdamp.spice").read_text().splitlines() if line.startswith("XCC_")]
    print("sizes.toml cc:", sizes["cc"], "netlist:", drawn)
    assert sizes["cc"]["w"] == 11.03 and sizes["cc"]["l"] == 11.03
    assert all(line.endswith("W=11.03 L=11.03") for line in drawn) and len(drawn) == 2


@pytest.mark.parametrize("index, drawn", [
    (0, ["XRC_1 out vr vss sky130_fd_pr__res_xhigh_po_5p73 W=5.73 L=0.5"]),
    (6, ["XRC_1 out vr_1 vss sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=0.5",
         "XRC_2 vr_1 vr_2 vss sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=0.5",
         "XRC_3 vr_2 vr vss sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=0.5"]),
], ids=["one_body", "three_in_series"])
def test_sizes_and_netlist_draw_the_chosen_rc(sky130, design, limits, devices, tmp_path, index, drawn):
    choices = rc_choices(sky130)
    result = made_result(sky130, design, limits, devices, 11.03)
    result.rc_rows = [sweep_row(choice, 13.0 - k * 0.5, limits) for k, choice in enumerate(choices[:-1])]
    result.rc_rows.append(sweep_row(choices[-1], 6.0, limits, pm_deg=[50.0]))
    result.rc_chosen, result.rc = result.rc_rows[index], choices[index]
    write_views(result, tmp_path)
    sizes = tomllib.loads((tmp_path / "sizes.toml").read_text())
    netlist = (tmp_path / "holdamp.spice").read_text().splitlines()
    print("sizes.toml rc:", sizes["rc"])
    print("\n".join(line for line in netlist if line.startswith(("XRC_", "XCC_"))))

    # the chosen Rc and the rule that chose it
    chosen = choices[index]
    assert (sizes["rc"]["w"], sizes["rc"]["l"], sizes["rc"]["units"]) == (chosen.w, chosen.l, chosen.units)
    assert sizes["rc"]["ohm"] == pytest.approx(chosen.ohm, rel=5e-4)
    assert f"{13.0 - index * 0.5:.2f} dB, among 8 drawable values" in sizes["rc"]["rule"]

    # Rc as its units in series from out to vr, Cc from vr to vx
    assert [line for line in netlist if line.startswith("XRC_")] == drawn
    assert [line for line in netlist if line.startswith("XCC_")] == [
        f"XCC_{k} vx vr sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03" for k in (1, 2)]

    # one sweep row for each drawable value, the last one missing the phase margin row
    rows = [(r["w"], r["l"], r["units"], r["least_gm_db"], r["holds"]) for r in sizes["rc_sweep"]]
    assert rows == [(c.w, c.l, c.units, 13.0 - k * 0.5, True) for k, c in enumerate(choices[:-1])] + [
        (0.35, 0.5, 6, 6.0, False)]
    assert sizes["rc_sweep"][-1]["problem"] == "phase margin under 55 deg at ff_cold at CL 5pF"
    assert [r["problem"] for r in sizes["rc_sweep"][:-1]] == [""] * 7


def test_sizes_before_the_sweep_draw_the_smallest_rc(sky130, design, limits, devices, tmp_path):
    write_views(made_result(sky130, design, limits, devices, 11.03), tmp_path)
    sizes = tomllib.loads((tmp_path / "sizes.toml").read_text())
    drawn = [line for line in (tmp_path / "holdamp.spice").read_text().splitlines() if line.startswith("XRC_")]
    print(sizes["rc"], drawn)
    smallest = rc_choices(sky130)[0]
    assert sizes["rc"] == {"w": 5.73, "l": 0.5, "units": 1, "ohm": pytest.approx(smallest.ohm, rel=5e-4),
                           "rule": "smallest drawable value, not yet swept"}
    assert drawn == ["XRC_1 out vr vss sky130_fd_pr__res_xhigh_po_5p73 W=5.73 L=0.5"] and "rc_sweep" not in sizes


@pytest.mark.parametrize("rc", [None, {"used": False}, {"l": 0.5, "units": 1, "ohm": 208.5},
                                {"w": 5.73, "units": 1, "ohm": 208.5}, {"w": 5.73, "l": 0.5, "ohm": 208.5},
                                {"w": 5.73, "l": 0.5, "units": 0, "ohm": 208.5}],
                         ids=["no_table", "used_only", "no_w", "no_l", "no_units", "no_body"])
def test_render_refuses_rc_without_its_body(sky130, committed_sizes, rc):
    sizes = copy.deepcopy(committed_sizes)
    if rc is None:
        del sizes["rc"]
    else:
        sizes["rc"] = rc
    with pytest.raises(ValueError, match="the sizes table lacks Rc's w, l and units") as caught:
        render(sky130, sizes, "test")
    print(rc, "->", caught.value)


def test_committed_cc_prices_the_drawn_side(sky130, committed_sizes):
    cc = committed_sizes["cc"]
    for cap in ("typ", "high", "low"):
        drawn = mim_capacitance(sky130, cc["w"], cc["units"], cap) * 1e12
        print(f"{cap}: {cc['units']} units of {cc['w']} um give {drawn:.5f} pF, sizes.toml says {cc[f'pf_{cap}']} pF")
        # sizes.toml writes four significant digits, so the price may differ by half a unit of the fourth
        assert drawn == pytest.approx(cc[f"pf_{cap}"], rel=5e-4)


def test_size_unknown_kit(tmp_path, capsys):
    out, work = tmp_path / "out", tmp_path / "work"
    code = main(["size", "--kit", "nokit", "--out", str(out), "--work", str(work)])
    error = capsys.readouterr().err
    print(code, error)
    assert code == 2 and "unknown kit 'nokit'" in error
    assert not out.exists() and not work.exists()


# the follower's operating point
def test_parse_follower_output():
    margins, out = parse_follower((CASES / "sizing_follower.out").read_text())
    print({name: f"{value * 1e3:.1f} mV" for name, value in margins.items()}, out)
    assert set(margins) == {role.name for role in ROLES}
    assert margins["M10"] == pytest.approx(2.002070e-01 - 9.534325e-02, rel=1e-12)
    assert margins["M1"] == pytest.approx(3.210734e-01 - 9.166899e-02, rel=1e-12)
    assert out == 2.002425e-01


@pytest.mark.parametrize("name, reason", [
    ("sizing_follower_no_m10.out", r"the follower's operating point lacks M10$"),
    ("sizing_follower_garbled.out", r"unreadable operating point line '@m.xdut.xm7_1.msky130_fd_pr__nfet_01v8\[vdsat\] "
                                    r"= 9.53O308e-02'"),
    ("sizing_follower_nan.out", r"M10"),
    ("sizing_follower_no_out.out", r"the follower's operating point lacks v\(out\)"),
], ids=["device_missing", "unreadable", "nan", "no_out"])
def test_parse_follower_faults(name, reason):
    text = (CASES / name).read_text()
    try:
        found = parse_follower(text)
    except SpiceError as problem:
        print(problem)
        assert re.search(reason, str(problem)), str(problem)
    else:
        pytest.fail(f"{name} parsed to {found}")


# hand calculations at one point
def test_mim_capacitance_by_hand(sky130):
    # C = units ca (W + dw)^2 with ca 2.0 and 2.23 fF/um2, dw 0.15 and 0.245 um
    typ = 2 * 2.0e-15 * (11.575 + 0.15) ** 2
    high = 2 * 2.23e-15 * (11.575 + 0.245) ** 2
    assert typ == pytest.approx(549.9025e-15, rel=1e-12) and high == pytest.approx(623.117304e-15, rel=1e-12)
    print(f"typ {typ * 1e15:.4f} fF, high {high * 1e15:.4f} fF")
    assert mim_capacitance(sky130, 11.575, 2, "typ") == pytest.approx(typ, rel=1e-12)
    assert mim_capacitance(sky130, 11.575, 2, "high") == pytest.approx(high, rel=1e-12)


@pytest.mark.parametrize("kind, row", [("nfet", 70), ("pfet", 90)])
def test_point_at_a_stored_row(sky130, kind, row):
    table = load_table(sky130, kind, "tt", SLICES)
    lines = [line.split() for line in (SLICES / f"sky130_{kind}_tt.txt").read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    stored = dict(zip(lines[0], (float(value) for value in lines[1 + row])))
    fingers = 3
    current = fingers * stored["id"]
    point = point_at(table, fingers, current, 1.0, 0.4, 0.0)
    print(f"{kind}: {fingers} fingers of {table.w} um at {current:.4g} A: Vgs {point.vgs:.6g} V, gm {point.gm:.4g} S, "
          f"cgg {point.cgg:.4g} F")
    assert point.vgs == pytest.approx(stored["vgs"], abs=1e-9)
    assert point.gm == pytest.approx(fingers * stored["gm"], rel=1e-6)
    assert point.cgg == pytest.approx(fingers * stored["cgg"], rel=1e-6)
    assert point.gds == pytest.approx(fingers * stored["gds"], rel=1e-6)
    assert point.vdsat == pytest.approx(stored["vdsat"], rel=1e-6) and point.id == current


def numbered_points() -> dict:
    """Points whose every value names its device n and quantity: gm (100 + n) uS, gds (200 + n) nS,
    gmb (300 + n) nS, and cgg, cgs, cgd, cdb, csb of (100, 200, 300, 400, 500) + n fF."""
    numbers = {f"M{n}": n for n in range(1, 12)}
    points = {}
    for name, n in numbers.items():
        values = {"gm": (100 + n) * 1e-6, "gds": (200 + n) * 1e-9, "gmb": (300 + n) * 1e-9}
        values |= {cap: (100 * k + n) * 1e-15 for k, cap in enumerate(("cgg", "cgs", "cgd", "cdb", "csb"), 1)}
        points[name] = Point(0.5, values)
    return points


def test_model_values_by_hand():
    values = model_values(numbered_points(), 2e-12, 0.0)
    print({key: f"{value:.6g}" for key, value in values.items()})
    femto, nano = 1e-15, 1e-9
    # M8 cdb 408 + M2 cdb 402 + M6 csb 506 + M6 cgs 206
    assert values["Cx"] == pytest.approx(1522 * femto, rel=1e-12)
    # M4 cgd 304 + M4 cdb 404 + M6 cgd 306 + M6 cdb 406 + M9 cgg 109 - M9 cgd 309
    assert values["C1"] == pytest.approx(1220 * femto, rel=1e-12)
    # M8 gds 208 + M2 gds 202
    assert values["gx"] == pytest.approx(410 * nano, rel=1e-12)
    # 1 / (M9 gds 209 + M10 gds 210)
    assert values["ROUT"] == pytest.approx(1 / (419 * nano), rel=1e-12)
    # M3 cgg 103 - M3 cgd 303 + M3 cdb 403 + M4 cgg 104 + M5 cdb 405 + M5 cgd 305
    assert values["Cm"] == pytest.approx(1017 * femto, rel=1e-12)
    # M9 cgd 309 + M9 cdb 409 + M10 cgd 310 + M10 cdb 410 + M1 cgg 101
    assert values["COUT_own"] == pytest.approx(1539 * femto, rel=1e-12)
    assert values["gm1"] == pytest.approx(102e-6) and values["gm2"] == pytest.approx(109e-6)
    assert values["gm3"] == pytest.approx(103e-6 + 203 * nano) and values["g1"] == pytest.approx(204 * nano)
    assert (values["gm6"], values["gmb6"], values["gds6"]) == pytest.approx((106e-6, 306 * nano, 206 * nano))
    assert (values["Cc"], values["Rc"]) == (2e-12, 0.0)


def test_predict_one_pole_case():
    # gmB far above gx and tiny parasitics: one dominant pole and every other one far above the crossing
    values = dict(gm1=10e-6, gx=1e-9, Cx=1e-15, gm6=10e-3, gmb6=2e-3, gds6=1e-9, gm3=1e-3, Cm=1e-15, g1=10e-9,
                  C1=1e-15, gm2=1e-3, ROUT=1e6, COUT_own=1e-15, Cc=1e-12, Rc=0.0)
    found = predict(values, "tt", 1e-12)

    # the DC product: half of gm1 into each folding node, the share that passes gmB, the mirror, g1 and the output
    gmb = values["gm6"] + values["gmb6"] + values["gds6"]
    cascode = values["gds6"] * values["gx"] / (values["gx"] + gmb)
    into_v1 = values["gm1"] / 2 * gmb / (gmb + values["gx"]) * (1 + values["gm3"] / (values["gm3"] + cascode))
    gain = into_v1 / (values["g1"] + cascode) * values["gm2"] * values["ROUT"]
    gbw = values["gm1"] / (2 * math.pi * values["Cc"])
    print(f"gain {found.gain_db:.4f} dB against {20 * math.log10(gain):.4f} dB; crossing {found.gbw_hz / 1e6:.4f} MHz "
          f"against {gbw / 1e6:.4f} MHz")
    assert found.gain_db == pytest.approx(20 * math.log10(gain), abs=0.1)
    assert found.gain_db == pytest.approx(120.0, abs=0.1)
    assert len(found.crossings) == 1 and found.gbw_hz == pytest.approx(gbw, rel=0.05)


def test_second_crossing_ratio_of_the_study():
    values = AS_DRAWN | {"COUT_own": WIRING}
    sized = gmb_ratio(values)
    ratio = second_crossing_ratio(values, LOADS)
    print(f"gmB/gm1 {sized:.4f}, second crossing below {ratio}")
    assert ratio is not None and ratio < sized
    assert abs(ratio / 0.02 - round(ratio / 0.02)) < 1e-9

    def doubled(at):
        return any(len(predict(with_ratio(values, at), "", load).crossings) > 1 for load in LOADS)

    assert doubled(ratio) and not doubled(ratio + 0.02)

    # with the floor above that ratio, no second crossing appears down to it
    assert not doubled(1.6)
    assert second_crossing_ratio(values, LOADS, floor=1.6) is None


# the input range by the tables against ngspice at one point
def test_table_margin_against_ngspice(sky130, design, limits, devices, tmp_path):
    corner = next(c for c in limits.corners if c.name == HEADROOM_CORNER)
    tables = full_tables(KINDS, HEADROOM_CORNER)
    tie = tomllib.loads((DESIGN / "sizes.toml").read_text())["bias"]["well_tie"]
    by_tables = table_margins(design, devices, tables, corner, HEADROOM_VIN, tie)[HEADROOM_DEVICE]
    margins, out = run_follower(sky130, corner, DESIGN / "holdamp.spice", HEADROOM_VIN, design.currents["reference"],
                                tmp_path / "follower")
    by_ngspice = margins[HEADROOM_DEVICE]
    print(f"{HEADROOM_DEVICE} at {HEADROOM_CORNER}, input {HEADROOM_VIN} V: {by_tables * 1e3:.1f} mV by the tables, "
          f"{by_ngspice * 1e3:.1f} mV by ngspice (out {out:.4f} V)")
    assert abs(by_tables - by_ngspice) <= HEADROOM_TOLERANCE
