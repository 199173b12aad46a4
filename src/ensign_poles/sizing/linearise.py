"""The transistor netlist linearised at its operating point and stamped into G + sC"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import scipy.linalg

from ..kit import Kit

# BSIM4's operating-point values of one MOS instance, as ngspice prints them. The intrinsic capacitances
# cXY are dQX/dVY over the terminals d, g, s and b without the overlaps and junctions, and they are not
# reciprocal (cdg differs from cgd). gbd and gbs are the junctions' conductances.
MOS_VALUES = ("gm", "gds", "gmbs", "gbd", "gbs", "vds",
              "cgg", "cgd", "cgs", "cgb", "cdg", "cdd", "cds", "cdb",
              "csg", "csd", "css", "csb", "cbg", "cbd", "cbs", "cbb",
              "cgso", "cgdo", "cgbo", "capbd", "capbs", "nrd", "nrs")
TERMINALS = "dgsb"

# the sheet resistance of the source and drain diffusions, a parameter of the instance's model, which
# ngspice prints with showmod; with rdsmod = 0 BSIM4 puts rsh nrd and rsh nrs in series with the drain and
# source outside the intrinsic device
SHEET = "rsh"

# the open loop: these ports are held by ideal sources, inn is driven and out is the output
HELD = ("vdd", "vss", "inp")
INPUT, OUTPUT = "inn", "out"
TOP = "xdut"

# a kit subcircuit other than a MOS (MiM, poly body) is measured as a copy of itself at the same terminal
# voltages, each terminal driven in turn at this frequency: G = Re Y and C = Im Y / w
PROBE_HZ = 1e6

# a probe's terminal currents must sum to zero within this share of the largest; ngspice prints 15 digits
CONSERVED = 1e-12

# a generalized eigenvalue whose beta is below this share of its alpha is infinite
INFINITE = 1e-9

FINISHED = "linearise finished"

VALUE = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$")


class LineariseError(ValueError):
    """A netlist, operating point or probe output that the linearisation cannot read or use."""


# read the netlist
@dataclass(frozen=True)
class Instance:
    """One X line of the amplifier's subcircuit: its nodes, kit model and parameters."""

    name: str
    nodes: tuple
    model: str
    params: dict

    @property
    def key(self) -> str:
        return self.name.lower()


def read_instances(netlist: Path | str, subckt: str = "holdamp") -> tuple[list[str], list[Instance]]:
    """The ports and the X instances of one subcircuit of a netlist."""
    from .budget_spice import BudgetError, subcircuit_lines

    path = Path(netlist)
    if not path.is_file():
        raise LineariseError(f"the netlist {path} does not exist")
    text = path.read_text()
    try:
        lines = subcircuit_lines(text, subckt, str(path))
    except BudgetError as problem:
        raise LineariseError(str(problem)) from None
    header = next(words for words in (line.split() for line in text.splitlines())
                  if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == subckt.lower())
    ports = [word for word in header[2:] if "=" not in word]
    instances = []
    for line in lines:
        if not line.lower().startswith("x"):
            raise LineariseError(f"{path}: the linearisation reads kit subcircuits only, not '{line}'")
        params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line))
        plain = re.sub(r"\w+\s*=\s*\S+", "", line).split()
        if len(plain) < 3:
            raise LineariseError(f"{path}: unreadable instance '{line}'")
        instances.append(Instance(plain[0], tuple(plain[1:-1]), plain[-1], params))
    if not instances:
        raise LineariseError(f"{path}: subcircuit {subckt} holds no instance")
    return ports, instances


def mos_models(kit: Kit) -> set[str]:
    return {kit.devices[kind].lower() for kind in kit.gmid["kinds"]}


def is_mos(kit: Kit, instance: Instance) -> bool:
    if instance.model.lower() in mos_models(kit):
        if len(instance.nodes) != 4:
            raise LineariseError(f"MOS instance {instance.name} has {len(instance.nodes)} nodes, not d g s b")
        return True
    passives = [kit.devices[kind].lower() for kind in ("mim", "rpoly")]
    if not any(instance.model.lower().startswith(name) for name in passives):
        raise LineariseError(f"instance {instance.name} uses {instance.model}, which is neither a MOS nor a "
                             "passive of the kit")
    return False


def top_node(node: str, ports: list[str]) -> str:
    """The name ngspice gives a node of the subcircuit instance xdut."""
    lowered = node.lower()
    if lowered in ("0", "gnd"):
        return "0"
    return lowered if lowered in [port.lower() for port in ports] else f"{TOP}.{lowered}"


def mos_path(instance: Instance) -> str:
    return f"@m.{TOP}.{instance.key}.m{instance.model.lower()}"


# the deck
def probe_lines(instances: list[Instance], ports: list[str]) -> tuple[list[str], list[str]]:
    """Copies of each passive at the voltages of its own nodes, one copy a driven terminal, and the prints.

    A voltage-controlled source copies every node's voltage; a 0 V source between it and the copy's terminal
    carries an AC of 1 V at the driven terminal only, and its branch current gives one column of Y.
    """
    cards, prints = [], []
    for number, instance in enumerate(instances, 1):
        params = " ".join(f"{key}={value}" for key, value in instance.params.items())
        for driven in range(len(instance.nodes)):
            tag = f"p{number}_{driven + 1}"
            terminals = []
            for index, node in enumerate(instance.nodes):
                copy, held = f"{tag}_{index + 1}", f"{tag}_{index + 1}e"
                cards.append(f"e{copy} {held} 0 {top_node(node, ports)} 0 1")
                cards.append(f"v{copy} {copy} {held} dc 0 ac {1 if index == driven else 0}")
                terminals.append(copy)
                prints += [f"print real(v{copy}#branch)", f"print imag(v{copy}#branch)"]
            cards.append(f"x{tag} {' '.join(terminals)} {instance.model} {params}")
    return cards, prints


def linearise_deck(lines: list[str], instances: list[Instance], ports: list[str], kit: Kit, title: str) -> str:
    """An .ac of one point at PROBE_HZ, then every MOS instance's values and sheet resistance, and the passives'
    probe currents.

    The .ac runs the operating point first. `lines` are the cards of the open loop, with no AC source of its
    own, so that only the probes carry AC.
    """
    mos = [instance for instance in instances if is_mos(kit, instance)]
    passives = [instance for instance in instances if not is_mos(kit, instance)]
    cards, prints = probe_lines(passives, ports)
    deck = [f"* report: linearisation, {title}", *lines, *cards, ".control", "set num_threads=1", "set numdgt=15",
            f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}"]
    for instance in mos:
        deck += [f"print {mos_path(instance)}[{name}]" for name in MOS_VALUES]
        deck += [f'echo "{SHEET} of {mos_path(instance)}"', f"showmod {mos_path(instance)[1:]} : {SHEET}"]
    deck += ["echo \"probes\"", *prints, f'echo "{FINISHED}"', ".endc", ".end"]
    return "\n".join(deck) + "\n"


# read its output
def read_printed(output: str) -> tuple[dict[str, float], dict[str, float]]:
    """The values printed before the probes and the probe currents after, by lowercase name.

    A sheet resistance that showmod printed for an instance is stored as '@m...[rsh]' of that instance.
    """
    if FINISHED not in output:
        raise LineariseError("the linearisation's output stops before the end of the deck")
    before, probes, after, sheet_of = {}, {}, False, None
    for line in output.splitlines():
        text = line.strip()
        if text == "probes":
            after = True
            continue
        if text.startswith(f"{SHEET} of "):
            sheet_of = text[len(SHEET) + 4:].strip()
            continue
        words = text.split()
        if sheet_of is not None and len(words) == 2 and words[0] == SHEET:
            before[f"{sheet_of}[{SHEET}]"] = number(words[1], text)
            sheet_of = None
            continue
        match = VALUE.match(text)
        if not match or not (text.startswith("@m.") or text.startswith(("real(", "imag("))):
            continue
        name, value = match.groups()
        (probes if after else before)[name.lower()] = number(value, text)
    return before, probes


def number(text: str, line: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise LineariseError(f"unreadable value line '{line}'") from None
    if not math.isfinite(value):
        raise LineariseError(f"value that is not a number in '{line}'")
    return value


@dataclass
class Network:
    """G and C over named nodes, built element by element."""

    nodes: list = field(default_factory=list)
    g: dict = field(default_factory=dict)          # (row, column) -> S
    c: dict = field(default_factory=dict)          # (row, column) -> F

    def index(self, node: str) -> str:
        if node != "0" and node not in self.nodes:
            self.nodes.append(node)
        return node

    def add(self, table: dict, row: str, column: str, value: float) -> None:
        row, column = self.index(row), self.index(column)
        if row == "0" or column == "0" or value == 0:
            return
        table[(row, column)] = table.get((row, column), 0.0) + value

    def branch(self, table: dict, a: str, b: str, value: float) -> None:
        """A two-terminal conductance or capacitance between a and b."""
        for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            self.add(table, row, column, sign * value)

    def vccs(self, out_plus: str, out_minus: str, in_plus: str, in_minus: str, value: float) -> None:
        """value (S) times v(in_plus, in_minus) flowing from out_plus through the element to out_minus."""
        for row, sign_row in ((out_plus, 1), (out_minus, -1)):
            for column, sign_column in ((in_plus, 1), (in_minus, -1)):
                self.add(self.g, row, column, sign_row * sign_column * value)


def stamp_mos(network: Network, nodes: dict, values: dict, name: str, count: int = 1) -> None:
    """`count` alike BSIM4 instances in parallel, in forward mode: the series resistances rsh nrd and rsh nrs,
    gm, gds, gmbs, the junctions, and the full capacitance matrix.

    nodes maps d, g, s and b to node names. Inside the series resistances the drain current is
    gm vgs + gds vds + gmbs vbs, and the charge of terminal X changes by cXY dVY. The overlaps and junctions
    are two-terminal capacitances. Alike instances have the same nodes and the same printed values, so
    stamping one with every value times count is the same network as stamping each.
    """
    if values["vds"] < 0:
        raise LineariseError(f"{name} runs in reverse mode (vds {values['vds']:.4g} V); the linearisation stamps "
                             "forward devices only")
    inner = dict(nodes)
    for terminal, squares in (("d", "nrd"), ("s", "nrs")):
        ohm = values[SHEET] * values[squares]
        if ohm < 0:
            raise LineariseError(f"{name} has a negative series resistance at its {terminal} ({ohm:.4g} Ohm)")
        if ohm > 0:
            inner[terminal] = f"{name.lower()}.{terminal}"
            network.branch(network.g, nodes[terminal], inner[terminal], count / ohm)
    d, g, s, b = (inner[t] for t in TERMINALS)
    network.vccs(d, s, g, s, count * values["gm"])
    network.vccs(d, s, d, s, count * values["gds"])
    network.vccs(d, s, b, s, count * values["gmbs"])
    network.branch(network.g, b, d, count * values["gbd"])
    network.branch(network.g, b, s, count * values["gbs"])
    for row in TERMINALS:
        for column in TERMINALS:
            network.add(network.c, inner[row], inner[column], count * values[f"c{row}{column}"])
    for a, other, key in ((g, s, "cgso"), (g, d, "cgdo"), (g, b, "cgbo"), (b, d, "capbd"), (b, s, "capbs")):
        network.branch(network.c, a, other, count * values[key])


def mos_values(before: dict, instance: Instance) -> dict[str, float]:
    path = mos_path(instance)
    values, missing = {}, []
    for name in (*MOS_VALUES, SHEET):
        key = f"{path}[{name}]"
        if key in before:
            values[name] = before[key]
        else:
            missing.append(name)
    if missing:
        raise LineariseError(f"the operating point lacks {', '.join(missing)} of {instance.name}")
    return values


def stamp_probe(network: Network, probes: dict, number: int, instance: Instance, ports: list[str]) -> None:
    """The measured admittance of one passive, Y[t][j] being the current into terminal t with 1 V at j.

    Every terminal of the copy is driven from outside, so the currents of each column sum to zero. A column
    that does not, beyond CONSERVED of its largest current, is refused: too few printed digits would leave
    a conductance of the size of their rounding from a high-impedance node to ground.
    """
    count = len(instance.nodes)
    omega = 2 * math.pi * PROBE_HZ
    nodes = [top_node(node, ports) for node in instance.nodes]
    for driven in range(count):
        column = []
        for index in range(count):
            name = f"p{number}_{driven + 1}_{index + 1}"
            try:
                column.append(complex(probes[f"real(v{name}#branch)"], probes[f"imag(v{name}#branch)"]))
            except KeyError:
                raise LineariseError(f"the probe of {instance.name} printed no current at terminal {index + 1} "
                                     f"with terminal {driven + 1} driven") from None
        largest = max(abs(current) for current in column)
        if abs(sum(column)) > CONSERVED * largest:
            raise LineariseError(f"the probe of {instance.name} with terminal {driven + 1} driven does not conserve "
                                 f"current: its currents sum to {abs(sum(column)):.3g} A of {largest:.3g} A")
        for index, current in enumerate(column):
            # the source's current flows out of the copy's terminal, so the current into it is the negative
            network.add(network.g, nodes[index], nodes[driven], -current.real)
            network.add(network.c, nodes[index], nodes[driven], -current.imag / omega)


def network_from_output(output: str, kit: Kit, ports: list[str], instances: list[Instance]) -> Network:
    """G and C of the whole open loop at one corner, without its load.

    MOS instances on the same nodes whose printed values are all equal, the fingers of one device, are
    stamped once with their count.
    """
    before, probes = read_printed(output)
    network = Network()
    groups, passives = {}, 0
    for instance in instances:
        if is_mos(kit, instance):
            nodes = tuple(top_node(node, ports) for node in instance.nodes)
            values = mos_values(before, instance)
            groups.setdefault((nodes, tuple(sorted(values.items()))), []).append(instance.name)
        else:
            passives += 1
            stamp_probe(network, probes, passives, instance, ports)
    for (nodes, values), names in groups.items():
        stamp_mos(network, dict(zip(TERMINALS, nodes)), dict(values), names[0], len(names))
    return network


def with_load(network: Network, load: float) -> Network:
    """A copy of a corner's network with CL from out to ground."""
    loaded = Network(list(network.nodes), dict(network.g), dict(network.c))
    loaded.branch(loaded.c, OUTPUT, "0", load)
    return loaded


# solve
@dataclass
class Linear:
    """The open loop's pencil: free nodes, input column and output row, scaled for the eigenvalue problem."""

    nodes: list
    g: np.ndarray
    c: np.ndarray
    g_in: np.ndarray
    c_in: np.ndarray
    out: int

    def transfer(self, frequency) -> np.ndarray:
        """v(out)/v(inn) at each frequency in Hz."""
        values = []
        for f in np.atleast_1d(np.asarray(frequency, dtype=float)):
            s = 2j * math.pi * f
            try:
                x = np.linalg.solve(self.g + s * self.c, -(self.g_in + s * self.c_in))
            except np.linalg.LinAlgError:
                raise LineariseError(f"the linearised network is singular at {f:g} Hz") from None
            values.append(x[self.out])
        return np.array(values)

    def poles(self) -> np.ndarray:
        return finite_eigenvalues(self.g, self.c)

    def zeros(self) -> np.ndarray:
        size = len(self.nodes)
        a = np.zeros((size + 1, size + 1))
        b = np.zeros((size + 1, size + 1))
        a[:size, :size], a[:size, size], a[size, self.out] = self.g, self.g_in, 1.0
        b[:size, :size], b[:size, size] = self.c, self.c_in
        return finite_eigenvalues(a, b)


def finite_eigenvalues(a: np.ndarray, b: np.ndarray) -> np.ndarray:
    """The finite s where a + s b is singular, in rad/s, ordered by magnitude."""
    scale_a, scale_b = np.max(np.abs(a)), np.max(np.abs(b))
    if not (scale_a > 0 and scale_b > 0):
        raise LineariseError("the linearised network has no conductance or no capacitance")
    (alpha, beta), _ = scipy.linalg.eig(a / scale_a, b / scale_b, right=True, homogeneous_eigvals=True)
    finite = np.abs(beta) > INFINITE * np.abs(alpha)
    roots = -(alpha[finite] / beta[finite]) * (scale_a / scale_b)
    return roots[np.argsort(np.abs(roots), kind="stable")]


def pencil(network: Network, held=HELD, source: str = INPUT, output: str = OUTPUT) -> Linear:
    """The free nodes' G and C, the input's column and the output's row."""
    held = {node.lower() for node in held}
    for node in (source, output):
        if node not in network.nodes:
            raise LineariseError(f"the linearised network has no node {node}")
    free = [node for node in network.nodes if node not in held and node != source]
    where = {node: k for k, node in enumerate(free)}
    g, c = np.zeros((len(free), len(free))), np.zeros((len(free), len(free)))
    g_in, c_in = np.zeros(len(free)), np.zeros(len(free))
    for table, square, column in ((network.g, g, g_in), (network.c, c, c_in)):
        for (row, col), value in table.items():
            if row not in where:
                continue
            if col in where:
                square[where[row], where[col]] += value
            elif col == source:
                column[where[row]] += value
    return Linear(free, g, c, g_in, c_in, where[output])


def fit(linear: Linear, frequency: np.ndarray, loop: np.ndarray, low: float = 1.0, high: float = 1e8
        ) -> tuple[float, float]:
    """Largest distance in dB and degrees of the linearised loop -v(out)/v(inn) from .ac's, from low to high Hz."""
    frequency = np.asarray(frequency, dtype=float)
    chosen = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if chosen.sum() < 2:
        raise LineariseError(f".ac holds fewer than two points from {low:g} Hz to {high:g} Hz")
    mine = -linear.transfer(frequency[chosen])
    theirs = np.asarray(loop, dtype=complex)[chosen]
    decibels = float(np.max(np.abs(20 * np.log10(np.abs(mine) / np.abs(theirs)))))
    degrees = float(np.degrees(np.max(np.abs(np.angle(mine / theirs)))))
    if not (math.isfinite(decibels) and math.isfinite(degrees)):
        raise LineariseError("the linearised loop or .ac holds values that are not numbers")
    return decibels, degrees
