"""Unity crossings and phase margin"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from .transfer import NumericTransfer

POINTS_PER_DECADE = 200


@dataclass
class Crossing:
    """One unity crossing of |G(jw)|, in rad/s, with the phase margin there in degrees."""

    w: float
    pm_deg: float
    falling: bool


def span(transfer: NumericTransfer) -> tuple[float, float]:
    """A frequency range that holds every pole, zero and crossing."""
    roots = np.concatenate([transfer.poles(), transfer.zeros()])
    magnitudes = np.abs(roots[np.abs(roots) > 0])
    low = magnitudes.min() if magnitudes.size else 1.0
    high = magnitudes.max() if magnitudes.size else 1.0
    gain = max(abs(transfer.adc), 1.0)
    return low / 1e3, high * 1e3 * gain ** (1 / max(len(transfer.denominator) - 1, 1))


def phase_deg(transfer: NumericTransfer, w) -> np.ndarray:
    """Phase of G(jw), unwrapped from its value at DC, which is 0 for a positive gain."""
    w = np.asarray(w, dtype=float)
    low, _ = span(transfer)
    grid = np.unique(np.concatenate([np.geomspace(low / 10, max(w.max(), low), 4000), w]))
    unwrapped = np.degrees(np.unwrap(np.angle(transfer(grid))))
    start = 0.0 if transfer.adc > 0 else 180.0
    unwrapped += start - unwrapped[0] + 360 * round((unwrapped[0] - start) / 360)
    return np.interp(w, grid, unwrapped)


def crossings(transfer: NumericTransfer) -> list[Crossing]:
    """Every unity crossing of |G(jw)|, with its phase margin 180 + angle G(jw) (for a positive DC gain)."""
    low, high = span(transfer)
    grid = np.geomspace(low, high, int(POINTS_PER_DECADE * math.log10(high / low)) + 1)
    level = np.log(np.abs(transfer(grid)))
    found = []
    for k in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        w = brentq(lambda x: math.log(abs(transfer(np.array([x]))[0])), grid[k], grid[k + 1], xtol=1e-12 * grid[k], rtol=1e-12)
        found.append(w)
    phases = phase_deg(transfer, np.array(found)) if found else []
    start = 0.0 if transfer.adc > 0 else 180.0
    return [Crossing(float(w), float(180.0 + phase - start), bool(level[k] > 0))
            for w, phase, k in zip(found, phases, np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0])]


def pm_three_poles(w_gbw: float, wp2: float, wp3: float, wz1: float) -> float:
    """Phase margin by equation (20) of the reference, in degrees, for three real poles and an LHP zero."""
    return 90.0 - math.degrees(math.atan(w_gbw / wp2)) - math.degrees(math.atan(w_gbw / wp3)) \
        + math.degrees(math.atan(w_gbw / wz1))


def pm_complex_pair(w_gbw: float, w0: float, q: float, wz1: float) -> float:
    """Phase margin by equation (21) of the reference, in degrees, for a real pole, a complex pair and an LHP zero.

    The pair's phase is taken with atan2, so that it runs on past 90 degrees when GBW passes w0.
    """
    ratio = w_gbw / w0
    return 90.0 - math.degrees(math.atan2(ratio / q, 1 - ratio**2)) + math.degrees(math.atan(w_gbw / wz1))
