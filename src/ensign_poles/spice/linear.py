"""Linear ngspice netlist of an engine model"""

from __future__ import annotations

import math
from dataclasses import dataclass

import jinja2

from ..smallsignal.network import GROUND, Model, parse

ANALYSES = ("pz", "ac")


@dataclass(frozen=True)
class Scaling:
    """Factors of a netlist written for .pz, with the model itself left as it is.

    Every capacitance is multiplied by frequency / impedance, every conductance and transconductance is divided
    by impedance, and every resistance is multiplied by impedance. The impedance factor leaves the roots where
    they are, and the frequency factor divides them by itself, so the roots that .pz prints are multiplied by
    frequency (rad/s) to give the model's own.
    """

    frequency: float = 1.0
    impedance: float = 1.0

    def __post_init__(self):
        for name in ("frequency", "impedance"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"the {name} scale must be a positive finite number, not {value!r}")

    @property
    def unit(self) -> bool:
        return self.frequency == 1.0 and self.impedance == 1.0

    def roots(self, printed):
        """The model's roots from the roots that .pz printed for the scaled netlist."""
        return printed * self.frequency


def power_of_ten(value: float) -> float:
    return 10.0 ** round(math.log10(value))


def frequency_scale(poles, target: float = 1.0) -> float:
    """The power of ten nearest the geometric mean of the nonzero pole magnitudes over target, in rad/s.

    Scaled by it, the poles' geometric mean sits within a factor of 3.2 of target (rad/s).
    """
    if isinstance(target, bool) or not isinstance(target, (int, float)) or not math.isfinite(target) or target <= 0:
        raise ValueError(f"the target of the frequency scale must be a positive finite number, not {target!r}")
    magnitudes = [abs(complex(pole)) for pole in poles]
    if not magnitudes or not all(math.isfinite(magnitude) for magnitude in magnitudes):
        raise ValueError(f"no frequency scale from the poles {list(poles)}: they must be finite and at least one")
    nonzero = [magnitude for magnitude in magnitudes if magnitude > 0]
    if not nonzero:
        raise ValueError("no frequency scale from poles that are all at the origin")
    return power_of_ten(math.exp(sum(math.log(magnitude) for magnitude in nonzero) / len(nonzero)) / target)


def conductances(model: Model, values: dict | None = None) -> list[float]:
    """Every conductance, transconductance and inverse resistance of the netlist, a zero resistance left out."""
    table = model.numbers(values)
    found = []
    for element in model.elements:
        value = float(parse(element.value).subs(table))
        if element.kind in ("conductance", "vccs"):
            found.append(value)
        elif element.kind in ("resistor", "series_rc") and value != 0:
            found.append(1 / value)
    return found


def impedance_scale(model: Model, values: dict | None = None) -> float:
    """The power of ten nearest the geometric mean of the netlist's conductances, in siemens."""
    found = conductances(model, values)
    if not found:
        raise ValueError(f"model {model.name} has no conductance to scale the netlist by")
    return power_of_ten(math.exp(sum(math.log(value) for value in found) / len(found)))


def merged_nodes(model: Model, table: dict) -> dict[str, str]:
    """Node renames for resistors of zero value: both ends become one node, ground or the input winning."""
    rename = {}

    def find(node: str) -> str:
        while node in rename:
            node = rename[node]
        return node

    for element in model.elements:
        if element.kind == "resistor" and float(parse(element.value).subs(table)) == 0:
            a, b = find(element.a), find(element.b)
            if a == b:
                continue
            keep, drop = (a, b) if a in (GROUND, model.input) or b not in (GROUND, model.input) else (b, a)
            rename[drop] = keep
    return {node: find(node) for node in set(rename)}


def element_lines(model: Model, values: dict | None = None, scaling: Scaling | None = None) -> list[str]:
    """R, C and G lines of every element with numbers; a zero resistance is left out and its nodes merged.

    A series R-C with no resistance becomes its capacitor alone, because ngspice clamps a zero resistor
    to 1e-12 Ohm and then reports false poles.
    """
    scaling = scaling or Scaling()
    table = model.numbers(values)
    rename = merged_nodes(model, table)

    def node(name: str) -> str:
        return rename.get(name, name)

    def value(text: str) -> float:
        return float(parse(text).subs(table))

    # scale each kind of value
    def resistance(number: float) -> str:
        return f"{number * scaling.impedance:.12g}"

    def conductance(number: float) -> str:
        return f"{number / scaling.impedance:.12g}"

    def capacitance(number: float) -> str:
        return f"{number * scaling.frequency / scaling.impedance:.12g}"

    lines = []
    for element in model.elements:
        a, b = node(element.a), node(element.b)
        if element.kind == "resistor":
            if value(element.value) != 0:
                lines.append(f"R{element.name} {a} {b} {resistance(value(element.value))}")
        elif element.kind == "conductance":
            lines.append(f"R{element.name} {a} {b} {resistance(1 / value(element.value))}")
        elif element.kind == "capacitor":
            lines.append(f"C{element.name} {a} {b} {capacitance(value(element.value))}")
        elif element.kind == "vccs":
            plus, minus = (node(control) for control in element.control)
            lines.append(f"G{element.name} {a} {b} {plus} {minus} {conductance(value(element.value))}")
        elif value(element.value) == 0:
            lines.append(f"C{element.name} {a} {b} {capacitance(value(element.capacitance))}")
        else:
            middle = f"{element.name.lower()}_mid"
            lines.append(f"R{element.name} {a} {middle} {resistance(value(element.value))}")
            lines.append(f"C{element.name} {middle} {b} {capacitance(value(element.capacitance))}")
    return lines


def linear_netlist(model: Model, values: dict | None = None, fstart: float = 1e-2, fstop: float = 1e10,
                   points: int = 20, analyses: tuple[str, ...] = ANALYSES, scaling: Scaling | None = None) -> str:
    """The deck that runs .pz, .ac or both on the model: a unit AC source on the input, the output named.

    A scaled deck runs .pz alone, because its .ac would sweep the scaled frequency axis.
    """
    unknown = [analysis for analysis in analyses if analysis not in ANALYSES]
    if unknown or not analyses:
        raise ValueError(f"the analyses of a linear deck are one or both of {', '.join(ANALYSES)}, not {list(analyses)}")
    scaling = scaling or Scaling()
    if "ac" in analyses and not scaling.unit:
        raise ValueError("a scaled deck runs .pz alone; the .ac runs on the unscaled netlist")
    environment = jinja2.Environment(loader=jinja2.PackageLoader("ensign_poles", "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    output = merged_nodes(model, model.numbers(values)).get(model.output, model.output)
    return environment.get_template("linear.spice.j2").render(
        name=model.name, input=model.input, output=output, elements=element_lines(model, values, scaling),
        points=points, fstart=f"{fstart:.6g}", fstop=f"{fstop:.6g}", pz="pz" in analyses, ac="ac" in analyses,
        scaled=not scaling.unit, frequency=f"{scaling.frequency:.12g}", impedance=f"{scaling.impedance:.12g}")
