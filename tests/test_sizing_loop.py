"""The sizing loop's checks inside size(), the tie and the placing of Cc"""

import copy
import dataclasses
import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from ensign_poles.sizing import loop
from ensign_poles.sizing.design import SizingError, read_limits
from ensign_poles.sizing.headroom import Margin
from ensign_poles.sizing.loop import Candidate, choose_tie, place_compensation
from ensign_poles.sizing.operating import Point
from ensign_poles.sizing.rc import rc_choices

from sizing_cases import (DESIGN, KINDS, LIMITS, NUDGE, ROOT, committed_sizes, design, devices, limits,  # noqa: F401
                          prediction, sweep_row)

# checks inside size(), with the tables, the model, the netlist's operating points and ngspice replaced
CANDIDATE = Candidate(0.55e-12, 0.0, 11.575, [], True, "meets every row with margin")


@pytest.fixture
def sizing_run(monkeypatch, tmp_path, devices, sky130):
    """size() on the committed design file with its steps replaced, so that only its own checks run on the figures.

    The netlist's operating points come back at the first annotation pass with the predictions unmoved, so the
    loop settles in two passes; write_views is recorded and writes nothing. The Rc sweep gives one row for each
    least gain margin of `gain_margins`, in the order of rc_choices, and the model at the chosen Rc is recorded.
    """
    monkeypatch.chdir(ROOT)
    written, annotated, swept, evaluated = [], [], [], []

    def run(ratios=None, margins=None, spice=None, gain_margins=(13.0,)):
        limits = read_limits(LIMITS)
        corners = [corner.name for corner in limits.corners]
        ratios = ratios or {}
        ratios = {name: ratios.get(name, (2.6, 1.4)) for name in corners}
        if margins is None:
            margins = [Margin("vdd", "ff_hot", 0.2, "M10", 0.103, "tables")]
        if spice is None:
            spice = [(Margin("vdd", "ff_hot", 0.2, "M10", 0.105, "ngspice"), 0.2002)]
        candidate = dataclasses.replace(CANDIDATE, predictions=[prediction(corner=name) for name in corners])
        rows = [sweep_row(choice, gm, limits) for choice, gm in zip(rc_choices(sky130), gain_margins)]
        run.rows = rows

        def sweep_rc(result, work, jobs, progress):
            swept.append((Path(work), jobs, result.candidate.cc))
            return rows

        def evaluate(kit, design, limits, points, cc, rc):
            evaluated.append((cc, rc, {name: found["source"] for name, found in points.items()}))
            return dataclasses.replace(candidate, rc=rc)

        def netlist_points(kit, corners, netlist, vcm, ibias, fingers, folder, jobs):
            annotated.append((Path(netlist), vcm, ibias, dict(fingers), Path(folder), jobs))
            return {corner.name: {"corner": corner.name, "source": "netlist"} for corner in corners}

        monkeypatch.setattr(loop, "load_all_tables", lambda kit, design, corners: {
            kind: {corner.name: None for corner in corners} for kind in KINDS})
        monkeypatch.setattr(loop, "size_devices", lambda kit, design, tables: copy.deepcopy(devices))
        monkeypatch.setattr(loop, "point_at",
                            lambda table, fingers, current, l, vds, vsb: Point(0.5, {"gm": 15 * current}))
        monkeypatch.setattr(loop, "operating_points",
                            lambda devices, tables, corner: {"corner": corner, "source": "tables"})
        monkeypatch.setattr(loop.annotate, "operating_points", netlist_points)
        monkeypatch.setattr(loop, "place_compensation", lambda kit, design, limits, points, progress: candidate)
        monkeypatch.setattr(loop, "model_values", lambda points, cc, rc: points)
        monkeypatch.setattr(loop, "predict", lambda values, corner, load: prediction(corner=corner, load=load))
        monkeypatch.setattr(loop, "gmb_ratio", lambda values: ratios[values["corner"]][0])
        monkeypatch.setattr(loop, "second_crossing_ratio", lambda values, loads: ratios[values["corner"]][1])
        monkeypatch.setattr(loop, "choose_tie", lambda design, devices, tables, limits: ("vdd", margins))
        monkeypatch.setattr(loop, "write_views", lambda result, out: (written.append(out),
                                                                      Path(out).mkdir(parents=True, exist_ok=True)))
        # a budget of two corners: the sinks give most of the noise at ss_hot and the offset
        fake_budget = SimpleNamespace(setup=SimpleNamespace(cload=5e-12),
                                      noise={"tt": SimpleNamespace(total=300e-6), "ss_hot": SimpleNamespace(total=400e-6)},
                                      offset=[SimpleNamespace(key="pair", simulated=6e-3),
                                              SimpleNamespace(key="sinks", simulated=9e-3)])
        monkeypatch.setattr(loop, "run_budget", lambda *args, **kwargs: fake_budget)
        monkeypatch.setattr(loop, "group_powers", lambda summary: {"pair": 0.2 * summary.total**2,
                                                                   "sinks": 0.8 * summary.total**2})
        monkeypatch.setattr(loop, "read_bodies", lambda kit, netlist: [])
        monkeypatch.setattr(loop, "budget_rst", lambda budget, command, bodies: "budget\n")
        monkeypatch.setattr(loop, "spice_margins", lambda *args, **kwargs: spice)
        monkeypatch.setattr(loop, "sweep_rc", sweep_rc)
        monkeypatch.setattr(loop, "evaluate", evaluate)
        return loop.size("sky130", DESIGN / "design.toml", tmp_path / "out", tmp_path / "work", progress=print, jobs=1)

    run.written, run.annotated, run.swept, run.evaluated = written, annotated, swept, evaluated
    run.work = tmp_path / "work"
    run.out, run.staged = tmp_path / "out", tmp_path / "work" / "views"
    return run


def test_size_ratio_margin_past(sizing_run):
    bound = 1.3 * 1.4
    with pytest.raises(SizingError, match=r"gmB/gm1 of 1\.818 at ff_hot is under 1\.3 times the second-crossing "
                                          r"ratio 1\.40, that is 1\.820") as caught:
        sizing_run(ratios={"ff_hot": (bound * (1 - NUDGE), 1.4)})
    print(caught.value)
    assert sizing_run.written == [sizing_run.staged] and len(sizing_run.annotated) == 1


def test_size_ratio_margin_inside(sizing_run, devices):
    bound = 1.3 * 1.4
    result = sizing_run(ratios={"ff_hot": (bound * (1 + NUDGE), 1.4), "ss_hot": (0.6, None)})
    print("ratios", result.ratios)
    print("annotated", sizing_run.annotated)
    assert result.ratios["ff_hot"] == (bound * (1 + NUDGE), 1.4)
    assert sizing_run.written == [sizing_run.staged, sizing_run.staged, sizing_run.out]

    # the ratios are taken on the netlist's operating points of the one annotation pass
    assert result.passes == 2 and all(points["source"] == "netlist" for points in result.points.values())
    netlist, vcm, ibias, fingers, folder, jobs = sizing_run.annotated[0]
    assert len(sizing_run.annotated) == 1 and netlist == sizing_run.staged / "holdamp.spice"
    assert (vcm, ibias, jobs) == (0.4, pytest.approx(0.25e-6), 1)
    assert fingers == {name: device.fingers for name, device in devices.items()}

    # Rc is swept once after the passes, and the model is taken again at the chosen Rc
    assert sizing_run.swept == [(sizing_run.work, 1, CANDIDATE.cc)]
    assert result.rc_rows == sizing_run.rows and result.rc_chosen is sizing_run.rows[0]
    cc, rc, sources = sizing_run.evaluated[0]
    assert len(sizing_run.evaluated) == 1 and (cc, rc) == (CANDIDATE.cc, result.rc.ohm) and result.candidate.rc == rc
    assert set(sources.values()) == {"netlist"}


# the stretch rows as the loop reports them: the worst corner of the noise and the offset summed in power
def test_size_objectives(sizing_run):
    result = sizing_run()
    noise, offset = result.objectives
    print(noise, offset, sep="\n")
    assert (noise.row, noise.where, noise.largest) == ("noise", "ss_hot", "folding sinks")
    assert noise.value == pytest.approx(400e-6) and noise.share == pytest.approx(0.8) and not noise.met
    assert (offset.row, offset.where, offset.largest) == ("offset_sigma", "tt", "folding sinks")
    assert offset.value == pytest.approx(math.hypot(6e-3, 9e-3)) and offset.share == pytest.approx(81 / 117)
    text = loop.sizes_text(result)
    assert 'row = "noise"' in text and "value = 400" in text and 'where = "ss_hot"' in text
    assert text.count("[[objective]]") == 2 and "met = false" in text


# the least gain margin of the chosen Rc against the design's, 12 dB
def test_size_gain_margin_past(sizing_run, sky130):
    reason = (rf"the largest least gain margin of the loop bench, 11\.99 dB at Rc {re.escape(str(rc_choices(sky130)[0]))}, "
              rf"is under the design's 12 dB")
    with pytest.raises(SizingError, match=reason) as caught:
        sizing_run(gain_margins=(12.0 * (1 - NUDGE), 11.0, 10.0))
    print(caught.value)
    assert sizing_run.written == [sizing_run.staged] and sizing_run.evaluated == []


def test_size_gain_margin_inside(sizing_run, sky130):
    result = sizing_run(gain_margins=(11.0, 12.0 * (1 + NUDGE), 10.0))
    print(f"Rc {result.rc}, least gain margin {result.rc_chosen.least_gm:.3f} dB")
    assert result.rc == rc_choices(sky130)[1] and result.rc_chosen is sizing_run.rows[1]
    assert [(cc, rc) for cc, rc, _ in sizing_run.evaluated] == [(CANDIDATE.cc, rc_choices(sky130)[1].ohm)]
    assert sizing_run.written == [sizing_run.staged, sizing_run.staged, sizing_run.out]


@pytest.mark.parametrize("order", ["low_first", "low_last"])
def test_size_table_saturation_past(sizing_run, order):
    margins = [Margin("vdd", "ff_hot", 0.2, "M10", 0.050 * (1 - NUDGE), "tables"),
               Margin("vdd", "ss_cold", 0.6, "M7", 0.080, "tables"),
               Margin("source", "ss_cold", 0.2, "M2", 0.0, "tables")]
    if order == "low_last":
        margins = margins[::-1]
    reason = r"M10 has 50\.0 mV of saturation margin at ff_hot, input 0\.2 V, by tables, under 50 mV"
    with pytest.raises(SizingError, match=reason) as caught:
        sizing_run(margins=margins)
    print(caught.value)
    assert sizing_run.written == [] and sizing_run.annotated == []


def test_size_table_saturation_inside(sizing_run):
    # the source tie's margin of 0 is not the chosen tie's, so it does not count
    margins = [Margin("vdd", "ff_hot", 0.2, "M10", 0.050 * (1 + NUDGE), "tables"),
               Margin("source", "ss_cold", 0.2, "M2", 0.0, "tables")]
    result = sizing_run(margins=margins)
    print("tie", result.tie, "margins", result.table_margins)
    assert result.tie == "vdd"
    assert sizing_run.written == [sizing_run.staged, sizing_run.staged, sizing_run.out]


@pytest.mark.parametrize("margin, level, reason", [
    (0.050 * (1 - NUDGE), 0.2, r"M10 has 50\.0 mV of saturation margin at ff_hot, input 0\.2 V, by ngspice, under 50 mV"),
    (0.050 * (1 + NUDGE), 0.2, None),
    (0.105, 0.2 + 0.0101, r"the follower gives 0\.2101 V for 0\.2 V at ff_hot"),
    (0.105, 0.2 - 0.0101, r"the follower gives 0\.1899 V for 0\.2 V at ff_hot"),
    (0.105, 0.2 + 0.0099, None),
    (0.105, 0.2 - 0.0099, None),
], ids=["margin_past", "margin_inside", "level_high_past", "level_low_past", "level_high_inside", "level_low_inside"])
def test_size_ngspice_checks(sizing_run, margin, level, reason):
    spice = [(Margin("vdd", "ss_cold", 0.6, "M7", 0.116, "ngspice"), 0.6001),
             (Margin("vdd", "ff_hot", 0.2, "M10", margin, "ngspice"), level)]
    print(f"margin {margin * 1e3:.2f} mV, level {level:.4f} V")
    if reason is None:
        result = sizing_run(spice=spice)
        assert result.spice_margins == spice
        assert sizing_run.written == [sizing_run.staged, sizing_run.staged, sizing_run.out]
    else:
        with pytest.raises(SizingError, match=reason) as caught:
            sizing_run(spice=spice)
        print(caught.value)
        assert sizing_run.written == [sizing_run.staged, sizing_run.staged]


def fake_table_margins(least_by_tie: dict):
    """table_margins giving each tie its least margin on M10 at ff_hot and 0.2 V, and more everywhere else."""
    def table_margins(design, devices, tables, corner, vin, tie):
        low = least_by_tie[tie] if (corner.name, vin) == ("ff_hot", 0.2) else 0.5
        return {"M11": 0.9, "M2": low + 0.01, "M8": low + 0.02, "M10": low, "M9": 1.2}
    return table_margins


@pytest.mark.parametrize("least_by_tie, chosen", [({"vdd": 0.10, "source": 0.20}, "source"),
                                                  ({"vdd": 0.20, "source": 0.10}, "vdd"),
                                                  ({"vdd": 0.15, "source": 0.15}, "vdd")],
                         ids=["source_larger", "vdd_larger", "equal"])
def test_choose_tie_takes_the_larger_least_margin(monkeypatch, design, limits, least_by_tie, chosen):
    monkeypatch.setattr(loop, "table_margins", fake_table_margins(least_by_tie))
    tie, margins = choose_tie(design, {}, {}, limits)
    print(least_by_tie, "->", tie)
    assert tie == chosen
    assert len(margins) == 2 * len(design.headroom_corners) * len(design.inputs)
    worst_of_tie = min((m for m in margins if m.tie == tie), key=lambda m: m.margin)
    assert (worst_of_tie.device, worst_of_tie.corner, worst_of_tie.vin) == ("M10", "ff_hot", 0.2)
    assert worst_of_tie.margin == least_by_tie[chosen]


def test_choose_tie_needs_the_headroom_corners(design, limits):
    strange = dataclasses.replace(design, headroom_corners=["ss_cold", "nocorner"])
    with pytest.raises(SizingError, match="headroom corners ss_cold, nocorner are not all in"):
        choose_tie(strange, {}, {}, limits)


def fake_evaluate(passing: tuple, calls: list):
    """evaluate that meets the rows only at the given Cc values in pF, whatever the Rc; every call is recorded."""
    def evaluate(kit, design, limits, points, cc, rc):
        cc_pf = round(cc * 1e12, 6)
        calls.append((cc_pf, rc))
        ok = cc_pf in passing
        reason = "meets every row with margin" if ok else f"fails at {cc_pf:g} pF with {rc:.1f} Ohm"
        return Candidate(cc, rc, 1.0, [], ok, reason)
    return evaluate


def tried_cc(last_pf: float) -> list[float]:
    """Every Cc of the committed design's range, 0.5 pF in steps of 0.05 pF, up to last_pf."""
    return [round(0.5 + 0.05 * k, 6) for k in range(round((last_pf - 0.5) / 0.05) + 1)]


@pytest.mark.parametrize("passing, cc_pf", [((0.9, 0.7), 0.7), ((0.7, 0.9), 0.7), ((0.6, 0.65), 0.6),
                                            ((0.65, 0.6), 0.6), ((0.5,), 0.5), ((3.0,), 3.0)],
                         ids=["larger_first", "smaller_first", "neighbours_smaller_first", "neighbours_larger_first",
                              "range_start", "range_end"])
def test_place_compensation_takes_the_smallest_cc(monkeypatch, sky130, design, limits, passing, cc_pf):
    assert design.cc_range == (0.5, 3.0, 0.05)
    smallest = rc_choices(sky130)[0].ohm
    calls = []
    monkeypatch.setattr(loop, "evaluate", fake_evaluate(passing, calls))
    chosen = place_compensation(sky130, design, limits, {}, print)
    print("tried", calls[:3], "...", calls[-2:])
    assert chosen.cc == pytest.approx(cc_pf * 1e-12, rel=1e-9) and chosen.ok

    # Rc at its smallest drawable value at every Cc, and each Cc tried once up to the first that passes
    assert chosen.rc == smallest and all(rc == smallest for _, rc in calls)
    assert [cc for cc, _ in calls] == tried_cc(cc_pf)


def test_place_compensation_none_passes(monkeypatch, sky130, design, limits):
    calls = []
    monkeypatch.setattr(loop, "evaluate", fake_evaluate((), calls))
    smallest = rc_choices(sky130)[0].ohm
    reason = rf"no Cc from 0\.5 to 3 pF meets the rows with margin; at 3 pF: fails at 3 pF with {smallest:.1f} Ohm"
    with pytest.raises(SizingError, match=reason) as caught:
        place_compensation(sky130, design, limits, {}, lambda text: None)
    print(caught.value)
    assert calls == [(cc, smallest) for cc in tried_cc(3.0)]
