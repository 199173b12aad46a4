"""Small-signal models as node equations"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import sympy as sp

from ..tomlfile import read_toml

GROUND = "0"
KINDS = ("conductance", "resistor", "capacitor", "series_rc", "vccs")


class ModelError(ValueError):
    """A small-signal model that cannot be solved as given."""


@dataclass(frozen=True)
class Element:
    """One element between nodes a and b.

    A VCCS drives value * (v(control[0]) - v(control[1])) from a to b through itself, as a SPICE G element does.
    A series R-C branch takes value as the resistance and capacitance as the capacitance.
    """

    name: str
    kind: str
    a: str
    b: str
    value: str
    control: tuple[str, str] | None = None
    capacitance: str | None = None

    def symbols(self) -> set[sp.Symbol]:
        found = set(parse(self.value).free_symbols)
        if self.capacitance:
            found |= parse(self.capacitance).free_symbols
        return found


def parse(text: str) -> sp.Expr:
    """A value expression such as 'gm1/2' or 'gm6 + gmb6 + gds6', in positive symbols."""
    try:
        expression = sp.sympify(text, convert_xor=False)
    except (sp.SympifyError, SyntaxError, TypeError) as error:
        raise ModelError(f"cannot read the value '{text}': {error}") from None
    if not isinstance(expression, sp.Expr):
        raise ModelError(f"the value '{text}' is not an expression")
    positive = {symbol: sp.Symbol(symbol.name, positive=True) for symbol in expression.free_symbols}
    return expression.xreplace(positive)


@dataclass
class Model:
    """Elements between named nodes, an input node driven by the input voltage vs and an output node."""

    name: str
    elements: list[Element]
    output: str
    input: str = "vs"
    values: dict[str, float] = field(default_factory=dict)

    def __post_init__(self):
        self.check()

    # node sets
    @property
    def nodes(self) -> list[str]:
        """The unknown nodes, in the order they first appear."""
        seen = []
        for element in self.elements:
            for node in (element.a, element.b):
                if node not in (GROUND, self.input) and node not in seen:
                    seen.append(node)
        return seen

    def symbols(self) -> list[sp.Symbol]:
        found = set()
        for element in self.elements:
            found |= element.symbols()
        return sorted(found, key=lambda symbol: symbol.name)

    def check(self) -> None:
        if not self.elements:
            raise ModelError(f"model {self.name} has no elements")

        # names and kinds
        names = [element.name for element in self.elements]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise ModelError(f"model {self.name}: element names used twice: {', '.join(twice)}")
        for element in self.elements:
            if element.kind not in KINDS:
                raise ModelError(f"model {self.name}: element {element.name} has unknown kind '{element.kind}'")
            if element.a == element.b:
                raise ModelError(f"model {self.name}: element {element.name} has both ends on {element.a}")
            if (element.kind == "vccs") != (element.control is not None):
                raise ModelError(f"model {self.name}: element {element.name}: only a vccs has control nodes")
            if (element.kind == "series_rc") != (element.capacitance is not None):
                raise ModelError(f"model {self.name}: element {element.name}: only a series_rc has a capacitance")
            parse(element.value)
            if element.capacitance:
                parse(element.capacitance)

        # known nodes
        known = set(self.nodes) | {GROUND, self.input}
        if self.output not in self.nodes:
            raise ModelError(f"model {self.name}: output node '{self.output}' is on no element")
        for element in self.elements:
            for node in element.control or ():
                if node not in known:
                    raise ModelError(f"model {self.name}: {element.name} is controlled by unknown node '{node}'")
        if not any(self.input in (element.control or ()) or self.input in (element.a, element.b) for element in self.elements):
            raise ModelError(f"model {self.name}: nothing is driven by the input '{self.input}'")

        # every node reaches ground through passive elements or a self-controlled VCCS
        joined = {GROUND, self.input}
        links = []
        for element in self.elements:
            sensed = set(element.control or ()) - {GROUND}
            if element.kind != "vccs" or (sensed and sensed <= {element.a, element.b}):
                links.append((element.a, element.b))
        grew = True
        while grew:
            grew = False
            for a, b in links:
                if (a in joined) != (b in joined):
                    joined |= {a, b}
                    grew = True
        floating = [node for node in self.nodes if node not in joined]
        if floating:
            raise ModelError(f"model {self.name}: floating nodes with no path to ground: {', '.join(floating)}")

        # numeric values, where given, are positive and finite; only a series R-C may have no resistance
        if self.values:
            if set(self.values) >= {symbol.name for symbol in self.symbols()}:
                self.numbers({})
            resistances = {symbol.name for symbol in self.series_resistances()}
            for key, value in self.values.items():
                least = 0 if key in resistances else 1e-300
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < least:
                    raise ModelError(f"model {self.name}: value {key} = {value!r} must be a positive number")

    def series_resistances(self) -> set[sp.Symbol]:
        """Symbols used only as the resistance of series R-C branches, which may be zero."""
        inside = set()
        for element in self.elements:
            if element.kind == "series_rc":
                inside |= parse(element.value).free_symbols
        others = set()
        for element in self.elements:
            if element.kind != "series_rc":
                others |= parse(element.value).free_symbols
            if element.capacitance:
                others |= parse(element.capacitance).free_symbols
        return inside - others

    def numbers(self, values: dict[str, float] | None = None) -> dict[sp.Symbol, float]:
        """The model's symbols with numbers, from its own values updated by `values`."""
        merged = dict(self.values) | dict(values or {})
        table = {}
        for symbol in self.symbols():
            if symbol.name not in merged:
                raise ModelError(f"model {self.name}: no value for {symbol.name}")
            value = merged[symbol.name]
            least = 0 if symbol in self.series_resistances() else 1e-300
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < least:
                raise ModelError(f"model {self.name}: value {symbol.name} = {value!r} must be a positive number")
            table[symbol] = float(value)

        # every element value must come out positive, and a series R-C may have no resistance
        for element in self.elements:
            number = float(parse(element.value).subs(table))
            allowed_zero = element.kind == "series_rc"
            if not math.isfinite(number) or number < 0 or (number == 0 and not allowed_zero):
                raise ModelError(f"model {self.name}: element {element.name} comes out as {number:g}")
            if element.capacitance is not None and float(parse(element.capacitance).subs(table)) <= 0:
                raise ModelError(f"model {self.name}: element {element.name} has no capacitance")
        return table


def read_model(path: Path | str) -> Model:
    """A model from a TOML file with name, output, input, [values] and [[element]] tables."""
    path = Path(path)
    data = read_toml(path, "model file", ModelError)
    for key in ("name", "output", "element"):
        if key not in data:
            raise ModelError(f"model file {path} lacks '{key}'")
    elements = []
    for index, raw in enumerate(data["element"]):
        try:
            nodes = raw["nodes"]
            control = raw.get("control")
            if len(nodes) != 2 or (control is not None and len(control) != 2):
                raise ModelError(f"model file {path}: element {raw.get('name', index)} needs two nodes")
            elements.append(Element(name=str(raw["name"]), kind=raw["kind"], a=str(nodes[0]), b=str(nodes[1]),
                                    value=str(raw["value"]), control=tuple(map(str, control)) if control else None,
                                    capacitance=str(raw["capacitance"]) if "capacitance" in raw else None))
        except KeyError as error:
            raise ModelError(f"model file {path}: element {raw.get('name', index)} lacks {error}") from None
    return Model(name=data["name"], elements=elements, output=str(data["output"]), input=str(data.get("input", "vs")),
                 values=dict(data.get("values", {})))
