"""Supply rejection, noise and offset benches against second simulations and an estimate"""

import math
import re
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from ensign_poles.spice.runner import SpiceError, run_deck

import benchdecks
from conftest import CASES

ROOT = Path(__file__).parent.parent
BENCHES = ROOT / "benches"
DESIGN = ROOT / "designs" / "holdamp" / "sky130"

# the point of the second simulations
CORNER, TEMP, CLOAD = "tt", 27, "5p"
SUPPLY, VCM = 1.8, 0.4

# agreement of the checks
PSRR_TOLERANCE_DB = 1.0
NOISE_FACTOR = 1.5
OFFSET_TOLERANCE_MV = 0.1

# the ripple of the transient and the band of the noise bench
RIPPLE_HZ, RIPPLE_PERIODS = 10e3, 5
NOISE_START_HZ, NOISE_STOP_HZ = 1.0, 1e6

CHARGE = 1.602176634e-19

FIGURE = re.compile(r"^(\w+)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
OPERATING = re.compile(r"^@m\.xdut\.x(m\w+?)_(\d+)\.\S+\[(gm|id)\]\s*=\s*(.*?)\s*$")
NOISE_TOTAL = re.compile(r"^onoise_total(\.\S+)?\s*=\s*(.*?)\s*$")

# ngspice joins a resistor's name and its sources with underscores (onoise_total_r.NAME_thermal)
RESISTOR_NOISE = re.compile(r"^onoise_total_(r\.\S+?)(?:_(1overf|thermal))?(?=\s*=)")

# the devices of the estimate, by their names in the netlist
PAIR = ("m1", "m2")
LOADS = ("m3", "m4", "m7", "m8")


class FigureError(ValueError):
    """A bench or deck output with a missing, repeated or unreadable value."""


class CheckError(ValueError):
    """Data that a check cannot judge: too short, out of order, not a number or without the crossing it needs."""


# parsers
def parse_figure(output: str, name: str) -> float:
    """The one value that a bench printed as `name = number`."""
    found = []
    for number, line in enumerate(output.splitlines(), 1):
        match = FIGURE.match(line.strip())
        if not match or match.group(1) != name:
            continue
        if not NUMBER.fullmatch(match.group(2)):
            raise FigureError(f"line {number} of the output has an unreadable {name}: '{line.strip()}'")
        found.append(float(match.group(2)))
    if len(found) != 1:
        raise FigureError(f"the output holds {name} {len(found)} times, where it must hold it once")
    return found[0]


@dataclass
class Device:
    gm: float
    current: float


def parse_operating_point(output: str, fingers: dict[str, int]) -> dict[str, Device]:
    """gm and drain current of each device, summed over its fingers; every finger must be printed once."""
    values = {}
    for number, line in enumerate(output.splitlines(), 1):
        if not line.startswith("@m.xdut."):
            continue
        match = OPERATING.match(line.strip())
        if not match or not NUMBER.fullmatch(match.group(4)):
            raise FigureError(f"line {number} of the output is an unreadable operating point: '{line.strip()}'")
        device, finger, quantity, text = match.groups()
        key = (device, int(finger), quantity)
        if key in values:
            raise FigureError(f"the output holds {quantity} of {device} finger {finger} twice")
        values[key] = float(text)

    devices = {}
    for device, count in fingers.items():
        sums = {}
        for quantity in ("gm", "id"):
            missing = [finger for finger in range(1, count + 1) if (device, finger, quantity) not in values]
            if missing:
                raise FigureError(f"the output lacks {quantity} of {device} fingers {missing}")
            sums[quantity] = sum(abs(values[(device, finger, quantity)]) for finger in range(1, count + 1))
        devices[device] = Device(sums["gm"], sums["id"])
    return devices


@dataclass
class NoiseParts:
    total: float
    generators: dict[str, float]

    def power(self, device: str | None = None, source: str | None = None) -> float:
        """Integrated output noise power in V^2 of the generators of one device, one source or both."""
        return sum(value**2 for name, value in self.generators.items()
                   if (device is None or group(name) == device) and (source is None or name.rsplit(".", 1)[1] == source))


def group(name: str) -> str:
    """The netlist device (m1, m7, mb2) of a noise generator of a finger."""
    match = re.match(r"m\.xdut\.x(m\w+?)_\d+\.", name)
    return match.group(1) if match else name


def dotted(line: str) -> str:
    """A resistor's noise line in the dotted form of the MOS lines (onoise_total.r.NAME.thermal)."""
    return RESISTOR_NOISE.sub(lambda match: f"onoise_total.{match.group(1)}" + (f".{match.group(2)}" if match.group(2)
                                                                                  else ""), line)


def parse_noise_parts(output: str) -> NoiseParts:
    """onoise_total and its per-generator summary, which must add up to it in power."""
    total, entries = [], {}
    for number, line in enumerate(output.splitlines(), 1):
        if not line.startswith("onoise_total"):
            continue
        match = NOISE_TOTAL.match(dotted(line.strip()))
        if not match or not NUMBER.fullmatch(match.group(2)):
            raise FigureError(f"line {number} of the output is an unreadable noise total: '{line.strip()}'")
        name, value = match.group(1), float(match.group(2))
        if name is None:
            total.append(value)
        elif name[1:] in entries:
            raise FigureError(f"the output holds the noise of {name[1:]} twice")
        else:
            entries[name[1:]] = value
    if len(total) != 1:
        raise FigureError(f"the output holds onoise_total {len(total)} times, where it must hold it once")
    if not entries:
        raise FigureError("the output holds no noise summary of the generators")

    # a device's line is the sum of the generator lines below it
    devices = {name for name in entries if any(other.startswith(name + ".") for other in entries)}
    generators = {name: value for name, value in entries.items() if name not in devices}
    for device in devices:
        parts = sum(value**2 for name, value in generators.items() if name.startswith(device + "."))
        if not math.isclose(parts, entries[device] ** 2, rel_tol=1e-4):
            raise FigureError(f"the generators of {device} add up to {math.sqrt(parts):.6g} V, not {entries[device]:.6g} V")
    parts = sum(value**2 for value in generators.values())
    if not math.isclose(parts, total[0] ** 2, rel_tol=1e-4):
        raise FigureError(f"the generators add up to {math.sqrt(parts):.6g} V, not onoise_total {total[0]:.6g} V")
    return NoiseParts(total[0], generators)


def netlist_fingers(devices) -> dict[str, int]:
    """How many fingers each named device has in the netlist."""
    counts = Counter(match.group(1).lower() for match in
                     re.finditer(r"^X(M\w+?)_\d+\s", (DESIGN / "holdamp.spice").read_text(), re.MULTILINE))
    missing = [device for device in devices if not counts[device]]
    if missing:
        raise FigureError(f"the netlist has no fingers of {missing}")
    return {device: counts[device] for device in devices}


def read_columns(path: Path, columns: int) -> np.ndarray:
    """The rows of a wrdata file with one scale and columns - 1 vectors."""
    if not path.is_file():
        raise SpiceError(f"the run wrote no {path.name}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"unreadable {path}: {error}") from None
    if data.shape[1] != columns or data.shape[0] < 2:
        raise SpiceError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not {columns}")
    return data


# checks
def ripple_amplitude(time: np.ndarray, values: np.ndarray, frequency: float, periods: int) -> float:
    """Amplitude of the sine at frequency over the last periods, fitted with an offset and a drift."""
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise CheckError("the transient holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise CheckError("the transient's time does not rise at every point")
    start = time[-1] - periods / frequency
    if start < time[0]:
        raise CheckError(f"the transient lasts {time[-1] - time[0]:.4g} s, shorter than {periods} periods")
    window = time >= start
    if np.count_nonzero(window) < 20 * periods:
        raise CheckError(f"the last {periods} periods hold {np.count_nonzero(window)} points, fewer than 20 a period")
    t = time[window] - start
    basis = np.column_stack([np.ones_like(t), t, np.sin(2 * np.pi * frequency * t), np.cos(2 * np.pi * frequency * t)])
    fit, *_ = np.linalg.lstsq(basis, values[window], rcond=None)
    return float(math.hypot(fit[2], fit[3]))


def compare_psrr(bench_db: float, transient_db: float, tolerance: float = PSRR_TOLERANCE_DB) -> list[str]:
    if not abs(bench_db - transient_db) <= tolerance:
        return [f"the bench gives {bench_db:.4g} dB and the transient {transient_db:.4g} dB, more than {tolerance} dB apart"]
    return []


def crossing(sweep: np.ndarray, values: np.ndarray, target: float) -> float:
    """The sweep value where values pass target, interpolated between the points around it; exactly one passage."""
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(values)) and math.isfinite(target)):
        raise CheckError("the sweep holds a value that is not a number")
    if np.any(np.diff(sweep) <= 0):
        raise CheckError("the sweep does not rise at every point")
    side = values >= target
    passages = np.flatnonzero(side[:-1] != side[1:])
    if len(passages) != 1:
        raise CheckError(f"the sweep passes {target:.6g} {len(passages)} times, where it must pass it once")
    k = passages[0]
    share = (target - values[k]) / (values[k + 1] - values[k])
    return float(sweep[k] + share * (sweep[k + 1] - sweep[k]))


def compare_offset(bench_mv: float, sweep_mv: float, tolerance: float = OFFSET_TOLERANCE_MV) -> list[str]:
    if not abs(bench_mv - sweep_mv) <= tolerance:
        return [f"the bench gives {bench_mv:.4g} mV and the open-loop sweep {sweep_mv:.4g} mV, more than {tolerance} mV apart"]
    return []


def thermal_density(devices: dict[str, Device]) -> float:
    """Input-referred thermal noise density in V^2/Hz of the pair, the sinks and the mirror.

    Each device sits in weak to moderate inversion (gm/ID 11 to 19 at tt), so its drain noise is
    taken as the shot noise 2 q ID, which is 4 kT gamma gm with gamma = n/2. The noise current of
    each of the six devices reaches the first stage's output at a gain of one, through the cascode
    or the mirror, and the pair turns an input voltage into gm1 times as much current.
    """
    gm1 = (devices["m1"].gm + devices["m2"].gm) / 2
    if not gm1 > 0:
        raise CheckError(f"the input pair has a gm of {gm1} S")
    currents = sum(devices[name].current for name in PAIR + LOADS)
    return 2 * CHARGE * currents / gm1**2


def compare_noise(bench_uv: float, estimate_uv: float, factor: float = NOISE_FACTOR) -> list[str]:
    if not (bench_uv > 0 and estimate_uv > 0):
        return [f"the bench gives {bench_uv} uV and the estimate {estimate_uv} uV, where both must be positive"]
    ratio = max(bench_uv / estimate_uv, estimate_uv / bench_uv)
    if not ratio <= factor:
        return [f"the bench gives {bench_uv:.4g} uV and the estimate {estimate_uv:.4g} uV, a factor of {ratio:.3g} apart"]
    return []


# decks
def compose(deck: Path, header: list[str]) -> str:
    """A runnable deck: the title line of deck, the given header and parameters, then the rest of deck."""
    lines = deck.read_text().splitlines()
    parameters = f".param vdd={SUPPLY} cload={CLOAD} vcm={VCM}"
    return "\n".join([lines[0], *header, parameters, *lines[1:]]) + "\n"


def kit_header() -> list[str]:
    return benchdecks.kit_header(CORNER, TEMP)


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
        futures = {name: pool.submit(run_deck, compose(deck, header), folder / name, finished)
                   for name, (deck, finished) in jobs.items()}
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
