"""Linear ngspice netlist of an engine model"""

from __future__ import annotations

import jinja2

from ..smallsignal.network import GROUND, Model, parse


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


def element_lines(model: Model, values: dict | None = None) -> list[str]:
    """R, C and G lines of every element with numbers; a zero resistance is left out and its nodes merged.

    A series R-C with no resistance becomes its capacitor alone, because ngspice clamps a zero resistor
    to 1e-12 Ohm and then reports false poles.
    """
    table = model.numbers(values)
    rename = merged_nodes(model, table)

    def node(name: str) -> str:
        return rename.get(name, name)

    def number(text: str) -> str:
        return f"{float(parse(text).subs(table)):.12g}"

    lines = []
    for element in model.elements:
        a, b = node(element.a), node(element.b)
        if element.kind == "resistor":
            if number(element.value) != "0":
                lines.append(f"R{element.name} {a} {b} {number(element.value)}")
        elif element.kind == "conductance":
            lines.append(f"R{element.name} {a} {b} {float(1 / parse(element.value).subs(table)):.12g}")
        elif element.kind == "capacitor":
            lines.append(f"C{element.name} {a} {b} {number(element.value)}")
        elif element.kind == "vccs":
            plus, minus = (node(control) for control in element.control)
            lines.append(f"G{element.name} {a} {b} {plus} {minus} {number(element.value)}")
        elif number(element.value) == "0":
            lines.append(f"C{element.name} {a} {b} {number(element.capacitance)}")
        else:
            middle = f"{element.name.lower()}_mid"
            lines.append(f"R{element.name} {a} {middle} {number(element.value)}")
            lines.append(f"C{element.name} {middle} {b} {number(element.capacitance)}")
    return lines


def linear_netlist(model: Model, values: dict | None = None, fstart: float = 1e-2, fstop: float = 1e10,
                   points: int = 20) -> str:
    """The deck that runs .pz and .ac on the model: a unit AC source on the input, the output named."""
    environment = jinja2.Environment(loader=jinja2.PackageLoader("ensign_poles", "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    output = merged_nodes(model, model.numbers(values)).get(model.output, model.output)
    return environment.get_template("linear.spice.j2").render(
        name=model.name, input=model.input, output=output, elements=element_lines(model, values),
        points=points, fstart=f"{fstart:.6g}", fstop=f"{fstop:.6g}")
