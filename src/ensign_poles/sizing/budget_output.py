"""ngspice output of the noise and offset budgets"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass

from ..gmid.sweep import physical
from .budget_spice import BAND, OP_VALUES, STEP, BudgetError, Netlist, Setup, alike, printed_number, stepped
from .design import Corner
from .topology import ROLES

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# agreement of a device's own operating point with its finger in the follower
CURRENT_TOLERANCE = 5e-3
# agreement of the printed parts of a noise summary with their sums, in power
SUM_TOLERANCE = 1e-4

# how closely vth must follow the step of delvto
VTH_TOLERANCE = 0.01
# how closely the first and last of a class of alike fingers must agree, as a share of the largest sensitivity;
# on the sizing of 2026-12-25 they agreed within 1.1e-6
TWIN_TOLERANCE = 1e-4


# read the operating point
OP_LINE = re.compile(r"^@m\.xdut\.x(\w+?)_(\d+)\.m\S+\[(\w+)\]\s*=\s*(\S+)\s*$", re.I)


@dataclass
class Point:
    """A whole device: currents, conductances and capacitances summed over its fingers, voltages of its first."""
    fingers: int
    id: float
    gm: float
    gmbs: float
    gds: float
    cgg: float
    cgs: float
    cgd: float
    cdb: float
    csb: float
    vgs: float
    vds: float
    vbs: float


def parse_op(output: str, netlist: Netlist) -> tuple[dict, dict]:
    """The values of every finger, by (role, finger), and the points of every role."""
    values: dict[tuple, dict] = {}
    for number, line in enumerate(output.splitlines(), 1):
        if not line.startswith("@m.xdut."):
            continue
        match = OP_LINE.match(line.strip())
        value = printed_number(match.group(4)) if match else math.nan
        if not math.isfinite(value):
            raise BudgetError(f"line {number} of the operating point is unreadable: '{line.strip()}'")
        key = (match.group(1).upper(), int(match.group(2)))
        if match.group(3).lower() in values.setdefault(key, {}):
            raise BudgetError(f"the operating point holds {match.group(3)} of X{key[0]}_{key[1]} twice")
        values[key][match.group(3).lower()] = value
    points = {}
    for role in ROLES:
        fingers = netlist.fingers[role.name]
        for finger in fingers:
            missing = [name for name in OP_VALUES if name not in values.get((role.name, finger.index), {})]
            if missing:
                raise BudgetError(f"the operating point lacks {', '.join(missing)} of X{role.name}_{finger.index}")
        rows = [values[(role.name, finger.index)] for finger in fingers]
        stored = [physical(lambda name, row=row: row[name]) for row in rows]
        sums = [sum(abs(row[name]) for row in rows) for name in ("id", "gm", "gmbs", "gds")]
        sums += [sum(float(row[name]) for row in stored) for name in ("cgg", "cgs", "cgd", "cdb", "csb")]
        first = rows[0]
        points[role.name] = Point(len(rows), *sums, first["vgs"], first["vds"], first["vbs"])
    return values, points


# read a noise summary
@dataclass
class NoiseSummary:
    total: float                # V rms over the band
    elements: dict              # (role, finger, element) -> V rms
    parts: dict                 # (role, finger, element) -> {source: V rms}

    def power(self, roles=None, source: str | None = None) -> float:
        """Output noise power in V^2 of the given roles, of one source (id, 1overf, thermal) or of all."""
        if source is None:
            return sum(value**2 for key, value in self.elements.items() if roles is None or key[0] in roles)
        return sum(parts.get(source, 0.0) ** 2 for key, parts in self.parts.items() if roles is None or key[0] in roles)


SUMMARY_LINE = re.compile(r"^onoise_total(\S*)\s*=\s*(\S+)\s*$")
MOS_GENERATOR = re.compile(r"^\.m\.(?:xdut\.)?x(\w+?)_(\d+)\.(m\w+)(?:\.(\w+))?$", re.I)
RESISTOR_GENERATOR = re.compile(r"^_r\.(?:xdut\.)?x(\w+?)_(\d+)\.([\w.]+?)(?:_(thermal|1overf))?$", re.I)


def parse_noise(output: str, expected: dict[str, int]) -> NoiseSummary:
    """onoise_total and every generator's line; each finger of each expected role must be there.

    A device's line must be the power sum of its sources, and the devices must add up to onoise_total.
    """
    totals, elements, parts = [], {}, {}
    for number, line in enumerate(output.splitlines(), 1):
        if not line.startswith("onoise_total"):
            continue
        match = SUMMARY_LINE.match(line.strip())
        value = printed_number(match.group(2)) if match else math.nan
        if not (math.isfinite(value) and value >= 0):
            raise BudgetError(f"line {number} of the noise summary is unreadable: '{line.strip()}'")
        name = match.group(1)
        if not name:
            totals.append(value)
            continue
        generator = MOS_GENERATOR.match(name) or RESISTOR_GENERATOR.match(name)
        if not generator:
            raise BudgetError(f"line {number} of the noise summary names a generator the budget cannot place:"
                              f" '{line.strip()}'")
        role, index, element, source = generator.groups()
        key = (role.upper(), int(index), element.lower())
        table = parts.setdefault(key, {}) if source else elements
        entry = source.lower() if source else key
        if entry in table:
            raise BudgetError(f"the noise summary holds {name} twice")
        table[entry] = value
    if len(totals) != 1:
        raise BudgetError(f"the noise summary holds onoise_total {len(totals)} times, where it must hold it once")

    # every finger present, and the parts adding up
    for role, count in expected.items():
        found = sorted({key[1] for key in elements if key[0] == role})
        if found != list(range(1, count + 1)):
            missing = sorted(set(range(1, count + 1)) - set(found))
            raise BudgetError(f"the noise summary lacks {role} fingers {missing}" if missing else
                              f"the noise summary holds {role} fingers {found}, not 1 to {count}")
    unknown = sorted({key[0] for key in elements} - set(expected))
    if unknown:
        raise BudgetError(f"the noise summary holds {', '.join(unknown)}, which the netlist does not")
    for key in set(parts) | set(elements):
        if key not in elements or key not in parts:
            raise BudgetError(f"the noise summary gives X{key[0]}_{key[1]} {key[2]} without "
                              f"{'its total' if key not in elements else 'its sources'}")
        sources = sum(value**2 for value in parts[key].values())
        if not math.isclose(sources, elements[key] ** 2, rel_tol=SUM_TOLERANCE, abs_tol=1e-30):
            raise BudgetError(f"the sources of X{key[0]}_{key[1]} add up to {math.sqrt(sources):.6g} V,"
                              f" not {elements[key]:.6g} V")
    summed = sum(value**2 for value in elements.values())
    if not math.isclose(summed, totals[0] ** 2, rel_tol=SUM_TOLERANCE):
        raise BudgetError(f"the generators add up to {math.sqrt(summed):.6g} V, not onoise_total {totals[0]:.6g} V")
    return NoiseSummary(totals[0], elements, parts)


def expected_generators(netlist: Netlist) -> dict[str, int]:
    """The roles whose fingers carry noise generators, with their finger counts; Cc has none."""
    return {role: len(fingers) for role, fingers in netlist.fingers.items() if role != "CC"}


# read each device alone
@dataclass
class OwnNoise:
    """One finger's drain noise current over the band, in A^2, and its noise factor."""
    white: float
    flicker: float
    gamma: float


def parse_device_noise(output: str, setup: Setup, corner: Corner, points: dict, roles) -> dict[str, OwnNoise]:
    """The noise of each finger alone.

    Each finger must draw its current in the follower, and its step of delvto must move vth by STEP.
    """
    temperature = corner.temp + ZERO_CELSIUS
    bandwidth = BAND[1] - BAND[0]
    sections = re.split(r"^(device|threshold) (\w+)\s*$", output, flags=re.M)
    head = sections[0].splitlines()
    found = {(sections[k], sections[k + 1]): sections[k + 2] for k in range(1, len(sections) - 2, 3)}
    own = {}
    for role in roles:
        finger, point = setup.netlist.fingers[role][0], points[role]
        name = f"@m.x{role.lower()}_1.m{finger.model.lower()}"
        wanted = point.id / point.fingers
        alone = abs(read_number(head, f"{name}[id]", "the run of the devices alone"))
        if not math.isclose(alone, wanted, rel_tol=CURRENT_TOLERANCE):
            raise BudgetError(f"one finger of {role} alone draws {alone:.6g} A, not its {wanted:.6g} A in the follower")
        if ("threshold", role) not in found:
            raise BudgetError(f"the run of the devices alone lacks the threshold step of {role}")
        moved = read_number(found[("threshold", role)].splitlines(), f"{name}[vth]", f"the threshold step of {role}") \
            - read_number(head, f"{name}[vth]", "the run of the devices alone")
        if not abs(abs(moved) - STEP) <= VTH_TOLERANCE * STEP:
            raise BudgetError(f"a step of {STEP * 1e3:g} mV in delvto moves vth of {role} by {moved * 1e3:.4g} mV")
        if ("device", role) not in found:
            raise BudgetError(f"the run of the devices alone lacks the noise of {role}")
        summary = parse_noise(found[("device", role)], {other: 1 for other in roles})
        key = (role, 1, f"m{finger.model.lower()}")
        total = summary.elements[key]
        if not math.isclose(total, summary.total, rel_tol=1e-4):
            raise BudgetError(f"the noise of {role} alone is {summary.total:.6g} A, of which {total:.6g} A is its own")
        flicker = summary.parts[key].get("1overf", 0.0) ** 2
        white = total**2 - flicker
        gm = point.gm / point.fingers
        own[role] = OwnNoise(white, flicker, white / bandwidth / (4 * BOLTZMANN * temperature * gm))
    return own


# read the threshold steps
def read_number(lines: list[str], name: str, where: str) -> float:
    """The one value printed as `name = number` among lines."""
    found = [line.split("=", 1)[1].strip() for line in lines if line.split("=", 1)[0].strip().lower() == name.lower()]
    if len(found) != 1:
        raise BudgetError(f"{where} prints {name} {len(found)} times, where it must print it once")
    value = printed_number(found[0])
    if not math.isfinite(value):
        raise BudgetError(f"{where} prints an unreadable {name}: '{found[0]}'")
    return value


def parse_sensitivities(output: str, setup: Setup, baseline: dict) -> tuple[float, dict]:
    """out at the operating point and d(out)/d(delvto) of every finger, from its steps up and down.

    The run steps the first and the last finger of each class of alike fingers (budget_spice.alike), and every
    finger of a class takes the first's sensitivity. The first and the last must agree within TWIN_TOLERANCE of
    the largest sensitivity, and the run must step exactly those fingers.
    """
    sections = re.split(r"^step X(\w+?)_(\d+) (plus|minus)\s*$", output, flags=re.M)
    head = sections[0].splitlines()
    out = read_number(head, "v(out)", "the sensitivity run before its first step")
    steps: dict[tuple, dict] = {}
    for k in range(1, len(sections) - 3, 4):
        key, label = (sections[k].upper(), int(sections[k + 1])), sections[k + 2]
        if label in steps.setdefault(key, {}):
            raise BudgetError(f"the sensitivity run steps X{key[0]}_{key[1]} {label} twice")
        steps[key][label] = sections[k + 3].splitlines()
    wanted = {(finger.role, finger.index) for finger in stepped(setup.netlist.mos(), baseline)}
    extra = sorted(set(steps) - wanted)
    if extra:
        raise BudgetError(f"the sensitivity run steps X{extra[0][0]}_{extra[0][1]}, which is not the first or last of "
                          f"its alike fingers")
    measured = {}
    for key in sorted(wanted, key=lambda key: (key[0], key[1])):
        where = f"the step of X{key[0]}_{key[1]}"
        if set(steps.get(key, {})) != {"plus", "minus"}:
            raise BudgetError(f"the sensitivity run lacks a step of X{key[0]}_{key[1]}")
        plus = read_number(steps[key]["plus"], "v(out)", where)
        minus = read_number(steps[key]["minus"], "v(out)", where)
        measured[key] = (plus - minus) / (2 * STEP)
    largest = max(abs(value) for value in measured.values())
    sensitivities = {}
    for group in alike(setup.netlist.mos(), baseline):
        first, last = [(finger.role, finger.index) for finger in (group[0], group[-1])]
        if abs(measured[first] - measured[last]) > TWIN_TOLERANCE * largest:
            raise BudgetError(f"X{first[0]}_{first[1]} and X{last[0]}_{last[1]} lie in parallel but move out by "
                              f"{measured[first]:.6g} and {measured[last]:.6g} per volt of threshold")
        for finger in group:
            sensitivities[(finger.role, finger.index)] = measured[first]
    return out, sensitivities
