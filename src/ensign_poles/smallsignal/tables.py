"""Pole-zero tables derived from the symbolic transfer functions"""

from __future__ import annotations

from dataclasses import dataclass, field

import sympy as sp

from .models import rnmc, two_stage
from .transfer import Transfer, solve

epsilon = sp.Symbol("epsilon", positive=True)


def sym(name: str) -> sp.Symbol:
    return sp.Symbol(name, positive=True)


def leading(expression: sp.Expr, large=(), small=()) -> sp.Expr:
    """The leading term of an expression as the large symbols go to infinity and the small ones to zero.

    Each large symbol X becomes X/epsilon and each small one X*epsilon, and the term of lowest order in
    epsilon is kept. This is how the assumptions of equation (12) of the reference act on a coefficient.
    """
    scaled = expression.subs({symbol: symbol / epsilon for symbol in large} | {symbol: symbol * epsilon for symbol in small},
                             simultaneous=True)
    top, bottom = sp.fraction(sp.together(sp.expand(scaled)))
    top, bottom = sp.Poly(sp.expand(top), epsilon), sp.Poly(sp.expand(bottom), epsilon)
    low_top = min(monomial[0] for monomial in top.monoms())
    low_bottom = min(monomial[0] for monomial in bottom.monoms())
    result = top.as_expr().coeff(epsilon, low_top) / bottom.as_expr().coeff(epsilon, low_bottom)
    return sp.factor(sp.simplify(result * epsilon ** (low_top - low_bottom))).subs(epsilon, 1)


@dataclass
class Table:
    """Derived entries beside the reference's, with the assumptions that link them."""

    title: str
    assumptions: list[str]
    derived: dict[str, sp.Expr] = field(default_factory=dict)
    reference: dict[str, sp.Expr] = field(default_factory=dict)
    reference_values: dict[str, str] = field(default_factory=dict)
    compare_at: dict[str, dict] = field(default_factory=dict)   # entry -> substitutions before comparing
    notes: dict[str, str] = field(default_factory=dict)

    def agrees(self, name: str) -> bool:
        """True where the derived entry equals the reference's exactly (after the entry's substitutions)."""
        derived = self.derived[name].subs(self.compare_at.get(name, {}))
        return sp.simplify(derived - self.reference[name]) == 0


def two_stage_table(transfer: Transfer | None = None) -> Table:
    """Table II of the reference derived from Fig. 2."""
    transfer = transfer or solve(two_stage())
    R1, ROUT, Rc = sym("R1"), sym("ROUT"), sym("Rc")
    gm1, gm2, gmB, C1, COUT, Cc = (sym(name) for name in ("gm1", "gm2", "gmB", "C1", "COUT", "Cc"))
    large = (R1, ROUT)
    b, a = transfer.b, transfer.a
    table = Table("Two-stage amplifier with cascode compensation (Fig. 2, Table II)",
                  ["R1 and ROUT much larger than Rc, so gm1 R1 and gm2 ROUT much larger than 1 (equation (12))"])

    # entries from the coefficients
    table.derived["ADC"] = sp.factor(transfer.adc)
    table.derived["wp1"] = leading(1 / b[1], large)
    table.derived["wp2"] = sp.sqrt(leading(b[1] / b[3], large))
    table.derived["Q"] = sp.sqrt(leading(b[1] * b[3] / b[2] ** 2, large))
    table.derived["wz1"] = sp.factor(1 / a[1])
    table.derived["GBW"] = sp.factor(leading(transfer.adc / b[1], large))

    # the reference's entries
    table.reference = {
        "ADC": gm1 * R1 * gm2 * ROUT,
        "wp1": 1 / (R1 * Cc * gm2 * ROUT),
        "wp2": sp.sqrt(gmB * gm2 / (C1 * COUT)),
        "Q": Cc / (Cc + COUT) * sp.sqrt(gm2 * COUT / (gmB * C1)),
        "wz1": 1 / (Cc * (Rc + 1 / gmB)),
        "GBW": gm1 / Cc,
    }
    table.reference_values = {"ADC": "50 dB", "wp1": "40 kHz", "wp2": "28 MHz", "Q": "0.78", "wz1": "24 MHz", "GBW": "14 MHz"}

    # the reference writes wp2 and Q without Rc
    table.compare_at = {"wp2": {Rc: 0}, "Q": {Rc: 0}}
    table.notes["wp2"] = "the derivation keeps Rc: 1/gmB becomes Rc + 1/gmB; the reference's entry is the case Rc = 0"
    table.notes["Q"] = table.notes["wp2"]
    return table


def rnmc_table(transfer: Transfer | None = None) -> Table:
    """Table III of the reference derived from Fig. 6."""
    transfer = transfer or solve(rnmc())
    R1, R2, ROUT, Rc = sym("R1"), sym("R2"), sym("ROUT"), sym("Rc")
    gm1, gm2, gm3, gmF = (sym(name) for name in ("gm1", "gm2", "gm3", "gmF"))
    C1, C2, COUT, Cc1, Cc2 = (sym(name) for name in ("C1", "C2", "COUT", "Cc1", "Cc2"))
    large, small = (R1, R2, ROUT), (C1, C2)
    table = Table("Three-stage amplifier with RNMC and nulling resistor (Fig. 6, Table III)",
                  ["R1, R2 and ROUT large (equation (12) for three stages)",
                   "C1 and C2 small against Cc1, Cc2 and COUT",
                   "gmF equal to gm3, the matched feed-forward and output transconductances of the class-AB stage",
                   "Rc (gm2 + gm3) much larger than 1, for the second zero"])

    # impose gmF = gm3 before the limits
    b = [sp.simplify(term.subs(gmF, gm3)) for term in transfer.b]
    a = [sp.simplify(term.subs(gmF, gm3)) for term in transfer.a]
    table.derived["ADC"] = sp.factor(transfer.adc)
    table.derived["wp1"] = leading(1 / b[1], large, small)
    table.derived["wp2"] = leading(b[1] / b[2], large, small)
    table.derived["wp3"] = leading(b[2] / b[3], large, small)
    table.derived["wz1"] = leading(1 / a[1], large, small)
    table.derived["wz2"] = leading(a[1] / a[2], large + (Rc,), small)
    table.derived["GBW"] = leading(transfer.adc.subs(gmF, gm3) / b[1], large, small)

    # the reference's entries, as read from the scanned copy
    table.reference = {
        "ADC": gm1 * R1 * (gm2 * R2 * gm3 * ROUT + gmF * ROUT),
        "wp1": 1 / (R1 * Cc1 * gm2 * R2 * gm3 * ROUT),
        "wp2": gm3 * Cc1 / (Cc2 * (Cc1 + COUT)),
        "wp3": gm3 * (Cc1 + COUT) / (Cc1 * COUT),
        "wz1": 1 / (Rc * (Cc1 + Cc2)),
        "wz2": gm2 * gm3 * (Cc1 + Cc2) / ((gm2 + gm3) * Cc1 * Cc2),
        "GBW": gm1 / Cc1,
    }
    table.reference_values = {"ADC": "91 dB", "wp1": "122 Hz", "wp2": "2.1 MHz", "wp3": "32 MHz", "wz1": "3.3 MHz",
                              "wz2": "29 MHz", "GBW": "4.7 MHz"}
    table.notes["wp2"] = "the numerator is illegible in the scanned copy; gm3 Cc1 is the reading that fits its denominator"
    table.notes["wp3"] = ("the scanned copy reads gm3 in the numerator; the derivation gives gm2 there, because the "
                          "inner loop through Cc2 makes the second stage set the third pole")
    return table


def format_table(table: Table) -> str:
    """The table as text: entry, derived expression, the reference's, and whether they agree."""
    lines = [table.title, "assumptions: " + "; ".join(table.assumptions)]
    for name, expression in table.derived.items():
        mark = "agrees" if table.agrees(name) else "DIFFERS"
        value = table.reference_values.get(name, "")
        lines.append(f"  {name:5s} = {sp.sstr(expression)}")
        lines.append(f"        reference {sp.sstr(table.reference[name])}  [{mark}; the reference's value {value}]")
        if name in table.notes:
            lines.append(f"        note: {table.notes[name]}")
    return "\n".join(lines)
