"""Subcommands of ensign-poles"""

from __future__ import annotations

import math
import os
from pathlib import Path

from .kit import KitError, load_kit
from .smallsignal.network import ModelError
from .cores import core_count


class OutputError(ValueError):
    """An output folder that cannot be made or written."""


def check_output(path: Path | str, what: str = "output folder") -> Path:
    """Refuse an output folder that cannot be made or written, before any work; nothing is made."""
    path = Path(path)
    try:
        if path.exists():
            if not path.is_dir():
                raise OutputError(f"{what} {path} is a file, not a folder")
            nearest = path
        else:
            # the nearest folder that exists is where the output folder would be made
            nearest = next((parent for parent in path.parents if parent.exists()), Path("."))
            if not nearest.is_dir():
                raise OutputError(f"{what} {path} cannot be made: {nearest} is a file, not a folder")
    except OSError as problem:
        raise OutputError(f"{what} {path} cannot be made: {problem.strerror or problem}") from None
    if not os.access(nearest, os.W_OK | os.X_OK):
        raise OutputError(f"{what} {path} cannot be written: {nearest} is not writable")
    return path


def make_output(path: Path | str, what: str = "output folder") -> Path:
    """Make an output folder once every input is checked, or refuse it naming the path."""
    path = check_output(path, what)
    try:
        path.mkdir(parents=True, exist_ok=True)
    except OSError as problem:
        raise OutputError(f"{what} {path} cannot be made: {problem.strerror or problem}") from None
    return path


def chosen_cells(args, kit) -> list:
    """The cells of --cells, every one checked against the kit, then those of --only."""
    from .cells import read_cells

    entries = read_cells(args.cells, kit)
    if args.only:
        unknown = [name for name in args.only if name not in {entry.name for entry in entries}]
        if unknown:
            raise KitError(f"{args.cells} lists no cell {', '.join(unknown)}")
        entries = [entry for entry in entries if entry.name in args.only]
    return entries


def build_layouts(args) -> int:
    from .cells import draw_cell, read_cells

    kit = load_kit(args.kit)
    check_output(args.out)

    # draw every cell before writing any
    drawings = []
    every = read_cells(args.cells, kit)
    for entry in chosen_cells(args, kit):
        print(f"drawing {entry.name} ({entry.generator})", flush=True)
        drawings.append((entry, draw_cell(kit, entry, every)))
    out = make_output(args.out)
    for entry, drawing in drawings:
        drawing.write(out / f"{entry.name}.gds")
    print(f"wrote {len(drawings)} GDS files to {out.as_posix()}")
    return 0


def build_netlists(args) -> int:
    from .cells import cell_netlist

    kit = load_kit(args.kit)
    check_output(args.out)

    # render every netlist before writing any
    source = Path(args.cells).as_posix()
    netlists = [(entry, cell_netlist(kit, entry, source)) for entry in chosen_cells(args, kit)]
    out = make_output(args.out)
    for entry, text in netlists:
        print(f"writing {entry.name}.spice", flush=True)
        (out / f"{entry.name}.spice").write_text(text)
    return 0


def progress(text: str) -> None:
    print(f"... {text}", flush=True)


def hertz(w: float, digits: int = 4) -> str:
    """An angular frequency in rad/s as Hz with a prefix."""
    f = abs(w) / (2 * math.pi)
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1, "")):
        if f >= scale:
            return f"{f / scale:.{digits}g} {prefix}Hz"
    return f"{f:.{digits}g} Hz"


def solve_model(args) -> int:
    import sympy as sp

    from .smallsignal.margin import crossings, pm_complex_pair, pm_three_poles
    from .smallsignal.models import MODELS
    from .smallsignal.network import read_model
    from .smallsignal.poles import report, zero_sides
    from .smallsignal.transfer import s, solve

    if args.model.startswith("builtin:"):
        name = args.model[len("builtin:"):]
        if name not in MODELS:
            raise ModelError(f"there is no built-in model '{name}'; the built-in ones are "
                             f"{', '.join(f'builtin:{known}' for known in MODELS)}")
        model = MODELS[name]()
    else:
        model = read_model(args.model)
    overrides = {}
    for item in args.set or []:
        key, _, value = item.partition("=")
        try:
            overrides[key] = float(value)
        except ValueError:
            raise ValueError(f"--set {item}: the value is not a number") from None
    progress(f"solving {model.name} ({len(model.nodes)} nodes, {len(model.elements)} elements)")
    transfer = solve(model, progress)
    top = " + ".join(f"({sp.sstr(term)})*s**{k}" if k else "1" for k, term in enumerate(transfer.a))
    bottom = " + ".join(f"({sp.sstr(term)})*s**{k}" if k else "1" for k, term in enumerate(transfer.b))
    print(f"G(s) = ADC ({top}) / ({bottom})")
    print(f"ADC = {sp.sstr(transfer.adc)}")

    progress("numbers")
    numeric = transfer.numeric(overrides)
    poles = report(numeric)
    print(f"ADC = {numeric.adc:.6g} ({20 * math.log10(abs(numeric.adc)):.2f} dB)")
    print(f"form: {poles.form} ({poles.statement})")
    for k, pole in enumerate(poles.poles, 1):
        print(f"pole {k}: {pole.real:.6g} {pole.imag:+.6g}j rad/s, |p| = {hertz(pole)}")
    for zero, side in zero_sides(poles.zeros):
        print(f"zero: {zero.real:.6g} {zero.imag:+.6g}j rad/s ({side}), |z| = {hertz(zero)}")
    if poles.pair:
        print(f"exact pair of poles 2 and 3: w0 = {hertz(poles.pair.w0)}, Q = {poles.pair.q:.4g}")
    for name, value in poles.approximations.items():
        if name == "Q":
            shown, exact = f"{value:.6g}", f"{poles.exact[name]:.6g}"
        else:
            shown, exact = hertz(value, 6), hertz(poles.exact[name], 6)
        print(f"approximation {name} = {shown} (exact {exact}, error {100 * poles.errors()[name]:.2f} %)")

    # margins
    gbw = numeric.adc / numeric.b[1]
    print(f"GBW = ADC wp1 = {hertz(gbw)}")
    for crossing in crossings(numeric):
        print(f"unity crossing at {hertz(crossing.w)}: phase margin {crossing.pm_deg:.2f} deg")
    lhp = [z for z in poles.zeros if z.real < 0 and abs(z.imag) < 1e-9 * abs(z)]
    if lhp and poles.form == "real" and len(poles.poles) == 3:
        a = poles.approximations
        print(f"phase margin by equation (20): {pm_three_poles(gbw, a['wp2'], a['wp3'], abs(lhp[0])):.2f} deg")
    if lhp and poles.form == "complex_pair":
        a = poles.approximations
        print(f"phase margin by equation (21): {pm_complex_pair(gbw, a['w0'], a['Q'], abs(lhp[0])):.2f} deg")
    return 0


def print_tables(args) -> int:
    from .smallsignal.tables import format_table, rnmc_table, two_stage_table

    progress("deriving the two-stage table")
    print(format_table(two_stage_table()))
    progress("deriving the three-stage RNMC table")
    print(format_table(rnmc_table()))
    return 0


def run_study(args) -> int:
    from .smallsignal.study import report_rst

    progress("second-crossing study of Fig. 2 and the folded cascode as drawn")
    print(report_rst(progress=progress))
    return 0


def finite(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_budget(path: str) -> list:
    """The fixed cases of a budget file, every value checked before any run."""
    from .proof import MODELS, RANGES, budget_points
    from .tomlfile import read_toml

    data = read_toml(path, "budget file", ValueError)
    for key in ("loads", "resistances"):
        values = data.get(key, [])
        if not (isinstance(values, list) and all(finite(value) and value >= 0 for value in values)):
            raise ValueError(f"budget file {path}: {key} = {values!r} is not a list of numbers of at least 0")
    if not (finite(data.get("wiring", 0.0)) and data.get("wiring", 0.0) >= 0):
        raise ValueError(f"budget file {path}: wiring = {data['wiring']!r} is not a number of at least 0")
    for name in (name for name in MODELS if name in data):
        values = data[name]
        if not isinstance(values, dict):
            raise ValueError(f"budget file {path}: [{name}] is not a table of values")
        missing = sorted(set(RANGES[name]) - {"COUT", "Rc"} - set(values))
        garbled = [key for key, value in values.items() if not finite(value)]
        if missing or garbled:
            raise ValueError(f"budget file {path}: [{name}] " + (f"lacks {', '.join(missing)}" if missing else
                                                                  f"gives {', '.join(garbled)} as no finite number"))
    try:
        return budget_points(data)
    except ValueError as problem:
        raise ValueError(f"budget file {path}: {problem}") from None


def run_proof(args) -> int:
    from .proof import missing_figures, prove, prove_set, scaled_note, summary

    # every input and the run folder before the first run
    if args.count < 0:
        raise ValueError(f"--count {args.count}: the number of sets must be at least 0")
    if args.scale_to is not None and not (math.isfinite(args.scale_to) and args.scale_to > 0):
        raise ValueError(f"--scale-to {args.scale_to:g}: the scale must be a positive, finite rad/s")
    points = read_budget(args.budget) if args.budget else []
    check_output(args.out, "run folder")

    failed = 0
    scaled = "unscaled" if args.scale_to is None else f"scaled to {args.scale_to:g} rad/s"
    jobs = args.jobs or core_count()
    for name in args.model or ["two_stage", "folded_cascode", "rnmc"]:
        progress(f"proving {name}: {args.count} sets, seed {args.seed}, {scaled}, {jobs} ngspice runs at once")
        results = prove(name, args.count, args.seed, Path(args.out), progress=progress, scale_to=args.scale_to,
                        jobs=jobs)
        print(summary(results))
        failed += sum(not result.passed for result in results) + len(missing_figures(results))

    # the fixed cases
    if points:
        progress(f"{len(points)} budget cases of {args.budget}, {scaled}")
        for name, load, resistance, values in points:
            label = f"{name}-{load * 1e12:g}p-rc{resistance:g}"
            result = prove_set(name, values, Path(args.out) / "budget" / label, scale_to=args.scale_to)
            print(f"budget {label}{scaled_note(result)}: {'; '.join(result.failures) or 'agrees'}")
            failed += not result.passed
    return 1 if failed else 0


def build_gmid(args) -> int:
    from .gmid.plots import write_plots
    from .gmid.sweep import build_tables, read_corners

    kit = load_kit(args.kit)
    corners = read_corners(args.limits or f"signoff/holdamp_{kit.name}.limits.toml")
    check_output(args.out, "table folder")
    jobs = args.jobs or core_count()
    command = f"ensign-poles gmid --kit {kit.name} --out {args.out}"
    progress(f"sweeping {', '.join(kit.gmid['kinds'])} at {', '.join(c.name for c in corners)}, {jobs} sessions at once")
    build_tables(kit, corners, Path(args.out), jobs, command, progress=progress)
    write_plots(kit, Path(args.out), [corner.name for corner in corners], progress=progress)
    return 0


def write_gmid_slices(args) -> int:
    from .gmid.table import write_slices

    kit = load_kit(args.kit)
    check_output(args.out, "slice folder")
    command = (f"ensign-poles gmid-slice --kit {kit.name} --tables {args.tables} --corner {args.corner} "
               f"--l {args.l:g} --vds {args.vds:g} --vsb {args.vsb:g} --out {args.out}")
    write_slices(kit, args.tables, args.corner, args.l, args.vds, args.vsb, Path(args.out), command, progress=progress)
    return 0


def run_lookup(args) -> int:
    from .gmid.table import load_table

    table = load_table(args.kit, args.kind, args.corner, args.tables)
    for quantity in args.quantity:
        value = table.lookup(quantity, args.l, args.vds, args.vsb, vgs=args.vgs, gm_id=args.gm_id)
        print(f"{quantity} = {value:.6g}")
    return 0


def run_size(args) -> int:
    from .sizing.loop import report_lines, size

    design = args.design or f"designs/holdamp/{args.kit}/design.toml"
    out = args.out or f"designs/holdamp/{args.kit}"
    check_output(out)
    check_output(args.work, "work folder")
    result = size(args.kit, design, out, args.work, progress=progress, jobs=args.jobs)
    for line in report_lines(result):
        print(line)
    print(f"n-well tie of the pair: {result.tie}")
    for margin, level in result.spice_margins:
        print(f"input {margin.vin:g} V at {margin.corner}: out {level:.4f} V, least saturation margin "
              f"{margin.margin * 1e3:.0f} mV ({margin.device}, ngspice)")
    print(f"wrote {out}/sizes.toml, holdamp.spice, bias.spice, rc.rst and budget.rst")
    return 0


def run_report(args) -> int:
    import time

    from .sizing.report import exit_code, report
    from .sizing.report_table import point_lines, rst_tables, summary_lines, worst_lines

    out = check_output(args.out or f"build/report/{args.kit}")
    jobs = args.jobs or core_count()
    command = f"ensign-poles report --kit {args.kit} --out {out.as_posix()} --jobs {jobs}"
    started = time.monotonic()
    results = report(args.kit, out, jobs, progress=progress)
    lines = []
    for result in results:
        lines += point_lines(result) + [""]
    lines += summary_lines(results) + [""] + worst_lines(results)
    failed = [result for result in results if not result.passed]
    lines.append(f"{len(results) - len(failed)} of {len(results)} points pass" +
                 (f"; failed: {', '.join(result.label for result in failed)}" if failed else ""))
    lines.append(f"run time {time.monotonic() - started:.0f} s with {jobs} ngspice runs at once")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.txt").write_text(f"# Generated by `{command}`.\n" + text)
    (out / "tables.rst").write_text(rst_tables(results, command))
    print(f"wrote {out.as_posix()}/report.txt and tables.rst")
    return exit_code(results)


def run_sweep(args) -> int:
    import time

    from .sweep import BENCHES, LOADS, read_loads, read_setup, sweep, text_tables, write_csv, write_plot

    kit = load_kit(args.kit)
    setup = read_setup(args.config or f"signoff/holdamp_{kit.name}.toml")
    loads = read_loads(args.loads or ",".join(LOADS))
    corners = args.corners.split(",") if args.corners else setup.corners
    benches = list(dict.fromkeys(args.bench or BENCHES))
    out = check_output(args.out or f"build/sweep/{kit.name}")
    jobs = args.jobs or core_count()
    given = [("--config", args.config), ("--loads", args.loads), ("--corners", args.corners)]
    command = (f"ensign-poles sweep --kit {kit.name}" + "".join(f" {option} {value}" for option, value in given if value)
               + "".join(f" --bench {bench}" for bench in args.bench or []) + f" --out {out.as_posix()} --jobs {jobs}")

    started = time.monotonic()
    points = sweep(setup, benches, corners, loads, out, jobs, progress=progress)
    seconds = time.monotonic() - started
    lines = text_tables(points, setup, benches, corners, loads)
    lines.append(f"run time {seconds:.0f} s, one signoff sim call for each bench and corner with {jobs} cores")
    print("\n".join(lines))

    write_csv(points, setup, benches, corners, loads, out / "sweep.csv", command)
    (out / "sweep.txt").write_text(f".. Generated by `{command}`; do not edit.\n\n" + "\n".join(lines) + "\n")
    write_plot(points, setup, corners, out / "sweep.png", f"Load sweep of the hold amplifier on {kit.name}, schematic")
    print(f"wrote {out.as_posix()}/sweep.csv, sweep.txt and sweep.png")
    return 1 if any(point.failed for point in points) else 0


def run_bodies(args) -> int:
    from .sizing.bodies import budget, budget_lines

    kit = load_kit(args.kit)
    netlist = args.netlist or f"designs/holdamp/{kit.name}/holdamp.spice"
    values = args.values or f"build/signoff/holdamp_{kit.name}/spec/values.csv"
    points = budget(kit, netlist, values, f"signoff/holdamp_{kit.name}.limits.toml", progress=progress)
    print("\n".join(budget_lines(points)))
    hidden = [point for point in points if point.hidden_miss]
    if hidden:
        print(f"{len(hidden)} of {len(points)} points meet the noise row in signoff and miss it with the bodies")
    return 1 if hidden else 0


def print_area(args) -> int:
    from .sizing.area import area_limit, area_lines, estimate

    kit = load_kit(args.kit)
    sizes = args.sizes or f"designs/holdamp/{kit.name}/sizes.toml"
    parts = estimate(kit, sizes)
    print("\n".join(area_lines(parts, area_limit(f"signoff/holdamp_{kit.name}.limits.toml"))))
    return 0


def write_verilog_a(args) -> int:
    from .views.verilog_a import ViewError, write_va

    kit = load_kit(args.kit)
    out = Path(args.out or f"build/holdamp/{kit.name}/holdamp.va")
    check_output(out.parent)
    try:
        path = write_va(kit.name, out, Path("build/views") / kit.name)
    except ViewError as problem:
        raise ValueError(str(problem)) from None
    print(f"wrote {path.as_posix()}")
    return 0


def write_budget(args) -> int:
    from .sizing.budget import budget_rst, run_budget

    out = check_output(args.out or f"build/budget/{args.kit}")
    jobs = args.jobs or min(2, core_count())
    given = [("--netlist", args.netlist), ("--signoff-values", args.signoff_values)]
    command = (f"ensign-poles budget --kit {args.kit}" + "".join(f" {option} {value}" for option, value in given if value)
               + f" --out {out.as_posix()}")
    budget = run_budget(args.kit, args.netlist, out / "runs", jobs, args.signoff_values, progress=progress)
    text = budget_rst(budget, command)
    print(text)
    (out / "budget.rst").write_text(text + "\n")
    print(f"wrote {out.as_posix()}/budget.rst")
    return 0
