"""Time step of the step bench"""

# This script prints the table of the user guide Benches of the hold amplifier, section Time step of the step
# bench. Run it as .venv/bin/python doc/step_convergence.py (about 50 s on 3 cores).

import argparse
import hashlib
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/holdamp_sky130.toml")
BENCH = Path("benches/step.sp")
NETLIST = Path("designs/holdamp/sky130/holdamp.spice")

# corner and load of each point
POINTS = (("ss_cold", "1p"), ("ss_hot", "5p"))
FIGURES = ("settle_rise_us", "settle_fall_us")
LIMIT_PERCENT = 1.0

TRAN = re.compile(r"^(\s*tran\s+)(\S+)(\s+\S+\s+\S+\s+)(\S+)(\s*)$", re.MULTILINE)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ConvergenceError(Exception):
    """A deck, run or figure that the study cannot use, or a change past the limit."""


def spice_seconds(text: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)s?", text.lower())
    if not match:
        raise ConvergenceError(f"unreadable time '{text}' on the tran line")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def halved(deck: str) -> tuple[str, float]:
    """The deck with its time step and maximum step halved, and its own maximum step in seconds."""
    lines = TRAN.findall(deck)
    if len(lines) != 1:
        raise ConvergenceError(f"the deck has {len(lines)} tran lines with a maximum step, where it must have one")
    step = spice_seconds(lines[0][1])
    most = spice_seconds(lines[0][3])
    if step > most:
        raise ConvergenceError(f"the deck's grid of {step:g} s is coarser than its maximum step of {most:g} s")
    deck = TRAN.sub(lambda m: f"{m[1]}{step / 2:g}{m[3]}{most / 2:g}{m[5]}", deck)
    return deck, most


def scratch_config(config: str, deck: Path) -> str:
    """The sign-off configuration with the step bench's deck replaced by deck."""
    text, count = re.subn(rf'^deck\s*=\s*"{re.escape(BENCH.as_posix())}"\s*$', f'deck = "{deck}"', config,
                          flags=re.MULTILINE)
    if count != 1:
        raise ConvergenceError(f"the configuration names {BENCH} {count} times, where it must name it once")
    return text


def read_run_line(output: str, corner: str, load: str) -> dict[str, float]:
    """The figures of the run line of one point in signoff sim's output."""
    prefix = f"step {corner} cload={load} "
    lines = [line for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise ConvergenceError(f"signoff sim printed {len(lines)} run lines for {corner} with {load}F")
    _, _, text = lines[0].partition(": ")
    figures = {}
    for part in text.split(", "):
        name, _, value = part.partition("=")
        if not NUMBER.fullmatch(value):
            raise ConvergenceError(f"the run at {corner} with {load}F printed '{part}' in '{lines[0]}'")
        figures[name] = float(value)
    for name in FIGURES:
        if name not in figures:
            raise ConvergenceError(f"the run at {corner} with {load}F printed no {name}")
    return figures


def change_percent(coarse: float, fine: float) -> float:
    if coarse <= 0 or fine <= 0:
        raise ConvergenceError(f"a settling time of {coarse:g} us or {fine:g} us is not positive")
    return (fine - coarse) / coarse * 100


def judge(rows: list[tuple[str, str, str, float, float]]) -> list[str]:
    """The figures that halving moves by more than the limit, each as a message."""
    failures = []
    for corner, load, figure, coarse, fine in rows:
        change = change_percent(coarse, fine)
        if abs(change) > LIMIT_PERCENT:
            failures.append(f"{figure} at {corner} with {load}F moves by {change:+.3f} %, "
                            f"more than {LIMIT_PERCENT:g} %")
    return failures


def table(rows: list[tuple[str, str, str, float, float]], most: float) -> str:
    lines = [f"{'corner':<8} {'load':<5} {'figure':<15} {f'at {most * 1e9:g} ns':>12} "
             f"{f'at {most / 2 * 1e9:g} ns':>12} {'change':>9}"]
    for corner, load, figure, coarse, fine in rows:
        lines.append(f"{corner:<8} {load + 'F':<5} {figure:<15} {coarse:>12.5g} {fine:>12.5g} "
                     f"{change_percent(coarse, fine):>+8.3f}%")
    return "\n".join(lines)


def run_point(config: Path, label: str, corner: str, load: str, out: Path) -> tuple[dict[str, float], float]:
    command = ["signoff", "sim", str(config), "step", "--schematic", "--corner", corner, "--at", f"cload={load}",
               "--samples", "0", "--out", str(out), "-j", "1"]
    print(f"running {' '.join(command)}", flush=True)
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise ConvergenceError(f"signoff sim could not be started: {error}") from error
    took = time.monotonic() - start
    (out.parent / f"{out.name}.out").write_text(result.stdout + result.stderr + f"exit code {result.returncode}\n")
    if result.returncode not in (0, 1):
        raise ConvergenceError(f"signoff sim exited with {result.returncode}: {result.stderr.strip()[-400:]}")
    figures = read_run_line(result.stdout, corner, load)
    values = ", ".join(f"{name}={value:g}" for name, value in figures.items())
    print(f"  {corner} {load}F at {label} in {took:.1f} s: {values}", flush=True)
    return figures, took


def write_scratch(out: Path) -> tuple[dict[str, Path], float]:
    """Decks and configurations at the bench's own step (h) and at half of it (h2), and the bench's step."""
    deck = (ROOT / BENCH).read_text()
    fine_deck, most = halved(deck)
    configs = {}
    for name, text in (("h", deck), ("h2", fine_deck)):
        (out / f"step_{name}.sp").write_text(text)
        configs[name] = out / f"config_{name}.toml"
        configs[name].write_text(scratch_config((ROOT / CONFIG).read_text(), out / f"step_{name}.sp"))
    return configs, most


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="scratch folder, by default a new one in the temporary folder")
    parser.add_argument("--jobs", type=int, default=3, help="signoff sim calls at once, each on one core")
    arguments = parser.parse_args()
    start = time.monotonic()
    print(f"command: {' '.join([Path(sys.executable).name, *sys.argv])}")

    # identify the netlist, the deck and the configuration
    for path in (NETLIST, BENCH, CONFIG):
        if not (ROOT / path).is_file():
            raise ConvergenceError(f"{ROOT / path} is missing")
        print(f"sha256 {hashlib.sha256((ROOT / path).read_bytes()).hexdigest()}  {path}")

    # write the scratch decks and configurations
    out = (arguments.out or Path(tempfile.mkdtemp(prefix="step_convergence_"))).resolve()
    out.mkdir(parents=True, exist_ok=True)
    print(f"scratch folder {out}")
    configs, most = write_scratch(out)
    labels = {"h": f"{most * 1e9:g} ns", "h2": f"{most / 2 * 1e9:g} ns"}
    print(f"maximum step h = {labels['h']} and h/2 = {labels['h2']}")

    # run both steps at both points
    with ThreadPoolExecutor(arguments.jobs) as pool:
        jobs = {(name, corner, load): pool.submit(run_point, configs[name], labels[name], corner, load,
                                                  out / f"{name}_{corner}_{load}")
                for name in configs for corner, load in POINTS}
        results = {key: job.result() for key, job in jobs.items()}

    # print the table and judge it
    rows = [(corner, load, figure, results["h", corner, load][0][figure], results["h2", corner, load][0][figure])
            for corner, load in POINTS for figure in FIGURES]
    print(f"\n{table(rows, most)}")
    times = [took for _, took in results.values()]
    print(f"\none step run took {min(times):.1f} s to {max(times):.1f} s, the script {time.monotonic() - start:.0f} s")
    failures = judge(rows)
    if failures:
        raise ConvergenceError("; ".join(failures))
    print(f"halving the step moves every settling figure by at most {LIMIT_PERCENT:g} %")


if __name__ == "__main__":
    try:
        main()
    except ConvergenceError as error:
        sys.exit(f"step_convergence: {error}")
