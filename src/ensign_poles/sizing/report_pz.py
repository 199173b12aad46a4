"""The .pz step of the prediction report: its roots read and held to .ac"""

from __future__ import annotations

import math
import re

import numpy as np

from ..spice.runner import ROOT, SpiceError

PZ_FINISHED = "pz finished"

# the transfer rebuilt from the .pz roots must follow .ac this closely over the whole sweep
REBUILD_DB = 0.5
REBUILD_DEG = 3.0


def parse_roots(output: str) -> tuple[np.ndarray, np.ndarray]:
    """Every pole and zero that a .pz run printed, in rad/s.

    An iteration limit, a warning of the pole-zero analysis, a singular matrix, an unreadable or repeated
    root line, a gap in the numbering, no pole, no zero or an output that stops before the end of the deck
    raises SpiceError. Warnings of the device models (such as a negative Eta0 at 125 C) are left to the op.
    """
    found = {"pole": {}, "zero": {}}
    for line in output.splitlines():
        text = line.strip()
        if re.search(r"(?i)iteration limit", text):
            raise SpiceError(f".pz stopped at its iteration limit: '{text}'")
        if re.match(r"(?i)warning.*(pole|zero|\bpz\b)", text) or re.search(r"(?i)singular", text):
            raise SpiceError(f".pz printed '{text}'")
        if text.startswith(("pole(", "zero(")):
            match = ROOT.match(text)
            if not match:
                raise SpiceError(f"unreadable .pz line: '{text}'")
            kind, index, real, imag = match.groups()
            value = complex(float(real), float(imag))
            if not (math.isfinite(value.real) and math.isfinite(value.imag)):
                raise SpiceError(f"unreadable .pz line: '{text}'")
            if int(index) in found[kind]:
                raise SpiceError(f".pz printed {kind}({index}) twice")
            found[kind][int(index)] = value
    if PZ_FINISHED not in output:
        raise SpiceError("the .pz output stops before the end of the deck")
    for kind in ("pole", "zero"):
        indices = sorted(found[kind])
        if not indices:
            raise SpiceError(f".pz printed no {kind}s")
        if indices != list(range(1, len(indices) + 1)):
            raise SpiceError(f".pz printed {kind}s {indices[0]} to {indices[-1]} with gaps")
    return tuple(np.array([found[kind][k] for k in sorted(found[kind])]) for kind in ("pole", "zero"))


def log_rebuilt(poles: np.ndarray, zeros: np.ndarray, frequency: np.ndarray) -> np.ndarray:
    """The natural log of the transfer of the given roots at j 2 pi f, up to a constant.

    A root at s = 0 is a bare factor of s. The sum of logs stays finite where the product of several
    hundred factors would not.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    total = np.zeros_like(s)
    for roots, sign in ((zeros, 1), (poles, -1)):
        for root in roots:
            total += sign * (np.log(s) if root == 0 else np.log(1 - s / root))
    return total


def rebuild_mismatch(poles: np.ndarray, zeros: np.ndarray, frequency: np.ndarray, h: np.ndarray) -> tuple[float, float]:
    """The largest magnitude (dB) and phase (deg) distance of the transfer rebuilt from the roots from .ac.

    The constant is fitted at the first frequency. It must be real, so its angle from the nearer of 0 and
    180 degrees counts as a phase distance everywhere.
    """
    difference = log_rebuilt(poles, zeros, frequency) - np.log(np.asarray(h, dtype=complex))
    constant = math.pi * round(-difference[0].imag / math.pi)
    phase = np.angle(np.exp(1j * (difference.imag + constant)))
    decibels = float(np.max(np.abs(20 / math.log(10) * (difference.real - difference[0].real))))
    degrees = float(np.degrees(np.max(np.abs(phase))))
    if not (math.isfinite(decibels) and math.isfinite(degrees)):
        return math.inf, math.inf
    return decibels, degrees
