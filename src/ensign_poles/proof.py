"""The engine against ngspice"""

from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import linear_sum_assignment

from .smallsignal.models import folded_cascode, rnmc, two_stage
from .smallsignal.poles import choose_form, report
from .smallsignal.transfer import NumericTransfer, solve
from .spice.linear import Scaling, frequency_scale, impedance_scale, linear_netlist
from .spice.runner import ROOT, SpiceError, parse_pz, read_ac, run_deck

ROOT_TOLERANCE = 0.01     # relative distance of a .pz root from the engine's
GAIN_TOLERANCE_DB = 0.1
PHASE_TOLERANCE_DEG = 1.0
POINTS_PER_DECADE = 20
COUNT = 100               # parameter sets of each model
SEED = 1
SCALE_TO = 1.0            # rad/s where a scaled .pz netlist puts the geometric mean of the poles

# log-uniform ranges of each model's parameters; a quarter of the two-stage sets have no Rc
RANGES = {
    "two_stage": dict(gm1=(1e-6, 1e-3), R1=(1e5, 1e8), C1=(1e-15, 1e-12), gmB=(1e-6, 1e-3), Cc=(1e-13, 1e-11),
                      Rc=(1e1, 1e5), gm2=(1e-6, 1e-3), ROUT=(1e5, 1e8), COUT=(1e-13, 1e-10)),
    "folded_cascode": dict(gm1=(3e-6, 3e-4), gx=(1e-8, 1e-6), Cx=(1e-14, 1e-12), gm6=(3e-6, 3e-4), gmb6=(3e-7, 3e-5),
                           gds6=(1e-9, 1e-7), gm3=(3e-6, 3e-4), Cm=(1e-14, 1e-12), g1=(1e-8, 1e-6), C1=(3e-14, 3e-12),
                           gm2=(3e-6, 3e-4), ROUT=(3e5, 3e7), COUT=(3e-13, 3e-11), Cc=(3e-13, 3e-11), Rc=(1e1, 1e5)),
    "rnmc": dict(gm1=(1e-6, 1e-3), R1=(1e5, 1e8), C1=(1e-15, 1e-12), Rc=(1e2, 1e5), Cc1=(1e-13, 1e-11),
                 Cc2=(1e-14, 1e-12), gm2=(1e-6, 1e-3), R2=(1e5, 1e8), C2=(1e-15, 1e-12), gm3=(1e-5, 1e-2),
                 gmF=(1e-5, 1e-2), ROUT=(1e4, 1e7), COUT=(1e-13, 1e-10)),
}
MODELS = {"two_stage": two_stage, "folded_cascode": folded_cascode, "rnmc": rnmc}


def draw(name: str, count: int, seed: int) -> list[dict]:
    """A fixed-seed, fixed-count draw of parameter sets over the model's ranges."""
    if name not in RANGES:
        raise ValueError(f"no parameter ranges for model '{name}'; the models are {', '.join(RANGES)}")
    generator = np.random.default_rng(seed)
    sets = []
    for index in range(count):
        values = {key: float(10 ** generator.uniform(math.log10(low), math.log10(high)))
                  for key, (low, high) in RANGES[name].items()}
        if name != "rnmc" and index % 4 == 0:
            values["Rc"] = 0.0
        sets.append(values)
    return sets


@dataclass
class Pairing:
    """Roots of the engine matched to roots of ngspice, by least total relative distance."""

    pairs: list[tuple[complex, complex, float]]   # (engine, ngspice, relative distance)
    unpaired_engine: list[complex]
    unpaired_spice: list[complex]

    @property
    def worst(self) -> float:
        return max((error for _a, _b, error in self.pairs), default=0.0)


def pair_roots(engine, spice) -> Pairing:
    """Match each engine root to one ngspice root; leftovers on either side are unpaired."""
    engine, spice = np.asarray(engine, dtype=complex), np.asarray(spice, dtype=complex)
    if engine.size == 0 or spice.size == 0:
        return Pairing([], list(engine), list(spice))
    scale = np.maximum(np.abs(engine), 1e-300)[:, None]
    cost = np.abs(engine[:, None] - spice[None, :]) / scale
    rows, columns = linear_sum_assignment(cost)
    pairs = [(complex(engine[r]), complex(spice[c]), float(cost[r, c])) for r, c in zip(rows, columns)]
    left_engine = [complex(engine[r]) for r in range(engine.size) if r not in set(rows)]
    left_spice = [complex(spice[c]) for c in range(spice.size) if c not in set(columns)]
    return Pairing(pairs, left_engine, left_spice)


def ac_errors(frequency_hz, spice_values, transfer: NumericTransfer) -> tuple[float, float]:
    """Worst gain error in dB and worst phase error in degrees of ngspice's .ac against G(jw)."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    spice_values = np.asarray(spice_values, dtype=complex)
    if frequency_hz.size == 0 or frequency_hz.size != spice_values.size:
        raise ValueError("the .ac result is empty or its lengths differ")
    engine_values = transfer(2 * math.pi * frequency_hz)
    if np.any(spice_values == 0) or np.any(engine_values == 0):
        raise ValueError("a gain of zero has no dB value")
    gain = np.abs(20 * np.log10(np.abs(spice_values)) - 20 * np.log10(np.abs(engine_values)))
    phase = np.abs(np.degrees(np.angle(spice_values / engine_values)))
    return float(gain.max()), float(phase.max())


@dataclass
class SetResult:
    """One parameter set of the proof."""

    model: str
    index: int
    values: dict
    form: str = ""
    pole_error: float = float("nan")
    zero_error: float = float("nan")
    gain_error_db: float = float("nan")
    phase_error_deg: float = float("nan")
    failures: list[str] = field(default_factory=list)
    scaling: Scaling | None = None             # factors of the .pz netlist, None where it ran unscaled
    unscaled_failures: list[str] | None = None  # what the set gets with the same .pz run unscaled

    @property
    def passed(self) -> bool:
        return not self.failures

    @property
    def only_after_scaling(self) -> bool:
        return self.passed and bool(self.unscaled_failures)

    @property
    def broken_by_scaling(self) -> bool:
        return not self.passed and self.unscaled_failures == []


def judge_roots(kind: str, pairing: Pairing, tolerance: float = ROOT_TOLERANCE) -> list[str]:
    """Failures of one kind of root: unpaired roots and pairs further apart than the tolerance."""
    failures = []
    if pairing.unpaired_engine or pairing.unpaired_spice:
        failures.append(f"unpaired {kind}s: engine {pairing.unpaired_engine}, ngspice {pairing.unpaired_spice}")
    for engine_root, spice_root, error in pairing.pairs:
        if error > tolerance:
            failures.append(f"{kind} {engine_root:.6g} against .pz {spice_root:.6g}: {100 * error:.3g} %")
    return failures


def within(pairing: Pairing, tolerance: float = ROOT_TOLERANCE) -> int:
    """How many paired roots lie within the tolerance."""
    return sum(error <= tolerance for _engine, _spice, error in pairing.pairs)


def judge_ac(gain_error_db: float, phase_error_deg: float) -> list[str]:
    """Failures of the .ac comparison; a value that is not a number fails."""
    failures = []
    if not gain_error_db <= GAIN_TOLERANCE_DB:
        failures.append(f".ac gain differs by {gain_error_db:.3g} dB")
    if not phase_error_deg <= PHASE_TOLERANCE_DEG:
        failures.append(f".ac phase differs by {phase_error_deg:.3g} deg")
    return failures


def printed_roots(output: str) -> tuple[np.ndarray, np.ndarray]:
    """Whatever poles and zeros a .pz run printed, for the analysis of a failed run."""
    poles, zeros = [], []
    for line in output.splitlines():
        match = ROOT.match(line.strip())
        if match:
            (poles if match.group(1) == "pole" else zeros).append(complex(float(match.group(3)), float(match.group(4))))
    return np.array(poles), np.array(zeros)


def run_pz(deck: str, folder: Path, scaling: Scaling, engine_poles, engine_zeros, trace: str | None = None):
    """The roots of one .pz run scaled back to the model's, and its .ac trace where the deck has one.

    A failed run returns its failure instead, with how far the roots it printed got.
    """
    try:
        run = run_deck(deck, folder)
        poles, zeros = parse_pz(run.output, len(engine_poles), len(engine_zeros))
        ac = read_ac(run.folder / "ac.raw", trace) if trace else None
    except SpiceError as error:
        # say how far the roots it printed got, then fail the set all the same
        output = (Path(folder) / "run.out").read_text() if (Path(folder) / "run.out").is_file() else ""
        poles, zeros = (scaling.roots(roots) for roots in printed_roots(output))
        held = [within(pair_roots(engine_poles, poles)), within(pair_roots(engine_zeros, zeros))]
        return None, None, None, [f"{error} (it printed {len(poles)} poles and {len(zeros)} zeros, of which "
                                  f"{held[0]} and {held[1]} lie within 1 % of the engine's "
                                  f"{len(engine_poles)} and {len(engine_zeros)})"]
    return scaling.roots(poles), scaling.roots(zeros), ac, []


def judge_pz(engine_poles, engine_zeros, spice_poles, spice_zeros, form: str) -> tuple[list[str], float, float]:
    """Failures of the .pz roots against the engine's, with the worst pole and zero errors."""
    failures, worst = [], []
    for kind, ours, theirs in (("pole", engine_poles, spice_poles), ("zero", engine_zeros, spice_zeros)):
        pairing = pair_roots(ours, theirs)
        worst.append(pairing.worst)
        failures += judge_roots(kind, pairing)

    # the real-pole form only where the .pz poles are real and widely separated
    if form == "real" and choose_form(spice_poles)[0] != "real":
        failures.append(f"the engine reports widely separated real poles, but .pz gives {choose_form(spice_poles)[1]}")
    return failures, worst[0], worst[1]


def prove_set(name: str, values: dict, folder: Path, index: int = 0, transfer=None, model=None,
              scale_to: float | None = None) -> SetResult:
    """Run .pz and .ac on one parameter set and hold them to the engine.

    With scale_to, the .pz netlist is scaled so that the geometric mean of the poles sits near scale_to rad/s
    and the conductances near 1 S. That run decides the set, the .ac runs on the netlist as it is, and
    the same .pz run unscaled is kept beside it as unscaled_failures.
    """
    model = model or MODELS[name]()
    evaluate = transfer or solve(model).compiled()
    result = SetResult(name, index, values)
    numeric = evaluate(values)
    poles_report = report(numeric)
    result.form = poles_report.form
    engine_poles, engine_zeros = numeric.poles(), numeric.zeros()
    trace = f"v({model.output})"

    # the frequency range holds every root with a decade to spare
    magnitudes = np.abs(np.concatenate([engine_poles, engine_zeros]))
    fstart = magnitudes.min() / (2 * math.pi) / 10
    fstop = magnitudes.max() / (2 * math.pi) * 10

    # a widely separated form only where its approximations hold
    approximations = [f"{approximation} of the {poles_report.form} form is {100 * error:.3g} % off"
                      for approximation, error in poles_report.errors().items() if error > 0.10]

    # unscaled, one deck runs both analyses
    if scale_to is None:
        deck = linear_netlist(model, values, fstart=fstart, fstop=fstop, points=POINTS_PER_DECADE)
        spice_poles, spice_zeros, ac, failed = run_pz(deck, folder, Scaling(), engine_poles, engine_zeros, trace)
        if failed:
            result.failures = failed
            return result
        result.failures, result.pole_error, result.zero_error = judge_pz(
            engine_poles, engine_zeros, spice_poles, spice_zeros, poles_report.form)
        result.gain_error_db, result.phase_error_deg = ac_errors(*ac, numeric)
        result.failures += judge_ac(result.gain_error_db, result.phase_error_deg) + approximations
        return result

    # scaled, the .ac runs on the netlist as it is
    common = []
    try:
        run = run_deck(linear_netlist(model, values, fstart=fstart, fstop=fstop, points=POINTS_PER_DECADE,
                                      analyses=("ac",)), Path(folder) / "ac")
        result.gain_error_db, result.phase_error_deg = ac_errors(*read_ac(run.folder / "ac.raw", trace), numeric)
        common += judge_ac(result.gain_error_db, result.phase_error_deg)
    except SpiceError as error:
        common.append(f".ac run: {error}")
    common += approximations

    # the scaled .pz decides the set, and the unscaled one is kept beside it
    def judged(scaling: Scaling, subfolder: str) -> tuple[list[str], float, float]:
        deck = linear_netlist(model, values, analyses=("pz",), scaling=scaling)
        spice_poles, spice_zeros, _ac, failed = run_pz(deck, Path(folder) / subfolder, scaling, engine_poles, engine_zeros)
        if failed:
            return failed, float("nan"), float("nan")
        return judge_pz(engine_poles, engine_zeros, spice_poles, spice_zeros, poles_report.form)

    result.scaling = Scaling(frequency_scale(engine_poles, scale_to), impedance_scale(model, values))
    failed, result.pole_error, result.zero_error = judged(result.scaling, "scaled")
    result.failures = failed + common
    result.unscaled_failures = judged(Scaling(), "unscaled")[0] + common
    return result


def prove(name: str, count: int, seed: int, folder: Path, progress=None, scale_to: float | None = None,
          jobs: int = 1) -> list[SetResult]:
    """The proof of one model: a fixed-seed draw of `count` sets, each run in its own folder, `jobs` at once."""
    transfer = solve(MODELS[name]()).compiled()
    sets = list(enumerate(draw(name, count, seed)))
    results = []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = pool.map(lambda item: prove_set(name, item[1], Path(folder) / f"{name}_{item[0]:04d}", item[0],
                                               transfer, scale_to=scale_to), sets)
        for index, result in enumerate(runs):
            results.append(result)
            if progress and (index + 1) % 25 == 0:
                progress(f"{name}: {index + 1} of {count} sets, {sum(not r.passed for r in results)} failed")
    return results


# figure of the summary: (label, attribute, scale, unit)
FIGURES = (("pole", "pole_error", 100, "%"), ("zero", "zero_error", 100, "%"),
           ("gain", "gain_error_db", 1, "dB"), ("phase", "phase_error_deg", 1, "deg"))


def worst_figures(results: list[SetResult]) -> dict[str, float | None]:
    """The worst of each figure over the sets that give a finite value, None where no set gives one."""
    found = {}
    for label, attribute, scale, _ in FIGURES:
        values = [getattr(result, attribute) for result in results]
        values = [value for value in values if math.isfinite(value)]
        found[label] = scale * max(values) if values else None
    return found


def missing_figures(results: list[SetResult]) -> list[str]:
    """The figures that no set gave a finite value for; a run with any of them fails."""
    return [label for label, value in worst_figures(results).items() if value is None] if results else []


def summary(results: list[SetResult]) -> str:
    """Worst errors and failures of a proof run, one line each; a figure that no set gave reads missing."""
    if not results:
        return "no sets were run"
    failed = [result for result in results if not result.passed]
    forms = {}
    for result in results:
        forms[result.form] = forms.get(result.form, 0) + 1
    worst = worst_figures(results)
    units = {label: unit for label, _, _, unit in FIGURES}
    shown = ", ".join(f"{label} {'missing' if value is None else f'{value:.3g} {units[label]}'}"
                      for label, value in worst.items())
    lines = [f"{results[0].model}: {len(results)} sets, {len(failed)} failed, forms {forms}", f"  worst {shown}"]
    missing = missing_figures(results)
    if missing:
        lines.append(f"  FAILED: no set gave a finite {', '.join(missing)} error")
    if any(result.scaling for result in results):
        after = [result.index for result in results if result.only_after_scaling]
        broken = [result.index for result in results if result.broken_by_scaling]
        lines.append(f"  scaled .pz: {len(results) - len(failed)} sets pass, {len(after)} of them only after scaling "
                     f"{after}; {len(broken)} sets fail that pass unscaled {broken}")
    for result in failed:
        lines.append(f"  set {result.index}{scaled_note(result)}: " + "; ".join(result.failures))
    return "\n".join(lines)


def scaled_note(result: SetResult) -> str:
    """The factors of a scaled set and whether it passes unscaled."""
    if result.scaling is None:
        return ""
    verdict = "passes" if not result.unscaled_failures else "fails too"
    return (f" (scaled by {result.scaling.frequency:.3g} rad/s and {result.scaling.impedance:.3g} S; "
            f"unscaled it {verdict})")


TABLE_TOLERANCE = 0.10


def table_against_spice(values: dict, folder: Path, table=None) -> dict[str, tuple[float, float]]:
    """The derived two-stage table at one point against the roots of ngspice .pz: entry -> (table, ngspice).

    The table's wp1, wp2 (the pair's w0), Q and wz1 are evaluated with the point's numbers. ngspice's
    dominant pole, the w0 and Q of its other two poles and its zero stand beside them.
    """
    import sympy as sp

    from .smallsignal.poles import by_magnitude, exact_pair
    from .smallsignal.tables import two_stage_table

    table = table or two_stage_table()
    model = two_stage()
    table_values = {}
    numbers = {symbol: value for symbol, value in model.numbers(values).items()}
    for entry in ("wp1", "wp2", "Q", "wz1"):
        table_values[entry] = float(table.derived[entry].subs(
            {sp.Symbol(symbol.name, positive=True): value for symbol, value in numbers.items()}))

    run = run_deck(linear_netlist(model, values, fstart=1.0, fstop=1e10), folder)
    poles, zeros = parse_pz(run.output, 3, 1)
    poles = by_magnitude(poles)
    pair = exact_pair(poles[1], poles[2])
    spice_values = {"wp1": abs(poles[0]), "wp2": pair.w0, "Q": pair.q, "wz1": abs(zeros[0])}
    return {entry: (table_values[entry], float(spice_values[entry])) for entry in table_values}


def budget_points(data: dict) -> list[tuple[str, float, float, dict]]:
    """The fixed cases of a budget file: (model, CL, Rc, values) at each load and resistance."""
    for key in ("loads", "wiring", "resistances"):
        if key not in data:
            raise ValueError(f"the budget file lacks '{key}'")
    names = [name for name in MODELS if name in data]
    if not names:
        raise ValueError(f"the budget file holds none of the models {', '.join(MODELS)}")
    return [(name, load, resistance, dict(data[name], COUT=load + data["wiring"], Rc=resistance))
            for name in names for load in data["loads"] for resistance in data["resistances"]]
