"""Supply rejection, noise and offset benches against second simulations and an estimate"""

import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from ensign_poles.spice.runner import SpiceError, run_deck

from bench_checks import (BENCHES, CHARGE, CLOAD, CORNER, CheckError, Device, FigureError, LOADS, NOISE_START_HZ,
                          NOISE_STOP_HZ, NoiseParts, PAIR, RIPPLE_HZ, RIPPLE_PERIODS, VCM, compare_noise,
                          compare_offset, compare_psrr, compose, crossing, finger_prints, group, kit_header, netlist_fingers,
                          parse_figure, parse_noise_parts, parse_operating_point, read_columns, ripple_amplitude,
                          thermal_density)
from conftest import CASES


# the parsers
def test_figure_parser_reads_a_bench_output():
    value = parse_figure((CASES / "small_psrr_tt.out").read_text(), "psrr_db")
    print(f"psrr_db = {value}")
    assert value == pytest.approx(79.6434)


@pytest.mark.parametrize("case, name, message", [
    ("small_psrr_twice.out", "psrr_db", "psrr_db 2 times"),
    ("small_noise_garbled.out", "noise_uvrms", "unreadable noise_uvrms"),
    ("small_offset_nan.out", "offset_mv", "unreadable offset_mv"),
    ("small_psrr_tt.out", "offset_mv", "offset_mv 0 times"),
])
def test_figure_parser_refuses(case, name, message):
    print(f"parsing {name} in {case}")
    with pytest.raises(FigureError, match=message):
        parse_figure((CASES / case).read_text(), name)


def test_figure_parser_refuses_empty_output():
    with pytest.raises(FigureError, match="noise_uvrms 0 times"):
        parse_figure("", "noise_uvrms")


def test_operating_point_sums_the_fingers():
    devices = parse_operating_point((CASES / "noise_parts_short.out").read_text(), {"m1": 2, "m7": 1})
    print(devices)
    assert devices["m1"].gm == pytest.approx(2 * 3.260161e-06)
    assert devices["m1"].current == pytest.approx(2 * 1.900791e-07)
    assert devices["m7"].gm == pytest.approx(4.514683e-06)


def test_operating_point_refuses_a_missing_finger():
    with pytest.raises(FigureError, match=r"lacks gm of m1 fingers \[2\]"):
        parse_operating_point((CASES / "noise_parts_missing_finger.out").read_text(), {"m1": 2, "m7": 1})
    with pytest.raises(FigureError, match=r"lacks gm of m7 fingers \[2\]"):
        parse_operating_point((CASES / "noise_parts_short.out").read_text(), {"m1": 2, "m7": 2})


def test_operating_point_refuses_garbled_and_repeated_lines():
    good = "@m.xdut.xm1_1.msky130_fd_pr__pfet_01v8_lvt[gm] = 3.26e-06\n@m.xdut.xm1_1.msky130_fd_pr__pfet_01v8_lvt[id] = 1.9e-07\n"
    with pytest.raises(FigureError, match="unreadable operating point"):
        parse_operating_point(good.replace("3.26e-06", "3.26e-0x"), {"m1": 1})
    with pytest.raises(FigureError, match="twice"):
        parse_operating_point(good + good, {"m1": 1})


def test_noise_parts_split_by_device_and_source():
    parts = parse_noise_parts((CASES / "noise_parts_short.out").read_text())
    print(f"total {parts.total:.6g} V, {len(parts.generators)} generators")
    assert parts.total == pytest.approx(4.326791e-05)
    assert len(parts.generators) == 26
    assert math.sqrt(parts.power(source="1overf")) == pytest.approx(math.hypot(7.069388e-06, 2.953421e-05))
    assert math.sqrt(parts.power("m7", "id")) == pytest.approx(2.784017e-05)
    assert parts.power() == pytest.approx(parts.total**2, rel=1e-4)


def test_noise_parts_read_the_resistor_lines():
    text = (CASES / "noise_parts_resistor.out").read_text()
    parts = parse_noise_parts(text)
    resistor = sorted(name for name in parts.generators if name.startswith("r."))
    print(f"total {parts.total:.6g} V, resistor generators {resistor}")
    assert resistor == [f"r.xdut.xrc_1.x0.rend{k}.{source}" for k in (1, 2) for source in ("1overf", "thermal")]
    assert math.sqrt(parts.power(source="thermal")) == pytest.approx(math.sqrt(2) * 1.768990e-07, rel=1e-9)
    assert parts.power("r.xdut.xrc_1.x0.rend1.1overf") == 0.0 and len(parts.generators) == 30
    assert parts.power() == pytest.approx(parts.total**2, rel=1e-4)

    # a garbled value and a resistor line twice fail
    with pytest.raises(FigureError, match="unreadable noise total: 'onoise_total_r.xdut.xrc_1.x0.rend1_thermal = 1.7x"):
        parse_noise_parts(text.replace("rend1_thermal = 1.768990e-07", "rend1_thermal = 1.7x8990e-07"))
    with pytest.raises(FigureError, match="noise of r.xdut.xrc_1.x0.rend2.thermal twice"):
        parse_noise_parts(text + "onoise_total_r.xdut.xrc_1.x0.rend2_thermal = 1.768990e-07\n")


@pytest.mark.parametrize("case, message", [
    ("noise_parts_garbled.out", "unreadable noise total"),
    ("noise_parts_no_total.out", "onoise_total 0 times"),
    ("noise_parts_unbalanced.out", "add up to"),
    ("noise_parts_twice.out", "twice"),
])
def test_noise_parts_refuses(case, message):
    print(f"parsing {case}")
    with pytest.raises(FigureError, match=message):
        parse_noise_parts((CASES / case).read_text())


def test_noise_parts_refuses_a_total_alone():
    with pytest.raises(FigureError, match="no noise summary"):
        parse_noise_parts("onoise_total = 1.959291e-04\n")


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(SpiceError, match="wrote no"):
        read_columns(tmp_path / "psrr_tran.txt", 3)
    (tmp_path / "short.txt").write_text(" time v(vdd)\n 0.0 1.8\n 1e-7 1.8\n")
    with pytest.raises(SpiceError, match="columns"):
        read_columns(tmp_path / "short.txt", 3)


# the checks
def sine_record(amplitude: float, periods: float = 10, points: int = 100) -> tuple[np.ndarray, np.ndarray]:
    time = np.linspace(0, periods / RIPPLE_HZ, int(periods * points) + 1)
    return time, 0.4 + 3e-3 * time + amplitude * np.sin(2 * np.pi * RIPPLE_HZ * time + 0.7)


def test_ripple_fit_recovers_amplitude():
    for amplitude in (1e-6, 1e-2):
        time, values = sine_record(amplitude)
        fitted = ripple_amplitude(time, values, RIPPLE_HZ, RIPPLE_PERIODS)
        print(f"amplitude {amplitude:g} V fitted as {fitted:.6g} V")
        assert fitted == pytest.approx(amplitude, rel=1e-6)


def test_ripple_fit_refuses_bad_records():
    time, values = sine_record(1e-3, periods=4.9)
    with pytest.raises(CheckError, match="shorter than 5 periods"):
        ripple_amplitude(time, values, RIPPLE_HZ, RIPPLE_PERIODS)
    time, values = sine_record(1e-3, points=15)
    with pytest.raises(CheckError, match="fewer than 20 a period"):
        ripple_amplitude(time, values, RIPPLE_HZ, RIPPLE_PERIODS)
    time, values = sine_record(1e-3)
    values[-3] = np.nan
    with pytest.raises(CheckError, match="not a number"):
        ripple_amplitude(time, values, RIPPLE_HZ, RIPPLE_PERIODS)
    time, values = sine_record(1e-3)
    time[5], time[6] = time[6], time[5]
    with pytest.raises(CheckError, match="does not rise"):
        ripple_amplitude(time, values, RIPPLE_HZ, RIPPLE_PERIODS)


def test_psrr_comparison_limits():
    for sign in (1, -1):
        assert compare_psrr(80.0 + sign * 0.999, 80.0) == []
        assert compare_psrr(80.0, 80.0 + sign * 0.999) == []
        assert compare_psrr(80.0 + sign * 1.001, 80.0)
        assert compare_psrr(80.0, 80.0 + sign * 1.001)
    assert compare_psrr(float("nan"), 80.0)
    assert compare_psrr(80.0, float("nan"))


def test_crossing_in_both_directions():
    sweep = np.array([0.0, 1.0, 2.0, 3.0])
    falling = np.array([1.8, 1.5, 0.5, 0.1])
    assert crossing(sweep, falling, 1.0) == pytest.approx(1.5)
    assert crossing(sweep, falling[::-1], 1.0) == pytest.approx(1.5)
    assert crossing(sweep, falling, 1.5) == pytest.approx(1.0)


def test_crossing_refuses_none_several_and_nan():
    sweep = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(CheckError, match="0 times"):
        crossing(sweep, np.array([1.8, 1.7, 1.6, 1.5]), 1.0)
    with pytest.raises(CheckError, match="2 times"):
        crossing(sweep, np.array([1.8, 0.5, 1.5, 1.6]), 1.0)
    with pytest.raises(CheckError, match="not a number"):
        crossing(sweep, np.array([1.8, np.nan, 0.5, 0.1]), 1.0)
    with pytest.raises(CheckError, match="does not rise"):
        crossing(np.array([0.0, 2.0, 1.0, 3.0]), np.array([1.8, 1.5, 0.5, 0.1]), 1.0)


def test_offset_comparison_limits():
    for sign in (1, -1):
        assert compare_offset(0.15 + sign * 0.0999, 0.15) == []
        assert compare_offset(0.15, 0.15 + sign * 0.0999) == []
        assert compare_offset(0.15 + sign * 0.1001, 0.15)
        assert compare_offset(0.15, 0.15 + sign * 0.1001)
    assert compare_offset(float("nan"), 0.15)


def test_noise_comparison_limits():
    for bench, estimate in ((149.0, 100.0), (100.0, 149.0)):
        assert compare_noise(bench, estimate) == []
    for bench, estimate in ((151.0, 100.0), (100.0, 151.0)):
        assert compare_noise(bench, estimate)
    assert compare_noise(float("nan"), 100.0)
    assert compare_noise(100.0, 0.0)
    assert compare_noise(-100.0, 100.0)


def test_noise_comparison_catches_slips():
    # twice the amplitude, and V^2 read as V (in uV, 196 uV becomes 0.0384 uV)
    assert compare_noise(2 * 196.0, 196.0)
    assert compare_noise((196e-6) ** 2 * 1e6, 196.0)


def test_thermal_density_of_known_devices():
    devices = {name: Device(10e-6, 1e-6) for name in PAIR + LOADS}
    wanted = 2 * CHARGE * 6e-6 / (10e-6) ** 2
    assert thermal_density(devices) == pytest.approx(wanted)
    devices["m1"] = Device(0.0, 1e-6)
    devices["m2"] = Device(0.0, 1e-6)
    with pytest.raises(CheckError, match="gm of 0"):
        thermal_density(devices)


def test_noise_bench_sweep():
    sweeps = re.findall(r"^\s*noise\s+v\(out\)\s+vin\s+dec\s+(\d+)\s+(\S+)\s+(\S+)\s*$",
                        (BENCHES / "noise.sp").read_text(), re.MULTILINE)
    print(sweeps)
    assert len(sweeps) == 1
    points, start, stop = sweeps[0]
    assert int(points) >= 50 and start == "1" and stop.lower() == "1meg"


def test_psrr_bench_frequency():
    sweeps = re.findall(r"^\s*ac\s+(.*?)\s*$", (BENCHES / "psrr.sp").read_text(), re.MULTILINE)
    print(sweeps)
    assert sweeps == ["lin 1 10k 10k"]


# the second simulations on the transistor netlist
@pytest.fixture(scope="module")
def kit_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches_small_kit")
    header = kit_header()
    jobs = {
        "psrr": (BENCHES / "psrr.sp", "psrr_db"),
        "psrr_tran": (CASES / "psrr_tran.sp", "psrr_tran finished"),
        "noise": (BENCHES / "noise.sp", "noise_uvrms"),
        "noise_parts": (CASES / "noise_parts.sp", "noise_parts finished"),
        "offset": (BENCHES / "offset.sp", "offset_mv"),
        "offset_open": (CASES / "offset_open.sp", "offset_open finished"),
    }
    print(f"running {len(jobs)} decks at {CORNER} with CL {CLOAD}, each in its own ngspice")
    with ThreadPoolExecutor(len(jobs)) as pool:
        decks = {name: compose(deck, header) for name, (deck, _) in jobs.items()}
        decks["noise_parts"] = decks["noise_parts"].replace("\nop\n", "\nop\n" + "\n".join(finger_prints(PAIR + LOADS)) + "\n", 1)
        futures = {name: pool.submit(run_deck, decks[name], folder / name, finished)
                   for name, (_, finished) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def test_psrr_agrees_with_transient(kit_runs):
    bench_db = parse_figure(kit_runs["psrr"].output, "psrr_db")
    time, supply, output = read_columns(kit_runs["psrr_tran"].folder / "psrr_tran.txt", 3).T
    supply_amplitude = ripple_amplitude(time, supply, RIPPLE_HZ, RIPPLE_PERIODS)
    output_amplitude = ripple_amplitude(time, output, RIPPLE_HZ, RIPPLE_PERIODS)
    transient_db = 20 * math.log10(supply_amplitude / output_amplitude)
    print(f"ripple {supply_amplitude * 1e3:.5g} mV on vdd, {output_amplitude * 1e6:.5g} uV on out")
    print(f"psrr at 10 kHz: bench {bench_db:.4f} dB, transient {transient_db:.4f} dB")
    assert compare_psrr(bench_db, transient_db) == []


def test_noise_bench_matches_its_summary(kit_runs):
    bench_uv = parse_figure(kit_runs["noise"].output, "noise_uvrms")
    parts = parse_noise_parts(kit_runs["noise_parts"].output)
    print(f"noise bench {bench_uv:.5g} uV, onoise_total of the summary run {parts.total * 1e6:.5g} uV")
    assert bench_uv == pytest.approx(parts.total * 1e6, rel=1e-3)


def noise_estimate(kit_runs) -> tuple[float, float, NoiseParts]:
    """The thermal estimate in uV over the band, the flicker part of the summary in uV, and the summary."""
    devices = parse_operating_point(kit_runs["noise_parts"].output, netlist_fingers(PAIR + LOADS))
    parts = parse_noise_parts(kit_runs["noise_parts"].output)
    for name, device in devices.items():
        print(f"{name}: gm {device.gm * 1e6:.4g} uS, ID {device.current * 1e6:.4g} uA, gm/ID {device.gm / device.current:.3g}")

    # The closed loop crosses unity near 4 MHz, so it passes the whole band up to 1 MHz at a gain of one.
    density = thermal_density(devices)
    thermal_uv = math.sqrt(density * (NOISE_STOP_HZ - NOISE_START_HZ)) * 1e6
    flicker_uv = math.sqrt(parts.power(source="1overf")) * 1e6
    print(f"estimate: {math.sqrt(density) * 1e9:.4g} nV/rtHz thermal at the input, {thermal_uv:.4g} uV over the band")
    print(f".noise: {math.sqrt(parts.power(source='id')) * 1e6:.4g} uV channel thermal noise, {flicker_uv:.4g} uV flicker"
          f" of {parts.total * 1e6:.4g} uV ({parts.power(source='1overf') / parts.total**2:.0%} of the power)")
    for name in sorted({group(generator) for generator in parts.generators}, key=lambda name: -parts.power(name)):
        if parts.power(name) > 0.01 * parts.total**2:
            print(f"  {name}: {math.sqrt(parts.power(name, 'id')) * 1e6:.4g} uV thermal,"
                  f" {math.sqrt(parts.power(name, '1overf')) * 1e6:.4g} uV flicker")
    return thermal_uv, flicker_uv, parts


def test_noise_thermal_part_against_estimate(kit_runs):
    thermal_uv, _, parts = noise_estimate(kit_runs)
    simulated_uv = math.sqrt(parts.power(source="id")) * 1e6
    print(f"thermal noise: .noise {simulated_uv:.4g} uV, estimate {thermal_uv:.4g} uV")
    assert compare_noise(simulated_uv, thermal_uv) == []


def test_noise_bench_against_estimate(kit_runs):
    thermal_uv, flicker_uv, _ = noise_estimate(kit_runs)
    bench_uv = parse_figure(kit_runs["noise"].output, "noise_uvrms")
    estimate_uv = math.hypot(thermal_uv, flicker_uv)
    print(f"noise 1 Hz to 1 MHz: bench {bench_uv:.4g} uV, estimate {estimate_uv:.4g} uV"
          f" ({thermal_uv:.4g} uV thermal with {flicker_uv:.4g} uV flicker from .noise)")
    assert compare_noise(bench_uv, estimate_uv) == []


def test_offset_agrees_with_open_loop(kit_runs):
    bench_mv = parse_figure(kit_runs["offset"].output, "offset_mv")
    difference, output = read_columns(kit_runs["offset_open"].folder / "offset_open.txt", 2).T

    # In the follower inn equals out, so the open loop reaches the follower's output at inn - inp = offset.
    follower_out = VCM + bench_mv * 1e-3
    at_follower_mv = crossing(difference, output, follower_out) * 1e3
    at_vcm_mv = crossing(difference, output, VCM) * 1e3
    print(f"offset: bench {bench_mv:.5f} mV; open loop reaches the follower's output at inn - inp = {at_follower_mv:.5f} mV"
          f" and out = vcm at {at_vcm_mv:.5f} mV")
    assert compare_offset(bench_mv, at_follower_mv) == []
    assert compare_offset(bench_mv, at_vcm_mv) == []
