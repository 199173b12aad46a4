"""Load sweep of the hold amplifier"""

from __future__ import annotations

import csv
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .tomlfile import read_toml

LOADS = ("1p", "1.5p", "2p", "2.5p", "3p", "3.5p", "4p", "4.5p", "5p")
BENCHES = ("loop", "step")

# A bench prints these on every run, so the sweep needs them even where no row names them. Where no row
# bounds one, the tables give its least value.
ALWAYS = {"loop": ("gm_db",)}

# a hung signoff sim fails its points; signoff itself gives each ngspice run 30 minutes
HANG_SECONDS = 4 * 3600

LOAD = re.compile(r"(\d+(?:\.\d+)?)p")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RUN_LINE = re.compile(r"^(?P<bench>\S+) (?P<corner>\S+)(?P<changes>(?: [\w.]+=[^\s:]+)*): (?P<summary>.*)$")
FIGURE = re.compile(rf"^(?P<name>\w+)=(?:(?P<value>{NUMBER})(?:\.\.(?P<top>{NUMBER}))?|(?P<none>none))$")
MORE = re.compile(r" and (\d+) more$")
NO_FIGURE = "no line 'name = number' was printed"


class SweepError(ValueError):
    """A missing or garbled input of the load sweep."""


class OutputError(SweepError):
    """Output of signoff sim that cannot be read."""


@dataclass
class Limit:
    """The bounds of every gating row that names one figure of one bench."""

    figure: str
    rows: list[str]
    unit: str
    least: float | None = None
    most: float | None = None

    def margin(self, value: float) -> float:
        """How far a value lies inside the bounds; negative outside."""
        margins = []
        if self.least is not None:
            margins.append(value - self.least)
        if self.most is not None:
            margins.append(self.most - value)

        # a lone max is not met by a negative value, which would only show a broken measure
        if self.least is None and value < 0:
            margins.append(value)
        return min(margins)

    def problem(self, value: float) -> str:
        """Why a value fails its rows, or an empty string."""
        if self.least is not None and value < self.least:
            return f"{self.figure} {value:.5g} is below {self.least:g} ({', '.join(self.rows)})"
        if self.most is not None and value > self.most:
            return f"{self.figure} {value:.5g} is above {self.most:g} ({', '.join(self.rows)})"
        if self.least is None and value < 0:
            return f"{self.figure} {value:.5g} meets its max of {self.most:g} only by being negative ({', '.join(self.rows)})"
        return ""

    @property
    def words(self) -> str:
        if self.least is not None and self.most is not None:
            return f"{self.least:g} to {self.most:g}"
        return f"at least {self.least:g}" if self.least is not None else f"at most {self.most:g}"


@dataclass
class Setup:
    config: Path
    corners: list[str]
    limits: dict[str, Limit]            # BENCH.FIGURE -> bounds
    required: dict[str, list[str]]      # bench -> figures that its rows name
    units: dict[str, str]               # BENCH.FIGURE -> unit
    pinned: dict[str, dict[str, str]] = field(default_factory=dict)   # bench -> parameter -> value


@dataclass
class Point:
    bench: str
    corner: str
    load: str
    figures: dict[str, list[float]] = field(default_factory=dict)
    fault: str = ""
    problems: list[str] = field(default_factory=list)

    @property
    def cload_pf(self) -> float:
        return load_pf(self.load)

    @property
    def failed(self) -> bool:
        return bool(self.fault or self.problems)


# read the configuration
def load_pf(text: str) -> float:
    match = LOAD.fullmatch(text.strip())
    if not match:
        raise SweepError(f"the load '{text}' is not a capacitance in pF such as 2.5p")
    return float(match.group(1))


def read_loads(text: str) -> list[str]:
    loads = [word.strip() for word in text.split(",") if word.strip()]
    values = [load_pf(load) for load in loads]
    if not loads:
        raise SweepError("the sweep needs at least one load")
    if len(set(values)) != len(values):
        raise SweepError(f"the loads {text} name one capacitance twice")
    if values != sorted(values):
        raise SweepError(f"the loads {text} must rise")
    return loads


def read_setup(config: Path | str) -> Setup:
    """Corners, gating rows and required figures of the sign-off configuration and its limits file."""
    config = Path(config)
    settings = read_toml(config, "sign-off configuration", SweepError)
    include = settings.get("include")
    if not isinstance(include, str):
        raise SweepError(f"sign-off configuration {config} includes no limits file")
    data = read_toml(include, "limits file", SweepError)

    corners = [entry.get("name") for entry in data.get("corner", [])]
    if not corners or not all(isinstance(name, str) and name for name in corners):
        raise SweepError(f"limits file {include}: every [[corner]] needs a name, and there must be one")

    # the specification's rows, then the project's own rows of the configuration
    limits, required, units, pinned = {}, {}, {}, {}
    rows = [(row, f"limits file {include}") for row in data.get("spec", [])]
    rows += [(row, f"sign-off configuration {config}") for row in settings.get("spec", [])]
    for row, source in rows:
        figure, name = row.get("figure"), row.get("name", "?")
        if not isinstance(figure, str) or "." not in figure:
            raise SweepError(f"{source}: row {name} has no figure of the form BENCH.NAME")
        bench, quantity = figure.split(".", 1)

        # Every parameter but the load is pinned to the first value that a row of the bench gives, so that a
        # row over another vcm (such as the input range) adds no runs to the load sweep.
        for parameter, given in (row.get("at") or {}).items():
            first = given[0] if isinstance(given, list) and given else given
            if parameter != "cload" and not isinstance(first, list):
                pinned.setdefault(bench, {}).setdefault(parameter, f"{first:g}" if isinstance(first, float) else str(first))
        required.setdefault(bench, [])
        if quantity not in required[bench]:
            required[bench].append(quantity)
        units[figure] = str(row.get("unit", ""))
        if row.get("stretch"):
            continue
        least, most = row.get("min"), row.get("max")
        if least is None and most is None:
            raise SweepError(f"{source}: row {name} has neither min nor max")
        limit = limits.setdefault(figure, Limit(quantity, [], str(row.get("unit", ""))))
        limit.rows.append(name)
        if least is not None:
            limit.least = float(least) if limit.least is None else max(limit.least, float(least))
        if most is not None:
            limit.most = float(most) if limit.most is None else min(limit.most, float(most))
    return Setup(config, corners, limits, required, units, pinned)


# read what signoff sim printed
def read_figures(summary: str, where: str) -> dict[str, list[float]]:
    """name=value, name=least..greatest or name=none, with commas between them."""
    figures = {}
    summary = MORE.sub("", summary)
    for item in summary.split(", "):
        match = FIGURE.match(item)
        if not match:
            raise OutputError(f"{where}: the figure '{item}' cannot be read")
        name = match.group("name")
        if name in figures:
            raise OutputError(f"{where}: {name} is printed twice")
        if match.group("none"):
            figures[name] = [math.nan]
        else:
            values = [float(match.group("value"))] + ([float(match.group("top"))] if match.group("top") else [])
            if not all(map(math.isfinite, values)) or values != sorted(values):
                raise OutputError(f"{where}: the figure '{item}' cannot be read")
            figures[name] = values
    return figures


def read_output(text: str, bench: str, corner: str, loads: list[str]) -> dict[str, Point]:
    """One Point for each load from the run lines of one signoff sim call of one bench at one corner.

    A load without a line gets a fault. A run line that cannot be read raises OutputError.
    """
    points = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(f"{bench} "):
            continue
        where = f"line {number} of the output of signoff sim {bench} at {corner}"
        match = RUN_LINE.match(line)
        if not match:
            raise OutputError(f"{where} cannot be read: '{line}'")
        if match.group("corner") != corner:
            raise OutputError(f"{where} is of corner {match.group('corner')}, where only {corner} was run")
        changes = dict(word.split("=", 1) for word in match.group("changes").split())
        load = changes.get("cload")
        if load not in loads:
            raise OutputError(f"{where} is of cload={load}, which the sweep did not ask for")
        if load in points:
            raise OutputError(f"{where} repeats cload={load}")

        summary = match.group("summary").strip()
        point = Point(bench, corner, load)
        if summary == NO_FIGURE:
            point.fault = "the bench printed no figure"
        elif re.match(r"\w+=", summary):
            point.figures = read_figures(summary, where)
        elif summary:
            point.fault = summary
        else:
            raise OutputError(f"{where} has nothing after its point: '{line}'")
        points[load] = point

    for load in loads:
        points.setdefault(load, Point(bench, corner, load, fault="signoff sim printed no line for this point"))
    return {load: points[load] for load in loads}


# judge the points
def value_of(values: list[float], limit: Limit | None) -> float:
    """The value a point stands for: the one nearest its bounds where several were printed."""
    if limit is None or len(values) == 1:
        return values[0]
    return min(values, key=limit.margin)


def judge(point: Point, setup: Setup) -> Point:
    """Fill in the problems of a point: missing or unnumbered figures, and figures outside their rows."""
    if point.fault:
        return point
    for name in dict.fromkeys([*setup.required.get(point.bench, []), *ALWAYS.get(point.bench, ())]):
        if name not in point.figures:
            point.problems.append(f"{name} was not printed")
    for name, values in point.figures.items():
        if not all(map(math.isfinite, values)):
            point.problems.append(f"{name} printed no number")
            continue
        limit = setup.limits.get(f"{point.bench}.{name}")
        if limit:
            if problem := limit.problem(value_of(values, limit)):
                point.problems.append(problem)
    return point


def worst(points: list[Point], figure: str, limit: Limit) -> tuple[float, Point] | None:
    """The value nearest the bounds among the points that printed it, the first of equal ones."""
    found = None
    bench, name = figure.split(".", 1)
    for point in points:
        values = point.figures.get(name) if point.bench == bench else None
        if not values or not all(map(math.isfinite, values)):
            continue
        value = value_of(values, limit)
        if found is None or limit.margin(value) < limit.margin(found[0]):
            found = (value, point)
    return found


def least(points: list[Point], figure: str) -> tuple[float, Point] | None:
    """The least value among the points that printed a figure, the first of equal ones."""
    found = None
    bench, name = figure.split(".", 1)
    for point in points:
        values = point.figures.get(name) if point.bench == bench else None
        if values and all(map(math.isfinite, values)) and (found is None or min(values) < found[0]):
            found = (min(values), point)
    return found


# run signoff sim
def sim_command(config: Path, bench: str, corner: str, loads: list[str], folder: Path, jobs: int,
                pinned: dict[str, str] | None = None) -> list[str]:
    fixed = [word for name, value in (pinned or {}).items() for word in ("--at", f"{name}={value}")]
    return ["signoff", "sim", config.as_posix(), bench, "--schematic", "--corner", corner, "--at", "cload=" + ",".join(loads),
            *fixed, "--samples", "0", "--out", folder.as_posix(), "-j", str(jobs)]


def run_bench(setup: Setup, bench: str, corner: str, loads: list[str], out: Path, jobs: int) -> tuple[list[Point], str]:
    """The points of one bench at one corner from one call with all loads and its own output folder; also the output."""
    folder = out / "runs" / f"{bench}_{corner}"
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = sim_command(setup.config, bench, corner, loads, folder, jobs, setup.pinned.get(bench))

    def failed(reason: str) -> list[Point]:
        return [Point(bench, corner, load, fault=reason) for load in loads]

    if shutil.which("signoff") is None:
        return failed("signoff is not on the PATH"), ""
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=HANG_SECONDS)
    except subprocess.TimeoutExpired:
        return failed(f"signoff sim did not finish in {HANG_SECONDS} s"), ""
    output = done.stdout + done.stderr
    (out / "runs" / f"{bench}_{corner}.out").write_text(f"$ {' '.join(command)}\n{output}exit {done.returncode}\n")

    if done.returncode not in (0, 1):
        last = [line for line in output.splitlines() if line.strip()]
        return failed(f"signoff sim exited with {done.returncode}: {last[-1] if last else 'no output'}"), output
    try:
        points = [judge(point, setup) for point in read_output(done.stdout, bench, corner, loads).values()]
    except OutputError as error:
        return failed(str(error)), output
    if done.returncode == 1 and not any(point.failed for point in points):
        for point in points:
            point.problems.append("signoff sim exited with 1, though every figure was read and lies within its rows")
    return points, output


def sweep(setup: Setup, benches: list[str], corners: list[str], loads: list[str], out: Path, jobs: int,
          progress=print) -> list[Point]:
    """Every bench at every corner and load, one signoff sim call for each bench and corner."""
    if unknown := [corner for corner in corners if corner not in setup.corners]:
        raise SweepError(f"no corner {', '.join(unknown)} in the limits file; there are {', '.join(setup.corners)}")
    out.mkdir(parents=True, exist_ok=True)
    for old in (out / "runs").glob("*.out"):
        old.unlink()
    points = []
    for bench in benches:
        for corner in corners:
            progress(f"signoff sim {bench} at {corner}, cload={','.join(loads)}")
            found, _ = run_bench(setup, bench, corner, loads, out, jobs)
            broken = [point for point in found if point.failed]
            if broken:
                progress(f"{bench} at {corner}: {len(broken)} of {len(found)} points failed")
            points += found
    return points


# tables
def figure_names(points: list[Point], setup: Setup, benches: list[str]) -> list[str]:
    """BENCH.FIGURE in the order of the rows and of ALWAYS, then any other printed figure in the order it came."""
    names = [f"{bench}.{name}" for bench in benches for name in [*setup.required.get(bench, []), *ALWAYS.get(bench, ())]]
    for point in points:
        names += [f"{point.bench}.{name}" for name in point.figures if f"{point.bench}.{name}" not in names]
    return list(dict.fromkeys(names))


def cell(point: Point | None, name: str, setup: Setup) -> str:
    if point is None or point.fault:
        return "failed"
    values = point.figures.get(name.split(".", 1)[1])
    if not values:
        return "missing"
    if not all(map(math.isfinite, values)):
        return "none"
    limit = setup.limits.get(name)
    if limit is None and len(values) > 1:
        return f"{values[0]:.4g}..{values[1]:.4g}"
    value = value_of(values, limit)
    return f"{value:.4g}" + "*" * (len(values) > 1) + "!" * bool(limit and limit.problem(value))


def rst_table(title: str, header: list[str], rows: list[list[str]]) -> list[str]:
    widths = [max(len(line[k]) for line in [header] + rows) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [title, "", rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def text_tables(points: list[Point], setup: Setup, benches: list[str], corners: list[str], loads: list[str]) -> list[str]:
    """Each figure against CL and corner, the worst of every gated figure, and the failed points."""
    lines = ["A star marks a point that printed several values (several unity crossings), of which the one",
             "nearest its row's bound is shown. An exclamation mark marks a value outside its row.", ""]
    at = {(point.bench, point.corner, point.load): point for point in points}
    for name in figure_names(points, setup, benches):
        bench = name.split(".", 1)[0]
        unit = setup.units.get(name, "")
        rows = [[f"{load_pf(load):g}"] + [cell(at.get((bench, corner, load)), name, setup) for corner in corners]
                for load in loads]
        lines += rst_table(f"{name}" + f" ({unit})" * bool(unit), ["CL (pF)"] + corners, rows)

    rows = []
    for name, limit in setup.limits.items():
        if name.split(".", 1)[0] not in benches:
            continue
        found = worst(points, name, limit)
        if found is None:
            rows.append([name, limit.words, "none", "", "", "no point printed it"])
            continue
        value, point = found
        rows.append([name, limit.words, f"{value:.4g}", point.corner, f"{point.cload_pf:g}",
                     "missed" if limit.problem(value) else "met"])
    lines += rst_table("Worst point of each gated figure", ["Figure", "Row", "Worst", "Corner", "CL (pF)", "Status"], rows)

    rows = []
    for name in [f"{bench}.{name}" for bench in benches for name in ALWAYS.get(bench, ())]:
        if name in setup.limits:
            continue
        found = least(points, name)
        rows.append([name, "none (no point printed it)", "", ""] if found is None else
                    [name, f"{found[0]:.4g}", found[1].corner, f"{found[1].cload_pf:g}"])
    if rows:
        lines += rst_table("Least value of each figure that no row bounds", ["Figure", "Least", "Corner", "CL (pF)"], rows)

    failed = [point for point in points if point.failed]
    lines += [f"{len(points) - len(failed)} of {len(points)} runs pass (a run is one bench at one corner and load)"]
    lines += [f"failed: {point.bench} {point.corner} CL {point.cload_pf:g} pF: {point.fault or '; '.join(point.problems)}"
              for point in failed]
    return lines


def write_csv(points: list[Point], setup: Setup, benches: list[str], corners: list[str], loads: list[str],
              path: Path, command: str) -> None:
    names = figure_names(points, setup, benches)
    at = {(point.bench, point.corner, point.load): point for point in points}
    with open(path, "w", newline="") as stream:
        stream.write(f"# Generated by `{command}`; do not edit. Several printed values show as least..greatest.\n")
        table = csv.writer(stream)
        table.writerow(["corner", "cload_pf", "status", *names, "problems"])
        for corner in corners:
            for load in loads:
                here = [at[(bench, corner, load)] for bench in benches if (bench, corner, load) in at]
                row = [corner, f"{load_pf(load):g}", "fail" if any(point.failed for point in here) else "pass"]
                for name in names:
                    point = at.get((name.split(".", 1)[0], corner, load))
                    values = point.figures.get(name.split(".", 1)[1]) if point else None
                    row.append("" if not values else "..".join(f"{value:.6g}" for value in values))
                problems = [f"{point.bench}: {point.fault or '; '.join(point.problems)}" for point in here if point.failed]
                table.writerow(row + [" | ".join(problems)])


# plot
def write_plot(points: list[Point], setup: Setup, corners: list[str], path: Path, title: str) -> Path:
    """GBW, phase margin and settling time against CL, one colour for each corner."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(15, 4.8), dpi=100, layout="constrained")
    FigureCanvasAgg(figure)
    panels = figure.subplots(1, 3)
    shown = (("loop.gbw_mhz", "GBW (MHz)", panels[0], "-"), ("loop.pm_deg", "phase margin (deg)", panels[1], "-"),
             ("step.settle_rise_us", "settling time (us)", panels[2], "-"),
             ("step.settle_fall_us", "settling time (us)", panels[2], "--"))
    colours = {corner: f"C{k}" for k, corner in enumerate(corners)}
    for name, label, axes, style in shown:
        bench, quantity = name.split(".", 1)
        limit = setup.limits.get(name)
        drawn = False
        for corner in corners:
            curve = [(point.cload_pf, value_of(point.figures[quantity], limit)) for point in points
                     if point.bench == bench and point.corner == corner and not point.fault
                     and quantity in point.figures and all(map(math.isfinite, point.figures[quantity]))]
            if curve:
                edge = "rise" if name.endswith("rise_us") else "fall" if name.endswith("fall_us") else ""
                axes.plot(*zip(*curve), style, marker="o", markersize=3, color=colours[corner],
                          label=f"{corner} {edge}".strip())
                drawn = True
        for bound in (limit.least, limit.most) if limit and drawn else ():
            if bound is not None:
                axes.axhline(bound, color="grey", linestyle=":", linewidth=1)
        axes.set(xlabel="CL (pF)", ylabel=label)
        axes.grid(True, alpha=0.4)

    panels[0].set_title("unity crossing of the loop gain")
    panels[1].set_title("phase margin")
    panels[2].set_title("settling to 0.1 % (solid: rise, dashed: fall)")
    if not any(point.bench == "step" and point.figures for point in points):
        panels[2].text(0.5, 0.5, "no settling time was measured", ha="center", va="center", transform=panels[2].transAxes)
    for axes in panels:
        if axes.get_legend_handles_labels()[0]:
            axes.legend(fontsize="small")
    figure.suptitle(f"{title} (dotted lines: the bounds of the rows)")
    figure.savefig(path)
    return path
