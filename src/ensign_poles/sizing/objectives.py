"""Noise and offset against the stretch rows"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from ..tomlfile import read_toml
from .design import SizingError

# the stretch rows that the budgets answer, with the unit of their limits
ROWS = {"noise": ("noise.noise_uvrms", 1e-6, "uV"), "offset_sigma": ("offset.offset_mv", 1e-3, "mV")}


@dataclass(frozen=True)
class Objective:
    """One stretch row against the budget: its worst value in V, where it lies, and the largest group there."""

    row: str
    value: float
    where: str
    limit: float
    unit: str
    largest: str
    share: float

    @property
    def met(self) -> bool:
        return self.value <= self.limit

    def __str__(self) -> str:
        scale = ROWS[self.row][1]
        verdict = "met" if self.met else "missed"
        return (f"{self.row} {self.value / scale:.3g} {self.unit} at {self.where} against at most "
                f"{self.limit / scale:g} {self.unit} ({verdict}); the {self.largest} give {self.share * 100:.1f} %")


def stretch_limits(path: Path | str) -> dict[str, float]:
    """The max of each stretch row of ROWS in a limits file, in V."""
    data = read_toml(Path(path), "limits file", SizingError)
    rows = {entry.get("name"): entry for entry in data.get("spec", [])}
    found = {}
    for name, (figure, scale, unit) in ROWS.items():
        row = rows.get(name)
        if row is None or row.get("figure") != figure:
            raise SizingError(f"limits file {path} has no row {name} of the figure {figure}")
        most = row.get("max")
        if isinstance(most, bool) or not isinstance(most, (int, float)) or not math.isfinite(most) or most <= 0:
            raise SizingError(f"limits file {path}: row {name} needs a positive max in {unit}")
        found[name] = float(most) * scale
    return found


def largest(parts: dict[str, float]) -> tuple[str, float]:
    """The group of the greatest power and its share; the first of equal ones."""
    total = sum(parts.values())
    if not parts or total <= 0 or not all(math.isfinite(value) and value >= 0 for value in parts.values()):
        raise SizingError(f"the budget's parts cannot be shared out: {parts}")
    name = max(parts, key=lambda key: (parts[key], -list(parts).index(key)))
    return name, parts[name] / total


def noise_objective(totals: dict[str, float], parts: dict[str, dict[str, float]], limit: float) -> Objective:
    """The worst corner of the noise with the resistor bodies, in V rms, and its largest group."""
    if not totals:
        raise SizingError("the noise budget has no corner")
    for corner, value in totals.items():
        if not math.isfinite(value) or value <= 0:
            raise SizingError(f"the noise budget at {corner} is {value}, not a positive number")
        if corner not in parts:
            raise SizingError(f"the noise budget has no groups at {corner}")
    corner = max(totals, key=lambda key: (totals[key], -list(totals).index(key)))
    group, share = largest(parts[corner])
    return Objective("noise", totals[corner], corner, limit, "uV", group, share)


def offset_objective(parts: dict[str, float], where: str, limit: float) -> Objective:
    """The offset sigma summed over the groups in power, in V, and its largest group."""
    group, share = largest({name: value**2 for name, value in parts.items()})
    return Objective("offset_sigma", math.sqrt(sum(value**2 for value in parts.values())), where, limit, "mV", group, share)
