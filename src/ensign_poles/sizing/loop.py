"""The sizing loop, first pass from the gm/ID tables"""

from __future__ import annotations

import math
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..cores import core_count
from ..gmid.table import load_table
from ..kit import Kit, load_kit
from .design import Design, Device, Limits, SizingError, mim_capacitance, mim_side, read_design, read_limits, size_devices
from . import annotate
from .headroom import Margin, least, spice_margins, table_margins
from .operating import point_at
from .bodies import body_noise, read_bodies
from .budget import GROUPS, budget_rst, group_powers, run_budget
from .objectives import noise_objective, offset_objective, stretch_limits
from .rc import RcChoice, RcRow, choose, rc_choices, rc_rst, run_loop
from .predict import Prediction, gmb_ratio, model_values, predict, second_crossing_ratio, worst, zero_text
from .topology import ROLE, ROLES, WELL_TIES, render

@dataclass
class Candidate:
    """One choice of Cc (typical value, F) and Rc (Ohm, 0 when left out) with its predictions."""

    cc: float
    rc: float
    side: float
    predictions: list
    ok: bool
    reason: str


@dataclass
class Result:
    kit: Kit
    design: Design
    limits: Limits
    devices: dict
    points: dict                    # corner -> device -> Point
    candidate: Candidate
    ratios: dict                    # corner -> (gmB/gm1, second-crossing ratio or None)
    tie: str
    table_margins: list = field(default_factory=list)
    spice_margins: list = field(default_factory=list)
    passes: int = 1
    fifth_width: list = field(default_factory=list)      # predictions with M6 at a fifth of its width
    rc: RcChoice | None = None
    rc_rows: list = field(default_factory=list)           # the loop bench at every drawable Rc
    rc_chosen: RcRow | None = None
    objectives: list = field(default_factory=list)        # noise and offset against the stretch rows


def load_all_tables(kit: Kit, design: Design, corners) -> dict:
    kinds = sorted({role.kind for role in ROLES})
    return {kind: {corner.name: load_table(kit, kind, corner.name, design.tables) for corner in corners} for kind in kinds}


def operating_points(devices: dict[str, Device], tables: dict, corner: str) -> dict:
    """Points of the devices whose fingers are in parallel; a series chain has no point in the tables."""
    return {name: point_at(tables[device.kind][corner], device.fingers, device.current, device.l, device.vds, device.vsb)
            for name, device in devices.items() if not ROLE[name].series}


def judge(predictions: list[Prediction], limits: Limits, margins: dict) -> tuple[bool, str]:
    """Whether every prediction meets the rows with the design's margins, and the first reason it does not."""
    for p in predictions:
        where = f"{p.corner} at CL {p.load * 1e12:g} pF"
        if p.gain_db < limits.gain_db:
            return False, f"gain {p.gain_db:.1f} dB under {limits.gain_db:g} dB at {where}"
        if not p.crossings:
            return False, f"no unity crossing at {where}"
        if len(p.crossings) > 1:
            return False, f"{len(p.crossings)} unity crossings at {where}"
        if min(f for f, _ in p.crossings) < margins["gbw"] * limits.gbw_mhz * 1e6:
            return False, f"crossing {p.gbw_hz / 1e6:.3f} MHz under {margins['gbw']:g} x {limits.gbw_mhz:g} MHz at {where}"
        if p.pm_deg < limits.pm_deg + margins["pm_deg"]:
            return False, f"phase margin {p.pm_deg:.1f} deg under {limits.pm_deg + margins['pm_deg']:g} deg at {where}"
    return True, "meets every row with margin"


def evaluate(kit: Kit, design: Design, limits: Limits, points: dict, cc: float, rc: float) -> Candidate:
    side = mim_side(kit, cc, design.units)
    predictions = []
    for corner in limits.corners:
        value = mim_capacitance(kit, side, design.units, corner.cap)
        values = model_values(points[corner.name], value, rc)
        predictions += [predict(values, corner.name, load) for load in design.loads]
    ok, reason = judge(predictions, limits, design.margins)
    return Candidate(cc, rc, side, predictions, ok, reason)


def place_compensation(kit: Kit, design: Design, limits: Limits, points: dict, progress) -> Candidate:
    """The smallest Cc, with Rc at its smallest drawable value, that meets every row with margin.

    The smallest Cc gives the highest crossing and so the fastest settling. Rc is chosen afterwards by the loop
    bench, because with Cc into vx it raises Q of the pair instead of damping it.
    """
    low, high, step = design.cc_range
    rc = rc_choices(kit)[0].ohm
    candidate = None
    for cc_pf in np.round(np.arange(low, high + step / 2, step), 6):
        candidate = evaluate(kit, design, limits, points, float(cc_pf) * 1e-12, rc)
        if candidate.ok:
            progress(f"Cc {cc_pf:g} pF with Rc of {rc:.0f} Ohm: {candidate.reason}")
            return candidate
        progress(f"Cc {cc_pf:g} pF: {candidate.reason}")
    raise SizingError(f"no Cc from {low:g} to {high:g} pF meets the rows with margin; at {high:g} pF: {candidate.reason}")


def sweep_rc(result: "Result", work: Path, jobs: int, progress) -> list[RcRow]:
    """The loop bench at every corner with CL 1 and 5 pF for every drawable Rc, each netlist in its own folder."""
    rows = []
    root = Path.cwd()
    for choice in rc_choices(result.kit):
        folder = work / "rc" / choice.label
        if folder.exists():
            shutil.rmtree(folder)
        result.rc = choice
        write_views(result, folder)
        row = run_loop(folder / "holdamp.spice", folder / "bias.spice", result.limits, folder, root, jobs, choice,
                       result.design.vcm)
        progress(f"Rc {choice}: {row.crossings} crossings at most, phase margin {row.least_pm:.1f} deg and gain "
                 f"margin {row.least_gm:.2f} dB at least{'' if row.holds else '; ' + row.problems[0]}")
        rows.append(row)
    return rows


def choose_tie(design: Design, devices: dict, tables: dict, limits: Limits) -> tuple[str, list[Margin]]:
    """The n-well tie of the pair whose least table margin at the ends of the input range is the largest."""
    corners = [corner for corner in limits.corners if corner.name in design.headroom_corners]
    if len(corners) != len(design.headroom_corners):
        raise SizingError(f"headroom corners {', '.join(design.headroom_corners)} are not all in {limits.source}")
    found, least_by_tie = [], {}
    for tie in WELL_TIES:
        for corner in corners:
            for vin in design.inputs:
                name, value = least(table_margins(design, devices, tables, corner, vin, tie))
                found.append(Margin(tie, corner.name, vin, name, value, "tables"))
        least_by_tie[tie] = min(m.margin for m in found if m.tie == tie)
    tie = max(least_by_tie, key=lambda key: (least_by_tie[key], -list(WELL_TIES).index(key)))
    return tie, found


FOLLOWING = 0.01    # V, greatest difference of the follower's output from its input
MAX_PASSES = 6
SETTLED_GBW = 0.01  # relative move of a crossing between passes
SETTLED_PM = 0.5    # deg


@dataclass
class Movement:
    """The largest move of a crossing (relative) and of a phase margin (deg) between two passes."""

    gbw: float
    pm: float

    @property
    def settled(self) -> bool:
        return self.gbw < SETTLED_GBW and self.pm < SETTLED_PM

    def __str__(self) -> str:
        return f"{100 * self.gbw:.2f} % in crossing and {self.pm:.2f} deg in phase margin"


def settling(before: list[Prediction], after: list[Prediction]) -> Movement:
    """How far the predictions of a pass moved from those of the pass before, point by point."""
    if [(p.corner, p.load) for p in before] != [(p.corner, p.load) for p in after]:
        raise SizingError("two passes predicted different corners and loads")
    gbw = pm = 0.0
    for old, new in zip(before, after):
        if len(old.crossings) != len(new.crossings):
            return Movement(math.inf, math.inf)
        for (f0, pm0), (f1, pm1) in zip(old.crossings, new.crossings):
            gbw, pm = max(gbw, abs(f1 / f0 - 1)), max(pm, abs(pm1 - pm0))
    return Movement(gbw, pm)


def fifth_width(kit: Kit, design: Design, limits: Limits, devices: dict, tables: dict, points: dict,
                candidate: Candidate) -> list[Prediction]:
    """The loop with M6 at a fifth of its width, its point taken from the tables at the same current."""
    m6 = devices["M6"]
    found = []
    for corner in limits.corners:
        patched = dict(points[corner.name])
        patched["M6"] = point_at(tables[m6.kind][corner.name], m6.fingers / 5, m6.current, m6.l, m6.vds, m6.vsb)
        values = model_values(patched, mim_capacitance(kit, candidate.side, design.units, corner.cap), candidate.rc)
        found += [predict(values, corner.name, load) for load in design.loads]
    return found


def check_ratios(ratios: dict, margin: float) -> None:
    """gmB/gm1 at every corner at least `margin` times its second-crossing ratio."""
    for name, (ratio, threshold) in ratios.items():
        if threshold is not None and ratio < margin * threshold:
            raise SizingError(f"gmB/gm1 of {ratio:.3f} at {name} is under {margin:g} times the second-crossing ratio "
                              f"{threshold:.2f}, that is {margin * threshold:.3f}")


def check_headroom(margins: list, saturation_mv: float) -> None:
    """The least of every (Margin, output level) at least `saturation_mv` in saturation, with the output on the input.

    The least margin over every corner and input is the one named, whatever the order of the list; a tie goes to
    the first. The output level furthest from its input is named the same way.
    """
    if not margins:
        raise SizingError("no saturation margins to check the input range with")
    for margin, level in margins:
        if not (math.isfinite(margin.margin) and math.isfinite(level)):
            raise SizingError(f"{margin.device} at {margin.corner}, input {margin.vin:g} V, by {margin.source}, has a "
                              f"margin of {margin.margin} V and an output of {level} V, which are not both numbers")

    # find the least margin
    worst, _ = min(margins, key=lambda entry: entry[0].margin)
    if worst.margin < saturation_mv * 1e-3:
        raise SizingError(f"{worst.device} has {worst.margin * 1e3:.1f} mV of saturation margin at {worst.corner}, "
                          f"input {worst.vin:g} V, by {worst.source}, under {saturation_mv:g} mV (the least of "
                          f"{len(margins)} points of corner and input)")

    # find the output furthest from its input
    margin, level = max(margins, key=lambda entry: abs(entry[1] - entry[0].vin))
    if abs(level - margin.vin) > FOLLOWING:
        raise SizingError(f"the follower gives {level:.4f} V for {margin.vin:g} V at {margin.corner}, "
                          f"{abs(level - margin.vin) * 1e3:.1f} mV off, over {FOLLOWING * 1e3:g} mV")


def size(kit_name: str, design_path: Path | str, out: Path | str, work: Path | str, progress=print,
         jobs: int | None = None) -> Result:
    """Size the amplifier, check it, and write sizes.toml, holdamp.spice, bias.spice, rc.rst and budget.rst to `out`."""
    kit = load_kit(kit_name)
    design = read_design(design_path)
    if design.kit != kit.name:
        raise SizingError(f"design file {design.source} is for kit {design.kit}, not {kit.name}")
    limits = read_limits(design.limits)
    progress(f"reading gm/ID tables from {design.tables}")
    tables = load_all_tables(kit, design, limits.corners)

    # fingers at tt and the operating point at every corner
    tt = next((c.name for c in limits.corners if c.process == "tt"), None)
    if tt is None:
        raise SizingError(f"{limits.source} has no typical corner to size at")
    devices = size_devices(kit, design, {kind: by_corner[tt] for kind, by_corner in tables.items()})
    for device in (device for name, device in devices.items() if not ROLE[name].series):
        device.gm_id = point_at(tables[device.kind][tt], device.fingers, device.current, device.l, device.vds,
                                device.vsb).values["gm"] / device.current
    points = {corner.name: operating_points(devices, tables, corner.name) for corner in limits.corners}
    tie, margins = choose_tie(design, devices, tables, limits)
    check_headroom([(m, m.vin) for m in margins if m.tie == tie], design.margins["saturation_mv"])

    # first pass from the tables, then passes on the netlist's operating points until the prediction settles
    progress("pass 1: placing Cc and Rc with the as-drawn model on the tables' operating points")
    candidate = place_compensation(kit, design, limits, points, progress)
    staged = Path(work) / "views"
    fingers = {name: device.fingers for name, device in devices.items()}
    passes = 1
    while True:
        if passes == MAX_PASSES:
            raise SizingError(f"the prediction did not settle in {MAX_PASSES} passes; the last moved by {movement}")
        passes += 1
        write_views(Result(kit, design, limits, devices, points, candidate, {}, tie, margins), staged)
        progress(f"pass {passes}: operating points of the netlist at every corner")
        points = annotate.operating_points(kit, limits.corners, staged / "holdamp.spice", design.vcm,
                                           design.currents["reference"], fingers, Path(work), jobs or core_count())
        previous, candidate = candidate, place_compensation(kit, design, limits, points, progress)
        movement = settling(previous.predictions, candidate.predictions)
        progress(f"pass {passes}: Cc {candidate.cc * 1e12:g} pF, the prediction moved by {movement}")
        if movement.settled:
            break

    result = Result(kit, design, limits, devices, points, candidate, {}, tie, margins, passes=passes)

    # Rc by the loop bench, then the model at that Rc
    progress("choosing Rc by the loop bench at every corner with CL 1 and 5 pF")
    result.rc_rows = sweep_rc(result, Path(work), jobs or core_count(), progress)
    result.rc_chosen = choose(result.rc_rows)
    result.rc = result.rc_chosen.choice
    wanted = design.margins["gain_margin_db"]
    if result.rc_chosen.least_gm < wanted:
        raise SizingError(f"the largest least gain margin of the loop bench, {result.rc_chosen.least_gm:.2f} dB at Rc "
                          f"{result.rc}, is under the design's {wanted:g} dB")
    progress(f"Rc {result.rc}: the largest least gain margin, {result.rc_chosen.least_gm:.2f} dB")
    result.candidate = candidate = evaluate(kit, design, limits, points, candidate.cc, result.rc.ohm)
    progress(f"the model at Cc {candidate.cc * 1e12:g} pF and Rc {result.rc}: {candidate.reason}")

    # gmB/gm1 against the second-crossing ratio
    for corner in limits.corners:
        values = model_values(points[corner.name], mim_capacitance(kit, candidate.side, design.units,
                                                                   corner.cap), candidate.rc)
        result.ratios[corner.name] = (gmb_ratio(values), second_crossing_ratio(values, design.loads))
    check_ratios(result.ratios, design.margins["ratio"])
    result.fifth_width = fifth_width(kit, design, limits, devices, tables, points, candidate)

    # check the input range by ngspice on the final netlist in the work folder
    write_views(result, staged)
    progress(f"checking the input range by ngspice at {', '.join(c.name for c in limits.corners)} with the input at "
             f"{' and '.join(f'{vin:g}' for vin in design.inputs)} V")
    result.spice_margins = spice_margins(kit, limits.corners, staged / "holdamp.spice", design.inputs,
                                         design.currents["reference"], Path(work), tie, jobs or core_count())
    check_headroom(result.spice_margins, design.margins["saturation_mv"])

    # the noise and offset budgets of the staged netlist, with the resistor bodies counted by hand
    progress("noise and offset budgets by device group")
    budget = run_budget(kit.name, staged / "holdamp.spice", Path(work) / "budget", jobs or core_count(),
                        progress=progress, design=design_path)
    bodies = read_bodies(kit, staged / "holdamp.spice")
    load = budget.setup.cload
    crossings = {p.corner: min(f for f, _ in p.crossings) for p in candidate.predictions if abs(p.load - load) < 1e-15}
    body_noise_by_corner = {corner.name: math.sqrt(sum(body_noise(body, corner.temp, crossings[corner.name]) ** 2
                                                       for body in bodies)) for corner in limits.corners}
    titles = {group.key: group.title for group in GROUPS}
    totals = {name: math.hypot(summary.total, body_noise_by_corner[name]) for name, summary in budget.noise.items()}
    parts = {name: {titles[key]: power for key, power in group_powers(summary).items()}
             for name, summary in budget.noise.items()}
    stretch = stretch_limits(limits.source)
    result.objectives = [noise_objective(totals, parts, stretch["noise"]),
                         offset_objective({titles[row.key]: row.simulated for row in budget.offset}, "tt",
                                          stretch["offset_sigma"])]
    for objective in result.objectives:
        progress(f"stretch row {objective}")
    command = f"ensign-poles size --kit {kit.name}"
    (staged / "budget.rst").write_text(budget_rst(budget, command, body_noise_by_corner))
    (staged / "rc.rst").write_text(rc_rst(result.rc_rows, result.rc_chosen, command))

    # every check has passed: write the views
    write_views(result, Path(out))
    for name in ("budget.rst", "rc.rst"):
        shutil.copyfile(staged / name, Path(out) / name)
    return result


def number(value: float, digits: int = 4) -> str:
    return f"{value:.{digits}g}"


def sizes_text(result: Result) -> str:
    """sizes.toml: every device, Cc, Rc, the tie and the predictions."""
    kit, design, candidate = result.kit, result.design, result.candidate
    lines = [f"# Sizes of the hold amplifier on {kit.name}",
             f"# Generated by `ensign-poles size --kit {kit.name}` from {design.source}, {result.limits.source} and the "
             f"gm/ID tables; do not edit.", "", "[bias]",
             f"ibias_ua = {number(design.currents['reference'] * 1e6)}",
             f'well_tie = "{result.tie}"', f"passes = {result.passes}", ""]
    for name, device in result.devices.items():
        lines += [f"[device.{name}]", f'kind = "{device.kind}"', f"fingers = {device.fingers}",
                  f"w = {number(kit.finger_width(device.kind))}", f"l = {number(device.l)}",
                  f"current_ua = {number(device.current * 1e6)}"]
        if math.isfinite(device.gm_id):
            lines.append(f"gm_id_tt = {number(device.gm_id, 3)}")
        lines += [f'rule = "{device.rule}"', ""]
    lines += ["[cc]", f"units = {design.units}", f"w = {candidate.side:g}", f"l = {candidate.side:g}"]
    for cap in ("typ", "high", "low"):
        lines.append(f"pf_{cap} = {number(mim_capacitance(kit, candidate.side, design.units, cap) * 1e12)}")
    rc = result.rc or rc_choices(kit)[0]
    lines += ["", "[rc]", f"w = {number(rc.w)}", f"l = {number(rc.l)}", f"units = {rc.units}", f"ohm = {number(rc.ohm)}"]
    if result.rc_chosen:
        lines.append(f'rule = "largest least gain margin of the loop bench at CL 1 and 5 pF over every corner, '
                     f'{result.rc_chosen.least_gm:.2f} dB, among {len(result.rc_rows)} drawable values that hold every '
                     f'binding row"')
    else:
        lines.append('rule = "smallest drawable value, not yet swept"')
    lines.append("")
    for row in result.rc_rows:
        lines += ["[[rc_sweep]]", f"ohm = {number(row.choice.ohm)}", f"w = {number(row.choice.w)}",
                  f"l = {number(row.choice.l)}", f"units = {row.choice.units}", f"crossings = {row.crossings}",
                  f"least_pm_deg = {number(row.least_pm, 3)}", f"least_gm_db = {number(row.least_gm, 3)}",
                  f"least_gbw_mhz = {number(row.least_gbw, 3)}", f"holds = {'true' if row.holds else 'false'}",
                  f'problem = "{row.problems[0] if row.problems else ""}"', ""]
    for objective in result.objectives:
        scale = 1e-6 if objective.unit == "uV" else 1e-3
        lines += ["[[objective]]", f'row = "{objective.row}"', f"value = {number(objective.value / scale, 4)}",
                  f'unit = "{objective.unit}"', f'where = "{objective.where}"', f"limit = {number(objective.limit / scale)}",
                  f"met = {'true' if objective.met else 'false'}", f'largest = "{objective.largest}"',
                  f"share = {number(objective.share, 3)}", ""]
    for name, (ratio, threshold) in result.ratios.items():
        lines += ["[[ratio]]", f'corner = "{name}"', f"gmb_gm1 = {number(ratio, 3)}",
                  f"second_crossing = {number(threshold, 3) if threshold is not None else 0}", ""]
    for p in candidate.predictions:
        lines += ["[[prediction]]", f'corner = "{p.corner}"', f"cl_pf = {number(p.load * 1e12)}",
                  f"gain_db = {number(p.gain_db, 3)}",
                  f"gbw_mhz = [{', '.join(number(f / 1e6, 3) for f, _ in p.crossings)}]",
                  f"pm_deg = [{', '.join(number(pm, 3) for _, pm in p.crossings)}]",
                  f"w0_mhz = {number(p.w0 / (2 * math.pi) / 1e6, 3) if math.isfinite(p.w0) else 0}",
                  f"q = {number(p.q, 3) if math.isfinite(p.q) else 0}", f'zeros = "{zero_text(p.zeros)}"', ""]
    for p in result.fifth_width:
        lines += ["[[fifth_width]]", f'corner = "{p.corner}"', f"cl_pf = {number(p.load * 1e12)}",
                  f"gbw_mhz = [{', '.join(number(f / 1e6, 3) for f, _ in p.crossings)}]",
                  f"pm_deg = [{', '.join(number(pm, 3) for _, pm in p.crossings)}]", ""]
    for margin, level in result.spice_margins:
        lines += ["[[headroom]]", f'corner = "{margin.corner}"', f"vin = {margin.vin:g}", f'device = "{margin.device}"',
                  f"margin_mv = {margin.margin * 1e3:.0f}", f"out = {level:.4f}", ""]
    return "\n".join(lines).rstrip() + "\n"


def write_views(result: Result, out: Path) -> None:
    """sizes.toml, the netlist and the bench parameters."""
    import tomllib

    out.mkdir(parents=True, exist_ok=True)
    text = sizes_text(result)
    sizes = tomllib.loads(text)
    (out / "sizes.toml").write_text(text)
    (out / "holdamp.spice").write_text(render(result.kit, sizes, "sizes.toml"))
    (out / "bias.spice").write_text(
        f"* Bench parameters of the hold amplifier on {result.kit.name}\n"
        f"* Generated by `ensign-poles size --kit {result.kit.name}` from sizes.toml; do not edit.\n"
        f".param ibias={sizes['bias']['ibias_ua']:g}u\n")


def report_lines(result: Result) -> list[str]:
    """The predictions at every corner and load, and gmB/gm1 at every corner."""
    lines = [f"{'corner':8s} {'CL':>6s} {'gain':>8s} {'crossings (MHz, PM deg)':32s} {'w0':>9s} {'Q':>6s}  zeros"]
    for p in result.candidate.predictions:
        crossing = ", ".join(f"{f / 1e6:.3f} MHz {pm:.1f} deg" for f, pm in p.crossings) or "none"
        w0 = f"{p.w0 / (2 * math.pi) / 1e6:.2f} MHz" if math.isfinite(p.w0) else "real"
        q = f"{p.q:.2f}" if math.isfinite(p.q) else "-"
        lines.append(f"{p.corner:8s} {p.load * 1e12:4.1f}pF {p.gain_db:6.1f}dB {crossing:32s} {w0:>9s} {q:>6s}  "
                     f"{zero_text(p.zeros)}")
    for name, (ratio, threshold) in result.ratios.items():
        found = f"{threshold:.2f}" if threshold is not None else "none down to 0.5"
        lines.append(f"gmB/gm1 at {name}: {ratio:.2f}, second crossing below {found}")
    for p in result.fifth_width:
        crossing = ", ".join(f"{f / 1e6:.3f} MHz {pm:.1f} deg" for f, pm in p.crossings) or "none"
        lines.append(f"M6 at a fifth of its width, {p.corner} at CL {p.load * 1e12:g} pF: {crossing}")
    lines.append(f"settled after {result.passes} passes")
    return lines

