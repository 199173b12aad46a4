"""Loop-gain bench against an open-loop run and linear stand-ins"""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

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
GAIN_MARGIN_TOLERANCE = 0.5
STANDIN_GAIN_MARGIN_TOLERANCE = 0.05

# stand-in parameters, in SI units
SUPPLY, VCM, IBIAS = 1.8, 0.4, 0.25e-6
STANDIN_CLOAD = 2.2e-12
SUPPLY_LOAD = 1e6

FIGURE = re.compile(r"^(\w+)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
NAMES = ("idd_ua", "gain_db", "gbw_mhz", "pm_deg", "gm_db")
LOWER_BOUND = "so gm_db is a lower bound"


class FigureError(ValueError):
    """A bench output with a missing, repeated, unpaired or unreadable figure."""


@dataclass
class LoopFigures:
    idd_ua: float
    gain_db: float
    crossings: list[tuple[float, float]]
    gm_db: float
    gm_bound: bool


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
    if len(found["gm_db"]) != 1:
        raise FigureError(f"the bench printed gm_db {len(found['gm_db'])} times, where it must print it once")
    return LoopFigures(found["idd_ua"][0], found["gain_db"][0], list(zip(found["gbw_mhz"], found["pm_deg"])),
                       found["gm_db"][0], LOWER_BOUND in output)


def continuous_phase(loop: np.ndarray) -> np.ndarray:
    """The unwrapped phase in radians, anchored as the bench anchors it to start between -270 and +90 degrees."""
    phase = np.unwrap(np.angle(loop))
    return phase - 2 * math.pi if phase[0] > math.pi / 2 else phase


def crossings(frequency: np.ndarray, loop: np.ndarray) -> list[tuple[float, float]]:
    """Unity crossings of a loop gain in MHz with their margins in degrees, interpolated in log frequency."""
    magnitude = 20 * np.log10(np.abs(loop))
    phase = continuous_phase(loop)
    found = []
    for k in np.flatnonzero((magnitude[:-1] >= 0) != (magnitude[1:] >= 0)):
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        mhz = 10 ** (np.log10(frequency[k]) + share * np.log10(frequency[k + 1] / frequency[k])) / 1e6
        found.append((float(mhz), float(180 + np.degrees(phase[k] + share * (phase[k + 1] - phase[k])))))
    return found


def phase_crossovers(loop: np.ndarray) -> list[tuple[int, float, float]]:
    """Where the phase of a sampled loop gain passes an odd multiple of 180 degrees, in either direction: the point
    before each crossover, the multiple in degrees and the gain margin in dB, interpolated in log frequency."""
    magnitude = 20 * np.log10(np.abs(loop))
    phase = continuous_phase(loop)
    turns = np.floor((phase + math.pi) / (2 * math.pi))
    found = []
    for k in np.flatnonzero(turns[:-1] != turns[1:]):
        level = 2 * math.pi * max(turns[k], turns[k + 1]) - math.pi
        share = (phase[k] - level) / (phase[k] - phase[k + 1])
        found.append((int(k), math.degrees(level), float(-(magnitude[k] + share * (magnitude[k + 1] - magnitude[k])))))
    return found


def gain_margin(loop: np.ndarray) -> tuple[float, bool]:
    """The least gain margin in dB of a sampled loop gain as the bench finds it, and whether it is only the lower
    bound at the top point. A first point nearer -180 than 0 degrees counts as positive feedback at DC."""
    margins = [margin for _, _, margin in phase_crossovers(loop)]
    if continuous_phase(loop)[0] < -math.pi / 2:
        margins.append(-20 * math.log10(abs(loop[0])))
    if not margins:
        return -20 * math.log10(abs(loop[-1])), True
    return min(margins), False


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
    assert figures.gm_db == pytest.approx(1.25) and not figures.gm_bound


def test_parser_reads_the_gain_margin():
    figures = parse_figures((CASES / "loop_figures_gm.out").read_text())
    print(figures)
    assert figures.crossings == [pytest.approx((4.088168142, 87.232202226))]
    assert figures.gm_db == pytest.approx(6.8781434851) and not figures.gm_bound


@pytest.mark.parametrize("case, message", [
    ("loop_figures_no_gm.out", "gm_db 0 times"),
    ("loop_figures_gm_twice.out", "gm_db 2 times"),
    ("loop_figures_gm_garbled.out", "unreadable gm_db"),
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

# chains of first-order sections after a gain, each section (zero, pole) in Hz; a negative zero lies in the right
# half-plane, and None is no zero
CHAINS = {
    # three poles and two zeros, whose phase falls through -180 degrees and rises back: the least margin first
    "dip": (30, [(None, 1e3), (None, 1e4), (None, 3e4), (1e5, 1e10), (3e5, 1e10)]),
    # four right-half-plane zeros below four poles, whose phase passes -180 and -540 degrees while the gain rises:
    # the least margin second
    "wrap_rising": (0.01, [(-1e5, 3e5)] * 4),
    # the same with the poles below the zeros, so that the gain falls: the least margin first
    "wrap_falling": (0.5, [(-3e5, 1e5)] * 4),
    # two poles, whose phase comes within 3 degrees of -180 at 1 GHz without reaching it
    "two_pole": (1000, [(None, 5e3), (None, 5e7)]),
}


def chain_netlist(gain: float, sections: list[tuple[float | None, float]]) -> str:
    """Each section is an RC low pass m of its input a and an output r a + (1 - r) m with r = p/z, which is
    a (1 + s/z)/(1 + s/p). Every node that drives a section is the output of an ideal source."""
    lines = [f"e0 n0 vss inp inn {gain:g}"]
    for index, (zero, pole) in enumerate(sections, 1):
        before, after = f"n{index - 1}", "out" if index == len(sections) else f"n{index}"
        ratio = 0.0 if zero is None else pole / zero
        lines += [f"r{index} {before} m{index} 1k", f"c{index} m{index} vss {1 / (2 * math.pi * 1e3 * pole):.12g}",
                  f"ex{index} x{index} vss {before} vss {ratio:.12g}",
                  f"e{index} {after} x{index} m{index} vss {1 - ratio:.12g}"]
    return "\n".join(lines)


STANDINS.update({name: chain_netlist(*chain) for name, chain in CHAINS.items()})


def standin_loop(name: str, frequency: np.ndarray) -> np.ndarray:
    """The loop gain of a stand-in with CL on out, positive at DC for negative feedback."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    if name in CHAINS:
        gain, sections = CHAINS[name]
        loop = gain * np.ones_like(s)
        for zero, pole in sections:
            loop *= (1 + (0 if zero is None else s / (2 * np.pi * zero))) / (1 + s / (2 * np.pi * pole))
        return loop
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
        runs[name] = parse_figures(run_deck(standin_deck(name), folder / name, finished="gm_db").output)
        print(f"  {runs[name]}")
    return runs


def expected(name: str) -> tuple[float, list[tuple[float, float]]]:
    frequency = np.logspace(0, 9, 45001)
    loop = standin_loop(name, frequency)
    return float(20 * np.log10(abs(loop[0]))), crossings(frequency, loop)


def exact_crossovers(name: str) -> list[tuple[float, float, float]]:
    """Frequency in Hz, multiple of 180 in degrees and gain margin in dB of every phase crossover of a stand-in up
    to 1 GHz, each solved for Im T = 0 within its bracket on a fine grid. DC comes first where T(0) is negative."""
    def loop(hertz: float) -> complex:
        return complex(standin_loop(name, np.array([hertz]))[0])

    found = [(0.0, -180.0, -20 * math.log10(abs(loop(0.0))))] if loop(0.0).real < 0 else []
    frequency = np.logspace(0, 9, 18001)
    for k, level, _ in phase_crossovers(standin_loop(name, frequency)):
        exponent = brentq(lambda x: loop(10**x).imag, math.log10(frequency[k]), math.log10(frequency[k + 1]), xtol=1e-13)
        assert loop(10**exponent).real < 0, f"{name}: the crossover at 10^{exponent:.4f} Hz is not on the negative axis"
        found.append((10**exponent, level, -20 * math.log10(abs(loop(10**exponent)))))
    return found


@pytest.mark.parametrize("name", ["miller", "loaded", "resonant", "inverted", "dip", "two_pole"])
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


@pytest.mark.parametrize("name", list(STANDINS))
def test_standin_gain_margin(standin_runs, name):
    # the least margin, or the loss at 1 GHz as a lower bound
    margins = [margin for _, _, margin in exact_crossovers(name)]
    bound = not margins
    wanted = -20 * math.log10(abs(standin_loop(name, np.array([1e9]))[0])) if bound else min(margins)
    figures = standin_runs[name]
    print(f"{name}: bench {figures.gm_db:.4f} dB, exact {wanted:.4f} dB" + ", lower bounds" * bound)
    assert figures.gm_bound == bound
    assert figures.gm_db == pytest.approx(wanted, abs=STANDIN_GAIN_MARGIN_TOLERANCE)


@pytest.mark.parametrize("name, levels, least", [
    ("dip", [-180, -180], 0), ("wrap_falling", [-180, -540], 0), ("wrap_rising", [-180, -540], 1)])
def test_standin_keeps_the_least_of_two_crossovers(standin_runs, name, levels, least):
    found = exact_crossovers(name)
    margins = [margin for _, _, margin in found]
    print(f"{name}: crossovers {[(round(hertz), level, round(margin, 3)) for hertz, level, margin in found]}, "
          f"bench {standin_runs[name].gm_db:.4f} dB")
    assert [level for _, level, _ in found] == levels
    assert abs(margins[0] - margins[1]) > 20 and margins.index(min(margins)) == least
    assert standin_runs[name].gm_db == pytest.approx(margins[least], abs=STANDIN_GAIN_MARGIN_TOLERANCE)


def test_standin_near_minus_180_gives_a_lower_bound(standin_runs):
    top = math.degrees(continuous_phase(standin_loop("two_pole", np.logspace(0, 9, 9001)))[-1])
    figures = standin_runs["two_pole"]
    print(f"two_pole: phase {top:.2f} deg at 1 GHz, gm_db {figures.gm_db:.4f} dB, lower bound {figures.gm_bound}")
    assert -180 < top < -177 and figures.gm_bound


def test_standin_of_wrong_polarity_fails_a_gain_margin_row(standin_runs):
    figures = standin_runs["inverted"]
    print(f"inverted: gain {figures.gain_db:.3f} dB at 1 Hz, gm_db {figures.gm_db:.3f} dB")
    assert not figures.gm_db >= 10 and not figures.gm_bound
    assert figures.gm_db == pytest.approx(-figures.gain_db, abs=0.01)


def test_standin_supply_current_counts_the_reference(standin_runs):
    wanted = (IBIAS + SUPPLY / SUPPLY_LOAD) * 1e6
    for name, figures in standin_runs.items():
        assert figures.idd_ua == pytest.approx(wanted, rel=1e-6), name


# the second simulation on the transistor netlist
@pytest.fixture(scope="module")
def kit_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop_kit")
    header = kit_header()
    jobs = {"probe": (compose(BENCH, CLOAD, header), "gm_db"),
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


def test_probe_gain_margin_agrees_with_open_loop(kit_runs):
    probe = parse_figures(kit_runs["probe"].output)
    frequency, loop = read_open_loop(kit_runs["open"].folder / "open_loop.txt")
    found = phase_crossovers(loop)
    reference, bound = gain_margin(loop)
    print(f"gain margin: probe {probe.gm_db:.3f} dB, open loop {reference:.3f} dB from crossovers "
          f"{[(f'{frequency[k] / 1e6:.4g} MHz', level, round(margin, 3)) for k, level, margin in found]}")
    assert not bound and not probe.gm_bound, "the open loop or the probe finds no phase crossover up to 1 GHz"
    assert probe.gm_db == pytest.approx(reference, abs=GAIN_MARGIN_TOLERANCE)
