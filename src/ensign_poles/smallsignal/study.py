"""Second-crossing study of the two two-stage models"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .margin import crossings
from .models import folded_cascode, two_stage
from .poles import by_magnitude
from .transfer import solve

LOADS = (1e-12, 2.2e-12, 5e-12)
WIRING = 50e-15    # Cgd9 + Cgd10 and the output wiring, added to CL in COUT

# the budget point at tt: tail 1.5 uA to 2 uA, common-gate branches 1.5 uA, second stage 3 uA
AS_DRAWN = dict(gm1=15e-6, gx=0.1e-6, Cx=60e-15, gm6=30e-6, gmb6=7.5e-6, gds6=0.05e-6, gm3=30e-6, Cm=100e-15,
                g1=0.1e-6, C1=150e-15, gm2=45e-6, ROUT=5e6, Cc=2e-12, Rc=0.0)


def fig2_values(as_drawn: dict) -> dict:
    """The Fig. 2 parameters of the same operating point: gmB = gm6 + gmb6 + gds6, R1 = 1/g1."""
    return dict(gm1=as_drawn["gm1"], R1=1 / as_drawn["g1"], C1=as_drawn["C1"],
                gmB=as_drawn["gm6"] + as_drawn["gmb6"] + as_drawn["gds6"], Cc=as_drawn["Cc"], Rc=as_drawn["Rc"],
                gm2=as_drawn["gm2"], ROUT=as_drawn["ROUT"])


def with_ratio(as_drawn: dict, ratio: float) -> dict:
    """The as-drawn point with gm6 and gmb6 scaled together so that gmB/gm1 is the given ratio."""
    wanted = ratio * as_drawn["gm1"] - as_drawn["gds6"]
    scale = wanted / (as_drawn["gm6"] + as_drawn["gmb6"])
    return as_drawn | {"gm6": as_drawn["gm6"] * scale, "gmb6": as_drawn["gmb6"] * scale}


@dataclass
class Point:
    model: str
    load: float
    crossings: list
    zeros: np.ndarray


@dataclass
class Threshold:
    model: str
    load: float
    ratio: float | None     # largest ratio on the grid with more than one crossing, None if none down to the floor
    floor: float


def evaluate(values_as_drawn: dict, load: float, fig2=None, drawn=None) -> tuple[Point, Point]:
    fig2 = fig2 or solve(two_stage()).compiled()
    drawn = drawn or solve(folded_cascode()).compiled()
    cout = load + WIRING
    first = fig2(fig2_values(values_as_drawn) | {"COUT": cout})
    second = drawn(values_as_drawn | {"COUT": cout})
    return (Point("Fig. 2", load, crossings(first), by_magnitude(first.zeros())),
            Point("as drawn", load, crossings(second), by_magnitude(second.zeros())))


def thresholds(values: dict = AS_DRAWN, ratios=None, progress=None) -> list[Threshold]:
    """For each model and load, the gmB/gm1 ratio below which a second unity crossing appears."""
    ratios = np.round(np.arange(4.0, 0.49, -0.02), 3) if ratios is None else ratios
    fig2, drawn = solve(two_stage()).compiled(), solve(folded_cascode()).compiled()
    found = []
    for load in LOADS:
        if progress:
            progress(f"sweeping gmB/gm1 at CL {load * 1e12:g} pF")
        first = {"Fig. 2": None, "as drawn": None}
        for ratio in ratios:
            for point in evaluate(with_ratio(values, ratio), load, fig2, drawn):
                if first[point.model] is None and len(point.crossings) > 1:
                    first[point.model] = float(ratio)
        found += [Threshold(model, load, ratio, float(min(ratios))) for model, ratio in first.items()]
    return found


def hertz(w: float) -> str:
    return f"{abs(w) / (2 * math.pi) / 1e6:.3g} MHz"


def report_rst(values: dict = AS_DRAWN, progress=None) -> str:
    """Both tables of the study as reStructuredText list-tables."""
    fig2, drawn = solve(two_stage()).compiled(), solve(folded_cascode()).compiled()
    lines = [".. list-table:: Zeros, crossing and phase margin at the budget point",
             "   :header-rows: 1", "", "   * - CL", "     - Model", "     - Zeros", "     - Crossing", "     - Phase margin"]
    for load in LOADS:
        for point in evaluate(values, load, fig2, drawn):
            zeros = ", ".join(f"{hertz(z)} {'RHP' if z.real > 0 else 'LHP'}" for z in point.zeros
                              if abs(z.imag) < 1e-6 * abs(z) and abs(z) < 2 * math.pi * 1e8)
            crossing = point.crossings[0] if point.crossings else None
            lines += [f"   * - {load * 1e12:g} pF", f"     - {point.model}", f"     - {zeros or 'none below 100 MHz'}",
                      f"     - {hertz(crossing.w) if crossing else 'none'}",
                      f"     - {crossing.pm_deg:.1f} deg" if crossing else "     - none"]
    lines += ["", ".. list-table:: gmB/gm1 below which a second unity crossing appears", "   :header-rows: 1", "",
              "   * - CL", "     - Fig. 2", "     - As drawn"]
    table = thresholds(values, progress=progress)
    for load in LOADS:
        row = {entry.model: entry for entry in table if entry.load == load}
        cells = [f"{row[m].ratio:.2f}" if row[m].ratio is not None else f"none down to {row[m].floor:.2f}"
                 for m in ("Fig. 2", "as drawn")]
        lines += [f"   * - {load * 1e12:g} pF", f"     - {cells[0]}", f"     - {cells[1]}"]
    return "\n".join(lines) + "\n"
