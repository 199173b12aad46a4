"""ngspice runs of the noise and offset budgets"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..gmid.sweep import PARAMETERS, physical
from ..kit import Kit, load_kit
from ..tomlfile import read_toml
from .design import Corner, SizingError, read_design, read_limits
from .report import ReportError, model_lines
from .topology import ROLE, ROLES

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# the noise row's band and the sweep density of every .noise here
BAND = (1.0, 1e6)
POINTS_PER_DECADE = 50
FINISHED = "budget deck finished"

# agreement of a device's own operating point with its finger in the follower
CURRENT_TOLERANCE = 5e-3
# agreement of the printed parts of a noise summary with their sums, in power
SUM_TOLERANCE = 1e-4

# the step of delvto for the sensitivities, and how closely vth must follow it
STEP = 1e-3
VTH_TOLERANCE = 0.01

PASSIVES = ("CC", "RC")


class BudgetError(ValueError):
    """A netlist, operating point or noise summary that the budget cannot use."""


# read the netlist
@dataclass(frozen=True)
class Finger:
    role: str
    index: int
    nodes: tuple
    model: str
    parameters: dict

    @property
    def device(self) -> str:
        """The MOS device inside the kit's subcircuit, as ngspice names it in the follower."""
        return f"m.xdut.x{self.role.lower()}_{self.index}.m{self.model.lower()}"

    def number(self, name: str) -> float:
        try:
            return spice_number(self.parameters[name.lower()])
        except KeyError:
            raise BudgetError(f"X{self.role}_{self.index} gives no {name}") from None


@dataclass
class Netlist:
    path: Path
    fingers: dict       # role -> [Finger]

    def count(self, role: str) -> int:
        return len(self.fingers[role])

    def mos(self) -> list[Finger]:
        return [finger for role in ROLES for finger in self.fingers[role.name]]


# read numbers
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)
PRINTED = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def printed_number(text: str) -> float:
    """A number as ngspice prints it, or nan for anything else."""
    return float(text) if PRINTED.match(text.strip()) else math.nan


def spice_number(text: str) -> float:
    """A SPICE number with an optional scale suffix (0.25u, 5p, 1meg)."""
    match = NUMBER.match(str(text).strip())
    if not match:
        raise BudgetError(f"'{text}' is not a number")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise BudgetError(f"'{text}' is not a finite number")
    return value


def subcircuit_lines(text: str, name: str, where: str) -> list[str]:
    """The lines of one subcircuit with continuations joined and comments dropped."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside, found = True, True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(line)
    raise BudgetError(f"{where} holds no {'end of the ' if found else ''}subcircuit {name}")


def read_netlist(path: Path | str) -> Netlist:
    """Every finger of the holdamp subcircuit by role; each role of the topology must have fingers 1 to n."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BudgetError(f"the netlist {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise BudgetError(f"the netlist {path} cannot be read: {problem}") from None
    fingers: dict[str, list] = {}
    for line in subcircuit_lines(text, "holdamp", f"the netlist {path}"):
        match = re.match(r"^X(\w+?)_(\d+)\s+(.*)$", line, re.I)
        if not match:
            raise BudgetError(f"the netlist {path} holds a line the budget cannot place: '{line}'")
        role, index, rest = match.group(1).upper(), int(match.group(2)), match.group(3)
        if role not in ROLE and role not in PASSIVES:
            raise BudgetError(f"the netlist {path} holds X{role}_{index}, which is in no group of the budget")
        words = [word for word in rest.split() if "=" not in word]
        parameters = dict(pair.lower().split("=", 1) for pair in rest.split() if "=" in pair)
        fingers.setdefault(role, []).append(Finger(role, index, tuple(words[:-1]), words[-1], parameters))
    for role in [role.name for role in ROLES] + list(PASSIVES):
        indices = sorted(finger.index for finger in fingers.get(role, []))
        if indices != list(range(1, len(indices) + 1)) or not indices:
            raise BudgetError(f"the netlist {path} has fingers {indices} of {role}, where it needs 1 to n")
    for role in ROLES:
        if any(len(finger.nodes) != 4 for finger in fingers[role.name]):
            raise BudgetError(f"the netlist {path} gives a finger of {role.name} other than four nodes")
    return Netlist(path, fingers)


def cc_value(kit: Kit, netlist: Netlist, cap: str = "typ") -> tuple[float, str]:
    """Cc in F from its units' W and L at a cap corner, and the net of its top plate."""
    ca = kit.rule("capm", "model_ca")[cap] * 1e-15
    dw = kit.rule("capm", "model_dw")[cap]
    units = netlist.fingers["CC"]
    total = sum(ca * (unit.number("w") + dw) * (unit.number("l") + dw) for unit in units)
    tops = {unit.nodes[0].lower() for unit in units}
    if len(tops) != 1:
        raise BudgetError(f"the units of Cc have top plates on {', '.join(sorted(tops))}, not on one net")
    return total, tops.pop()


def read_ibias(path: Path) -> float:
    """The bench parameter ibias of bias.spice, in A."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError):
        raise BudgetError(f"the bench parameters {path} cannot be read") from None
    found = re.findall(r"^\.param\s+ibias\s*=\s*(\S+)\s*$", text, re.I | re.M)
    if len(found) != 1:
        raise BudgetError(f"{path} sets ibias {len(found)} times, where it must set it once")
    value = spice_number(found[0])
    if not value > 0:
        raise BudgetError(f"{path} sets ibias to {found[0]}, where it must be positive")
    return value


# set up every run
@dataclass
class Setup:
    kit: Kit
    netlist: Netlist
    corners: list
    passives: dict      # corner name -> (res, cap)
    vcm: float
    ibias: float
    cload: float
    cc: float           # F at the typical cap corner
    cc_net: str

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise BudgetError(f"the limits name no corner {name}")

    def pmos(self, finger: Finger) -> bool:
        return ROLE[finger.role].kind in self.kit.spice["pmos"]


def noise_load(limits: dict, where: str) -> float:
    """The largest load of the noise row, in F."""
    rows = [row for row in limits.get("spec", []) if row.get("name") == "noise"]
    loads = rows[0].get("at", {}).get("cload") if rows else None
    loads = [loads] if isinstance(loads, str) else loads
    if not loads:
        raise BudgetError(f"{where} gives the noise row no cload")
    return max(spice_number(load) for load in loads)


def read_setup(kit_name: str, netlist_path: Path | str | None = None, design_path: Path | str | None = None) -> Setup:
    """The sized netlist, its bench parameters and Cc, with the corners and the noise load of the design's limits."""
    kit = load_kit(kit_name)
    try:
        design = read_design(design_path or f"designs/holdamp/{kit.name}/design.toml")
        limits = read_limits(design.limits)
    except SizingError as problem:
        raise BudgetError(str(problem)) from None
    netlist = read_netlist(netlist_path or Path(design.source).parent / "holdamp.spice")
    raw = read_toml(design.limits, "limits file", BudgetError)
    passives = {entry["name"]: (str(entry.get("res", "typ")), str(entry.get("cap", "typ"))) for entry in raw["corner"]}
    if "tt" not in passives:
        raise BudgetError(f"the limits file {design.limits} has no corner tt")
    cc, cc_net = cc_value(kit, netlist)
    return Setup(kit, netlist, limits.corners, passives, design.vcm, read_ibias(netlist.path.parent / "bias.spice"),
                 noise_load(raw, f"the limits file {design.limits}"), cc, cc_net)


# write the decks
def model_cards(setup: Setup, corner: Corner) -> list[str]:
    """The kit's models at the corner with its passives, as sign-off loads them, and the temperature."""
    res, cap = setup.passives[corner.name]
    try:
        return [*model_lines(setup.kit, corner.process, res, cap), f".temp {corner.temp:g}"]
    except ReportError as problem:
        raise BudgetError(str(problem)) from None


def follower_lines(setup: Setup, corner: Corner, title: str, load: bool = True) -> list[str]:
    """The title, the models, and the follower with its load."""
    lines = [f"* {title} at {corner.name}", *model_cards(setup, corner), f".include {setup.netlist.path.resolve()}",
             f"vdd vdd 0 {corner.vdd:g}",
             f"vin inp 0 dc {setup.vcm:g} ac 1", f"ib vdd ibias {setup.ibias:.6g}", "xdut vdd 0 inp out out ibias holdamp"]
    return lines + ([f"cl out 0 {setup.cload:.6g}"] if load else [])


def noise_command(output: str, source: str) -> str:
    return f"noise v({output}) {source} dec {POINTS_PER_DECADE} {BAND[0]:g} {BAND[1]:g} 1"


def noise_deck(setup: Setup, corner: Corner) -> str:
    """.noise of the follower with the summary of every generator, integrated in V rms over the band."""
    lines = follower_lines(setup, corner, "noise of the follower by generator")
    lines += [".control", "set num_threads=1", "unset sqrnoise", noise_command("out", "vin"), "print all",
              f'echo "{FINISHED}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


OP_VALUES = PARAMETERS + ("vgs", "vds", "vbs", "delvto")


def op_deck(setup: Setup, corner: Corner) -> str:
    """The follower's operating point with the values of every MOS finger."""
    lines = follower_lines(setup, corner, "operating point of the follower", load=False)
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print @{finger.device}[{name}]" for finger in setup.netlist.mos() for name in OP_VALUES]
    lines += [f'echo "{FINISHED}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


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


# measure each device alone
def device_deck(setup: Setup, corner: Corner, points: dict, baseline: dict, roles) -> str:
    """One finger of each role alone at its terminal voltages, its drain current sensed as 1 V per A.

    Each finger's delvto is stepped by STEP and back at the fixed terminal voltages, to show that it moves
    vth by exactly the step.
    """
    lines = [f"* each device alone at its operating point in the follower, {corner.name}", *model_cards(setup, corner)]
    control = [".control", "set num_threads=1", "unset sqrnoise", "op"]
    steps = []
    for role in roles:
        finger, point, name = setup.netlist.fingers[role][0], points[role], role.lower()
        # BSIM4 prints a PMOS's vgs, vds and vbs with the signs of an NMOS, so they are turned back here
        sign = -1.0 if setup.pmos(finger) else 1.0
        values = " ".join(f"{key}={value}" for key, value in finger.parameters.items())
        lines += [f"vd_{name} dd_{name} 0 {sign * point.vds:.7g}", f"vsense_{name} dd_{name} d_{name} 0",
                  f"hsense_{name} o_{name} 0 vsense_{name} 1", f"vg_{name} g_{name} 0 dc {sign * point.vgs:.7g} ac 1",
                  f"vb_{name} b_{name} 0 {sign * point.vbs:.7g}",
                  f"x{name}_1 d_{name} g_{name} 0 b_{name} {finger.model} {values}"]
        alone, start = f"@m.x{name}_1.m{finger.model.lower()}", baseline[(role, 1)]
        control.append(f"print {alone}[id] {alone}[vth]")
        steps += [f'echo "threshold {role}"', f"alter {alone}[delvto] = {start + STEP:.9g}", "op", f"print {alone}[vth]",
                  f"alter {alone}[delvto] = {start:.9g}"]
    control += steps
    for role in roles:
        control += [f'echo "device {role}"', noise_command(f"o_{role.lower()}", f"vg_{role.lower()}"), "print all"]
    control += [f'echo "{FINISHED}"', ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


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


# step every threshold
def device(finger: Finger) -> str:
    return f"@{finger.device}"


def sensitivity_deck(setup: Setup, corner: Corner, baseline: dict) -> str:
    """The follower's out with every finger's delvto moved up and down by STEP in turn."""
    fingers = setup.netlist.mos()
    lines = follower_lines(setup, corner, "sensitivity of out to the threshold of every finger", load=False)
    # twelve digits, because a bias device moves out by well under the seven that ngspice prints
    control = [".control", "set num_threads=1", "set numdgt=12", "op", "print v(out)"]
    for finger in fingers:
        name, start = device(finger), baseline[(finger.role, finger.index)]
        for label, value in (("plus", start + STEP), ("minus", start - STEP)):
            control += [f'echo "step X{finger.role}_{finger.index} {label}"', f"alter {name}[delvto] = {value:.9g}", "op",
                        "print v(out)"]
        control.append(f"alter {name}[delvto] = {start:.9g}")
    control += [f'echo "{FINISHED}"', ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read_number(lines: list[str], name: str, where: str) -> float:
    """The one value printed as `name = number` among lines."""
    found = [line.split("=", 1)[1].strip() for line in lines if line.split("=", 1)[0].strip().lower() == name.lower()]
    if len(found) != 1:
        raise BudgetError(f"{where} prints {name} {len(found)} times, where it must print it once")
    value = printed_number(found[0])
    if not math.isfinite(value):
        raise BudgetError(f"{where} prints an unreadable {name}: '{found[0]}'")
    return value


def parse_sensitivities(output: str, setup: Setup) -> tuple[float, dict]:
    """out at the operating point and d(out)/d(delvto) of every finger, from its steps up and down."""
    sections = re.split(r"^step X(\w+?)_(\d+) (plus|minus)\s*$", output, flags=re.M)
    head = sections[0].splitlines()
    out = read_number(head, "v(out)", "the sensitivity run before its first step")
    steps: dict[tuple, dict] = {}
    for k in range(1, len(sections) - 3, 4):
        key, label = (sections[k].upper(), int(sections[k + 1])), sections[k + 2]
        if label in steps.setdefault(key, {}):
            raise BudgetError(f"the sensitivity run steps X{key[0]}_{key[1]} {label} twice")
        steps[key][label] = sections[k + 3].splitlines()
    sensitivities = {}
    for finger in setup.netlist.mos():
        key = (finger.role, finger.index)
        where = f"the step of X{finger.role}_{finger.index}"
        if set(steps.get(key, {})) != {"plus", "minus"}:
            raise BudgetError(f"the sensitivity run lacks a step of X{finger.role}_{finger.index}")
        plus = read_number(steps[key]["plus"], "v(out)", where)
        minus = read_number(steps[key]["minus"], "v(out)", where)
        sensitivities[key] = (plus - minus) / (2 * STEP)
    return out, sensitivities
