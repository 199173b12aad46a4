"""Prediction report against ngspice: the inputs, the runs and the rules"""

from __future__ import annotations

import math
import re
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..gmid.sweep import model_library
from ..kit import Kit, load_kit
from ..smallsignal.margin import crossings as model_crossings
from ..smallsignal.models import two_stage
from ..smallsignal.network import ModelError
from ..smallsignal.poles import by_magnitude
from ..smallsignal.study import fig2_values
from ..smallsignal.transfer import solve
from ..spice.runner import SpiceError, run_ngspice
from ..tomlfile import read_toml
from . import annotate
from . import linearise
from .design import Corner, SizingError, mim_capacitance, read_design, read_limits
from .linearise import LineariseError
from .predict import as_drawn, model_values, predict
from .report_match import Picked, RootPair, compare, match_roots, pick
from .report_pz import PZ_FINISHED, REBUILD_DB, REBUILD_DEG, parse_roots, rebuild_mismatch

LOADS = (1e-12, 2.2e-12, 5e-12)
PM_TOLERANCE = 3.0          # deg, the as-drawn model's margin against .ac and against the linearised netlist
CROSSING_TOLERANCE = 0.10   # the model's crossing against .ac, relative

# the model's roots against the linearised netlist's, relative
ROOT_TOLERANCE = {"wp1": 0.10, "w0": 0.10, "Q": 0.20, "LHP zero": 0.10, "RHP zero": 0.10}

# the linearised loop must follow .ac this closely over this band, Hz
LINEAR_DB, LINEAR_DEG = 0.5, 3.0
LINEAR_BAND = (1.0, 1e8)

# the open loop: the inductor holds the follower's DC point and the capacitor drives inn
HOLD_HENRY = 1e12
DRIVE_FARAD = 1.0
AC_PER_DECADE, AC_START, AC_STOP = 200, 1.0, 1e9

# a hung ngspice fails its point; a .pz run of the amplifier takes seconds
PZ_HANG_SECONDS = 900

AC_FINISHED = "ac finished"


class ReportError(ValueError):
    """A missing or garbled input of the report."""


# read the inputs
@dataclass
class Setup:
    kit: Kit
    corners: list                   # Corner
    passives: dict                  # corner name -> (res, cap)
    netlist: Path
    vcm: float
    ibias: float
    fingers: dict
    cc_side: float
    cc_units: int
    rc: float


def read_setup(kit_name: str, design_path: Path | str | None = None) -> Setup:
    """The sized amplifier of designs/holdamp/KIT: netlist, fingers, Cc, Rc, and the corners of its limits."""
    kit = load_kit(kit_name)
    design = read_design(design_path or f"designs/holdamp/{kit.name}/design.toml")
    folder = Path(design.source).parent
    sizes_path, netlist = folder / "sizes.toml", folder / "holdamp.spice"
    if not netlist.is_file():
        raise ReportError(f"the transistor netlist {netlist} does not exist; run ensign-poles size first")
    sizes = read_toml(sizes_path, "sizes file", ReportError)
    try:
        fingers = {name: int(entry["fingers"]) for name, entry in sizes["device"].items()}
        side, units = float(sizes["cc"]["w"]), int(sizes["cc"]["units"])
        ibias = float(sizes["bias"]["ibias_ua"]) * 1e-6
        rc = float(sizes["rc"]["ohm"])
    except (KeyError, TypeError, ValueError) as problem:
        raise ReportError(f"sizes file {sizes_path} lacks or garbles {problem}") from None
    limits = read_limits(design.limits)
    raw = read_toml(design.limits, "limits file", SizingError)
    passives = {entry["name"]: (str(entry.get("res", "typ")), str(entry.get("cap", "typ"))) for entry in raw["corner"]}
    return Setup(kit, limits.corners, passives, netlist, design.vcm, ibias, fingers, side, units, rc)


def model_lines(kit: Kit, process: str, res: str, cap: str) -> list[str]:
    """The cards of the kit's model section for a process, with its passives moved to the given corner.

    The kit pairs its passive corners with typical transistors only, so the section's nominal passive files
    are swapped here, as sign-off does, because .ac must see the MiM capacitance of the corner.
    """
    library = model_library(kit)
    found = re.search(rf"^\.lib {re.escape(process)}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not found:
        raise ReportError(f"{library} has no section {process}")
    swaps = []
    if (res == "typ") != (cap == "typ"):
        raise ReportError(f"the kit's model library moves res and cap together, not res {res} with cap {cap}")
    if res != "typ":
        swaps = [("parameters_res_nom", f"parameters_res_{res}"), ("parameters_cap_nom", f"parameters_cap_{cap}"),
                 ("res_typical__cap_typical", f"res_{res}__cap_{cap}")]
    lines, swapped = [], set()
    for line in found.group(1).splitlines():
        words = line.split()
        if words and words[0].startswith("+") and lines:
            lines[-1] += " " + line.strip()[1:].strip()
            continue
        if not words or not words[0].startswith("."):
            continue
        if words[0].lower() == ".lib":
            raise ReportError(f"section {process} of {library} calls another section, which the passive swap cannot follow")
        if words[0].lower() == ".include":
            name = words[1].strip("\"'")
            for old, new in swaps:
                if old in name:
                    name = name.replace(old, new)
                    swapped.add(old)
            path = library.parent / name
            if not path.is_file():
                raise ReportError(f"the model file {path} does not exist")
            lines.append(f".include {path}")
        else:
            lines.append(line.strip())
    if len(swapped) != len(swaps):
        missing = sorted({old for old, _ in swaps} - swapped)
        raise ReportError(f"section {process} of {library} names no {', '.join(missing)} to move to res {res}, cap {cap}")
    return lines


# write the decks
def open_loop_lines(setup: Setup, corner: Corner, load: float, ac: bool = True) -> list[str]:
    """The open loop at the follower's DC point; without ac, vdrive carries no AC."""
    res, cap = setup.passives[corner.name]
    return [*model_lines(setup.kit, corner.process, res, cap), f".temp {corner.temp:g}",
            f".include {Path(setup.netlist).resolve()}", f"vdd vdd 0 {corner.vdd:g}", "vss vss 0 0",
            f"vin inp 0 {setup.vcm:g}", f"iref vdd ibias {setup.ibias:.6g}", "xdut vdd vss inp inn out ibias holdamp",
            f"cl out 0 {load:.6g}", f"lbreak out inn {HOLD_HENRY:g}", f"cdrive inn drive {DRIVE_FARAD:g}",
            "vdrive drive 0 dc 0" + (" ac 1" if ac else "")]


def linear_deck(setup: Setup, corner: Corner, ports: list[str], instances: list) -> str:
    """One operating point of the open loop with every device's small-signal values, and the passives' probes.

    CL does not move the operating point, so one deck serves every load of a corner.
    """
    return linearise.linearise_deck(open_loop_lines(setup, corner, LOADS[0], ac=False), instances, ports, setup.kit,
                                    f"the open loop at {corner.name}")


def pz_deck(setup: Setup, corner: Corner, load: float) -> str:
    """.pz of v(out)/v(drive) in the open loop at the follower's DC point."""
    lines = [f"* report: .pz of the open loop, {corner.name} with CL {load * 1e12:g} pF",
             *open_loop_lines(setup, corner, load), ".control", "set num_threads=1", "set numdgt=10",
             "pz drive 0 out 0 vol pz", "print all", f'echo "{PZ_FINISHED}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_deck(setup: Setup, corner: Corner, load: float) -> str:
    """.ac of the open loop: h = v(out)/v(drive) for the .pz check, t = -v(out)/v(inn) for the loop."""
    lines = [f"* report: .ac of the open loop, {corner.name} with CL {load * 1e12:g} pF",
             *open_loop_lines(setup, corner, load), ".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames", f"ac dec {AC_PER_DECADE} {AC_START:g} {AC_STOP:g}", "let h = v(out)/v(drive)",
             "let t = -v(out)/v(inn)", "wrdata open_loop.txt h t", f'echo "{AC_FINISHED}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# read ngspice output
def read_open_loop(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Frequency, h and t from the wrdata file of the .ac deck."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"the .ac run wrote no {path.name}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as problem:
        raise SpiceError(f"unreadable {path}: {problem}") from None
    if data.shape[1] != 5 or data.shape[0] < 2:
        raise SpiceError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not frequency, h and t")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path} holds values that are not numbers")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def ac_crossings(frequency: np.ndarray, loop: np.ndarray) -> list[tuple[float, float]]:
    """Unity crossings in Hz with their margins in degrees, interpolated in log frequency as the loop bench does."""
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.unwrap(np.angle(loop))
    if phase[0] > math.pi / 2:
        phase -= 2 * math.pi
    found = []
    for k in np.flatnonzero((magnitude[:-1] >= 0) != (magnitude[1:] >= 0)):
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        cross = 10 ** (np.log10(frequency[k]) + share * np.log10(frequency[k + 1] / frequency[k]))
        found.append((float(cross), float(180 + np.degrees(phase[k] + share * (phase[k + 1] - phase[k])))))
    return found


# model one point
@dataclass
class Engine:
    """The as-drawn model at one corner and load (rad/s, Hz, deg) and the Fig. 2 model on the same values."""

    gain_db: float
    poles: np.ndarray
    zeros: np.ndarray
    crossings: list
    fig2_crossings: list
    picked: Picked = None

    def __post_init__(self):
        if self.picked is None:
            self.picked = pick(self.poles, self.zeros)

    @property
    def dominant(self) -> complex:
        return self.picked.dominant

    @property
    def pair_w0_q(self) -> tuple[float, float]:
        return self.picked.w0_q

    def real_zero(self, side: str) -> complex | None:
        """The model's zero on one side (LHP or RHP) by the rule of the report, or None."""
        return self.picked.zeros.get(side)


_FIG2 = {}


def fig2_model():
    if "model" not in _FIG2:
        _FIG2["model"] = solve(two_stage()).compiled()
    return _FIG2["model"]


def engine_at(values: dict, load: float) -> Engine:
    """Both models at one load, COUT being the devices' own capacitance plus CL."""
    numbers = {key: value for key, value in values.items() if key != "COUT_own"} | {"COUT": values["COUT_own"] + load}
    transfer = as_drawn()(numbers)
    prediction = predict(values, "", load)
    fig2 = fig2_model()(fig2_values(values) | {"COUT": values["COUT_own"] + load})
    poles = by_magnitude(transfer.poles())
    try:
        return Engine(prediction.gain_db, poles, by_magnitude(transfer.zeros()), prediction.crossings,
                      [(c.w / (2 * math.pi), c.pm_deg) for c in model_crossings(fig2)])
    except SpiceError as problem:
        raise ReportError(f"the as-drawn model's roots: {problem}") from None


# the linearised netlist at one point
@dataclass
class LinearPoint:
    """The linearised open loop at one corner and load: roots (rad/s), fit to .ac and crossings (Hz, deg)."""

    poles: np.ndarray
    zeros: np.ndarray
    fit: tuple                  # (dB, deg), the largest distance from .ac over LINEAR_BAND
    crossings: list
    picked: Picked
    pairs: dict = field(default_factory=dict)       # figure -> RootPair, the model against these roots
    missing: list = field(default_factory=list)


def linear_point(network: linearise.Network, load: float, frequency: np.ndarray, loop: np.ndarray) -> LinearPoint:
    """Solve and hold to .ac the linearised open loop of one corner's network at one load."""
    system = linearise.pencil(linearise.with_load(network, load))
    poles, zeros = system.poles(), system.zeros()
    fit = linearise.fit(system, frequency, loop, *LINEAR_BAND)
    crossings = ac_crossings(frequency, -system.transfer(frequency))
    try:
        picked = pick(poles, zeros)
    except SpiceError as problem:
        raise LineariseError(f"the linearised roots: {problem}") from None
    return LinearPoint(poles, zeros, fit, crossings, picked)


# apply the rules
def pm_rule(engine: list, spice: list, tolerance: float = PM_TOLERANCE, crossing: float = CROSSING_TOLERANCE,
            against: str = ".ac") -> list[str]:
    """Where the model's crossings break the rule, as sentences; empty when every crossing and margin holds.

    The counts of unity crossings must agree, and each crossing must lie within `crossing` (relative) and its
    margin within `tolerance` (deg) of the other's.
    """
    if not spice:
        return [f"{against} shows no unity crossing"]
    if len(engine) != len(spice):
        return [f"the model has {len(engine)} unity crossings and {against} {len(spice)}"]
    problems = []
    for index, ((frequency, margin), (wanted_frequency, wanted)) in enumerate(zip(engine, spice), 1):
        if not abs(frequency / wanted_frequency - 1) <= crossing:
            problems.append(f"crossing {index} at {frequency / 1e6:.4g} MHz against {against} "
                            f"{wanted_frequency / 1e6:.4g} MHz, more than {100 * crossing:g} % apart")
        if not abs(margin - wanted) <= tolerance:
            problems.append(f"phase margin {index} of {margin:.2f} deg against {against} {wanted:.2f} deg, "
                            f"more than {tolerance:g} deg apart")
    return problems


def root_rule(pairs: dict[str, RootPair], missing: list[str], tolerance: dict = ROOT_TOLERANCE) -> list[str]:
    """Where the model's roots miss the linearised netlist's, as sentences; the third pole is not held."""
    problems = list(missing)
    for name, limit in tolerance.items():
        pair = pairs.get(name)
        if pair is None:
            continue
        if not abs(pair.error) <= limit:
            problems.append(f"{name} of the model {100 * pair.error:+.1f} % from the linearised netlist, "
                            f"more than {100 * limit:g} %")
    return problems


def fit_rule(fit: tuple, decibels: float = LINEAR_DB, degrees: float = LINEAR_DEG) -> list[str]:
    """The linearised loop against .ac over the band."""
    if fit[0] <= decibels and fit[1] <= degrees:
        return []
    return [f"the linearised loop lies {fit[0]:.3g} dB and {fit[1]:.3g} deg from .ac between "
            f"{LINEAR_BAND[0]:g} Hz and {LINEAR_BAND[1]:g} Hz, more than {decibels:g} dB or {degrees:g} deg"]


# judge one point
@dataclass
class PointResult:
    corner: str
    load: float
    engine: Engine | None = None
    matches: list = field(default_factory=list)
    pz_counts: tuple = (0, 0)
    rebuild: tuple = (math.nan, math.nan)
    ac_gain_db: float = math.nan
    ac: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    pz_failure: str = ""
    pm_problems: list = field(default_factory=list)
    linear: LinearPoint | None = None
    linear_failure: str = ""
    root_problems: list = field(default_factory=list)

    @property
    def passed(self) -> bool:
        """The margin rule against .ac, the linearised fit and the root rule held, and every run but .pz read."""
        return not self.failures

    @property
    def label(self) -> str:
        return f"{self.corner} at CL {self.load * 1e12:g} pF"


def judge(result: PointResult, poles, zeros, ac_data) -> None:
    """Fill the .ac and .pz comparison of one point from its runs.

    A problem of the margin rule is a failure of the point. A .pz run that failed or got lost is written
    down in pz_failure and printed as such, but it does not fail the point, because the linearised netlist
    holds the roots in its place.
    """
    if ac_data is not None and result.engine is not None:
        result.pm_problems = pm_rule(result.engine.crossings, result.ac)
        result.failures += result.pm_problems
    if poles is None:
        return
    result.pz_counts = (len(poles), len(zeros))
    try:
        if ac_data is None:
            raise SpiceError("the roots cannot be held to .ac, which did not run")
        frequency, h, _ = ac_data
        result.rebuild = rebuild_mismatch(poles, zeros, frequency, h)
        decibels, degrees = result.rebuild
        if not (decibels <= REBUILD_DB and degrees <= REBUILD_DEG):
            raise SpiceError(f"the transfer rebuilt from the {len(poles)} poles and {len(zeros)} zeros misses .ac "
                             f"by {decibels:.3g} dB and {degrees:.3g} deg, so the roots are not the circuit's")
        if result.engine is not None:
            result.matches = match_roots(result.engine.picked, poles, zeros)
    except SpiceError as problem:
        result.pz_failure = str(problem)


def judge_linear(result: PointResult, linear: LinearPoint | None) -> None:
    """Hold the linearised loop to .ac, and the model's roots and margins to the linearised netlist."""
    result.linear = linear
    if linear is None:
        return
    result.failures += fit_rule(linear.fit)
    if result.engine is None:
        return
    linear.pairs, linear.missing = compare(result.engine.picked, linear.picked, linear.zeros)
    result.root_problems = root_rule(linear.pairs, linear.missing)
    result.root_problems += pm_rule(result.engine.crossings, linear.crossings, against="the linearised netlist",
                                    crossing=math.inf)
    result.failures += result.root_problems


def run_points(setup: Setup, points: list[tuple[Corner, float]], folder: Path, jobs: int,
               progress=print) -> list[PointResult]:
    """The op and linearisation of every corner, the .pz and .ac of every point, and their comparison.

    Every run has a folder of its own. The linearisation of a corner is stamped once and serves its loads.
    """
    folder = Path(folder)
    corners = {corner.name: corner for corner, _ in points}
    ports, instances = linearise.read_instances(setup.netlist)

    def op_work(corner: Corner):
        deck = annotate.op_deck(setup.kit, corner, setup.netlist, setup.vcm, setup.ibias)
        output = run_ngspice(deck, folder / "op" / corner.name, annotate.FINISHED, name="op.spice")
        return annotate.parse_op(output, setup.fingers)

    def linear_work(corner: Corner):
        output = run_ngspice(linear_deck(setup, corner, ports, instances), folder / "linear" / corner.name,
                             linearise.FINISHED, name="linear.spice")
        return linearise.network_from_output(output, setup.kit, ports, instances)

    def pz_work(corner: Corner, load: float):
        output = run_ngspice(pz_deck(setup, corner, load), folder / "pz" / f"{corner.name}_{load * 1e12:g}pF",
                             PZ_FINISHED, name="pz.spice", seconds=PZ_HANG_SECONDS)
        return parse_roots(output)

    def ac_work(corner: Corner, load: float):
        run_folder = folder / "ac" / f"{corner.name}_{load * 1e12:g}pF"
        run_ngspice(ac_deck(setup, corner, load), run_folder, AC_FINISHED, name="ac.spice")
        return read_open_loop(run_folder / "open_loop.txt")

    done = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {}
        for name, corner in corners.items():
            futures[pool.submit(op_work, corner)] = ("op", name, None)
            futures[pool.submit(linear_work, corner)] = ("linear", name, None)
        for corner, load in points:
            futures[pool.submit(pz_work, corner, load)] = ("pz", corner.name, load)
            futures[pool.submit(ac_work, corner, load)] = ("ac", corner.name, load)
        for future in as_completed(futures):
            key = futures[future]
            try:
                done[key] = future.result()
                state = "done"
            except (SpiceError, ReportError, LineariseError, OSError) as problem:
                done[key] = problem
                state = f"FAILED: {problem}"
            where = key[1] if key[2] is None else f"{key[1]} at CL {key[2] * 1e12:g} pF"
            progress(f"{key[0]} {where}: {state}")

    results = []
    for corner, load in points:
        result = PointResult(corner.name, load)
        op, ac = done[("op", corner.name, None)], done[("ac", corner.name, load)]
        network = done[("linear", corner.name, None)]
        pz_roots = done[("pz", corner.name, load)]
        if isinstance(op, Exception):
            result.failures.append(f"operating point: {op}")
        else:
            cc = mim_capacitance(setup.kit, setup.cc_side, setup.cc_units, corner.cap)
            try:
                result.engine = engine_at(model_values(op, cc, setup.rc), load)
            except (ReportError, ModelError, ZeroDivisionError) as problem:
                result.failures.append(f"model: {problem}")
        if isinstance(ac, Exception):
            result.failures.append(f".ac: {ac}")
            ac = None
        else:
            frequency, _, loop = ac
            result.ac_gain_db = float(20 * math.log10(abs(loop[0])))
            result.ac = ac_crossings(frequency, loop)
        if isinstance(pz_roots, Exception):
            result.pz_failure = str(pz_roots)
            pz_roots = (None, None)
        judge(result, *pz_roots, ac)
        linear = None
        try:
            if isinstance(network, Exception):
                raise network
            if ac is None:
                raise LineariseError("the linearised loop cannot be held to .ac, which did not run")
            linear = linear_point(network, load, ac[0], ac[2])
        except (SpiceError, LineariseError) as problem:
            result.linear_failure = str(problem)
            result.failures.append(f"linearisation: {problem}")
        judge_linear(result, linear)
        results.append(result)
    return results


def report(kit_name: str, out: Path | str, jobs: int, progress=print) -> list[PointResult]:
    """Every corner of the limits file at CL 1, 2.2 and 5 pF."""
    setup = read_setup(kit_name)
    points = [(corner, load) for corner in setup.corners for load in LOADS]
    progress(f"{len(points)} points of {setup.netlist}: an operating point and a linearisation a corner, "
             f".pz and .ac a point, {jobs} ngspice runs at once")
    return run_points(setup, points, Path(out) / "runs", jobs, progress)


def exit_code(results: list[PointResult]) -> int:
    """1 when any point failed a rule or failed to run, else 0."""
    return 0 if results and all(result.passed for result in results) else 1
