"""Transfer function from node equations"""

from __future__ import annotations

from dataclasses import dataclass
from functools import cached_property

import numpy as np
import sympy as sp

from .network import GROUND, Model, ModelError, parse

s = sp.Symbol("s")


def equations(model: Model) -> tuple[sp.Matrix, sp.Matrix, list[str]]:
    """KCL at every unknown node and the law of every series R-C branch, as A x = rhs with vs = 1.

    The unknowns are the node voltages and the currents of the series R-C branches, which keeps the
    equations polynomial in Rc, so that Rc = 0 is an ordinary point.
    """
    nodes = model.nodes
    branches = [element for element in model.elements if element.kind == "series_rc"]
    unknowns = nodes + [f"i({element.name})" for element in branches]
    size = len(unknowns)
    index = {name: k for k, name in enumerate(unknowns)}
    matrix = sp.zeros(size, size)
    rhs = sp.zeros(size, 1)

    def voltage(node: str) -> dict:
        """A node voltage as {unknown index or 'vs': 1}."""
        if node == GROUND:
            return {}
        if node == model.input:
            return {"vs": 1}
        return {index[node]: 1}

    def add(row: int, terms: dict, scale) -> None:
        for column, weight in terms.items():
            if column == "vs":
                rhs[row] -= scale * weight
            else:
                matrix[row, column] += scale * weight

    def difference(a: str, b: str) -> dict:
        terms = dict(voltage(a))
        for key, weight in voltage(b).items():
            terms[key] = terms.get(key, 0) - weight
        return terms

    for element in model.elements:
        value = parse(element.value)
        if element.kind == "conductance":
            admittance = value
        elif element.kind == "resistor":
            admittance = 1 / value
        elif element.kind == "capacitor":
            admittance = s * value
        else:
            admittance = None

        # current leaving a, entering b
        if admittance is not None:
            current = difference(element.a, element.b)
            scale = admittance
        elif element.kind == "vccs":
            current = difference(*element.control)
            scale = value
        else:
            current = {index[f"i({element.name})"]: 1}
            scale = 1
        if element.a in index:
            add(index[element.a], current, scale)
        if element.b in index:
            add(index[element.b], current, -scale)

        # branch law s C (va - vb) = (1 + s R C) i
        if element.kind == "series_rc":
            row = index[f"i({element.name})"]
            capacitance = parse(element.capacitance)
            add(row, difference(element.a, element.b), s * capacitance)
            matrix[row, row] -= 1 + s * value * capacitance
    return matrix, rhs, unknowns


def _coefficients(polynomial: sp.Expr) -> list[sp.Expr]:
    return list(reversed(sp.Poly(sp.expand(polynomial), s).all_coeffs()))


@dataclass
class Transfer:
    """G(s) = ADC (1 + a1 s + a2 s^2 ...) / (1 + b1 s + b2 s^2 ...) of one model, every coefficient symbolic."""

    model: Model
    numerator: list[sp.Expr]     # ascending powers of s, unnormalised
    denominator: list[sp.Expr]

    @cached_property
    def adc(self) -> sp.Expr:
        return sp.simplify(self.numerator[0] / self.denominator[0])

    @cached_property
    def a(self) -> list[sp.Expr]:
        """a0 = 1, a1, a2 ..."""
        return [sp.simplify(term / self.numerator[0]) for term in self.numerator]

    @cached_property
    def b(self) -> list[sp.Expr]:
        """b0 = 1, b1, b2 ..."""
        return [sp.simplify(term / self.denominator[0]) for term in self.denominator]

    @property
    def order(self) -> tuple[int, int]:
        """Orders of numerator and denominator."""
        return len(self.numerator) - 1, len(self.denominator) - 1

    def expression(self) -> sp.Expr:
        top = sum(term * s**k for k, term in enumerate(self.a))
        bottom = sum(term * s**k for k, term in enumerate(self.b))
        return self.adc * top / bottom

    def numeric(self, values: dict[str, float] | None = None) -> "NumericTransfer":
        table = self.model.numbers(values)
        top = np.array([float(term.subs(table)) for term in self.numerator])
        bottom = np.array([float(term.subs(table)) for term in self.denominator])
        return NumericTransfer(top, bottom)

    def compiled(self):
        """A fast function of the model's values (a dict) to a NumericTransfer, for sweeps."""
        symbols = self.model.symbols()
        top = sp.lambdify(symbols, self.numerator, "numpy")
        bottom = sp.lambdify(symbols, self.denominator, "numpy")

        def evaluate(values: dict[str, float] | None = None) -> NumericTransfer:
            table = self.model.numbers(values)
            arguments = [table[symbol] for symbol in symbols]
            return NumericTransfer(np.array(top(*arguments), dtype=float), np.array(bottom(*arguments), dtype=float))
        return evaluate


@dataclass
class NumericTransfer:
    """Numeric coefficients in ascending powers of s, unnormalised."""

    numerator: np.ndarray
    denominator: np.ndarray

    def __post_init__(self):
        self.numerator = np.trim_zeros(np.asarray(self.numerator, dtype=float), "b")
        self.denominator = np.trim_zeros(np.asarray(self.denominator, dtype=float), "b")
        if self.denominator.size == 0 or self.denominator[0] == 0:
            raise ModelError("the transfer function has a pole at s = 0, so it has no DC gain")
        if self.numerator.size == 0:
            raise ModelError("the transfer function is zero")

    @property
    def adc(self) -> float:
        return float(self.numerator[0] / self.denominator[0])

    @property
    def a(self) -> np.ndarray:
        return self.numerator / self.numerator[0]

    @property
    def b(self) -> np.ndarray:
        return self.denominator / self.denominator[0]

    def poles(self) -> np.ndarray:
        """Roots of the denominator in rad/s, as values of s."""
        return np.roots(self.denominator[::-1])

    def zeros(self) -> np.ndarray:
        return np.roots(self.numerator[::-1]) if self.numerator.size > 1 else np.array([])

    def __call__(self, w) -> np.ndarray:
        """G(jw) at angular frequencies w."""
        jw = 1j * np.asarray(w, dtype=float)
        return np.polyval(self.numerator[::-1], jw) / np.polyval(self.denominator[::-1], jw)


def solve(model: Model, progress=None) -> Transfer:
    """Solve the node equations for v(output)/vs by Cramer's rule and cancel common factors."""
    matrix, rhs, unknowns = equations(model)
    if progress:
        progress(f"{model.name}: {len(unknowns)} unknowns")
    determinant = sp.expand(matrix.det(method="berkowitz"))
    if determinant == 0:
        raise ModelError(f"model {model.name}: the node equations are singular")
    column = unknowns.index(model.output)
    replaced = matrix.copy()
    replaced[:, column] = rhs
    top = sp.expand(replaced.det(method="berkowitz"))
    if top == 0:
        raise ModelError(f"model {model.name}: the output does not depend on the input")
    if progress:
        progress(f"{model.name}: cancelling common factors")
    ratio = sp.cancel(top / determinant)
    numerator, denominator = sp.fraction(ratio)
    numerator, denominator = _coefficients(numerator), _coefficients(denominator)
    if denominator[0] == 0:
        raise ModelError(f"model {model.name}: the transfer function has a pole at s = 0")
    if numerator[0] == 0:
        raise ModelError(f"model {model.name}: the transfer function has a zero at s = 0")
    return Transfer(model, numerator, denominator)


def lcapy_transfer(model: Model) -> sp.Expr:
    """v(output)/vs of the same model solved by lcapy, as a sympy expression in the model's symbols and s.

    lcapy drives a G element's current into its first node, so each VCCS is written with its nodes swapped.
    """
    import warnings

    import lcapy

    lines = [f"Vs {model.input} 0 s 1"]
    for element in model.elements:
        a, b = element.a, element.b
        if element.kind == "vccs":
            lines.append(f"G{element.name} {b} {a} {element.control[0]} {element.control[1]} {{{element.value}}}")
        elif element.kind == "series_rc":
            middle = f"{element.name}_mid"
            lines.append(f"R{element.name} {a} {middle} {{{element.value}}}")
            lines.append(f"C{element.name} {middle} {b} {{{element.capacitance}}}")
        else:
            letter = {"conductance": "R", "resistor": "R", "capacitor": "C"}[element.kind]
            value = f"1/({element.value})" if element.kind == "conductance" else element.value
            lines.append(f"{letter}{element.name} {a} {b} {{{value}}}")
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        result = lcapy.Circuit("\n".join(lines)).transfer(model.input, 0, model.output, 0).sympy
    ours = {symbol.name: symbol for symbol in model.symbols()} | {"s": s}
    return result.xreplace({symbol: ours[symbol.name] for symbol in result.free_symbols if symbol.name in ours})
