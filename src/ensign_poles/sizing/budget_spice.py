"""ngspice runs of the noise and offset budgets"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..gmid.sweep import PARAMETERS
from ..kit import Kit, load_kit
from ..tomlfile import read_toml
from .design import Corner, SizingError, read_design, read_limits
from .report import ReportError, model_lines
from .topology import ROLE, ROLES

# the noise row's band and the sweep density of every .noise here
BAND = (1.0, 1e6)
POINTS_PER_DECADE = 50
FINISHED = "budget deck finished"

# the step of delvto for the sensitivities
STEP = 1e-3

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


# step every threshold
def device(finger: Finger) -> str:
    return f"@{finger.device}"


def alike(fingers: list[Finger], baseline: dict) -> list[list[Finger]]:
    """The fingers in classes of the same model, nodes, parameters and starting delvto, in netlist order.

    Fingers of one class lie in parallel and are alike, so a step of the threshold of any one of them moves out
    by the same amount: the sensitivity deck steps the first of each class and, to show that, the last too.
    """
    classes: dict[tuple, list[Finger]] = {}
    for finger in fingers:
        key = (finger.model.lower(), tuple(finger.nodes), tuple(sorted(finger.parameters.items())),
               baseline[(finger.role, finger.index)])
        classes.setdefault(key, []).append(finger)
    return list(classes.values())


def stepped(fingers: list[Finger], baseline: dict) -> list[Finger]:
    """The fingers that the sensitivity deck steps: the first and the last of every class."""
    return [finger for group in alike(fingers, baseline) for finger in (group[:1] + group[1:][-1:])]


def sensitivity_deck(setup: Setup, corner: Corner, baseline: dict) -> str:
    """The follower's out with the delvto of the first and last finger of every class of alike fingers moved up
    and down by STEP in turn."""
    fingers = stepped(setup.netlist.mos(), baseline)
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
