"""Loop-gain bench against an open-loop run and linear stand-ins"""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from ensign_poles.spice.runner import SpiceError, run_deck

import benchdecks
from conftest import CASES

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "benches" / "loop.sp"
OPEN_LOOP = CASES / "loop_open.sp"
DESIGN = ROOT / "designs" / "holdamp" / "sky130"

# the point of the second simulation and its agreement
CORNER, TEMP, CLOAD = "tt", 27, "2.2p"
FREQUENCY_TOLERANCE = 0.03
MARGIN_TOLERANCE = 2.0

# stand-in parameters, in SI units
SUPPLY, VCM, IBIAS = 1.8, 0.4, 0.25e-6
STANDIN_CLOAD = 2.2e-12
SUPPLY_LOAD = 1e6

FIGURE = re.compile(r"^(\w+)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
NAMES = ("idd_ua", "gain_db", "gbw_mhz", "pm_deg")


class FigureError(ValueError):
    """A bench output with a missing, repeated, unpaired or unreadable figure."""


@dataclass
class LoopFigures:
    idd_ua: float
    gain_db: float
    crossings: list[tuple[float, float]]


def parse_figures(output: str) -> LoopFigures:
    """The figures that the loop bench printed; anything missing or unreadable raises FigureError."""
    found = {name: [] for name in NAMES}
    for number, line in enumerate(output.splitlines(), 1):
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in found:
            continue
        name, text = match.groups()
        if not NUMBER.fullmatch(text):
            raise FigureError(f"line {number} of the bench output has an unreadable {name}: '{line.strip()}'")
        found[name].append(float(text))

    for name in ("idd_ua", "gain_db"):
        if len(found[name]) != 1:
            raise FigureError(f"the bench printed {name} {len(found[name])} times, where it must print it once")
    if not found["gbw_mhz"]:
        raise FigureError("the bench printed no gbw_mhz")
    if len(found["gbw_mhz"]) != len(found["pm_deg"]):
        raise FigureError(f"the bench printed {len(found['gbw_mhz'])} gbw_mhz and {len(found['pm_deg'])} pm_deg")
    if found["gbw_mhz"] != sorted(found["gbw_mhz"]):
        raise FigureError(f"the bench printed its crossings out of order: {found['gbw_mhz']}")
    return LoopFigures(found["idd_ua"][0], found["gain_db"][0], list(zip(found["gbw_mhz"], found["pm_deg"])))


def crossings(frequency: np.ndarray, loop: np.ndarray) -> list[tuple[float, float]]:
    """Unity crossings of a loop gain in MHz with their margins in degrees, interpolated in log frequency."""
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.unwrap(np.angle(loop))
    if phase[0] > math.pi / 2:
        phase -= 2 * math.pi
    found = []
    for k in np.flatnonzero((magnitude[:-1] >= 0) != (magnitude[1:] >= 0)):
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        mhz = 10 ** (np.log10(frequency[k]) + share * np.log10(frequency[k + 1] / frequency[k])) / 1e6
        found.append((float(mhz), float(180 + np.degrees(phase[k] + share * (phase[k + 1] - phase[k])))))
    return found


def compare_crossings(probe, reference, frequency_tolerance=FREQUENCY_TOLERANCE, margin_tolerance=MARGIN_TOLERANCE):
    """Where the probe's crossings differ from the reference's, as sentences; empty when they agree."""
    if len(probe) != len(reference):
        return [f"the probe has {len(probe)} crossings and the reference {len(reference)}: {probe} against {reference}"]
    problems = []
    for index, ((mhz, margin), (wanted_mhz, wanted_margin)) in enumerate(zip(probe, reference), 1):
        if not abs(mhz - wanted_mhz) <= frequency_tolerance * wanted_mhz:
            problems.append(f"crossing {index} at {mhz:.5g} MHz against {wanted_mhz:.5g} MHz")
        if not abs(margin - wanted_margin) <= margin_tolerance:
            problems.append(f"crossing {index} with margin {margin:.4g} deg against {wanted_margin:.4g} deg")
    return problems


def compose(deck: Path, cload: str, header: list[str]) -> str:
    """A runnable deck: the title line of deck, the given header and parameters, then the rest of deck."""
    lines = deck.read_text().splitlines()
    parameters = f".param vdd={SUPPLY} cload={cload} vcm={VCM}"
    return "\n".join([lines[0], *header, parameters, *lines[1:]]) + "\n"


def kit_header() -> list[str]:
    return benchdecks.kit_header(CORNER, TEMP)


def read_open_loop(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and complex loop gain from the wrdata file of the open-loop deck."""
    if not path.is_file():
        raise SpiceError(f"the open-loop run wrote no {path.name}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"unreadable {path}: {error}") from None
    if data.shape[1] != 3 or data.shape[0] < 2:
        raise SpiceError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not frequency, real, imaginary")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# the parser
def test_parser_reads_every_crossing():
    figures = parse_figures((CASES / "loop_figures_three_crossings.out").read_text())
    print(figures)
    assert figures.idd_ua == pytest.approx(8.3286424295)
    assert figures.gain_db == pytest.approx(96.477154837)
    assert [mhz for mhz, _ in figures.crossings] == pytest.approx([2.018095005, 14.416961838, 17.837832554])
    assert figures.crossings[2][1] == pytest.approx(9.0587886154)


@pytest.mark.parametrize("case, message", [
    ("loop_figures_no_pm.out", "1 gbw_mhz and 0 pm_deg"),
    ("loop_figures_no_gain.out", "gain_db 0 times"),
    ("loop_figures_no_crossing.out", "no gbw_mhz"),
    ("loop_figures_garbled.out", "unreadable pm_deg"),
    ("loop_figures_nan.out", "unreadable gbw_mhz"),
    ("loop_figures_out_of_order.out", "out of order"),
])
def test_parser_refuses(case, message):
    print(f"parsing {case}")
    with pytest.raises(FigureError, match=message):
        parse_figures((CASES / case).read_text())


def test_parser_refuses_empty_output():
    with pytest.raises(FigureError, match="idd_ua 0 times"):
        parse_figures("")


# the comparison
def test_comparison_limits_just_inside_and_outside():
    reference = [(2.0, 100.0)]
    for sign in (1, -1):
        assert compare_crossings([(2.0 * (1 + sign * 0.0299), 100.0 + sign * 1.99)], reference) == []
        assert compare_crossings([(2.0 * (1 + sign * 0.0301), 100.0)], reference)
        assert compare_crossings([(2.0, 100.0 + sign * 2.01)], reference)


def test_comparison_counts_crossings_in_both_orders():
    one, two = [(2.0, 100.0)], [(2.0, 100.0), (15.0, 10.0)]
    for probe, reference in ((one, two), (two, one)):
        problems = compare_crossings(probe, reference)
        print(problems)
        assert problems and "crossings" in problems[0]


def test_comparison_refuses_nan():
    assert compare_crossings([(float("nan"), 100.0)], [(2.0, 100.0)])
    assert compare_crossings([(2.0, float("nan"))], [(2.0, 100.0)])


def test_unreadable_open_loop_data_fails(tmp_path):
    with pytest.raises(SpiceError, match="wrote no"):
        read_open_loop(tmp_path / "open_loop.txt")
    (tmp_path / "short.txt").write_text(" frequency t t\n 1.0 2.0\n 2.0 3.0\n")
    with pytest.raises(SpiceError, match="columns"):
        read_open_loop(tmp_path / "short.txt")


def test_bench_sweep_is_fine_enough():
    sweeps = re.findall(r"^\s*ac\s+dec\s+(\d+)\s+(\S+)\s+(\S+)", BENCH.read_text(), re.MULTILINE)
    print(sweeps)
    assert len(sweeps) == 2
    assert all(int(points) >= 50 and start == "1" and stop.lower() == "1g" for points, start, stop in sweeps)


# linear stand-ins of the amplifier, each with its loop gain worked out in numpy
STANDINS = {
    # two stages with Miller compensation from out into n1
    "miller": """
g1 n1 vss inp inn 20u
r1 n1 vss 10meg
c1 n1 vss 0.2p
g2 out vss n1 vss 100u
r2 out vss 10meg
cc n1 out 2p
""",
    # the same with a resistive input at inn, which the probe must count as load on out
    "loaded": """
g1 n1 vss inp inn 20u
r1 n1 vss 10meg
c1 n1 vss 0.2p
g2 out vss n1 vss 100u
r2 out vss 10meg
cc n1 out 2p
rin inn vss 1meg
""",
    # one pole and a resonant output, which crosses three times, the last one past -180 degrees
    "resonant": """
g1 n1 vss inp inn 1m
r1 n1 vss 1meg
c1 n1 vss 159.155p
e2 n2 vss n1 vss -1
rs n2 n3 3618
ls n3 out 719.6u
""",
    # one stage with a gain of a half, which never crosses unity
    "flat": """
g1 out vss inn inp 1u
r1 out vss 500k
""",
    # one stage of the wrong polarity, positive feedback at DC
    "inverted": """
g1 out vss inp inn 10u
r1 out vss 10meg
""",
}


def standin_loop(name: str, frequency: np.ndarray) -> np.ndarray:
    """The loop gain of a stand-in with CL on out, positive at DC for negative feedback."""
    s = 2j * np.pi * frequency
    cload = STANDIN_CLOAD
    if name in ("miller", "loaded"):
        g1, r1, c1, g2, r2, cc = 20e-6, 10e6, 0.2e-12, 100e-6, 10e6, 2e-12
        gout = 1 / r2 + (1 / 1e6 if name == "loaded" else 0.0)
        # nodes n1 and out with inn driven by 1 V
        a11, a12 = 1 / r1 + s * (c1 + cc), -s * cc
        a21, a22 = g2 - s * cc, gout + s * (cload + cc)
        out = -a21 * g1 / (a11 * a22 - a12 * a21)
        return -out
    if name == "resonant":
        first = 1e-3 * 1e6 / (1 + s * 1e6 * 159.155e-12)
        return first / (1 + s * 3618 * cload + s**2 * 719.6e-6 * cload)
    if name == "flat":
        return 1e-6 * 500e3 / (1 + s * 500e3 * cload)
    if name == "inverted":
        return -10e-6 * 10e6 / (1 + s * 10e6 * cload)
    raise KeyError(name)


def standin_deck(name: str) -> str:
    subcircuit = [".subckt holdamp vdd vss inp inn out ibias", STANDINS[name].strip(),
                  "rbias ibias vss 1meg", f"rsupply vdd vss {SUPPLY_LOAD:g}", ".ends holdamp"]
    return compose(BENCH, f"{STANDIN_CLOAD:g}", [f".param ibias={IBIAS:g}", *subcircuit])


@pytest.fixture(scope="module")
def standin_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("standins")
    runs = {}
    for name in STANDINS:
        print(f"running the loop bench on the {name} stand-in")
        runs[name] = parse_figures(run_deck(standin_deck(name), folder / name, finished="pm_deg").output)
        print(f"  {runs[name]}")
    return runs


def expected(name: str) -> tuple[float, list[tuple[float, float]]]:
    frequency = np.logspace(0, 9, 45001)
    loop = standin_loop(name, frequency)
    return float(20 * np.log10(abs(loop[0]))), crossings(frequency, loop)


@pytest.mark.parametrize("name", ["miller", "loaded", "resonant", "inverted"])
def test_standin_figures(standin_runs, name):
    gain_db, wanted = expected(name)
    figures = standin_runs[name]
    print(f"{name}: bench {figures.gain_db:.4f} dB {figures.crossings}, numpy {gain_db:.4f} dB {wanted}")
    assert figures.gain_db == pytest.approx(gain_db, abs=0.01)
    assert compare_crossings(figures.crossings, wanted, 0.002, 0.2) == []


def test_standin_counts_the_input_load(standin_runs):
    loss = standin_runs["miller"].gain_db - standin_runs["loaded"].gain_db
    wanted = expected("miller")[0] - expected("loaded")[0]
    print(f"the 1 MOhm input load takes {loss:.3f} dB off the loop gain at 1 Hz, numpy {wanted:.3f} dB")
    # the dominant pole lies near 8 Hz, so at 1 Hz the load takes nearly its DC share of 20 log 11
    assert wanted == pytest.approx(20 * math.log10(11), abs=0.5)
    assert loss == pytest.approx(wanted, abs=0.01)


def test_standin_resonance_unwraps(standin_runs):
    margins = [margin for _, margin in standin_runs["resonant"].crossings]
    print(f"margins of the resonant stand-in: {margins}")
    assert len(margins) == 3
    assert -90 < margins[2] < 0


def test_standin_without_crossing_fails_its_rows(standin_runs):
    figures = standin_runs["flat"]
    print(figures)
    assert figures.gain_db == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert figures.crossings == [(0.0, 0.0)]


def test_standin_of_wrong_polarity_shows_no_margin(standin_runs):
    (_, margin), = standin_runs["inverted"].crossings
    assert margin < 0


def test_standin_supply_current_counts_the_reference(standin_runs):
    wanted = (IBIAS + SUPPLY / SUPPLY_LOAD) * 1e6
    for name, figures in standin_runs.items():
        assert figures.idd_ua == pytest.approx(wanted, rel=1e-6), name


# the second simulation on the transistor netlist
@pytest.fixture(scope="module")
def kit_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop_kit")
    header = kit_header()
    jobs = {"probe": (compose(BENCH, CLOAD, header), "pm_deg"),
            "open": (compose(OPEN_LOOP, CLOAD, header), "gain_db")}
    print(f"running the loop bench and the open loop at {CORNER} with CL {CLOAD}, each in its own ngspice")
    with ThreadPoolExecutor(len(jobs)) as pool:
        futures = {name: pool.submit(run_deck, deck, folder / name, finished) for name, (deck, finished) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def test_probe_agrees_with_open_loop(kit_runs):
    probe = parse_figures(kit_runs["probe"].output)
    frequency, loop = read_open_loop(kit_runs["open"].folder / "open_loop.txt")
    reference = crossings(frequency, loop)
    print(f"probe: {probe.gain_db:.3f} dB, crossings {probe.crossings}")
    print(f"open loop: {20 * math.log10(abs(loop[0])):.3f} dB, crossings {reference}")
    assert reference, "the open loop does not cross unity"
    assert compare_crossings(probe.crossings, reference) == []


def test_probe_gain_agrees_with_open_loop(kit_runs):
    probe = parse_figures(kit_runs["probe"].output)
    printed = [float(value) for value in re.findall(r"^gain_db = (\S+)$", kit_runs["open"].output, re.MULTILINE)]
    print(f"gain at 1 Hz: probe {probe.gain_db:.4f} dB, open loop {printed}")
    assert len(printed) == 1
    assert probe.gain_db == pytest.approx(printed[0], abs=0.1)
