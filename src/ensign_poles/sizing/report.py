"""Prediction report against ngspice"""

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
from ..smallsignal.poles import by_magnitude, exact_pair, is_real
from ..smallsignal.study import fig2_values
from ..smallsignal.transfer import solve
from ..spice.runner import ROOT, SpiceError, run_ngspice
from ..tomlfile import read_toml
from . import annotate
from .design import Corner, SizingError, mim_capacitance, read_design, read_limits
from .predict import as_drawn, model_values, predict

LOADS = (1e-12, 2.2e-12, 5e-12)
PM_TOLERANCE = 3.0          # deg, the as-drawn model's margin against .ac

# the open loop: the inductor holds the follower's DC point and the capacitor drives inn
HOLD_HENRY = 1e12
DRIVE_FARAD = 1.0
AC_PER_DECADE, AC_START, AC_STOP = 200, 1.0, 1e9

# the transfer rebuilt from the .pz roots must follow .ac this closely over the whole sweep
REBUILD_DB = 0.5
REBUILD_DEG = 3.0

REAL_SLACK = 1e-6           # imaginary part, relative to the magnitude, below which a printed root is real

# a hung ngspice fails its point; a .pz run of the amplifier takes seconds
PZ_HANG_SECONDS = 900

PZ_FINISHED = "pz finished"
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
def open_loop_lines(setup: Setup, corner: Corner, load: float) -> list[str]:
    res, cap = setup.passives[corner.name]
    return [*model_lines(setup.kit, corner.process, res, cap), f".temp {corner.temp:g}",
            f".include {Path(setup.netlist).resolve()}", f"vdd vdd 0 {corner.vdd:g}", "vss vss 0 0",
            f"vin inp 0 {setup.vcm:g}", f"iref vdd ibias {setup.ibias:.6g}", "xdut vdd vss inp inn out ibias holdamp",
            f"cl out 0 {load:.6g}", f"lbreak out inn {HOLD_HENRY:g}", f"cdrive inn drive {DRIVE_FARAD:g}",
            "vdrive drive 0 dc 0 ac 1"]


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
def parse_roots(output: str) -> tuple[np.ndarray, np.ndarray]:
    """Every pole and zero that a .pz run printed, in rad/s.

    An iteration limit, a warning of the pole-zero analysis, a singular matrix, an unreadable or repeated
    root line, a gap in the numbering, no pole, no zero or an output that stops before the end of the deck
    raises SpiceError. Warnings of the device models (such as a negative Eta0 at 125 C) are left to the op.
    """
    found = {"pole": {}, "zero": {}}
    for line in output.splitlines():
        text = line.strip()
        if re.search(r"(?i)iteration limit", text):
            raise SpiceError(f".pz stopped at its iteration limit: '{text}'")
        if re.match(r"(?i)warning.*(pole|zero|\bpz\b)", text) or re.search(r"(?i)singular", text):
            raise SpiceError(f".pz printed '{text}'")
        if text.startswith(("pole(", "zero(")):
            match = ROOT.match(text)
            if not match:
                raise SpiceError(f"unreadable .pz line: '{text}'")
            kind, index, real, imag = match.groups()
            value = complex(float(real), float(imag))
            if not (math.isfinite(value.real) and math.isfinite(value.imag)):
                raise SpiceError(f"unreadable .pz line: '{text}'")
            if int(index) in found[kind]:
                raise SpiceError(f".pz printed {kind}({index}) twice")
            found[kind][int(index)] = value
    if PZ_FINISHED not in output:
        raise SpiceError("the .pz output stops before the end of the deck")
    for kind in ("pole", "zero"):
        indices = sorted(found[kind])
        if not indices:
            raise SpiceError(f".pz printed no {kind}s")
        if indices != list(range(1, len(indices) + 1)):
            raise SpiceError(f".pz printed {kind}s {indices[0]} to {indices[-1]} with gaps")
    return tuple(np.array([found[kind][k] for k in sorted(found[kind])]) for kind in ("pole", "zero"))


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


def log_rebuilt(poles: np.ndarray, zeros: np.ndarray, frequency: np.ndarray) -> np.ndarray:
    """The natural log of the transfer of the given roots at j 2 pi f, up to a constant.

    A root at s = 0 is a bare factor of s. The sum of logs stays finite where the product of several
    hundred factors would not.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    total = np.zeros_like(s)
    for roots, sign in ((zeros, 1), (poles, -1)):
        for root in roots:
            total += sign * (np.log(s) if root == 0 else np.log(1 - s / root))
    return total


def rebuild_mismatch(poles: np.ndarray, zeros: np.ndarray, frequency: np.ndarray, h: np.ndarray) -> tuple[float, float]:
    """The largest magnitude (dB) and phase (deg) distance of the transfer rebuilt from the roots from .ac.

    The constant is fitted at the first frequency. It must be real, so its angle from the nearer of 0 and
    180 degrees counts as a phase distance everywhere.
    """
    difference = log_rebuilt(poles, zeros, frequency) - np.log(np.asarray(h, dtype=complex))
    constant = math.pi * round(-difference[0].imag / math.pi)
    phase = np.angle(np.exp(1j * (difference.imag + constant)))
    decibels = float(np.max(np.abs(20 / math.log(10) * (difference.real - difference[0].real))))
    degrees = float(np.degrees(np.max(np.abs(phase))))
    if not (math.isfinite(decibels) and math.isfinite(degrees)):
        return math.inf, math.inf
    return decibels, degrees


# model one point
@dataclass
class Engine:
    """The as-drawn model at one corner and load (rad/s, Hz, deg) and the Fig. 2 model on the same values."""

    gain_db: float
    poles: np.ndarray
    zeros: np.ndarray
    crossings: list
    fig2_crossings: list

    @property
    def dominant(self) -> complex:
        return complex(self.poles[0])

    @property
    def pair(self) -> list[complex]:
        return [complex(p) for p in self.poles[1:3]]

    @property
    def pair_complex(self) -> bool:
        return not is_real(self.poles[1])

    @property
    def pair_w0_q(self) -> tuple[float, float]:
        pair = exact_pair(*self.pair)
        return pair.w0, pair.q

    def real_zero(self, side: str) -> complex | None:
        """The lowest real zero in the left (LHP) or right (RHP) half-plane."""
        for zero in self.zeros:
            if is_real(zero) and (zero.real < 0 if side == "LHP" else zero.real > 0):
                return complex(zero.real, 0.0)
        return None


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
    if len(poles) < 3:
        raise ReportError(f"the as-drawn model has {len(poles)} poles, fewer than a dominant pole and a pair")
    return Engine(prediction.gain_db, poles, by_magnitude(transfer.zeros()), prediction.crossings,
                  [(c.w / (2 * math.pi), c.pm_deg) for c in model_crossings(fig2)])


# match the roots
@dataclass
class Match:
    """One model root and the .pz root matched to it, in rad/s."""

    name: str
    model: complex
    found: complex

    @property
    def error(self) -> float:
        """The model's magnitude against the .pz root's, relative."""
        return abs(self.model) / abs(self.found) - 1


def is_real_root(root: complex) -> bool:
    return abs(root.imag) <= REAL_SLACK * abs(root)


def candidates(roots, real: bool, left: bool) -> list[complex]:
    """The printed roots of one kind (real, or complex with a positive imaginary part) in one half-plane.

    A root at s = 0, such as the zero of the drive capacitor, lies in neither half-plane.
    """
    chosen = []
    for root in roots:
        root = complex(root)
        if root == 0 or (root.real < 0) != left:
            continue
        if real and is_real_root(root):
            chosen.append(complex(root.real, 0.0))
        elif not real and not is_real_root(root) and root.imag > 0:
            chosen.append(root)
    return chosen


def assign(wanted: list[tuple[str, complex]], pool: list[complex], what: str) -> dict[str, complex]:
    """Each wanted root to its nearest pool root, nearest pairs first, no pool root used twice.

    Ties go to the smaller name and then the smaller root, so the result does not depend on the order of
    the pool. Fewer pool roots than wanted ones raises SpiceError.
    """
    if len(pool) < len(wanted):
        raise SpiceError(f".pz printed {len(pool)} {what} where the comparison needs {len(wanted)}")
    distances = sorted((abs(root - model) / abs(model), name, root.real, root.imag)
                       for name, model in wanted for root in pool)
    chosen, used = {}, set()
    for _, name, real, imag in distances:
        if name in chosen or (real, imag) in used:
            continue
        chosen[name] = complex(real, imag)
        used.add((real, imag))
    return chosen


def match_roots(engine: Engine, poles: np.ndarray, zeros: np.ndarray) -> list[Match]:
    """The .pz roots nearest to the model's dominant pole, pair and two real zeros.

    Each model root is matched only to printed roots of its own kind and half-plane: the dominant pole to
    real poles in the left half-plane, a complex pair by its upper root to complex poles above the real
    axis, a pair of real poles together with the dominant pole, and each real zero to real zeros on its own
    side. Where the model predicts no real zero on a side, that zero is left out.
    """
    matches = []
    real_poles = candidates(poles, real=True, left=True)
    if engine.pair_complex:
        upper = max(engine.pair, key=lambda root: root.imag)
        found = assign([("dominant", engine.dominant)], real_poles, "real poles in the left half-plane")
        pair = assign([("pair", upper)], candidates(poles, real=False, left=upper.real < 0), "complex pole pairs")
        matches += [Match("dominant", engine.dominant, found["dominant"]), Match("pair", upper, pair["pair"])]
    else:
        low, high = sorted(engine.pair, key=abs)
        wanted = [("dominant", engine.dominant), ("pair_low", low), ("pair_high", high)]
        found = assign(wanted, real_poles, "real poles in the left half-plane")
        matches += [Match(name, model, found[name]) for name, model in wanted]
    for side in ("LHP", "RHP"):
        model = engine.real_zero(side)
        if model is not None:
            found = assign([(side, model)], candidates(zeros, real=True, left=side == "LHP"), f"real {side} zeros")
            matches.append(Match(side, model, found[side]))
    return matches


def pair_of(matches: list[Match]) -> tuple[float, float]:
    """w0 (rad/s) and Q of the .pz roots matched to the model's pair."""
    by_name = {m.name: m.found for m in matches}
    if "pair" in by_name:
        pair = exact_pair(by_name["pair"], by_name["pair"].conjugate())
    else:
        pair = exact_pair(by_name["pair_low"], by_name["pair_high"])
    return pair.w0, pair.q


# apply the rule
def pm_rule(engine: list, spice: list, tolerance: float = PM_TOLERANCE) -> list[str]:
    """Where the model's crossings break the rule against .ac, as sentences; empty when every margin holds."""
    if not spice:
        return [".ac shows no unity crossing"]
    if len(engine) != len(spice):
        return [f"the model has {len(engine)} unity crossings and .ac {len(spice)}"]
    problems = []
    for index, ((_, margin), (_, wanted)) in enumerate(zip(engine, spice), 1):
        if not abs(margin - wanted) <= tolerance:
            problems.append(f"phase margin {index} of {margin:.2f} deg against .ac {wanted:.2f} deg, "
                            f"more than {tolerance:g} deg apart")
    return problems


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

    @property
    def passed(self) -> bool:
        return not self.failures

    @property
    def label(self) -> str:
        return f"{self.corner} at CL {self.load * 1e12:g} pF"


def judge(result: PointResult, poles, zeros, ac_data) -> None:
    """Fill the comparison of one point from its runs; every problem becomes a failure of the point."""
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
            result.matches = match_roots(result.engine, poles, zeros)
    except SpiceError as problem:
        result.pz_failure = str(problem)
        result.failures.append(f".pz: {problem}")


def run_points(setup: Setup, points: list[tuple[Corner, float]], folder: Path, jobs: int,
               progress=print) -> list[PointResult]:
    """The op, .pz and .ac runs of every point, each in its own folder, and their comparison."""
    folder = Path(folder)
    corners = {corner.name: corner for corner, _ in points}

    def op_work(corner: Corner):
        deck = annotate.op_deck(setup.kit, corner, setup.netlist, setup.vcm, setup.ibias)
        output = run_ngspice(deck, folder / "op" / corner.name, annotate.FINISHED, name="op.spice")
        return annotate.parse_op(output, setup.fingers)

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
        futures = {pool.submit(op_work, corner): ("op", name, None) for name, corner in corners.items()}
        for corner, load in points:
            futures[pool.submit(pz_work, corner, load)] = ("pz", corner.name, load)
            futures[pool.submit(ac_work, corner, load)] = ("ac", corner.name, load)
        for future in as_completed(futures):
            key = futures[future]
            try:
                done[key] = future.result()
                state = "done"
            except (SpiceError, ReportError, OSError) as problem:
                done[key] = problem
                state = f"FAILED: {problem}"
            where = key[1] if key[2] is None else f"{key[1]} at CL {key[2] * 1e12:g} pF"
            progress(f"{key[0]} {where}: {state}")

    results = []
    for corner, load in points:
        result = PointResult(corner.name, load)
        op, pz, ac = done[("op", corner.name, None)], done[("pz", corner.name, load)], done[("ac", corner.name, load)]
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
        if isinstance(pz, Exception):
            result.pz_failure = str(pz)
            result.failures.append(f".pz: {pz}")
            pz = (None, None)
        judge(result, *pz, ac)
        results.append(result)
    return results


def report(kit_name: str, out: Path | str, jobs: int, progress=print) -> list[PointResult]:
    """Every corner of the limits file at CL 1, 2.2 and 5 pF."""
    setup = read_setup(kit_name)
    points = [(corner, load) for corner in setup.corners for load in LOADS]
    progress(f"{len(points)} points of {setup.netlist}: an operating point a corner, .pz and .ac a point, "
             f"{jobs} ngspice runs at once")
    return run_points(setup, points, Path(out) / "runs", jobs, progress)


# pick the worst errors
def worst(pairs: list[tuple[str, float]]) -> tuple[str, float] | None:
    """The (label, error) of largest magnitude; a tie goes to the first, a NaN counts as the worst."""
    chosen = None
    for label, error in pairs:
        if chosen is None or (math.isnan(error) and not math.isnan(chosen[1])) or abs(error) > abs(chosen[1]):
            chosen = (label, error)
    return chosen


def crossing_errors(result: PointResult, fig2: bool = False) -> list[tuple[float, float]]:
    """(relative crossing error, margin error in deg) of each crossing against .ac, where the counts agree."""
    crossings = result.engine.fig2_crossings if fig2 else result.engine.crossings
    if not result.ac or len(crossings) != len(result.ac):
        return []
    return [(f / wanted - 1, pm - wanted_pm) for (f, pm), (wanted, wanted_pm) in zip(crossings, result.ac)]


def root_errors(result: PointResult) -> dict[str, float]:
    """Relative errors of the model's wp1, w0, Q and real zeros against the matched .pz roots."""
    if not result.matches:
        return {}
    found = {m.name: m for m in result.matches}
    w0, q = result.engine.pair_w0_q
    found_w0, found_q = pair_of(result.matches)
    errors = {"wp1": found["dominant"].error, "w0": w0 / found_w0 - 1, "Q": q / found_q - 1}
    for side in ("LHP", "RHP"):
        if side in found:
            errors[f"{side} zero"] = found[side].error
    return errors


def worst_errors(results: list[PointResult]) -> dict[str, tuple[str, float]]:
    """The worst error of each figure over the points that have it."""
    figures = {"crossing": [], "phase margin": [], "Fig. 2 crossing": [], "Fig. 2 phase margin": []}
    for result in results:
        if result.engine is None:
            continue
        for prefix, fig2 in (("", False), ("Fig. 2 ", True)):
            for frequency, margin in crossing_errors(result, fig2):
                figures[f"{prefix}crossing"].append((result.label, frequency))
                figures[f"{prefix}phase margin"].append((result.label, margin))
        for name, error in root_errors(result).items():
            figures.setdefault(name, []).append((result.label, error))
    return {name: worst(pairs) for name, pairs in figures.items() if pairs}


# write the text
def hertz(w: float) -> str:
    """An angular frequency as Hz with a prefix."""
    f = abs(w) / (2 * math.pi)
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1, "")):
        if f >= scale:
            return f"{f / scale:.4g} {prefix}Hz"
    return f"{f:.4g} Hz"


def percent(value: float) -> str:
    return f"{100 * value:+.1f} %"


def rule_text(result: PointResult) -> str:
    """The state of the phase-margin rule at one point."""
    if result.engine is None or not math.isfinite(result.ac_gain_db):
        return "not run"
    return "fail" if result.pm_problems else "pass"


def crossing_text(crossings: list) -> str:
    return ", ".join(f"{f / 1e6:.3f} MHz" for f, _ in crossings) or "none"


def margin_text(crossings: list) -> str:
    return ", ".join(f"{pm:.1f} deg" for _, pm in crossings) or "none"


def root_rows(result: PointResult) -> list[tuple[str, str, str, str]]:
    """(figure, model, .pz, error) for the dominant pole, the pair's w0 and Q and the two real zeros."""
    engine = result.engine
    found = {m.name: m for m in result.matches}
    missing = "failed" if result.pz_failure else "none"
    w0, q = engine.pair_w0_q
    rows = [("wp1", hertz(engine.dominant), *((hertz(found["dominant"].found), percent(found["dominant"].error))
                                              if "dominant" in found else (missing, "")))]
    if result.matches:
        found_w0, found_q = pair_of(result.matches)
        rows += [("w0", hertz(w0), hertz(found_w0), percent(w0 / found_w0 - 1)),
                 ("Q", f"{q:.3f}", f"{found_q:.3f}", percent(q / found_q - 1))]
    else:
        rows += [("w0", hertz(w0), missing, ""), ("Q", f"{q:.3f}", missing, "")]
    for side in ("LHP", "RHP"):
        model = engine.real_zero(side)
        if model is None:
            rows.append((f"{side} zero", "none", "", ""))
        elif side in found:
            rows.append((f"{side} zero", hertz(model), hertz(found[side].found), percent(found[side].error)))
        else:
            rows.append((f"{side} zero", hertz(model), missing, ""))
    return rows


def loop_rows(result: PointResult) -> list[tuple[str, str, str, str]]:
    """(figure, model, .ac, error) for the gain and every crossing of both models."""
    engine = result.engine
    measured = math.isfinite(result.ac_gain_db)
    rows = [("gain at 1 Hz", f"{engine.gain_db:.2f} dB", f"{result.ac_gain_db:.2f} dB" if measured else "none",
             f"{engine.gain_db - result.ac_gain_db:+.2f} dB" if measured else "")]
    for prefix, crossings in (("", engine.crossings), ("Fig. 2 ", engine.fig2_crossings)):
        errors = crossing_errors(result, fig2=bool(prefix))
        for index in range(max(len(crossings), len(result.ac))):
            mine = crossings[index] if index < len(crossings) else None
            theirs = result.ac[index] if index < len(result.ac) else None
            error = errors[index] if errors else None
            rows.append((f"{prefix}crossing {index + 1}", f"{mine[0] / 1e6:.4g} MHz" if mine else "none",
                         f"{theirs[0] / 1e6:.4g} MHz" if theirs else "none", percent(error[0]) if error else ""))
            rows.append((f"{prefix}phase margin {index + 1}", f"{mine[1]:.2f} deg" if mine else "none",
                         f"{theirs[1]:.2f} deg" if theirs else "none", f"{error[1]:+.2f} deg" if error else ""))
    return rows


def point_lines(result: PointResult) -> list[str]:
    """The comparison at one point, one figure a line."""
    lines = [f"{result.label}: {'pass' if result.passed else 'FAIL'}"]
    if result.engine is not None:
        row = "  {:22s} {:>16s} {:>16s} {:>10s}"
        lines.append(row.format("", "model", ".pz", "error"))
        lines += [row.format(*cells) for cells in root_rows(result)]
        if result.pz_counts != (0, 0):
            rebuild = ("" if math.isnan(result.rebuild[0]) else
                       f", the rebuilt transfer {result.rebuild[0]:.3g} dB and {result.rebuild[1]:.3g} deg from .ac")
            lines.append(f"  .pz printed {result.pz_counts[0]} poles and {result.pz_counts[1]} zeros{rebuild}")
        lines.append(row.format("", "model", ".ac", "error"))
        lines += [row.format(*cells) for cells in loop_rows(result)]
    lines += [f"  {failure}" for failure in result.failures]
    return lines


def summary_lines(results: list[PointResult]) -> list[str]:
    """One line a point: the loop of both models against .ac and the state of .pz."""
    row = "{:8s} {:>6s} {:>12s} {:>12s} {:>8s} {:>10s} {:>10s} {:>8s} {:>12s} {:>10s}  {:8s} {:7s} {}"
    lines = [row.format("corner", "CL", "crossing", ".ac", "error", "PM", ".ac PM", "error", "Fig.2 cross", "Fig.2 PM",
                        "PM rule", ".pz", "point")]
    for result in results:
        engine = result.engine
        errors = crossing_errors(result) if engine else []
        lines.append(row.format(
            result.corner, f"{result.load * 1e12:g}pF", crossing_text(engine.crossings) if engine else "-",
            crossing_text(result.ac), ", ".join(percent(e[0]) for e in errors) or "-",
            margin_text(engine.crossings) if engine else "-", margin_text(result.ac),
            ", ".join(f"{e[1]:+.2f}" for e in errors) or "-", crossing_text(engine.fig2_crossings) if engine else "-",
            margin_text(engine.fig2_crossings) if engine else "-", rule_text(result),
            "FAILED" if result.pz_failure else "ok", "pass" if result.passed else "FAIL"))
    return lines


def worst_lines(results: list[PointResult]) -> list[str]:
    lines = []
    for name, (label, error) in worst_errors(results).items():
        shown = f"{error:+.2f} deg" if "margin" in name else percent(error)
        lines.append(f"worst {name} error: {shown} at {label}")
    failed = [result.label for result in results if result.pz_failure]
    lines.append(f".pz failed at {len(failed)} of {len(results)} points" + (f": {', '.join(failed)}" if failed else ""))
    return lines


def pz_text(result: PointResult) -> str:
    """The state of .pz at one point in a few words."""
    if not result.pz_failure:
        return "matched" if result.matches else "not compared"
    if "iteration limit" in result.pz_failure:
        return "failed at the iteration limit"
    if "rebuilt" in result.pz_failure:
        return (f"failed, {result.pz_counts[0]} poles and {result.pz_counts[1]} zeros whose transfer misses .ac "
                f"by {result.rebuild[0]:.2g} dB")
    return f"failed: {result.pz_failure}"


def fig2_text(result: PointResult) -> str:
    """The Fig. 2 crossings and margins with their errors against .ac."""
    crossings = result.engine.fig2_crossings
    errors = crossing_errors(result, fig2=True)
    if not errors:
        return f"{crossing_text(crossings)}, {margin_text(crossings)}"
    return "; ".join(f"{f / 1e6:.3f} MHz ({percent(e[0])}), {pm:.1f} deg ({e[1]:+.2f} deg)"
                     for (f, pm), e in zip(crossings, errors))


def list_table(title: str, heads: list[str], rows: list[list[str]]) -> list[str]:
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [heads, *rows]:
        lines += ["   * - " + cells[0], *(f"     - {cell}" for cell in cells[1:])]
    return lines + [""]


def rst_tables(results: list[PointResult], command: str) -> str:
    """The loop table and the pole-zero table as reStructuredText list-tables."""
    loop, roots = [], []
    for result in results:
        where = [result.corner, f"{result.load * 1e12:g} pF"]
        engine = result.engine
        if engine is None:
            loop.append(where + ["none"] * 7 + [rule_text(result)])
            roots.append(where + ["none"] * 5 + [pz_text(result)])
            continue
        errors = crossing_errors(result)
        loop.append(where + [crossing_text(engine.crossings), crossing_text(result.ac),
                             ", ".join(percent(e[0]) for e in errors) or "none", margin_text(engine.crossings),
                             margin_text(result.ac), ", ".join(f"{e[1]:+.2f} deg" for e in errors) or "none",
                             fig2_text(result), rule_text(result)])
        if result.matches:
            roots.append(where + [f"{model} / {found} ({error})" if error else model
                                  for _, model, found, error in root_rows(result)] + ["matched"])
        else:
            roots.append(where + [model for _, model, _, _ in root_rows(result)] + [pz_text(result)])
    text = [f".. Generated by `{command}`; do not edit.", ""]
    text += list_table("Loop of the as-drawn model and of Fig. 2 against .ac of the transistor netlist",
                       ["Corner", "CL", "Crossing, model", "Crossing, .ac", "Error", "PM, model", "PM, .ac", "Error",
                        "Fig. 2 crossing and PM (error)", "PM rule"], loop)
    text += list_table("Poles and zeros of the as-drawn model, and against .pz of the transistor netlist where it "
                       "matched (model / .pz)", ["Corner", "CL", "wp1", "w0", "Q", "LHP zero", "RHP zero", ".pz"], roots)
    return "\n".join(text)


def exit_code(results: list[PointResult]) -> int:
    """1 when any point failed the rule or failed to run, else 0."""
    return 0 if results and all(result.passed for result in results) else 1
