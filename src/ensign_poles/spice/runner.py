"""ngspice runs for the project's own studies"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# a hung run fails; a run of these linear decks takes well under a second
HANG_SECONDS = 120


class SpiceError(RuntimeError):
    """An ngspice run that crashed, stopped early, warned or printed something unreadable."""


@dataclass
class Run:
    folder: Path
    output: str


def run_ngspice(deck: str, folder: Path, finished: str, name: str = "deck.spice", seconds: int = HANG_SECONDS) -> str:
    """Run one deck in batch mode, in a fresh folder of its own and on one thread; returns what ngspice printed.

    A missing ngspice, a hang, a non-zero exit, an error line or a deck that stops before printing `finished`
    raises SpiceError.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on the PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / name).write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=seconds, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice did not finish in {folder}") from None
    output = done.stdout + done.stderr
    (folder / "run.out").write_text(output)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode} in {folder}: {last_lines(output)}")
    for line in output.splitlines():
        if line.lower().lstrip().startswith(("error", "fatal")) or "timestep too small" in line.lower():
            raise SpiceError(f"ngspice printed '{line.strip()}' in {folder}")
    if finished not in output:
        raise SpiceError(f"ngspice stopped before the end of the deck in {folder}: {last_lines(output)}")
    return output


def run_deck(deck: str, folder: Path, finished: str = "proof finished") -> Run:
    """A linear deck of the proof, where any warning, singular matrix or iteration limit fails the run too."""
    output = run_ngspice(deck, folder, finished)
    for pattern in (r"(?i)\berror\b", r"(?i)iteration limit", r"(?i)\bwarning\b", r"(?i)singular", r"(?i)timestep too small"):
        if found := re.search(pattern + r".*", output):
            raise SpiceError(f"ngspice printed '{found.group(0).strip()}' in {folder}")
    return Run(Path(folder), output)


def last_lines(text: str, count: int = 3) -> str:
    return " | ".join(line.strip() for line in text.strip().splitlines()[-count:])


ROOT = re.compile(r"^(pole|zero)\((\d+)\)\s*=\s*([-+0-9.eE]+)\s*,\s*([-+0-9.eE]+)\s*$")


def parse_pz(output: str, poles: int, zeros: int) -> tuple[np.ndarray, np.ndarray]:
    """Poles and zeros of a .pz run, as values of s in rad/s. The counts must be those of the model."""
    found = {"pole": {}, "zero": {}}
    for line in output.splitlines():
        line = line.strip()
        if line.startswith(("pole(", "zero(")):
            match = ROOT.match(line)
            if not match:
                raise SpiceError(f"unreadable .pz line: '{line}'")
            kind, index, real, imag = match.groups()
            if int(index) in found[kind]:
                raise SpiceError(f".pz printed {kind}({index}) twice")
            found[kind][int(index)] = complex(float(real), float(imag))
    for kind, wanted in (("pole", poles), ("zero", zeros)):
        indices = sorted(found[kind])
        if indices != list(range(1, len(indices) + 1)):
            raise SpiceError(f".pz printed {kind}s {indices}, with gaps")
        if len(indices) != wanted:
            raise SpiceError(f".pz printed {len(indices)} {kind}s where the model has {wanted}")
    return (np.array([found["pole"][k] for k in sorted(found["pole"])]),
            np.array([found["zero"][k] for k in sorted(found["zero"])]))


def read_ac(path: Path, trace: str) -> tuple[np.ndarray, np.ndarray]:
    """Frequency in Hz and the complex trace of an .ac raw file, read with spicelib."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no raw file at {path}")
    try:
        raw = RawRead(str(path), verbose=False, dialect="ngspice")
        frequency = np.real(np.asarray(raw.get_trace("frequency").get_wave(), dtype=complex))
        values = np.asarray(raw.get_trace(trace).get_wave(), dtype=complex)
    except Exception as error:  # spicelib raises many kinds on a damaged file
        raise SpiceError(f"unreadable raw file {path}: {error}") from None
    if frequency.size == 0 or frequency.size != values.size:
        raise SpiceError(f"raw file {path} holds {frequency.size} frequencies and {values.size} values")
    return frequency, values
