"""Poles by form"""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .transfer import NumericTransfer

SPACING = 12.0       # least spacing of real poles for the widely separated form
SEPARATION = 0.1     # greatest p1/(Q w0) for the complex-pair form
TOLERANCE = 0.10     # greatest error of a reported approximation against its exact root
REAL = 1e-9          # imaginary part, relative to the magnitude, below which a root is real
ROUNDING = 1e-9      # relative slack on the bounds, for roots that numpy returns a rounding step off

FORMS = ("real", "complex_pair", "exact")


@dataclass
class Pair:
    """The non-dominant pair of a cubic: natural frequency w0 and quality factor Q."""

    w0: float
    q: float


@dataclass
class PoleReport:
    """The poles and zeros of one transfer function, in rad/s, with the form that describes them."""

    form: str
    poles: np.ndarray                      # exact roots, as values of s, by rising magnitude
    zeros: np.ndarray
    approximations: dict = field(default_factory=dict)   # name -> value, only where checked
    exact: dict = field(default_factory=dict)            # the exact counterpart of each approximation
    pair: Pair | None = None               # exact pair of the second and third poles, where they pair
    statement: str = ""

    def errors(self) -> dict:
        """Relative error of each reported approximation against its exact counterpart."""
        return {name: abs(value - self.exact[name]) / abs(self.exact[name]) for name, value in self.approximations.items()}


def by_magnitude(roots) -> np.ndarray:
    roots = np.asarray(roots, dtype=complex)
    return roots[np.argsort(np.abs(roots), kind="stable")]


def is_real(root: complex) -> bool:
    return abs(root.imag) <= REAL * max(abs(root), 1e-300)


def exact_pair(first: complex, second: complex) -> Pair:
    """w0 and Q of the quadratic whose roots are the two given ones."""
    w0 = float(np.sqrt(abs(first * second)))
    total = -(first + second).real
    return Pair(w0, w0 / total if total != 0 else float("inf"))


def spacings(roots) -> list[float]:
    magnitudes = np.abs(by_magnitude(roots))
    return [float(magnitudes[k + 1] / magnitudes[k]) for k in range(len(magnitudes) - 1)]


def choose_form(roots) -> tuple[str, str]:
    """The form that the rule allows for these exact poles, and the reason, by the rule of DR-1.

    The widely separated form needs real poles in the left half-plane, each at least SPACING times the one
    below. Else the complex-pair form needs a real dominant pole with p1/(Q w0) at most SEPARATION, where w0
    and Q are those of the next two poles. Else only the exact roots stand.
    """
    ordered = by_magnitude(roots)
    if len(ordered) == 0:
        return "exact", "there is no pole"
    if np.any(ordered.real >= 0):
        return "exact", "a pole lies on or right of the imaginary axis, so neither approximation holds"
    if len(ordered) == 1:
        return "real", "a single real pole"
    steps = spacings(ordered)
    if all(is_real(root) for root in ordered) and min(steps) >= SPACING * (1 - ROUNDING):
        return "real", f"real poles with every spacing at least {SPACING:g} (least {min(steps):.3g})"
    if len(ordered) != 3:
        return "exact", (f"{len(ordered)} poles that are not all real and {SPACING:g} apart; the complex-pair form "
                         "is defined for three poles only, so neither approximation holds")
    if not is_real(ordered[0]):
        return "exact", "the dominant pole is not real, so neither approximation holds"
    pair = exact_pair(ordered[1], ordered[2])
    separation = abs(ordered[0]) / (pair.q * pair.w0)
    if separation <= SEPARATION * (1 + ROUNDING):
        return "complex_pair", f"p1/(Q w0) = {separation:.3g} is at most {SEPARATION:g}"
    return "exact", f"p1/(Q w0) = {separation:.3g} is above {SEPARATION:g}, so neither approximation holds"


def report(transfer: NumericTransfer) -> PoleReport:
    """Exact poles and zeros, the form, and the approximations of that form checked against the exact roots."""
    poles = by_magnitude(transfer.poles())
    zeros = by_magnitude(transfer.zeros())
    form, reason = choose_form(poles)
    b = transfer.b
    result = PoleReport(form, poles, zeros, statement=reason)
    if len(poles) >= 3:
        result.pair = exact_pair(poles[1], poles[2])

    # approximations of the chosen form
    if form == "real":
        for k in range(1, len(poles) + 1):
            result.approximations[f"wp{k}"] = float(b[k - 1] / b[k])
            result.exact[f"wp{k}"] = float(abs(poles[k - 1]))
    elif form == "complex_pair":
        result.approximations = {"wp1": float(1 / b[1]), "w0": float(np.sqrt(b[1] / b[3])),
                                 "Q": float(np.sqrt(b[1] * b[3]) / b[2])}
        result.exact = {"wp1": float(abs(poles[0])), "w0": result.pair.w0, "Q": result.pair.q}

    # an approximation off by more than the tolerance is not reported
    missed = {name: error for name, error in result.errors().items() if error > TOLERANCE}
    if missed:
        worst = max(missed, key=missed.get)
        result.statement = (f"{reason}, but {worst} misses its exact value by {100 * missed[worst]:.1f} %, "
                            "so only the exact roots stand")
        result.form, result.approximations, result.exact = "exact", {}, {}
    return result


def zero_sides(zeros) -> list[tuple[complex, str]]:
    """Each zero with its half-plane."""
    return [(complex(zero), "RHP" if zero.real > 0 else "LHP" if zero.real < 0 else "axis") for zero in zeros]
