"""Predicted loop figures of the sized amplifier"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from ..smallsignal.margin import crossings
from ..smallsignal.models import folded_cascode
from ..smallsignal.poles import by_magnitude, exact_pair, is_real
from ..smallsignal.study import with_ratio
from ..smallsignal.transfer import solve

_COMPILED = {}


def as_drawn():
    """The compiled as-drawn model, solved once."""
    if "model" not in _COMPILED:
        _COMPILED["model"] = solve(folded_cascode()).compiled()
    return _COMPILED["model"]


def model_values(points: dict, cc: float, rc: float) -> dict:
    """Parameters of the as-drawn model from the operating points of the devices, CL left out of COUT.

    C1 and COUT follow the reference's definitions for Fig. 2 with the junctions added; the gate of M1, which
    the follower ties to out, loads COUT.
    """
    p = points
    return {
        "gm1": p["M2"].gm,
        "gx": p["M8"].gds + p["M2"].gds,
        "Cx": p["M8"].cdb + p["M8"].cgd + p["M2"].cdb + p["M2"].cgd + p["M6"].csb + p["M6"].cgs,
        "gm6": p["M6"].gm, "gmb6": p["M6"].gmb, "gds6": p["M6"].gds,
        "gm3": p["M3"].gm + p["M3"].gds,
        "Cm": p["M3"].cgg - p["M3"].cgd + p["M3"].cdb + p["M4"].cgg + p["M5"].cdb + p["M5"].cgd,
        "g1": p["M4"].gds,
        "C1": p["M4"].cgd + p["M4"].cdb + p["M6"].cgd + p["M6"].cdb + p["M9"].cgg - p["M9"].cgd,
        "gm2": p["M9"].gm,
        "ROUT": 1 / (p["M9"].gds + p["M10"].gds),
        "COUT_own": p["M9"].cgd + p["M9"].cdb + p["M10"].cgd + p["M10"].cdb + p["M1"].cgg,
        "Cc": cc, "Rc": rc,
    }


@dataclass
class Prediction:
    """The loop at one corner and load: gain in dB, every crossing (Hz, deg), the pair and the zeros (rad/s)."""

    corner: str
    load: float
    gain_db: float
    crossings: list                 # (frequency in Hz, phase margin in deg)
    w0: float = math.nan
    q: float = math.nan
    zeros: list = field(default_factory=list)

    @property
    def gbw_hz(self) -> float:
        return self.crossings[0][0] if self.crossings else 0.0

    @property
    def pm_deg(self) -> float:
        return min(pm for _, pm in self.crossings) if self.crossings else -math.inf


def predict(values: dict, corner: str, load: float) -> Prediction:
    """The as-drawn model's loop at one load."""
    numbers = {key: value for key, value in values.items() if key != "COUT_own"}
    numbers["COUT"] = values["COUT_own"] + load
    transfer = as_drawn()(numbers)
    found = [(c.w / (2 * math.pi), c.pm_deg) for c in crossings(transfer)]
    poles = by_magnitude(transfer.poles())
    w0 = q = math.nan
    if len(poles) >= 3 and not is_real(poles[1]):
        pair = exact_pair(poles[1], poles[2])
        w0, q = pair.w0, pair.q
    zeros = [complex(z) for z in by_magnitude(transfer.zeros())]
    return Prediction(corner, load, 20 * math.log10(abs(transfer.adc)), found, w0, q, zeros)


def gmb_ratio(values: dict) -> float:
    return (values["gm6"] + values["gmb6"] + values["gds6"]) / values["gm1"]


def second_crossing_ratio(values: dict, loads, step: float = 0.02, coarse: float = 0.1, floor: float = 0.5) -> float | None:
    """The largest gmB/gm1 on a grid of `step`, below the sized one, at which any load shows a second unity crossing.

    The walk goes down in coarse steps until a second crossing appears and then back up in fine ones, which
    assumes that a ratio below one with a second crossing has one too.
    """
    def doubled(ratio: float) -> bool:
        scaled = with_ratio(values, ratio)
        return any(len(predict(scaled, "", load).crossings) > 1 for load in loads)

    ratio = math.floor(gmb_ratio(values) / step) * step
    while ratio >= floor and not doubled(ratio):
        ratio = round(ratio - coarse, 6)
    if ratio < floor:
        return None
    while doubled(round(ratio + step, 6)) and ratio + step <= gmb_ratio(values):
        ratio = round(ratio + step, 6)
    return float(ratio)


def worst(predictions: list[Prediction], figure: str, lowest: bool = True) -> Prediction:
    """The prediction with the lowest (or highest) figure; a tie goes to the first."""
    if not predictions:
        raise ValueError("no predictions to pick a worst from")
    chosen = predictions[0]
    for prediction in predictions[1:]:
        value, best = getattr(prediction, figure), getattr(chosen, figure)
        if (value < best) if lowest else (value > best):
            chosen = prediction
    return chosen


def zero_text(zeros: list, limit_hz: float = 1e9) -> str:
    shown = [f"{abs(z) / (2 * math.pi) / 1e6:.3g} MHz {'RHP' if z.real > 0 else 'LHP'}"
             + ("" if abs(z.imag) < 1e-6 * abs(z) else " complex")
             for z in zeros if abs(z) / (2 * math.pi) < limit_hz]
    return ", ".join(shown) or "none below 1 GHz"

