"""Step bench against the slewing currents and linear stand-ins"""

import importlib.util
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from ensign_poles.cores import core_count
from ensign_poles.spice.runner import SpiceError, run_deck

import benchdecks
from conftest import CASES

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "benches" / "step.sp"
DESIGN = ROOT / "designs" / "holdamp" / "sky130"

# the point of the transistor run
CORNER, TEMP, CLOAD = "tt", 27, "5p"

# M10 alone slews the falling output, so its rate must follow I10/(CL + Cc) closely. The bound lies
# under Cc/(CL + Cc), about 10 % at 5 pF, so that a rate of I10/CL fails it. The rising output rings
# while it slews, and the current in Cc overshoots the tail current by about a fifth before v1
# settles, so the rise gets a wider bound.
FALL_TOLERANCE = 0.05
RISE_TOLERANCE = 0.3

# stand-in parameters, in SI units
SUPPLY, VLOW, VHIGH, IBIAS = 1.8, 0.2, 0.6, 0.25e-6
STANDIN_CLOAD = 5e-12
STEP = VHIGH - VLOW
BAND = 1e-3 * STEP
NEAR = 0.05 * STEP

FIGURE = re.compile(r"^(\w+)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
NAMES = ("settle_rise_us", "settle_fall_us", "slew_rise_us", "slew_fall_us", "sr_rise", "sr_fall")

# how each kind of sizes.toml is named inside the kit's subcircuits
MODELS = {"nfet": "nfet_01v8", "pfet": "pfet_01v8", "pfet_lvt": "pfet_01v8_lvt"}


class FigureError(ValueError):
    """A bench output with a missing, repeated or unreadable figure."""


def parse_figures(output: str) -> dict[str, float]:
    """The six figures that the step bench printed; anything missing or unreadable raises FigureError."""
    found = {name: [] for name in NAMES}
    for number, line in enumerate(output.splitlines(), 1):
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in found:
            continue
        name, text = match.groups()
        if not NUMBER.fullmatch(text):
            raise FigureError(f"line {number} of the bench output has an unreadable {name}: '{line.strip()}'")
        found[name].append(float(text))
    for name, values in found.items():
        if len(values) != 1:
            raise FigureError(f"the bench printed {name} {len(values)} times, where it must print it once")
    return {name: values[0] for name, values in found.items()}


def bench_timing() -> dict[str, float]:
    """Edges, half period, time step and tolerance of the bench, read from its source and tran lines."""
    text = BENCH.read_text()
    pulse = re.search(r"^vin\s+inp\s+0\s+pulse\(\{vlow\}\s+\{vhigh\}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\)",
                      text, re.MULTILINE)
    tran = re.findall(r"^\s*tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    reltol = re.findall(r"^\.options\b.*\breltol=(\S+)", text, re.MULTILINE)
    if not pulse or len(tran) != 1 or len(reltol) != 1:
        raise ValueError(f"{BENCH} has no pulse input, {len(tran)} tran lines and {len(reltol)} reltol options")
    delay, rise, fall, width, _ = (spice_number(value) for value in pulse.groups())
    step, stop, _, most = (spice_number(value) for value in tran[0])
    return {"delay": delay, "rise": rise, "fall": fall, "half": width + (rise + fall) / 2, "step": step,
            "stop": stop, "max_step": most, "reltol": spice_number(reltol[0]),
            "last_half": stop - (delay + rise + width + fall / 2)}


def spice_number(text: str) -> float:
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"unreadable number '{text}'")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def compose(deck: str, cload: str, header: list[str]) -> str:
    """A runnable deck: the title line of deck, the given header and parameters, then the rest of deck."""
    lines = deck.splitlines()
    parameters = f".param vdd={SUPPLY} cload={cload} vlow={VLOW} vhigh={VHIGH}"
    return "\n".join([lines[0], *header, parameters, *lines[1:]]) + "\n"


# the parser
def test_parser_reads_every_figure():
    figures = parse_figures((CASES / "step_figures_tt.out").read_text())
    print(figures)
    assert figures["settle_rise_us"] == pytest.approx(0.3616521)
    assert figures["sr_fall"] == pytest.approx(0.5340261)


@pytest.mark.parametrize("case, message", [
    ("step_figures_no_sr_fall.out", "sr_fall 0 times"),
    ("step_figures_twice.out", "settle_fall_us 2 times"),
    ("step_figures_garbled.out", "unreadable slew_rise_us"),
    ("step_figures_nan.out", "unreadable settle_rise_us"),
])
def test_parser_refuses(case, message):
    print(f"parsing {case}")
    with pytest.raises(FigureError, match=message):
        parse_figures((CASES / case).read_text())


def test_parser_refuses_empty_output():
    with pytest.raises(FigureError, match="settle_rise_us 0 times"):
        parse_figures("")


# the bench's settings
def test_bench_settings():
    timing = bench_timing()
    print(timing)
    assert timing["rise"] <= 10e-9 and timing["fall"] <= 10e-9
    assert timing["half"] >= 10e-6 and timing["last_half"] >= 10e-6
    # 2 ns holds on the committed amplifier, which does not ring (test_convergence_of_the_committed_amplifier)
    assert timing["max_step"] <= 2e-9 and timing["step"] <= timing["max_step"]
    assert timing["reltol"] <= 1e-5


def test_bench_timing_refuses_a_garbled_number():
    with pytest.raises(ValueError, match="unreadable number"):
        spice_number("5 ns")


# the script that halves the step
SCRIPT = importlib.util.spec_from_file_location("step_convergence", ROOT / "doc" / "step_convergence.py")
convergence = importlib.util.module_from_spec(SCRIPT)
SCRIPT.loader.exec_module(convergence)


def test_convergence_halves_the_step():
    deck, most = convergence.halved("* title\ntran 0.5n 25.01u 0 0.5n\n.end\n")
    print(deck)
    assert most == pytest.approx(0.5e-9) and "\ntran 2.5e-10 25.01u 0 2.5e-10\n" in deck
    assert convergence.halved(BENCH.read_text())[1] == pytest.approx(bench_timing()["max_step"])


@pytest.mark.parametrize("deck, message", [
    ("* no tran\n.end\n", "0 tran lines"),
    ("tran 1n 2u 0 1n\ntran 1n 2u 0 1n\n", "2 tran lines"),
    ("tran 2n 2u 0 1n\n", "coarser than its maximum step"),
    ("tran 1 ns 2u 0 1n\n", "0 tran lines"),
    ("tran 1n 2u 0 1x\n", "unreadable time"),
])
def test_convergence_refuses_a_deck(deck, message):
    with pytest.raises(convergence.ConvergenceError, match=message):
        convergence.halved(deck)


def test_convergence_config_names_the_bench_once():
    config = (ROOT / "signoff" / "holdamp_sky130.toml").read_text()
    text = convergence.scratch_config(config, Path("/tmp/scratch/step_h.sp"))
    assert 'deck = "/tmp/scratch/step_h.sp"' in text and 'deck = "benches/step.sp"' not in text
    with pytest.raises(convergence.ConvergenceError, match="0 times"):
        convergence.scratch_config(config.replace("benches/step.sp", "benches/other.sp"), Path("/tmp/step.sp"))


def test_convergence_of_the_committed_amplifier(tmp_path):
    # the bench's maximum step against half of it on the committed netlist, at the two points of the script
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "step_convergence.py"), "--jobs", str(min(4, core_count())),
                           "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert "halving the step moves every settling figure by at most 1 %" in done.stdout


def test_convergence_reads_the_run_line():
    figures = convergence.read_run_line((CASES / "step_convergence_sim.out").read_text(), "ss_cold", "1p")
    print(figures)
    assert figures["settle_rise_us"] == 0.4317 and figures["settle_fall_us"] == 0.59627


@pytest.mark.parametrize("case, corner, load, message", [
    ("step_convergence_missing.out", "ss_cold", "1p", "no settle_fall_us"),
    ("step_convergence_garbled.out", "ss_cold", "1p", "settle_fall_us=0.5..0.6"),
    ("step_convergence_failed.out", "ss_cold", "1p", "ngspice: Error"),
    ("step_convergence_sim.out", "ss_cold", "5p", "0 run lines"),
    ("step_convergence_sim.out", "ss_hot", "1p", "0 run lines"),
    ("step_convergence_twice.out", "ss_cold", "1p", "2 run lines"),
])
def test_convergence_refuses_a_run(case, corner, load, message):
    print(f"reading {case} for {corner} with {load}F")
    with pytest.raises(convergence.ConvergenceError, match=re.escape(message)):
        convergence.read_run_line((CASES / case).read_text(), corner, load)


@pytest.mark.parametrize("coarse, fine, passes", [
    (1.0, 1.0099, True), (1.0, 1.0101, False), (1.0, 0.9901, True), (1.0, 0.9899, False),
    (1.0099, 1.0, True), (1.0102, 1.0, False),
])
def test_convergence_limit_just_inside_and_past(coarse, fine, passes):
    failures = convergence.judge([("ss_cold", "1p", "settle_fall_us", coarse, fine)])
    print(f"{coarse} to {fine}: {failures}")
    assert (not failures) == passes


def test_convergence_refuses_a_settling_time_of_zero():
    with pytest.raises(convergence.ConvergenceError, match="not positive"):
        convergence.judge([("ss_hot", "5p", "settle_rise_us", 0.0, 0.5)])


# linear and slewing stand-ins of the amplifier, each with a known answer
STANDINS = {
    # one pole of 0.5 us
    "one_pole": "e1 n1 vss inp vss 1\nr1 n1 out 100k",
    # two poles at 2 MHz with Q of 1, which rings through the band three times
    "two_pole": "e1 n1 vss inp vss 1\nr1 n1 n2 15915\nl1 n2 out 1.2665m",
    # a transconductor of 100 uS in feedback that slews at 10 uA up and 2 uA down, and the reverse
    "slew_fast_rise": "b1 vss out i = max(min(100u*(v(inp) - v(inn)), 10u), -2u)",
    "slew_fast_fall": "b1 vss out i = max(min(100u*(v(inp) - v(inn)), 2u), -10u)",
    # a pole of 5 us, which does not settle in a half
    "never": "e1 n1 vss inp vss 1\nr1 n1 out 1meg",
    # poles whose last exit falls just before and just after three quarters of the half
    "quarter_inside": "e1 n1 vss inp vss 1\nr1 n1 out 260k",
    "quarter_past": "e1 n1 vss inp vss 1\nr1 n1 out 268k",
    # gains just inside and just past 10 % from one, with a pole of 0.1 us
    "gain_0.91": "e1 n1 vss inp vss 0.91\nr1 n1 out 20k",
    "gain_0.89": "e1 n1 vss inp vss 0.89\nr1 n1 out 20k",
    "gain_1.09": "e1 n1 vss inp vss 1.09\nr1 n1 out 20k",
    "gain_1.11": "e1 n1 vss inp vss 1.11\nr1 n1 out 20k",
    # an output held at ground
    "dead": "r1 out vss 1k",
}


def standin_deck(name: str) -> str:
    subcircuit = [".subckt holdamp vdd vss inp inn out ibias", STANDINS[name],
                  "rbias ibias vss 1meg", "rsupply vdd vss 1meg", ".ends holdamp"]
    return compose(BENCH.read_text(), f"{STANDIN_CLOAD:g}", [f".param ibias={IBIAS:g}", *subcircuit])


@pytest.fixture(scope="module")
def standin_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("standins")
    runs = {}
    for name in STANDINS:
        print(f"running the step bench on the {name} stand-in")
        output = run_deck(standin_deck(name), folder / name, finished="sr_fall").output
        runs[name] = (parse_figures(output), output)
        print(f"  {runs[name][0]}")
    return runs


def one_pole(tau: float, half: float) -> dict[str, float]:
    """Figures of a single pole, with the band around the output at the end of the half."""
    remainder = math.exp(-half / tau)
    settle = tau * math.log(1 / (1e-3 + remainder)) * 1e6
    slew = tau * math.log(STEP / NEAR) * 1e6
    rate = STEP / tau / 1e6
    return {"settle_rise_us": settle, "settle_fall_us": settle, "slew_rise_us": slew, "slew_fall_us": slew,
            "sr_rise": rate, "sr_fall": rate}


def two_pole(resistance: float, inductance: float, capacitance: float, ramp: float) -> dict[str, float]:
    """Figures of the series RLC follower, from its step response averaged over the input ramp."""
    w0 = 1 / math.sqrt(inductance * capacitance)
    zeta = resistance / 2 * math.sqrt(capacitance / inductance)
    wd = w0 * math.sqrt(1 - zeta**2)
    grid = np.arange(0, 10e-6, 0.1e-9)

    def response(time):
        time = np.maximum(time, 0)
        return 1 - np.exp(-zeta * w0 * time) * (np.cos(wd * time) + zeta / math.sqrt(1 - zeta**2) * np.sin(wd * time))

    # the edge lies at the middle of the ramp
    output = STEP * np.mean([response(grid + ramp / 2 - ramp * (k + 0.5) / 50) for k in range(50)], axis=0)
    distance = np.abs(output - output[-1])
    settle = grid[np.flatnonzero(distance > BAND)[-1]] * 1e6
    slew = grid[np.argmax(distance <= NEAR)] * 1e6
    width = 50
    rate = float(np.max(output[width:] - output[:-width])) / (width * 0.1e-9) / 1e6
    return {"settle_rise_us": settle, "settle_fall_us": settle, "slew_rise_us": slew, "slew_fall_us": slew,
            "sr_rise": rate, "sr_fall": rate}


def slewing(gm: float, current: float, capacitance: float) -> tuple[float, float, float]:
    """Settling and slewing time in us and slew rate in V/us of a clamped transconductor into a capacitor."""
    tau = capacitance / gm
    rate = current / capacitance
    linear = current / gm
    slewed = (STEP - linear) / rate
    settle = slewed + tau * math.log(linear / BAND)
    slew = slewed + tau * math.log(linear / NEAR) if linear > NEAR else (STEP - NEAR) / rate
    return settle * 1e6, slew * 1e6, rate / 1e6


def expected(name: str) -> dict[str, float]:
    timing = bench_timing()
    if name == "one_pole":
        return one_pole(100e3 * STANDIN_CLOAD, timing["half"])
    if name == "two_pole":
        return two_pole(15915, 1.2665e-3, STANDIN_CLOAD, timing["rise"])
    if name.startswith("slew_"):
        fast = slewing(100e-6, 10e-6, STANDIN_CLOAD)
        slow = slewing(100e-6, 2e-6, STANDIN_CLOAD)
        rise, fall = (fast, slow) if name == "slew_fast_rise" else (slow, fast)
        return {"settle_rise_us": rise[0], "slew_rise_us": rise[1], "sr_rise": rise[2],
                "settle_fall_us": fall[0], "slew_fall_us": fall[1], "sr_fall": fall[2]}
    raise KeyError(name)


@pytest.mark.parametrize("name", ["one_pole", "two_pole", "slew_fast_rise", "slew_fast_fall"])
def test_standin_figures(standin_runs, name):
    figures, _ = standin_runs[name]
    wanted = expected(name)
    for figure in NAMES:
        print(f"{name}: {figure} {figures[figure]:.5g} against {wanted[figure]:.5g}")
    for figure in NAMES:
        assert figures[figure] == pytest.approx(wanted[figure], rel=0.02), figure


def test_two_pole_rings_through_the_band(standin_runs):
    figures, _ = standin_runs["two_pole"]
    # the last exit lies after the first overshoot, which a first entry into the band would miss
    assert figures["settle_rise_us"] > 3 * figures["slew_rise_us"]


def test_standin_that_never_settles_gets_the_whole_half(standin_runs):
    figures, output = standin_runs["never"]
    half = bench_timing()["half"] * 1e6
    print(f"never: {figures}, half {half:.4g} us")
    assert "last quarter of its half" in output
    for figure in ("settle_rise_us", "settle_fall_us"):
        assert figures[figure] == pytest.approx(half, abs=0.05)


def test_quarter_limit_just_inside_and_past(standin_runs):
    half = bench_timing()["half"]
    inside, _ = standin_runs["quarter_inside"]
    past, output = standin_runs["quarter_past"]
    wanted = one_pole(260e3 * STANDIN_CLOAD, half)["settle_rise_us"]
    print(f"quarter inside: {inside}, {wanted:.4g} us expected; past: {past}")
    assert wanted < 0.75 * half * 1e6 < one_pole(268e3 * STANDIN_CLOAD, half)["settle_rise_us"]
    for figure in ("settle_rise_us", "settle_fall_us"):
        assert inside[figure] == pytest.approx(wanted, rel=0.01)
        assert past[figure] == pytest.approx(half * 1e6, abs=0.05)
    assert "last quarter of its half" in output


@pytest.mark.parametrize("gain, passes", [(0.91, True), (0.89, False), (1.09, True), (1.11, False)])
def test_step_size_limit_just_inside_and_past(standin_runs, gain, passes):
    figures, output = standin_runs[f"gain_{gain}"]
    half = bench_timing()["half"] * 1e6
    wanted = 0.1 * math.log(gain * STEP / BAND)
    print(f"gain {gain}: {figures}, {wanted:.4g} us expected if it passes")
    for figure in ("settle_rise_us", "settle_fall_us"):
        if passes:
            assert figures[figure] == pytest.approx(wanted, rel=0.02)
        else:
            assert figures[figure] == pytest.approx(half, abs=0.05)
    assert ("where the input moved" in output) != passes


def test_dead_output_gets_the_whole_half(standin_runs):
    figures, output = standin_runs["dead"]
    half = bench_timing()["half"] * 1e6
    print(f"dead: {figures}")
    assert figures["settle_rise_us"] == pytest.approx(half, abs=0.05)
    assert figures["settle_fall_us"] == pytest.approx(half, abs=0.05)
    assert "moved by 0" in output


def test_input_without_step_gets_the_whole_run(tmp_path):
    deck = standin_deck("one_pole").replace(f"vhigh={VHIGH}", f"vhigh={VLOW}")
    output = run_deck(deck, tmp_path / "flat", finished="sr_fall").output
    figures = parse_figures(output)
    stop = bench_timing()["stop"] * 1e6
    print(f"flat input: {figures}")
    assert "it has no edge" in output
    assert figures["settle_rise_us"] == pytest.approx(stop) and figures["settle_fall_us"] == pytest.approx(stop)


# the slewing currents on the transistor netlist
def kit_header() -> list[str]:
    return benchdecks.kit_header(CORNER, TEMP)


def sizes() -> dict:
    return tomllib.loads((DESIGN / "sizes.toml").read_text())


def finger_currents(device: str) -> str:
    """The sum of a device's finger currents as an ngspice expression."""
    entry = sizes()["device"][device]
    model = MODELS[entry["kind"]]
    return " + ".join(f"@m.xdut.x{device.lower()}_{k}.msky130_fd_pr__{model}[id]"
                      for k in range(1, entry["fingers"] + 1))


def with_waves(deck: str) -> str:
    """The bench with the raw output and vx written out after its transient."""
    lines = deck.splitlines()
    trans = [k for k, line in enumerate(lines) if re.match(r"\s*tran\s", line)]
    if len(trans) != 1:
        raise ValueError(f"the bench has {len(trans)} tran lines")
    writing = ["set wr_singlescale", "set wr_vecnames", "wrdata step_wave.txt v(out) v(xdut.vx)"]
    return "\n".join(lines[:trans[0] + 1] + writing + lines[trans[0] + 1:]) + "\n"


def operating_deck(header: list[str]) -> str:
    """The bench's circuit with the input held at each level, printing the currents of M10 and the tail M11."""
    circuit = BENCH.read_text().split(".control")[0]
    circuit, count = re.subn(r"^vin inp 0 pulse\(.*\)$", "vin inp 0 dc {vhigh}", circuit, flags=re.MULTILINE)
    if count != 1:
        raise ValueError("the bench has no pulse input")
    control = [".control", "set num_threads=1", "op", f"let i10_high = {finger_currents('M10')}",
               f"let tail_high = {finger_currents('M11')}", "print i10_high tail_high",
               f"alter vin dc = {VLOW}", "op", f"let i10_low = {finger_currents('M10')}",
               f"let tail_low = {finger_currents('M11')}", "print i10_low tail_low", ".endc", ".end"]
    return compose(circuit + "\n".join(control), CLOAD, header)


@pytest.fixture(scope="module")
def kit_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("step_kit")
    header = kit_header()
    jobs = {"step": (with_waves(compose(BENCH.read_text(), CLOAD, header)), "sr_fall"),
            "op": (operating_deck(header), "tail_low")}
    print(f"running the step bench and the operating points at {CORNER} with CL {CLOAD}, each in its own ngspice")
    with ThreadPoolExecutor(len(jobs)) as pool:
        futures = {name: pool.submit(run_deck, deck, folder / name, finished) for name, (deck, finished) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def printed(output: str, name: str) -> float:
    values = re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)
    if len(values) != 1 or not NUMBER.fullmatch(values[0]):
        raise FigureError(f"the operating point printed {name} as {values}")
    return float(values[0])


def waves(folder: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Output and vx on the grid that the bench resamples on, its time step."""
    path = folder / "step_wave.txt"
    if not path.is_file():
        raise SpiceError(f"the step run wrote no {path.name}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 1000:
        raise SpiceError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not time, out, vx")
    grid = np.arange(0, data[-1, 0], bench_timing()["step"])
    return grid, np.interp(grid, data[:, 0], data[:, 1]), np.interp(grid, data[:, 0], data[:, 2])


def peak_rates(grid: np.ndarray, trace: np.ndarray, split: float) -> tuple[float, float]:
    """Peak rate up before split and down after it in V/us, over 5 ns as the bench takes it."""
    width = round(5e-9 / (grid[1] - grid[0]))
    rate = (trace[width:] - trace[:-width]) / (grid[width] - grid[0]) / 1e6
    start = grid[:-width]
    return float(np.max(rate[start < split])), float(np.max(-rate[start >= split]))


def test_unreadable_kit_outputs_fail(tmp_path):
    with pytest.raises(SpiceError, match="wrote no"):
        waves(tmp_path)
    (tmp_path / "step_wave.txt").write_text(" time v(out)\n 0 0.2\n 1e-9 0.2\n")
    with pytest.raises(SpiceError, match="columns"):
        waves(tmp_path)
    with pytest.raises(FigureError, match="i10_high"):
        printed("i10_high = 2.9e-06uA\n", "i10_high")
    with pytest.raises(FigureError, match="tail_low"):
        printed("", "tail_low")


def test_falling_slew_follows_m10(kit_runs):
    figures = parse_figures(kit_runs["step"].output)
    i10 = printed(kit_runs["op"].output, "i10_high")
    cc = sizes()["cc"]["pf_typ"] * 1e-12
    wanted = i10 / (spice_number(CLOAD) + cc) / 1e6
    print(f"falling peak {figures['sr_fall']:.4g} V/us against I10/(CL + Cc) = {i10 * 1e6:.4g} uA / "
          f"({CLOAD} + {cc * 1e12:.4g} pF) = {wanted:.4g} V/us")
    assert figures["sr_fall"] == pytest.approx(wanted, rel=FALL_TOLERANCE)

    # the bound tells the rate with Cc from the rate without it
    without = i10 / spice_number(CLOAD) / 1e6
    print(f"I10/CL alone would give {without:.4g} V/us")
    assert figures["sr_fall"] != pytest.approx(without, rel=FALL_TOLERANCE)


def test_rising_current_in_cc_follows_the_tail(kit_runs):
    grid, out, vx = waves(kit_runs["step"].folder)
    split = bench_timing()["delay"] + bench_timing()["half"]
    cc = sizes()["cc"]["pf_typ"] * 1e-12
    tail = printed(kit_runs["op"].output, "tail_low")
    across, _ = peak_rates(grid, out - vx, split)
    output, _ = peak_rates(grid, out, split)
    current = cc * across * 1e6
    print(f"rising: Cc carries at most {current * 1e6:.4g} uA against a tail of {tail * 1e6:.4g} uA "
          f"({across:.4g} V/us across Cc against {tail / cc / 1e6:.4g} V/us); the output peaks at {output:.4g} V/us "
          f"because vx rises with it")
    assert current == pytest.approx(tail, rel=RISE_TOLERANCE)


def test_bench_rates_agree_with_the_waveform(kit_runs):
    figures = parse_figures(kit_runs["step"].output)
    grid, out, _ = waves(kit_runs["step"].folder)
    split = bench_timing()["delay"] + bench_timing()["half"]
    rise, fall = peak_rates(grid, out, split)
    print(f"bench {figures['sr_rise']:.5g} and {figures['sr_fall']:.5g} V/us, waveform {rise:.5g} and {fall:.5g} V/us")
    assert figures["sr_rise"] == pytest.approx(rise, rel=0.01)
    assert figures["sr_fall"] == pytest.approx(fall, rel=0.01)


def test_slewing_lies_within_settling(kit_runs):
    figures = parse_figures(kit_runs["step"].output)
    print(figures)
    for edge in ("rise", "fall"):
        assert 0 < figures[f"slew_{edge}_us"] < figures[f"settle_{edge}_us"] < 0.75 * bench_timing()["half"] * 1e6
