"""Rc chosen by the loop bench"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import Kit
from ..layout.rpoly import body_ohm
from .design import Limits, SizingError

BENCH = "loop"
LOADS = ("1p", "5p")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
RUN_FOLDER = re.compile(r"^(?P<corner>\w+?)_cload_(?P<load>[\d.]+p)_")

# series units of the narrowest body that follow the single bodies in the sweep
SERIES_UNITS = (2, 3, 6)

# a hung signoff sim fails the sweep; each of its ngspice runs takes seconds
HANG_SECONDS = 1800


@dataclass(frozen=True)
class RcChoice:
    """Rc as `units` res_xhigh_po bodies of w by l um in series."""

    w: float
    l: float
    units: int
    ohm: float

    @property
    def label(self) -> str:
        return f"{self.units}x{self.w:g}x{self.l:g}"

    def __str__(self) -> str:
        body = f"{self.w:g} by {self.l:g} um"
        return f"{self.ohm / 1e3:.3g} kOhm ({self.units} x {body})" if self.units > 1 else f"{self.ohm / 1e3:.3g} kOhm ({body})"


@dataclass
class RcRow:
    """The loop bench's figures of one Rc at every corner and load."""

    choice: RcChoice
    figures: dict = field(default_factory=dict)     # (corner, load) -> name -> list of values
    problems: list = field(default_factory=list)

    def values(self, name: str) -> list[float]:
        return [value for found in self.figures.values() for value in found.get(name, [])]

    @property
    def crossings(self) -> int:
        """The most unity crossings at any point."""
        return max((len(found.get("gbw_mhz", [])) for found in self.figures.values()), default=0)

    @property
    def least_pm(self) -> float:
        return min(self.values("pm_deg"), default=math.nan)

    @property
    def least_gm(self) -> float:
        return min(self.values("gm_db"), default=math.nan)

    @property
    def least_gbw(self) -> float:
        return min(self.values("gbw_mhz"), default=math.nan)

    @property
    def holds(self) -> bool:
        return not self.problems


def rc_choices(kit: Kit) -> list[RcChoice]:
    """Every drawable width at the shortest length, then the narrowest body in series, by rising resistance."""
    widths, l = [float(w) for w in kit.rule("rpoly", "widths")], float(kit.rule("rpoly", "min_length"))
    choices = [RcChoice(w, l, 1, body_ohm(kit, w, l)) for w in widths]
    narrowest = min(widths)
    choices += [RcChoice(narrowest, l, units, units * body_ohm(kit, narrowest, l)) for units in SERIES_UNITS]
    return sorted(choices, key=lambda choice: choice.ohm)


def read_run_log(text: str, where: str) -> dict[str, list[float]]:
    """Every 'name = number' line of one loop-bench run, in order; a line that is not a number fails."""
    found: dict[str, list[float]] = {}
    for line in text.splitlines():
        if match := FIGURE.match(line.strip()):
            name, word = match.groups()
            try:
                value = float(word)
            except ValueError:
                raise SizingError(f"{where}: '{line.strip()}' is not a number") from None
            if not math.isfinite(value):
                raise SizingError(f"{where}: '{line.strip()}' is not finite")
            found.setdefault(name, []).append(value)
    return found


def judge(row: RcRow, limits: Limits, corners: list[str]) -> RcRow:
    """Note every missing point or figure and every binding row of the loop bench that a point misses."""
    for corner in corners:
        for load in LOADS:
            where = f"{corner} at CL {load}F"
            found = row.figures.get((corner, load))
            if found is None:
                row.problems.append(f"no run at {where}")
                continue
            for name in ("idd_ua", "gain_db", "gbw_mhz", "pm_deg", "gm_db"):
                if not found.get(name):
                    row.problems.append(f"{name} missing at {where}")
            if len(found.get("gm_db", [])) > 1 or len(found.get("gain_db", [])) > 1 or len(found.get("idd_ua", [])) > 1:
                row.problems.append(f"a figure printed twice at {where}")
            if found.get("gbw_mhz") and found.get("pm_deg") and len(found["gbw_mhz"]) != len(found["pm_deg"]):
                row.problems.append(f"{len(found.get('gbw_mhz', []))} crossings but {len(found.get('pm_deg', []))} "
                                    f"phase margins at {where}")
            if any(value > limits.supply_ua for value in found.get("idd_ua", [])):
                row.problems.append(f"supply current above {limits.supply_ua:g} uA at {where}")
            if any(value < limits.gain_db for value in found.get("gain_db", [])):
                row.problems.append(f"gain under {limits.gain_db:g} dB at {where}")
            if any(value < limits.gbw_mhz for value in found.get("gbw_mhz", [])):
                row.problems.append(f"a crossing under {limits.gbw_mhz:g} MHz at {where}")
            if any(value < limits.pm_deg for value in found.get("pm_deg", [])):
                row.problems.append(f"phase margin under {limits.pm_deg:g} deg at {where}")
    return row


def choose(rows: list[RcRow]) -> RcRow:
    """The row with the largest worst-case gain margin among those that hold every binding row; the lower Rc of equals."""
    holding = [row for row in rows if row.holds and math.isfinite(row.least_gm)]
    if not holding:
        reasons = "; ".join(f"{row.choice}: {row.problems[0] if row.problems else 'no gain margin'}" for row in rows)
        raise SizingError(f"no Rc holds every binding row of the loop bench ({reasons})")
    return max(holding, key=lambda row: (row.least_gm, -row.choice.ohm))


def config_text(netlist: Path, bias: Path, limits: Path, deck: Path, root: Path) -> str:
    """A sign-off configuration of the loop bench alone on one netlist."""
    relative = lambda path: Path(os.path.relpath(Path(path).resolve(), root.resolve())).as_posix()
    return "\n".join([f'include = "{relative(limits)}"', "", "[[cell]]", 'name = "holdamp"', 'layout = ""',
                      f'schematic = "{relative(netlist)}"', "", "[[bench]]", f'name = "{BENCH}"',
                      f'deck = "{relative(deck)}"', "", "[spice]", f'include = ["{relative(bias)}"]', ""])


def read_run_folders(spec: Path) -> dict:
    """The figures of every run folder of the loop bench under `spec` by (corner, load), one run a corner and load.

    A second run at one corner and load means that signoff swept another parameter (such as vcm over a row's
    input range); it fails, because the sweep would not know which run to judge.
    """
    figures = {}
    for log in sorted((spec / BENCH).glob("*/run.log")):
        match = RUN_FOLDER.match(log.parent.name)
        if not match:
            raise SizingError(f"the run folder {log.parent} names no corner and load")
        key = (match.group("corner"), match.group("load"))
        if key in figures:
            raise SizingError(f"two runs of the loop bench at {key[0]} with CL {key[1]}F under {spec / BENCH}; "
                              f"every parameter but the load must be pinned")
        figures[key] = read_run_log(log.read_text(), str(log))
    return figures


def run_loop(netlist: Path, bias: Path, limits: Limits, folder: Path, root: Path, jobs: int, choice: RcChoice,
             vcm: float) -> RcRow:
    """The loop bench through signoff sim at every corner with CL 1 and 5 pF and the input at vcm on one netlist."""
    if shutil.which("signoff") is None:
        raise SizingError("signoff is not on the PATH, so the loop bench cannot run")
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "loop.toml"
    config.write_text(config_text(netlist, bias, Path(limits.source), root / "benches" / "loop.sp", root))
    out = folder / "sim"
    command = ["signoff", "sim", config.as_posix(), BENCH, "--schematic", "--at", "cload=" + ",".join(LOADS),
               "--at", f"vcm={vcm:g}", "--samples", "0", "--out", out.as_posix(), "-j", str(jobs)]
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=HANG_SECONDS,
                              env=os.environ | {"OMP_NUM_THREADS": "1"}, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SizingError(f"signoff sim of the loop bench did not finish in {folder}") from None
    (folder / "sim.out").write_text(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}exit {done.returncode}\n")
    if done.returncode not in (0, 1):
        raise SizingError(f"signoff sim of the loop bench exited with {done.returncode} in {folder}")

    row = RcRow(choice, read_run_folders(out / "spec"))
    return judge(row, limits, [corner.name for corner in limits.corners])


def table_lines(rows: list[RcRow], chosen: RcRow) -> list[str]:
    """The sweep as text: Rc, crossings, least phase and gain margin, least crossing, and the verdict."""
    lines = [f"{'Rc':28s} {'crossings':>9s} {'least PM':>9s} {'least GM':>9s} {'least GBW':>10s}  verdict"]
    for row in rows:
        verdict = "chosen" if row is chosen else ("holds" if row.holds else row.problems[0])
        lines.append(f"{str(row.choice):28s} {row.crossings:9d} {row.least_pm:7.1f} d {row.least_gm:6.2f} dB "
                     f"{row.least_gbw:6.3f} MHz  {verdict}")
    return lines


def ohm_text(ohm: float) -> str:
    return f"{ohm:.3g} Ohm" if ohm < 1e3 else f"{ohm / 1e3:.3g} kOhm"


def rc_rst(rows: list[RcRow], chosen: RcRow, command: str) -> str:
    """The sweep as a reStructuredText table for the sizing guide."""
    loads = " and ".join(load.replace("p", " pF") for load in LOADS)
    lines = [f".. Generated by `{command}`; do not edit.", "",
             f".. list-table:: Loop bench at every drawable Rc, every corner and CL of {loads}",
             "   :header-rows: 1", ""]
    header = ("Rc", "Body", "Most crossings", "Least PM", "Least GM", "Least crossing", "Holds")
    lines += [f"   * - {header[0]}", *(f"     - {name}" for name in header[1:])]
    for row in rows:
        choice = row.choice
        body = f"{choice.w:g} by {choice.l:g} um"
        if choice.units > 1:
            body = f"{choice.units} of {body} in series"
        verdict = ("yes, chosen" if row is chosen else "yes") if row.holds else f"no, {row.problems[0]}"
        cells = (ohm_text(choice.ohm), body, str(row.crossings), f"{row.least_pm:.1f} deg", f"{row.least_gm:.2f} dB",
                 f"{row.least_gbw:.3g} MHz", verdict)
        lines += [f"   * - {cells[0]}", *(f"     - {cell}" for cell in cells[1:])]
    return "\n".join(lines) + "\n"
