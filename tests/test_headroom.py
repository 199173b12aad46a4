"""Input range of the follower as a hard bound"""

import re
from pathlib import Path

import pytest

from ensign_poles.sizing import headroom, loop
from ensign_poles.sizing.design import Corner, SizingError, read_limits
from ensign_poles.sizing.headroom import EXEMPT, Margin, least, parse_follower, spice_margins
from ensign_poles.sizing.loop import FOLLOWING, Candidate, check_headroom
from ensign_poles.sizing.rc import RcChoice
from ensign_poles.sizing.topology import ROLES
from ensign_poles.spice.runner import SpiceError

from conftest import CASES

ROOT = Path(__file__).parent.parent
DESIGN = ROOT / "designs" / "holdamp" / "sky130"
LIMITS = ROOT / "signoff" / "holdamp_sky130.limits.toml"
SATURATION_MV = 50.0


def ngspice(corner: str, vin: float, device: str, margin: float, level: float | None = None) -> tuple[Margin, float]:
    return Margin("vdd", corner, vin, device, margin, "ngspice"), vin if level is None else level


def comfortable() -> list[tuple[Margin, float]]:
    """Margins of every corner and input well inside the bound, with the output on the input."""
    return [ngspice(corner, vin, "M7", 0.116) for corner in ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
            for vin in (0.2, 0.6)]


# the saturation margin just past and just inside 50 mV
def test_margin_past_is_refused():
    margins = comfortable()
    margins[7] = ngspice("ff_hot", 0.6, "M10", 0.0499)
    with pytest.raises(SizingError) as caught:
        check_headroom(margins, SATURATION_MV)
    print(caught.value)
    assert re.match(r"M10 has 49\.9 mV of saturation margin at ff_hot, input 0\.6 V, by ngspice, under 50 mV "
                    r"\(the least of 10 points of corner and input\)$", str(caught.value))


def test_margin_inside_is_accepted():
    margins = comfortable()
    margins[7] = ngspice("ff_hot", 0.6, "M10", 0.0501)
    print("least", min(margin.margin for margin, _ in margins) * 1e3, "mV")
    check_headroom(margins, SATURATION_MV)


def test_margin_not_a_number_is_refused():
    margins = comfortable()
    margins[3] = ngspice("ss_cold", 0.6, "M8", float("nan"))
    with pytest.raises(SizingError, match=r"M8 at ss_cold, input 0\.6 V, by ngspice, has a margin of nan V") as caught:
        check_headroom(margins, SATURATION_MV)
    print(caught.value)


def test_no_margins_is_refused():
    with pytest.raises(SizingError, match="no saturation margins") as caught:
        check_headroom([], SATURATION_MV)
    print(caught.value)


# the worst corner named whatever the order
@pytest.mark.parametrize("order", ["least_first", "least_last"])
def test_worst_corner_is_named(order):
    margins = [ngspice("ss_cold", 0.2, "M7", 0.045), ngspice("tt", 0.6, "M2", 0.048),
               ngspice("ff_hot", 0.2, "M10", 0.031)]
    if order == "least_last":
        margins = margins[::-1]
    with pytest.raises(SizingError) as caught:
        check_headroom(margins, SATURATION_MV)
    print(order, caught.value)
    assert str(caught.value).startswith("M10 has 31.0 mV of saturation margin at ff_hot, input 0.2 V")


@pytest.mark.parametrize("order", ["least_first", "least_last"])
def test_worst_input_is_named(order):
    margins = [ngspice("ff_hot", 0.6, "M7", 0.0449), ngspice("ff_hot", 0.2, "M10", 0.0451)]
    if order == "least_last":
        margins = margins[::-1]
    with pytest.raises(SizingError) as caught:
        check_headroom(margins, SATURATION_MV)
    print(order, caught.value)
    assert str(caught.value).startswith("M7 has 44.9 mV of saturation margin at ff_hot, input 0.6 V")


def test_equal_margins_name_the_first():
    margins = [ngspice("ss_cold", 0.2, "M7", 0.040), ngspice("ff_hot", 0.6, "M10", 0.040)]
    with pytest.raises(SizingError) as caught:
        check_headroom(margins, SATURATION_MV)
    print(caught.value)
    assert str(caught.value).startswith("M7 has 40.0 mV of saturation margin at ss_cold")


@pytest.mark.parametrize("order", ["least_first", "least_last"])
def test_least_device_of_one_run(order):
    margins = {"M10": 0.105, "M7": 0.116, "M11": 0.290}
    if order == "least_last":
        margins = dict(reversed(margins.items()))
    name, value = least(margins)
    print(order, list(margins), name, value)
    assert (name, value) == ("M10", 0.105)


def test_least_tie_goes_to_the_first():
    assert least({"M7": 0.116, "M8": 0.116, "M9": 0.5}) == ("M7", 0.116)
    assert least({"M8": 0.116, "M7": 0.116, "M9": 0.5}) == ("M8", 0.116)


def test_least_of_nothing_fails():
    with pytest.raises(SizingError, match="no device margins"):
        least({})


# the output just past and just inside 10 mV from the input
@pytest.mark.parametrize("offset, refused", [(0.0101, True), (-0.0101, True), (0.0099, False), (-0.0099, False)],
                         ids=["high_past", "low_past", "high_inside", "low_inside"])
def test_following(offset, refused):
    margins = comfortable()
    margins[4] = ngspice("ss_cold", 0.2, "M7", 0.116, 0.2 + offset)
    print(f"FOLLOWING {FOLLOWING * 1e3:g} mV, output {0.2 + offset:.4f} V for 0.2 V")
    if not refused:
        check_headroom(margins, SATURATION_MV)
        return
    with pytest.raises(SizingError) as caught:
        check_headroom(margins, SATURATION_MV)
    print(caught.value)
    assert re.match(rf"the follower gives {0.2 + offset:.4f} V for 0\.2 V at ss_cold, 10\.1 mV off, over 10 mV$",
                    str(caught.value))


@pytest.mark.parametrize("order", ["furthest_first", "furthest_last"])
def test_furthest_output_is_named(order):
    margins = [ngspice("tt", 0.6, "M7", 0.116, 0.6112), ngspice("ff_cold", 0.2, "M7", 0.116, 0.1875)]
    if order == "furthest_last":
        margins = margins[::-1]
    with pytest.raises(SizingError) as caught:
        check_headroom(margins, SATURATION_MV)
    print(order, caught.value)
    assert str(caught.value).startswith("the follower gives 0.1875 V for 0.2 V at ff_cold")


# the follower's printout
def test_parse_follower_least():
    margins, out = parse_follower((CASES / "sizing_follower.out").read_text())
    saturated = {name: value for name, value in margins.items() if name not in EXEMPT}
    name, value = least(saturated)
    print(f"least {name} {value * 1e3:.1f} mV, out {out} V")
    assert name == "M10" and value == pytest.approx(2.002070e-01 - 9.534325e-02, rel=1e-12)


@pytest.mark.parametrize("name, reason", [
    ("headroom_follower_no_vds.out", r"the follower's operating point lacks M2$"),
    ("headroom_follower_no_vdsat.out", r"the follower's operating point lacks M8$"),
    ("headroom_follower_garbled_vds.out", r"unreadable operating point line "
                                          r"'@m\.xdut\.xm9_1\.msky130_fd_pr__pfet_01v8\[vds\] = 1\.5996\.46e\+00' \(M9\)"),
    ("headroom_follower_garbled_out.out", r"unreadable output line 'v\(out\) = 2\.00242S-01'"),
], ids=["no_vds", "no_vdsat", "garbled_vds", "garbled_out"])
def test_parse_follower_faults(name, reason):
    text = (CASES / name).read_text()
    try:
        found = parse_follower(text)
    except SpiceError as problem:
        print(problem)
        assert re.search(reason, str(problem)), str(problem)
    else:
        pytest.fail(f"{name} parsed to {found}")


# spice_margins at every corner and input
def test_spice_margins_every_case(monkeypatch, tmp_path):
    corners = read_limits(LIMITS).corners
    ran = []

    def follower(kit, corner, netlist, vin, ibias, folder):
        ran.append((corner.name, vin, Path(folder).name))
        margins = {role.name: 0.3 for role in ROLES}
        margins["MB6"] = -0.07
        margins["M10" if vin < 0.4 else "M7"] = 0.08 if corner.name == "ff_hot" else 0.1
        return margins, vin

    monkeypatch.setattr(headroom, "run_follower", follower)
    found = spice_margins(None, corners, DESIGN / "holdamp.spice", [0.2, 0.6], 0.25e-6, tmp_path, "vdd", 2)
    for margin, level in found:
        print(margin, level)
    assert sorted(ran) == sorted((corner.name, vin, f"vdd_{corner.name}_{vin:g}") for corner in corners
                                 for vin in (0.2, 0.6))
    assert len(found) == 10
    assert [(m.corner, m.vin, m.device, m.margin) for m, _ in found][:2] == [("tt", 0.2, "M10", 0.1), ("tt", 0.6, "M7", 0.1)]
    with pytest.raises(SizingError) as caught:
        check_headroom(found, 100.0)
    print(caught.value)
    assert str(caught.value).startswith("M10 has 80.0 mV of saturation margin at ff_hot, input 0.2 V")


def test_spice_margins_without_cases(tmp_path):
    corner = Corner("tt", "tt", 27.0, 1.8, "typ")
    for corners, inputs in (([], [0.2, 0.6]), ([corner], [])):
        with pytest.raises(SizingError, match="no corner or no input") as caught:
            spice_margins(None, corners, DESIGN / "holdamp.spice", inputs, 0.25e-6, tmp_path, "vdd", 1)
        print(caught.value)


class Stop(Exception):
    """Raised where the sizing reaches the ngspice check of the input range."""


def test_size_checks_every_corner(monkeypatch, tmp_path):
    limits = read_limits(LIMITS)
    called = {}
    candidate = Candidate(cc=0.55e-12, rc=250.0, side=11.03, predictions=[], ok=True, reason="meets every row")
    chosen = type("Chosen", (), {"choice": RcChoice(5.73, 0.5, 1, 251.6), "least_gm": 20.0})()

    def ngspice_check(kit, corners, netlist, inputs, ibias, folder, tie, jobs):
        called.update(corners=[corner.name for corner in corners], inputs=list(inputs), tie=tie)
        raise Stop

    monkeypatch.setattr(loop, "load_all_tables", lambda kit, design, corners: {})
    monkeypatch.setattr(loop, "size_devices", lambda kit, design, tables: {})
    monkeypatch.setattr(loop, "operating_points", lambda devices, tables, corner: {})
    monkeypatch.setattr(loop, "choose_tie", lambda design, devices, tables, limits: (
        "vdd", [Margin("vdd", "ss_cold", 0.2, "M7", 0.1, "tables")]))
    monkeypatch.setattr(loop, "place_compensation", lambda kit, design, limits, points, progress: candidate)
    monkeypatch.setattr(loop, "write_views", lambda result, out: None)
    monkeypatch.setattr(loop.annotate, "operating_points",
                        lambda kit, corners, *args: {corner.name: {} for corner in corners})
    monkeypatch.setattr(loop, "sweep_rc", lambda result, work, jobs, progress: [])
    monkeypatch.setattr(loop, "choose", lambda rows: chosen)
    monkeypatch.setattr(loop, "evaluate", lambda kit, design, limits, points, cc, rc: candidate)
    monkeypatch.setattr(loop, "model_values", lambda points, cc, rc: {})
    monkeypatch.setattr(loop, "gmb_ratio", lambda values: 2.0)
    monkeypatch.setattr(loop, "second_crossing_ratio", lambda values, loads: None)
    monkeypatch.setattr(loop, "fifth_width", lambda *args: [])
    monkeypatch.setattr(loop, "spice_margins", ngspice_check)
    with pytest.raises(Stop):
        loop.size("sky130", DESIGN / "design.toml", tmp_path / "out", tmp_path / "work", progress=print, jobs=1)
    print(called)
    assert called["corners"] == [corner.name for corner in limits.corners]
    assert len(called["corners"]) == 5 and called["inputs"] == [0.2, 0.6]
