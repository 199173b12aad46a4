"""Matching the model's roots to those of the netlist"""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from ..smallsignal.poles import exact_pair
from ..spice.runner import SpiceError

REAL_SLACK = 1e-6           # imaginary part, relative to the magnitude, below which a root is real

# a pole and a zero at most this share of the pole's magnitude apart form a doublet
DOUBLET = 0.2


def is_real_root(root: complex) -> bool:
    return abs(root.imag) <= REAL_SLACK * abs(root)


def upper(roots) -> list[complex]:
    """Each real root, and each complex pair by its root above the real axis, lowest magnitude first.

    A complex root whose conjugate is missing is kept too, so that nothing is lost.
    """
    chosen = []
    for root in (complex(r) for r in roots):
        if is_real_root(root):
            chosen.append(complex(root.real, 0.0))
        elif root.imag > 0:
            chosen.append(root)
    return sorted(chosen, key=lambda r: (abs(r), r.real, r.imag))


# the rule
@dataclass
class Picked:
    """The roots that a rule picks out of one set of poles and zeros (upper roots, rad/s)."""

    dominant: complex | None = None
    pair: tuple = ()                # the pair's two roots, a conjugate pair or two real poles
    third: complex | None = None
    zeros: dict = field(default_factory=dict)           # "LHP" or "RHP" -> the lowest real zero on that side
    doublets: list = field(default_factory=list)        # (pole, zero)
    other_poles: list = field(default_factory=list)
    other_zeros: list = field(default_factory=list)

    @property
    def w0_q(self) -> tuple[float, float]:
        return (exact_pair(*self.pair).w0, exact_pair(*self.pair).q) if len(self.pair) == 2 else (np.nan, np.nan)


def doublets(poles: list[complex], zeros: list[complex], share: float = DOUBLET
             ) -> tuple[list[tuple[complex, complex]], list[complex], list[complex]]:
    """Pole-zero doublets among upper roots, nearest first, each root in one doublet at most.

    A pole p and a zero z form a doublet when |p - z| <= share |p|. Ties go to the lower pole and then the
    lower zero, so that the order of the inputs does not matter. Returns the doublets and the roots left.
    """
    distances = sorted((abs(p - z) / abs(p), abs(p), abs(z), p.real, p.imag, z.real, z.imag)
                       for p in poles for z in zeros if abs(p) > 0 and abs(p - z) <= share * abs(p))
    found, used_p, used_z = [], set(), set()
    for _, _, _, pr, pi, zr, zi in distances:
        if (pr, pi) in used_p or (zr, zi) in used_z:
            continue
        used_p.add((pr, pi))
        used_z.add((zr, zi))
        found.append((complex(pr, pi), complex(zr, zi)))
    rest_p = [p for p in poles if (p.real, p.imag) not in used_p]
    rest_z = [z for z in zeros if (z.real, z.imag) not in used_z]
    return sorted(found, key=lambda d: abs(d[0])), rest_p, rest_z


def pick(poles, zeros, share: float = DOUBLET) -> Picked:
    """The rule of the report, the same for the model and for the linearised netlist.

    #. Conjugate pairs stand as their upper roots. A pole and a zero at most `share` of the pole's magnitude
       apart form a doublet, nearest first; a doublet is flagged and its pole is not counted as a pole.
    #. Of the other poles, the dominant pole is the lowest, and it must be real and in the left half-plane.
    #. The pair is the lowest complex pair left; where none is left, the next two real poles.
    #. The third pole is the lowest pole left after those, above or below the pair.
    #. The zero on each side is the lowest real zero in that half-plane that is not in a doublet.
    """
    found = Picked()
    found.doublets, rest, rest_zeros = doublets(upper(poles), upper(zeros), share)
    if not rest:
        raise SpiceError("every pole lies in a doublet, so there is no dominant pole")
    found.dominant, rest = rest[0], rest[1:]
    if not (is_real_root(found.dominant) and found.dominant.real < 0):
        raise SpiceError(f"the lowest pole {found.dominant:.4g} rad/s is not a real pole in the left half-plane")
    complex_left = [p for p in rest if not is_real_root(p)]
    if complex_left:
        top = complex_left[0]
        found.pair = (top, top.conjugate())
        rest = [p for p in rest if p != top]
    elif len(rest) >= 2:
        found.pair, rest = (rest[0], rest[1]), rest[2:]
    else:
        raise SpiceError(f"{len(rest)} poles are left beside the dominant pole and the doublets, too few for a pair")
    if rest:
        found.third, rest = rest[0], rest[1:]
    found.other_poles = rest
    for side in ("LHP", "RHP"):
        real = [z for z in rest_zeros if is_real_root(z) and z != 0 and (z.real < 0) == (side == "LHP")]
        if real:
            found.zeros[side] = real[0]
    found.other_zeros = [z for z in rest_zeros if z not in found.zeros.values()]
    return found


def nearest_zero(model: complex, zeros, side: str) -> complex | None:
    """The zero of the linearised netlist in the model zero's half-plane nearest to it, relative to its size.

    Every zero of that side counts, a complex pair by its upper root and a doublet's zero too, because the
    netlist's many bias-network zeros would make the lowest one a wrong partner. Ties go to the lower zero.
    """
    pool = [z for z in upper(zeros) if z != 0 and (z.real < 0) == (side == "LHP")]
    if not pool:
        return None
    return min(pool, key=lambda z: (abs(z - model) / abs(model), abs(z), z.real, z.imag))


@dataclass
class RootPair:
    """One figure of the model beside the linearised netlist's."""

    name: str
    model: float
    found: float

    @property
    def error(self) -> float:
        return self.model / self.found - 1 if self.found else float("nan")


def compare(model: Picked, linear: Picked, linear_zeros) -> tuple[dict[str, RootPair], list[str]]:
    """The model's wp1, w0, Q, third pole and real zeros against the linearised roots, and what is missing."""
    pairs, missing = {}, []
    pairs["wp1"] = RootPair("wp1", abs(model.dominant), abs(linear.dominant))
    (w0, q), (found_w0, found_q) = model.w0_q, linear.w0_q
    pairs["w0"], pairs["Q"] = RootPair("w0", w0, found_w0), RootPair("Q", q, found_q)
    if model.third is not None and linear.third is not None:
        pairs["third pole"] = RootPair("third pole", abs(model.third), abs(linear.third))
    for side in ("LHP", "RHP"):
        zero = model.zeros.get(side)
        if zero is None:
            continue
        partner = nearest_zero(zero, linear_zeros, side)
        if partner is None:
            missing.append(f"the linearised netlist has no {side} zero where the model has one at {abs(zero):.4g} rad/s")
        else:
            pairs[f"{side} zero"] = RootPair(f"{side} zero", abs(zero), abs(partner))
    return pairs, missing


# the .pz roots, matched by the older rule of nearest roots of each kind
@dataclass
class Match:
    """One model root and the .pz root matched to it, in rad/s."""

    name: str
    model: complex
    found: complex

    @property
    def error(self) -> float:
        """The model's magnitude against the .pz root's, relative."""
        return abs(self.model) / abs(self.found) - 1


def candidates(roots, real: bool, left: bool) -> list[complex]:
    """The printed roots of one kind (real, or complex with a positive imaginary part) in one half-plane.

    A root at s = 0, such as the zero of the drive capacitor, lies in neither half-plane.
    """
    chosen = []
    for root in roots:
        root = complex(root)
        if root == 0 or (root.real < 0) != left:
            continue
        if real and is_real_root(root):
            chosen.append(complex(root.real, 0.0))
        elif not real and not is_real_root(root) and root.imag > 0:
            chosen.append(root)
    return chosen


def assign(wanted: list[tuple[str, complex]], pool: list[complex], what: str) -> dict[str, complex]:
    """Each wanted root to its nearest pool root, nearest pairs first, no pool root used twice.

    Ties go to the smaller name and then the smaller root, so the result does not depend on the order of
    the pool. Fewer pool roots than wanted ones raises SpiceError.
    """
    if len(pool) < len(wanted):
        raise SpiceError(f".pz printed {len(pool)} {what} where the comparison needs {len(wanted)}")
    distances = sorted((abs(root - model) / abs(model), name, root.real, root.imag)
                       for name, model in wanted for root in pool)
    chosen, used = {}, set()
    for _, name, real, imag in distances:
        if name in chosen or (real, imag) in used:
            continue
        chosen[name] = complex(real, imag)
        used.add((real, imag))
    return chosen


def match_roots(picked: Picked, poles: np.ndarray, zeros: np.ndarray) -> list[Match]:
    """The .pz roots nearest to the model's dominant pole, pair and two real zeros.

    Each model root is matched only to printed roots of its own kind and half-plane: the dominant pole to
    real poles in the left half-plane, a complex pair by its upper root to complex poles above the real
    axis, a pair of real poles together with the dominant pole, and each real zero to real zeros on its own
    side. Where the model has no real zero on a side, that zero is left out.
    """
    matches = []
    real_poles = candidates(poles, real=True, left=True)
    first, second = picked.pair
    if not is_real_root(first):
        top = first if first.imag > 0 else second
        found = assign([("dominant", picked.dominant)], real_poles, "real poles in the left half-plane")
        pair = assign([("pair", top)], candidates(poles, real=False, left=top.real < 0), "complex pole pairs")
        matches += [Match("dominant", picked.dominant, found["dominant"]), Match("pair", top, pair["pair"])]
    else:
        low, high = sorted((first, second), key=abs)
        wanted = [("dominant", picked.dominant), ("pair_low", low), ("pair_high", high)]
        found = assign(wanted, real_poles, "real poles in the left half-plane")
        matches += [Match(name, model, found[name]) for name, model in wanted]
    for side in ("LHP", "RHP"):
        model = picked.zeros.get(side)
        if model is not None:
            found = assign([(side, model)], candidates(zeros, real=True, left=side == "LHP"), f"real {side} zeros")
            matches.append(Match(side, model, found[side]))
    return matches


def pair_of(matches: list[Match]) -> tuple[float, float]:
    """w0 (rad/s) and Q of the .pz roots matched to the model's pair."""
    by_name = {m.name: m.found for m in matches}
    if "pair" in by_name:
        pair = exact_pair(by_name["pair"], by_name["pair"].conjugate())
    else:
        pair = exact_pair(by_name["pair_low"], by_name["pair_high"])
    return pair.w0, pair.q
