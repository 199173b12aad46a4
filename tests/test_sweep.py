"""Load sweep: signoff sim output, limits, worst points and the command"""

import csv
import math
import os
import re
import stat
from dataclasses import replace
from pathlib import Path

import pytest

from ensign_poles.cli import main
from ensign_poles.sweep import (LOADS, Limit, OutputError, Point, SweepError, judge, least, read_loads, read_output,
                                read_setup, run_bench, sim_command, text_tables, value_of, worst)

from conftest import CASES

ROOT = Path(__file__).parent.parent
CONFIG = ROOT / "signoff" / "holdamp_sky130.toml"


@pytest.fixture(scope="module")
def setup():
    cwd = Path.cwd()
    os.chdir(ROOT)
    try:
        return read_setup(CONFIG.relative_to(ROOT))
    finally:
        os.chdir(cwd)


def recorded(name: str) -> str:
    return (CASES / name).read_text()


def fake_signoff(folder: Path, script: str) -> Path:
    """A signoff on the PATH that runs a shell script in place of the real one."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "signoff"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return folder


# the configuration
def test_setup_reads_the_rows(setup):
    print("reading", CONFIG.name)
    assert setup.corners == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
    assert setup.required["loop"] == ["idd_ua", "gain_db", "gbw_mhz", "pm_deg", "gm_db"]
    assert setup.required["step"] == ["settle_rise_us", "settle_fall_us"]
    assert setup.limits["loop.pm_deg"].least == 55 and setup.limits["loop.pm_deg"].most is None
    assert setup.limits["step.settle_rise_us"].most == 3
    assert "noise.noise_uvrms" not in setup.limits      # a stretch row gates nothing
    # the input-range row's vcm of 0.2 and 0.6 V adds no runs: the loop's vcm stays at dc_gain's 0.4 V
    assert setup.pinned["loop"] == {"vcm": "0.4"} and setup.pinned["step"] == {"vlow": "0.2", "vhigh": "0.6"}
    command = sim_command(setup.config, "loop", "tt", ["1p"], Path("runs"), 1, setup.pinned["loop"])
    assert command[command.index("--at") + 3] == "vcm=0.4" and command.count("--at") == 2


def test_missing_config_fails(tmp_path):
    print("a configuration that does not exist")
    with pytest.raises(SweepError, match="does not exist"):
        read_setup(tmp_path / "absent.toml")


def test_garbled_config_fails(tmp_path):
    print("a configuration that is not TOML, and one without a limits file")
    (tmp_path / "garbled.toml").write_text("include = [unclosed\n")
    with pytest.raises(SweepError, match="not valid TOML"):
        read_setup(tmp_path / "garbled.toml")
    (tmp_path / "bare.toml").write_text("[spice]\ninclude = []\n")
    with pytest.raises(SweepError, match="includes no limits file"):
        read_setup(tmp_path / "bare.toml")


def test_loads():
    print("load lists")
    assert read_loads(",".join(LOADS)) == list(LOADS) and len(LOADS) >= 8
    for bad, message in (("1p,1p", "twice"), ("2p,1p", "rise"), ("1n", "not a capacitance"), ("", "at least one")):
        with pytest.raises(SweepError, match=message):
            read_loads(bad)


# signoff sim output
def test_normal_output(setup):
    print("nine loads of the loop bench at tt")
    points = read_output(recorded("sweep_loop_normal.out"), "loop", "tt", list(LOADS))
    assert list(points) == list(LOADS)
    first, last = points["1p"], points["5p"]
    assert first.figures == {"idd_ua": [7.931], "gain_db": [87.604], "gbw_mhz": [2.092], "pm_deg": [89.169],
                             "gm_db": [13.338]}
    assert last.figures["pm_deg"] == [79.864] and last.cload_pf == 5
    assert not any(judge(point, setup).failed for point in points.values())


def test_step_output(setup):
    print("nine loads of the step bench at tt, with figures that no row names")
    points = read_output(recorded("sweep_step_normal.out"), "step", "tt", list(LOADS))
    assert points["5p"].figures["settle_fall_us"] == [1.1113] and points["5p"].figures["sr_fall"] == [0.53403]
    assert not any(judge(point, setup).failed for point in points.values())
    value, point = worst(list(points.values()), "step.settle_fall_us", setup.limits["step.settle_fall_us"])
    assert (value, point.load) == (1.1113, "5p")


def test_several_crossings(setup):
    print("two crossings printed as least..greatest")
    points = read_output(recorded("sweep_loop_crossings.out"), "loop", "ss_hot", ["1p", "3p"])
    point = points["1p"]
    assert point.figures["gbw_mhz"] == [1.6548, 41.5]
    assert point.figures["pm_deg"] == [-12.25, 90.014]
    assert value_of(point.figures["pm_deg"], setup.limits["loop.pm_deg"]) == -12.25
    assert value_of(point.figures["gbw_mhz"], setup.limits["loop.gbw_mhz"]) == 1.6548
    judge(point, setup)
    assert point.failed and any("pm_deg -12.25 is below 55" in problem for problem in point.problems)


def test_missing_figure_fails(setup):
    print("a bench that printed no pm_deg")
    points = read_output(recorded("sweep_loop_missing.out"), "loop", "ss_hot", ["1p", "3p"])
    for point in points.values():
        judge(point, setup)
        assert point.problems == ["pm_deg was not printed"]


def test_missing_gain_margin_fails(setup):
    print("a loop bench that printed no gm_db, which the sweep needs whether or not a row names it")
    points = read_output(recorded("sweep_loop_no_gm.out"), "loop", "tt", list(LOADS))
    for point in points.values():
        assert judge(point, setup).problems == ["gm_db was not printed"]


def test_garbled_output_fails():
    print("a garbled phase margin")
    with pytest.raises(OutputError, match=r"line 4 .* the figure 'pm_deg=8S.849' cannot be read"):
        read_output(recorded("sweep_loop_garbled.out"), "loop", "tt", list(LOADS))


def test_failed_run_fails(setup):
    print("an ngspice error in every run")
    points = read_output(recorded("sweep_loop_fault.out"), "loop", "ff_cold", ["1p", "5p"])
    for point in points.values():
        assert judge(point, setup).failed and point.fault.startswith("ngspice: Error")


def test_missed_rows_fail(setup):
    print("the vx_short_pm fault: phase margin below its row at 3 and 5 pF, above it at 1 pF")
    points = read_output(recorded("sweep_loop_missed.out"), "loop", "tt", ["1p", "3p", "5p"])
    assert not judge(points["1p"], setup).failed
    for load in ("3p", "5p"):
        point = judge(points[load], setup)
        assert point.problems == [f"pm_deg {point.figures['pm_deg'][0]:.5g} is below 55 (phase_margin, phase_margin_mismatch)"]


def test_absent_load_fails():
    print("a load that signoff sim printed no line for")
    points = read_output(recorded("sweep_loop_crossings.out"), "loop", "ss_hot", ["1p", "2p", "3p"])
    assert points["2p"].fault == "signoff sim printed no line for this point"


def test_unasked_lines_fail():
    print("lines of a load or corner that were not asked for")
    with pytest.raises(OutputError, match="cload=3p, which the sweep did not ask for"):
        read_output(recorded("sweep_loop_crossings.out"), "loop", "ss_hot", ["1p"])
    with pytest.raises(OutputError, match="of corner ss_hot, where only tt was run"):
        read_output(recorded("sweep_loop_crossings.out"), "loop", "tt", ["1p", "3p"])


# limits, each just past its bound
@pytest.mark.parametrize("name, inside, outside", [
    ("loop.idd_ua", 10.0, 10.001), ("loop.gain_db", 60.0, 59.999), ("loop.gbw_mhz", 1.0, 0.999),
    ("loop.pm_deg", 55.0, 54.999), ("step.settle_rise_us", 3.0, 3.001), ("step.settle_fall_us", 3.0, 3.001)])
def test_just_past_each_limit(setup, name, inside, outside):
    print(f"{name}: {inside} meets its row, {outside} does not")
    limit = setup.limits[name]
    assert limit.problem(inside) == "" and limit.problem(outside)


def test_negative_settling_fails(setup):
    print("a negative settling time meets a lone max only by being negative")
    assert "only by being negative" in setup.limits["step.settle_rise_us"].problem(-0.1)


def test_negative_among_several_fails(setup):
    print("a negative settling time among several values is the one that counts")
    limit = setup.limits["step.settle_fall_us"]
    assert value_of([-0.1, 0.5], limit) == -0.1 and value_of([0.5, 2.5], limit) == 2.5
    point = judge(Point("step", "tt", "1p", {"settle_rise_us": [0.5], "settle_fall_us": [-0.1, 0.5]}), setup)
    assert len(point.problems) == 1 and "only by being negative" in point.problems[0]


def test_none_value_fails(setup):
    print("a figure printed as none")
    point = judge(Point("step", "tt", "1p", {"settle_rise_us": [math.nan], "settle_fall_us": [1.0]}), setup)
    assert point.problems == ["settle_rise_us printed no number"]


# worst points, in both orders
def sweep_points(values: list[tuple[str, str, float]], name: str = "pm_deg") -> list[Point]:
    return [Point("loop", corner, load, {name: [value]}) for corner, load, value in values]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_is_least(setup, order):
    print("the least phase margin, in either order")
    points = sweep_points([("tt", "1p", 80.0), ("ff_hot", "5p", 65.75), ("ss_hot", "3p", 70.0)][::order])
    value, point = worst(points, "loop.pm_deg", setup.limits["loop.pm_deg"])
    assert (value, point.corner, point.load) == (65.75, "ff_hot", "5p")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_current_is_greatest(setup, order):
    print("the greatest supply current, in either order")
    points = sweep_points([("tt", "1p", 7.93), ("ff_hot", "1p", 8.10)][::order], "idd_ua")
    value, point = worst(points, "loop.idd_ua", setup.limits["loop.idd_ua"])
    assert (value, point.corner) == (8.10, "ff_hot")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_several_values(setup, order):
    print("the worst of two crossings at one point against one crossing at another")
    limit = setup.limits["loop.pm_deg"]
    points = [Point("loop", "tt", "1p", {"pm_deg": [60.0, 90.0]}), Point("loop", "ss_hot", "5p", {"pm_deg": [62.0]})][::order]
    value, point = worst(points, "loop.pm_deg", limit)
    assert (value, point.corner) == (60.0, "tt")


@pytest.mark.parametrize("order", [1, -1])
def test_least_gain_margin(order):
    print("the least gain margin, in either order, past a failed point")
    points = sweep_points([("tt", "1p", 4.9295), ("ss_hot", "1p", 4.5093), ("ff_cold", "5p", 8.8423)][::order], "gm_db")
    points.insert(1, Point("loop", "ff_hot", "1p", fault="ngspice: Error"))
    value, point = least(points, "loop.gm_db")
    assert (value, point.corner) == (4.5093, "ss_hot")


def test_gain_margin_tables(setup):
    print("the tables give the least gain margin while no row bounds it, and the worst once a row of 10 dB does")
    points = [judge(point, setup) for point in read_output(recorded("sweep_loop_normal.out"), "loop", "tt", list(LOADS)).values()]
    unbounded = {name: limit for name, limit in setup.limits.items() if name != "loop.gm_db"}
    text = "\n".join(text_tables(points, replace(setup, limits=unbounded), ["loop"], ["tt"], list(LOADS)))
    assert re.search(r"^loop\.gm_db +13\.34 +tt +1$", text, re.M)
    assert re.search(r"^5 +16\.45$", text, re.M)

    for least, status in ((10.0, "met"), (13.3, "met"), (13.4, "missed")):
        limits = setup.limits | {"loop.gm_db": Limit("gm_db", ["gain_margin"], "dB", least=least)}
        text = "\n".join(text_tables(points, replace(setup, limits=limits), ["loop"], ["tt"], list(LOADS)))
        assert re.search(rf"^loop\.gm_db +at least {least:g} +13\.34 +tt +1 +{status}$", text, re.M), (least, text)
        assert "Least value" not in text


def test_worst_skips_failed_points(setup):
    print("a failed point has no value to be worst")
    points = [Point("loop", "tt", "1p", fault="ngspice: Error"), *sweep_points([("ss_hot", "1p", 70.0)])]
    assert worst(points, "loop.pm_deg", setup.limits["loop.pm_deg"])[1].corner == "ss_hot"


def test_limit_with_both_bounds():
    print("a row with both bounds picks the value nearest either")
    limit = Limit("x", ["row"], "", least=0.0, most=10.0)
    assert value_of([1.0, 9.5], limit) == 9.5 and value_of([0.2, 9.5], limit) == 0.2


# the call of signoff sim
def test_signoff_error_fails_every_point(setup, tmp_path, monkeypatch):
    print("signoff sim that stops with exit 2")
    bin_folder = fake_signoff(tmp_path / "bin", "echo 'SIGNOFF ERROR: there is no bench step; there are: loop'\nexit 2\n")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    points, _ = run_bench(setup, "step", "tt", ["1p", "5p"], tmp_path / "out", 1)
    assert [point.fault for point in points] == ["signoff sim exited with 2: SIGNOFF ERROR: there is no bench step; "
                                                 "there are: loop"] * 2


def test_exit_one_without_a_failed_point_fails(setup, tmp_path, monkeypatch):
    print("signoff sim that exits 1 while every figure is read and within its rows")
    bin_folder = fake_signoff(tmp_path / "bin", f"cat '{CASES / 'sweep_loop_normal.out'}'\nexit 1\n")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    points, _ = run_bench(setup, "loop", "tt", list(LOADS), tmp_path / "out", 1)
    assert all(point.failed and "exited with 1" in point.problems[0] for point in points)


def test_missing_signoff_fails(setup, tmp_path, monkeypatch):
    print("no signoff on the PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    points, _ = run_bench(setup, "loop", "tt", ["1p"], tmp_path / "out", 1)
    assert points[0].fault == "signoff is not on the PATH"


def test_command_writes_its_files(tmp_path, monkeypatch):
    print("the sweep command with a signoff that runs the loop and has no step bench")
    script = (f"case \"$3\" in\n  loop) cat '{CASES / 'sweep_loop_normal.out'}'; exit 0;;\n"
              "  *) echo 'SIGNOFF ERROR: there is no bench step; there are: loop'; exit 2;;\nesac\n")
    bin_folder = fake_signoff(tmp_path / "bin", script)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.chdir(ROOT)
    out = tmp_path / "sweep"
    assert main(["sweep", "--kit", "sky130", "--corners", "tt", "--out", str(out), "--jobs", "1"]) == 1
    with open(out / "sweep.csv") as stream:
        assert stream.readline().startswith("# Generated by `ensign-poles sweep --kit sky130 --corners tt")
        rows = list(csv.DictReader(stream))
    assert len(rows) == len(LOADS) and all(row["status"] == "fail" for row in rows)
    assert rows[0]["loop.pm_deg"] == "89.169" and rows[0]["step.settle_rise_us"] == ""
    assert rows[0]["loop.gm_db"] == "13.338" and rows[-1]["loop.gm_db"] == "16.449"
    assert "step: signoff sim exited with 2" in rows[0]["problems"]
    text = (out / "sweep.txt").read_text()
    assert "9 of 18 runs pass" in text
    assert re.search(r"^loop\.pm_deg +at least 55 +79\.86 +tt +5 +met$", text, re.M)
    assert re.search(r"^step\.settle_rise_us +at most 3 +none +no point printed it$", text, re.M)
    assert re.search(r"^loop\.gm_db +at least 10 +13\.34 +tt +1 +met$", text, re.M)
    assert (out / "sweep.png").stat().st_size > 10_000


def test_unknown_kit_fails(capsys):
    print("a kit that does not exist")
    assert main(["sweep", "--kit", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err


@pytest.mark.parametrize("step, status", [(-0.01, "missed"), (0.01, "met")])
def test_worst_point_status_just_past_and_inside(setup, step, status):
    print(f"the worst phase margin {step:+g} deg from its row's bound reads {status}")
    bound = setup.limits["loop.pm_deg"].least
    points = sweep_points([("tt", "1p", bound + 10.0), ("ss_hot", "5p", bound + step)])
    text = "\n".join(text_tables(points, setup, ["loop"], ["tt", "ss_hot"], ["1p", "5p"]))
    line = next(line for line in text.splitlines() if re.match(r"^loop\.pm_deg +at least", line))
    print(line)
    assert line.split()[-1] == status and " ss_hot " in line
