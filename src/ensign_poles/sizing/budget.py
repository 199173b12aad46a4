"""Noise and offset budgets of the hold amplifier by device group"""

from __future__ import annotations

import ast
import csv
import math
import operator
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..spice.runner import run_ngspice
from .budget_output import OwnNoise, expected_generators, parse_device_noise, parse_noise, parse_op, parse_sensitivities
from .budget_spice import (BAND, FINISHED, BudgetError, Finger, Setup, device_deck, noise_deck, op_deck, read_setup,
                           sensitivity_deck, spice_number, subcircuit_lines, printed_number, STEP)
from .report import ReportError, model_lines
from .report_table import list_table
from .topology import ROLE, ROLES


@dataclass(frozen=True)
class Group:
    key: str
    title: str
    roles: tuple


GROUPS = (
    Group("pair", "input pair", ("M1", "M2")),
    Group("sinks", "folding sinks", ("M7", "M8")),
    Group("mirror", "mirror", ("M3", "M4")),
    Group("cascodes", "cascodes", ("M5", "M6")),
    Group("second", "second stage", ("M9", "M10")),
    Group("bias", "tail and bias", ("M11", "MB1", "MB2", "MB3", "MB4", "MB5", "MB6")),
    Group("rc", "Rc head resistors", ("RC",)),
)
GROUP_OF = {role: group.key for group in GROUPS for role in group.roles}

# groups with a hand estimate of their noise, and of their offset by the gm ratio
HAND_GROUPS = ("pair", "sinks", "mirror", "cascodes", "second")
RATIO_GROUPS = ("pair", "sinks", "mirror")

# the difference of estimate and simulation above which the budget says why
NOTE_LIMIT = 0.30


def group_powers(summary) -> dict[str, float]:
    """Output noise power in V^2 of every group, in the order of GROUPS."""
    powers = {group.key: 0.0 for group in GROUPS}
    for key, value in summary.elements.items():
        if key[0] not in GROUP_OF:
            raise BudgetError(f"the noise summary holds {key[0]}, which is in no group")
        powers[GROUP_OF[key[0]]] += value**2
    return powers


# estimate by hand
FREQUENCIES = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 2401)


def integrate(values: np.ndarray) -> float:
    return float(np.trapezoid(values, FREQUENCIES))


def source_conductance(node: str, points: dict, exclude: str) -> float:
    """gds of every device whose drain is on a node, the given one left out."""
    return sum(points[role.name].gds for role in ROLES if role.drain == node and role.name != exclude)


def node_capacitance(node: str, points: dict) -> float:
    """The device capacitance on a net: gates, drains and sources that end on it."""
    total = 0.0
    for role in ROLES:
        point = points[role.name]
        total += point.cgg if role.gate == node else 0.0
        total += point.cgd + point.cdb if role.drain == node and role.gate != node else 0.0
        total += point.cgs + point.csb if role.source == node and role.gate != node else 0.0
    return total


def first_stage_admittance(points: dict) -> np.ndarray:
    """Admittance at v1 over FREQUENCIES: M4, the cascode M6 above the devices at vx, and the device capacitance."""
    node = ROLE["M6"].drain
    below = source_conductance(ROLE["M6"].source, points, "M6")
    cascode = points["M6"].gds * below / (points["M6"].gm + points["M6"].gmbs + below)
    return points["M4"].gds + cascode + 2j * np.pi * FREQUENCIES * node_capacitance(node, points)


def transfer(role: str, setup: Setup, points: dict) -> np.ndarray:
    """|out / drain noise current|^2 of one role over FREQUENCIES, in (V/A)^2.

    The follower is taken to pass the band at a gain of one, which holds while its crossing lies above
    1 MHz and reads the white noise a little high near 1 MHz, where the closed loop has begun to fall. Currents of the
    pair, the sinks and the mirror reach the first stage's output whole and are referred by gm1. A cascode's
    current is divided by 1 + gm Z at its source, Z being the output resistance and the capacitance of the devices
    there, and Cc where Cc ends on that node (out taken as AC ground). A current at out is referred by gm9 and by the
    first stage's gain gm1/Y1, Y1 being the admittance at v1.
    """
    gm1 = (points["M1"].gm + points["M2"].gm) / 2
    group = GROUP_OF[role]
    if group in ("pair", "sinks", "mirror"):
        return np.full_like(FREQUENCIES, 1 / gm1**2)
    if group == "cascodes":
        node = ROLE[role].source
        capacitance = node_capacitance(node, points) + (setup.cc if node == setup.cc_net else 0.0)
        admittance = source_conductance(node, points, role) + 2j * np.pi * FREQUENCIES * capacitance
        gain = np.abs(admittance / (admittance + points[role].gm + points[role].gmbs)) ** 2
        return gain / gm1**2
    if group == "second":
        return np.abs(first_stage_admittance(points) / (gm1 * points["M9"].gm)) ** 2
    raise BudgetError(f"{role} has no hand estimate of its noise")


def hand_power(role: str, setup: Setup, points: dict, own: OwnNoise) -> float:
    """Output noise power in V^2 of every finger of a role: white and 1/f current through its transfer."""
    white = own.white / (BAND[1] - BAND[0])
    flicker = own.flicker / math.log(BAND[1] / BAND[0]) / FREQUENCIES
    return points[role].fingers * integrate((white + flicker) * transfer(role, setup, points))


def hand_powers(setup: Setup, points: dict, own: dict) -> dict[str, float]:
    """Hand estimate of the output noise power of every group with one."""
    powers = {}
    for key in HAND_GROUPS:
        group = next(group for group in GROUPS if group.key == key)
        powers[key] = sum(hand_power(role, setup, points, own[role]) for role in group.roles)
    return powers


def hand_roles() -> list[str]:
    return [role for group in GROUPS if group.key in HAND_GROUPS for role in group.roles]


# read the kit's mismatch data
@dataclass(frozen=True)
class Slope:
    parameter: str
    value: float        # V um, one device
    expression: str     # delvto of the kit's subcircuit
    parameters: dict    # the subcircuit's .param values as text


def model_files(setup: Setup) -> list[Path]:
    try:
        lines = model_lines(setup.kit, "tt", "typ", "typ")
    except ReportError as problem:
        raise BudgetError(str(problem)) from None
    return [Path(line.split(None, 1)[1]) for line in lines if line.lower().startswith(".include")]


def read_slopes(setup: Setup) -> dict[str, Slope]:
    """The vth0 mismatch parameter and the delvto expression of every MOS model of the netlist."""
    texts = {path: path.read_text() for path in model_files(setup)}
    slopes = {}
    for model in sorted({finger.model.lower() for finger in setup.netlist.mos()}):
        parameter = f"sw_mm_vth0_{model}"
        values = [value for text in texts.values()
                  for value in re.findall(rf"^\+?\s*{parameter}\s*=\s*(\S+)", text, re.M | re.I)]
        if len(values) != 1:
            raise BudgetError(f"the kit's models set {parameter} {len(values)} times, where they must set it once")
        holders = [(path, text) for path, text in texts.items() if re.search(rf"^\.subckt\s+{model}\s", text, re.M | re.I)]
        if len(holders) != 1:
            raise BudgetError(f"the kit's models hold the subcircuit {model} {len(holders)} times")
        path, text = holders[0]
        lines = subcircuit_lines(text, model, str(path))
        found = [match.group(1) for line in lines for match in re.finditer(r"\bdelvto\s*=\s*\{([^}]*)\}", line, re.I)]
        if len(found) != 1:
            raise BudgetError(f"the subcircuit {model} of {path} sets delvto {len(found)} times")
        slopes[model] = Slope(parameter, spice_number(values[0]), found[0], subcircuit_parameters(lines))
    return slopes


def subcircuit_parameters(lines: list[str]) -> dict[str, str]:
    """The .param values of a subcircuit, as text by lower-case name."""
    found = {}
    for line in lines:
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                found[name.lower()] = value.strip("{}")
    return found


def finger_sigma(slope: Slope, finger: Finger) -> float:
    """Sigma of delvto of one finger in V: the kit's delvto with its mismatch draw at one sigma, the rest at zero."""
    given = {"w": finger.number("w"), "l": finger.number("l"), "mult": 1.0, "mismatch_factor": 1.0, "mc_mm_switch": 1.0}

    def value(draw: float) -> float:
        def names(name: str):
            name = name.lower()
            if name == "agauss":
                return lambda nominal, variation, sigma: nominal + draw * variation / sigma
            if name in given:
                return given[name]
            if name == slope.parameter.lower():
                return slope.value
            if name in slope.parameters:
                return evaluate(slope.parameters[name], names)
            if re.fullmatch(r"sw_vth0_\w+", name):
                # a corner or process shift, which the mismatch draw does not move
                return 0.0
            raise BudgetError(f"the delvto of {finger.model} needs {name}, which the budget cannot give")
        return evaluate(slope.expression, names)

    return abs(value(1.0) - value(0.0))


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
FUNCTIONS = {"sqrt": math.sqrt, "max": max, "min": min}


def evaluate(text: str, names) -> float:
    """A SPICE parameter expression of numbers, names, + - * /, sqrt, max, min and agauss."""
    def value(node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.Name):
            return names(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            function = names("agauss") if node.func.id.lower() == "agauss" else FUNCTIONS.get(node.func.id.lower())
            if function:
                try:
                    return float(function(*[value(argument) for argument in node.args]))
                except (TypeError, ValueError, ZeroDivisionError):
                    pass
        raise BudgetError(f"the kit's expression '{text}' holds '{ast.unparse(node)}', which the budget cannot evaluate")

    try:
        return value(ast.parse(text.strip(), mode="eval").body)
    except (SyntaxError, ZeroDivisionError):
        raise BudgetError(f"the kit's expression '{text}' cannot be evaluated") from None


# combine the offset
@dataclass
class OffsetRow:
    key: str
    ratio: float            # gm of the group over gm1
    device_sigma: float     # V, sigma of the group's thresholds, summed over its devices
    hand: float | None      # V at the input
    simulated: float        # V at out


def device_sigmas(setup: Setup, slopes: dict) -> dict[tuple, float]:
    """Sigma of delvto of every finger, in V."""
    return {(finger.role, finger.index): finger_sigma(slopes[finger.model.lower()], finger)
            for finger in setup.netlist.mos()}


def offset_rows(setup: Setup, points: dict, sigmas: dict, sensitivities: dict) -> list[OffsetRow]:
    """Hand estimate and sensitivity route of the offset of every MOS group.

    A role's threshold sigma is its fingers' root sum of squares over the fingers, since the fingers share
    the current. The hand estimate refers the pair one to one and the sinks and the mirror by gm over gm1. A
    cascode moves its source by its threshold, which changes the current of the devices there by their gds,
    and the second stage is referred through the first stage's gain gm1 R1. Tail and bias are common mode.
    """
    gm1 = (points["M1"].gm + points["M2"].gm) / 2
    role_sigma = {}
    for role in ROLES:
        fingers = setup.netlist.fingers[role.name]
        role_sigma[role.name] = math.sqrt(sum(sigmas[(role.name, finger.index)] ** 2 for finger in fingers)) / len(fingers)
    below = source_conductance(ROLE["M6"].source, points, "M6")
    r1 = 1 / (points["M4"].gds + points["M6"].gds * below / (points["M6"].gm + points["M6"].gmbs + below))
    referred = {"M9": 1 / (gm1 * r1), "M10": points["M10"].gm / (points["M9"].gm * gm1 * r1)}
    for role in ("M5", "M6"):
        referred[role] = source_conductance(ROLE[role].source, points, role) / gm1
    rows = []
    for group in GROUPS:
        roles = [role for role in group.roles if role in ROLE]
        if not roles:
            continue
        simulated = math.sqrt(sum((sensitivities[key] * sigmas[key]) ** 2 for key in sensitivities if key[0] in roles))
        spread = math.sqrt(sum(role_sigma[role] ** 2 for role in roles))
        ratio = sum(points[role].gm for role in roles) / len(roles) / gm1
        if group.key in RATIO_GROUPS:
            scale = {role: 1.0 if group.key == "pair" else points[role].gm / gm1 for role in roles}
        elif group.key in ("cascodes", "second"):
            scale = referred
        else:
            rows.append(OffsetRow(group.key, ratio, spread, None, simulated))
            continue
        hand = math.sqrt(sum((scale[role] * role_sigma[role]) ** 2 for role in roles))
        rows.append(OffsetRow(group.key, ratio, spread, hand, simulated))
    return rows


def signoff_sigma(path: Path | str) -> tuple[float, str]:
    """The offset_sigma row of a sign-off values.csv on the schematic, in V, and where it was taken."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            rows = [row for row in csv.DictReader(handle) if row.get("row") == "offset_sigma"
                    and row.get("netlist") == "schematic"]
    except (OSError, UnicodeDecodeError, csv.Error) as problem:
        raise BudgetError(f"the sign-off values {path} cannot be read: {problem}") from None
    if len(rows) != 1:
        raise BudgetError(f"the sign-off values {path} hold offset_sigma on the schematic {len(rows)} times, not once")
    row = rows[0]
    value = printed_number(row.get("value") or "")
    if row.get("unit") != "mV" or not math.isfinite(value):
        raise BudgetError(f"the sign-off values {path} give offset_sigma as '{row.get('value')}' {row.get('unit')},"
                          " not in mV")
    return value * 1e-3, row.get("where", "")


# run every deck
@dataclass
class Budget:
    setup: Setup
    points: dict
    own: dict                   # role -> OwnNoise
    noise: dict                 # corner name -> NoiseSummary
    hand_noise: dict            # group -> V^2
    slopes: dict                # model -> Slope
    sigmas: dict                # (role, finger) -> V
    delvto: dict                # (role, finger) -> V at the operating point
    out: float
    sensitivities: dict         # (role, finger) -> V/V
    offset: list                # OffsetRow
    samples: tuple | None       # (sigma in V, where) of a sign-off run


def run_budget(kit_name: str, netlist: Path | str | None, folder: Path | str, jobs: int = 2,
               samples: Path | str | None = None, corners: list[str] | None = None, progress=print,
               design: Path | str | None = None) -> Budget:
    """Every run of both budgets: the operating point at tt, then the devices alone, the sensitivities and
    .noise at every corner, jobs ngspice sessions at once."""
    setup = read_setup(kit_name, netlist, design)
    samples = signoff_sigma(samples) if samples else None
    chosen = [setup.corner(name) for name in corners] if corners else setup.corners
    folder, tt = Path(folder), setup.corner("tt")
    slopes = read_slopes(setup)
    sigmas = device_sigmas(setup, slopes)

    progress(f"operating point of the follower at {tt.name}")
    values, points = parse_op(run_ngspice(op_deck(setup, tt), folder / "op_tt", FINISHED, name="op.spice"), setup.netlist)
    baseline = {key: row["delvto"] for key, row in values.items()}
    roles = hand_roles()
    decks = {"devices_tt": device_deck(setup, tt, points, baseline, roles),
             "sensitivity_tt": sensitivity_deck(setup, tt, baseline)}
    decks |= {f"noise_{corner.name}": noise_deck(setup, corner) for corner in chosen}
    progress(f"{len(decks)} ngspice sessions, {jobs} at once: {', '.join(decks)}")
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {name: pool.submit(run_ngspice, deck, folder / name, FINISHED, name=f"{name}.spice")
                   for name, deck in decks.items()}
        outputs = {name: future.result() for name, future in futures.items()}

    own = parse_device_noise(outputs["devices_tt"], setup, tt, points, roles)
    expected = expected_generators(setup.netlist)
    noise = {corner.name: parse_noise(outputs[f"noise_{corner.name}"], expected) for corner in chosen}
    out, sensitivities = parse_sensitivities(outputs["sensitivity_tt"], setup, baseline)
    return Budget(setup, points, own, noise, hand_powers(setup, points, own), slopes, sigmas, baseline, out, sensitivities,
                  offset_rows(setup, points, sigmas, sensitivities), samples)


# write the tables
NOISE_NOTES = {
    "pair": "The estimate passes the band at a gain of one, while the follower's closed loop falls toward its crossing.",
    "sinks": "The estimate takes the sinks' current to the first stage's output whole, at a closed-loop gain of one.",
    "mirror": "The estimate takes the mirror's current to the first stage's output whole, at a closed-loop gain of one.",
    "cascodes": "The estimate divides the cascode's current by 1 + gm Z at its source and takes out as AC ground at "
                "the far end of Cc, which the loop only approaches.",
    "second": "The estimate refers out's current by gm9 and the first stage's gain gm1/Y1 alone, and leaves out "
              "the path from out through Cc into vx.",
    "bias": "The estimate counts the tail and the bias as common mode, which two alike sides would cancel. The "
            "two sides are not alike (the mirror turns one side's current, M6 passes the other's straight to v1), "
            "and the simulation shows the part that gets through.",
    "rc": "The estimate gives the head resistors of Rc nothing, because they sit in series with Cc.",
}
OFFSET_NOTES = {
    "pair": "The estimate refers each side's threshold one to one, while out follows the model's delvto of the "
            "pair by the sensitivity in the device table.",
    "sinks": "The estimate refers the sinks by their gm over gm1, which holds while their current reaches the "
             "first stage's output whole.",
    "mirror": "The estimate refers the mirror by its gm over gm1, which holds while its current reaches the "
              "first stage's output whole.",
    "cascodes": "The estimate moves the cascode's source by its threshold and counts only gds of the devices there.",
    "second": "The estimate refers the second stage through the first stage's DC gain gm1 R1, with R1 from gds of "
              "M4 and of the cascode M6.",
    "bias": "The estimate counts the tail and the bias as common mode, which two alike sides would cancel. The "
            "simulation shows the part that gets through.",
}


def note(hand: float | None, simulated: float, text: str) -> str:
    """The group's why where estimate and simulation differ by more than NOTE_LIMIT, else the agreement."""
    if hand is not None and simulated > 0 and abs(hand / simulated - 1) <= NOTE_LIMIT:
        return f"within {NOTE_LIMIT:.0%}".replace("%", " %")
    return text


def volts(value: float | None, unit: str) -> str:
    scale = {"uV": 1e6, "mV": 1e3}[unit]
    return "none" if value is None else f"{value * scale:.3g} {unit}"


def percent(value: float) -> str:
    return f"{100 * value:.1f} %"


def budget_rst(budget: Budget, command: str, bodies: dict | None = None) -> str:
    """The noise and offset budgets as reStructuredText list-tables; `bodies` gives, by corner, the V rms that the
    resistor bodies add by hand, which .noise leaves out."""
    setup, points = budget.setup, budget.points
    gm1 = (points["M1"].gm + points["M2"].gm) / 2
    tt = budget.noise["tt"]
    simulated = group_powers(tt)
    lines = [f".. Generated by `{command}`; do not edit.", ""]

    # tabulate the noise at tt
    rows = []
    for group in GROUPS:
        hand = math.sqrt(budget.hand_noise[group.key]) if group.key in budget.hand_noise else None
        value = math.sqrt(simulated[group.key])
        ratio = f"{sum(points[role].gm for role in group.roles) / len(group.roles) / gm1:.2f}" \
            if group.key in HAND_GROUPS else "none"
        rows.append([group.title, ", ".join(group.roles), ratio, volts(hand, "uV"), volts(value, "uV"),
                     percent(simulated[group.key] / tt.total**2), note(hand, value, NOISE_NOTES[group.key])])
    hand_total = math.sqrt(sum(budget.hand_noise.values()))
    rows.append(["total", "every device", "none", volts(hand_total, "uV"), volts(tt.total, "uV"), "100.0 %",
                 "The estimate leaves out the tail, the bias and Rc."])
    lines += list_table(f"Output noise of the follower from {BAND[0]:g} Hz to {BAND[1] / 1e6:g} MHz at tt with CL "
                        f"{setup.cload * 1e12:g} pF by device group, estimate against ngspice .noise",
                        ["Group", "Devices", "gm/gm1", "Estimate", ".noise", "Share", "Why they differ"], rows)

    # list each device's own noise
    rows = []
    for role, own in budget.own.items():
        point = points[role]
        rows.append([role, str(point.fingers), f"{point.gm * 1e6:.3g} uS", f"{point.id * 1e6:.3g} uA", f"{own.gamma:.2f}",
                     percent(own.flicker / (own.white + own.flicker))])
    lines += list_table("Noise of one finger alone at its operating point in the follower at tt, from 1 Hz to 1 MHz "
                        "(gamma is the white drain noise over 4 kT gm of the finger)",
                        ["Device", "Fingers", "gm", "ID", "gamma", "Flicker share"], rows)

    # tabulate every corner
    names = list(budget.noise)
    rows = [[group.title] + [volts(math.sqrt(group_powers(budget.noise[name])[group.key]), "uV") for name in names]
            for group in GROUPS]
    rows.append(["total"] + [volts(budget.noise[name].total, "uV") for name in names])
    if bodies is not None:
        rows.append(["resistor bodies, 4kTR by hand"] + [volts(bodies[name], "uV") for name in names])
        rows.append(["total with the bodies"] + [volts(math.hypot(budget.noise[name].total, bodies[name]), "uV")
                                                 for name in names])
    lines += list_table(f"Output noise by device group at every corner with CL {setup.cload * 1e12:g} pF, ngspice .noise",
                        ["Group", *names], rows)

    # tabulate the offset at tt
    rows = []
    total = sum(row.simulated**2 for row in budget.offset)
    for row in budget.offset:
        group = next(group for group in GROUPS if group.key == row.key)
        ratio = f"{row.ratio:.2f}" if row.key in HAND_GROUPS else "none"
        rows.append([group.title, ", ".join(group.roles), ratio, volts(row.device_sigma, "mV"), volts(row.hand, "mV"),
                     volts(row.simulated, "mV"), percent(row.simulated**2 / total), note(row.hand, row.simulated,
                                                                                        OFFSET_NOTES[row.key])])
    hand_total = math.sqrt(sum(row.hand**2 for row in budget.offset if row.hand is not None))
    rows.append(["total", "every device", "none", "none", volts(hand_total, "mV"), volts(math.sqrt(total), "mV"),
                 "100.0 %", "The estimate leaves out the tail and the bias."])
    rows.append(["systematic offset (out - inp)", "every device", "none", "none", "none",
                 f"{(budget.out - setup.vcm) * 1e3:+.3g} mV", "none",
                 "A fixed offset at the operating point, outside the sigma."])
    if budget.samples:
        sigma, where = budget.samples
        found = re.search(r"(\d+) samples", where)
        # the sigma of n samples scatters by about 1/sqrt(2 (n - 1)) of itself
        count = int(found.group(1)) if found else 0
        scatter = (f", whose sigma scatters by about {100 / math.sqrt(2 * (count - 1)):.0f} % in {count} samples"
                   if count > 1 else "")
        rows.append(["mismatch samples of the sign-off run", "every device", "none", "none", "none",
                     f"{volts(sigma, 'mV')} ({where})", "none",
                     f"The sensitivity route lies {percent(math.sqrt(total) / sigma - 1)} from the samples{scatter}."])
    lines += list_table(f"Sigma of the follower's offset at tt by device group, estimate against the sensitivity of out "
                        f"to each finger's delvto (a step of {STEP * 1e3:g} mV up and down) times the finger's sigma",
                        ["Group", "Devices", "gm/gm1", "Threshold sigma", "Estimate", "Sensitivity route", "Share",
                         "Why they differ"], rows)

    # list the kit's data and each device's part
    rows = [[model, slope.parameter, f"{slope.value * 1e3:.4g} mV um"] for model, slope in budget.slopes.items()]
    lines += list_table("Threshold mismatch of the kit, as sigma of one device times the square root of its area",
                        ["Model", "Parameter", "Value"], rows)
    rows = []
    for role in ROLES:
        keys = [(finger.role, finger.index) for finger in setup.netlist.fingers[role.name]]
        finger = setup.netlist.fingers[role.name][0]
        part = math.sqrt(sum((budget.sensitivities[key] * budget.sigmas[key]) ** 2 for key in keys))
        rows.append([role.name, str(len(keys)), f"{finger.number('w'):g} x {finger.number('l'):g} um",
                     volts(budget.sigmas[keys[0]], "mV"), f"{sum(budget.sensitivities[key] for key in keys):+.3g}",
                     volts(part, "mV")])
    lines += list_table("Offset of each device at tt: the sigma of one finger from the kit's delvto at one sigma of its "
                        "mismatch draw, the sensitivity of out to all its fingers moved together, and its part of "
                        "the offset",
                        ["Device", "Fingers", "Finger W x L", "Finger sigma", "d out / d delvto", "Part"], rows)
    return "\n".join(lines)
