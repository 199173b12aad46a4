"""Text and tables of the prediction report"""

from __future__ import annotations

import math

from .report import LINEAR_BAND, PointResult
from .report_match import pair_of


# pick the worst errors
def worst(pairs: list[tuple[str, float]]) -> tuple[str, float] | None:
    """The (label, error) of largest magnitude; a tie goes to the first, a NaN counts as the worst."""
    chosen = None
    for label, error in pairs:
        if chosen is None or (math.isnan(error) and not math.isnan(chosen[1])) or abs(error) > abs(chosen[1]):
            chosen = (label, error)
    return chosen


def crossing_errors(result: PointResult, fig2: bool = False, linear: bool = False) -> list[tuple[float, float]]:
    """(relative crossing error, margin error in deg) of each crossing against .ac or the linearised netlist,
    where the counts agree."""
    crossings = result.engine.fig2_crossings if fig2 else result.engine.crossings
    wanted = (result.linear.crossings if result.linear else []) if linear else result.ac
    if not wanted or len(crossings) != len(wanted):
        return []
    return [(f / f_wanted - 1, pm - pm_wanted) for (f, pm), (f_wanted, pm_wanted) in zip(crossings, wanted)]


def root_errors(result: PointResult) -> dict[str, float]:
    """Relative errors of the model's wp1, w0, Q and real zeros against the matched .pz roots."""
    if not result.matches:
        return {}
    found = {m.name: m for m in result.matches}
    w0, q = result.engine.pair_w0_q
    found_w0, found_q = pair_of(result.matches)
    errors = {"wp1": found["dominant"].error, "w0": w0 / found_w0 - 1, "Q": q / found_q - 1}
    for side in ("LHP", "RHP"):
        if side in found:
            errors[f"{side} zero"] = found[side].error
    return errors


def linear_errors(result: PointResult) -> dict[str, float]:
    """Relative errors of the model's roots against the linearised netlist's."""
    if result.linear is None or result.engine is None:
        return {}
    return {name: pair.error for name, pair in result.linear.pairs.items()}


def worst_errors(results: list[PointResult]) -> dict[str, tuple[str, float]]:
    """The worst error of each figure over the points that have it."""
    figures = {"crossing": [], "phase margin": [], "Fig. 2 crossing": [], "Fig. 2 phase margin": []}
    for result in results:
        if result.engine is None:
            continue
        for prefix, fig2 in (("", False), ("Fig. 2 ", True)):
            for frequency, margin in crossing_errors(result, fig2):
                figures[f"{prefix}crossing"].append((result.label, frequency))
                figures[f"{prefix}phase margin"].append((result.label, margin))
        for frequency, margin in crossing_errors(result, linear=True):
            figures.setdefault("linearised crossing", []).append((result.label, frequency))
            figures.setdefault("linearised phase margin", []).append((result.label, margin))
        for name, error in linear_errors(result).items():
            figures.setdefault(f"linearised {name}", []).append((result.label, error))
        for name, error in root_errors(result).items():
            figures.setdefault(f".pz {name}", []).append((result.label, error))
    return {name: worst(pairs) for name, pairs in figures.items() if pairs}


# write the text
def hertz(w: float) -> str:
    """An angular frequency as Hz with a prefix."""
    f = abs(w) / (2 * math.pi)
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1, "")):
        if f >= scale:
            return f"{f / scale:.4g} {prefix}Hz"
    return f"{f:.4g} Hz"


def percent(value: float) -> str:
    return f"{100 * value:+.1f} %"


def rule_text(result: PointResult) -> str:
    """The state of the margin rule against .ac at one point."""
    if result.engine is None or not math.isfinite(result.ac_gain_db):
        return "not run"
    return "fail" if result.pm_problems else "pass"


def root_rule_text(result: PointResult) -> str:
    """The state of the root rule against the linearised netlist at one point."""
    if result.engine is None or result.linear is None:
        return "not run"
    return "fail" if result.root_problems else "pass"


def crossing_text(crossings: list) -> str:
    return ", ".join(f"{f / 1e6:.3f} MHz" for f, _ in crossings) or "none"


def margin_text(crossings: list) -> str:
    return ", ".join(f"{pm:.1f} deg" for _, pm in crossings) or "none"


def pz_value(result: PointResult, name: str) -> str:
    """The .pz figure matched to one of the model's, or the state of .pz."""
    if result.pz_failure:
        return "failed"
    found = {m.name: m for m in result.matches}
    if name == "wp1" and "dominant" in found:
        return hertz(found["dominant"].found)
    if name in ("w0", "Q") and result.matches:
        w0, q = pair_of(result.matches)
        return hertz(w0) if name == "w0" else f"{q:.3f}"
    side = name.split()[0]
    if name.endswith("zero") and side in found:
        return hertz(found[side].found)
    return "none"


def figure_text(name: str, value: float) -> str:
    return f"{value:.3f}" if name == "Q" else hertz(value)


def root_rows(result: PointResult) -> list[tuple[str, str, str, str, str]]:
    """(figure, model, linearised, error, .pz) for wp1, w0, Q, the third pole and the two real zeros."""
    engine, linear = result.engine, result.linear
    picked = engine.picked
    w0, q = picked.w0_q
    model = {"wp1": abs(picked.dominant), "w0": w0, "Q": q,
             "third pole": abs(picked.third) if picked.third is not None else None,
             "LHP zero": abs(picked.zeros["LHP"]) if "LHP" in picked.zeros else None,
             "RHP zero": abs(picked.zeros["RHP"]) if "RHP" in picked.zeros else None}
    rows = []
    for name, value in model.items():
        pair = linear.pairs.get(name) if linear else None
        mine = "none" if value is None else figure_text(name, value)
        if linear is None:
            found, error = "failed", ""
        elif pair is None:
            found, error = "none", ""
        else:
            found, error = figure_text(name, pair.found), percent(pair.error)
        rows.append((name, mine, found, error, pz_value(result, name) if name != "third pole" else ""))
    return rows


def loop_rows(result: PointResult) -> list[tuple[str, str, str, str, str]]:
    """(figure, model, .ac, error, linearised) for the gain and every crossing of both models."""
    engine = result.engine
    measured = math.isfinite(result.ac_gain_db)
    linear = result.linear.crossings if result.linear else []
    rows = [("gain at 1 Hz", f"{engine.gain_db:.2f} dB", f"{result.ac_gain_db:.2f} dB" if measured else "none",
             f"{engine.gain_db - result.ac_gain_db:+.2f} dB" if measured else "", "")]
    for prefix, crossings in (("", engine.crossings), ("Fig. 2 ", engine.fig2_crossings)):
        errors = crossing_errors(result, fig2=bool(prefix))
        for index in range(max(len(crossings), len(result.ac))):
            mine = crossings[index] if index < len(crossings) else None
            theirs = result.ac[index] if index < len(result.ac) else None
            other = linear[index] if index < len(linear) and not prefix else None
            error = errors[index] if errors else None
            rows.append((f"{prefix}crossing {index + 1}", f"{mine[0] / 1e6:.4g} MHz" if mine else "none",
                         f"{theirs[0] / 1e6:.4g} MHz" if theirs else "none", percent(error[0]) if error else "",
                         f"{other[0] / 1e6:.4g} MHz" if other else ""))
            rows.append((f"{prefix}phase margin {index + 1}", f"{mine[1]:.2f} deg" if mine else "none",
                         f"{theirs[1]:.2f} deg" if theirs else "none", f"{error[1]:+.2f} deg" if error else "",
                         f"{other[1]:.2f} deg" if other else ""))
    return rows


def doublet_text(result: PointResult) -> str:
    found = result.linear.picked.doublets
    return ", ".join(f"{hertz(p)} with {hertz(z)}" for p, z in found) or "none"


def point_lines(result: PointResult) -> list[str]:
    """The comparison at one point, one figure a line."""
    lines = [f"{result.label}: {'pass' if result.passed else 'FAIL'}"]
    if result.engine is not None:
        row = "  {:14s} {:>14s} {:>14s} {:>9s} {:>14s}"
        lines.append(row.format("", "model", "linearised", "error", ".pz"))
        lines += [row.format(*cells) for cells in root_rows(result)]
        if result.linear is not None:
            linear = result.linear
            lines.append(f"  the linearised loop lies {linear.fit[0]:.3g} dB and {linear.fit[1]:.3g} deg from .ac "
                         f"from {LINEAR_BAND[0]:g} Hz to {LINEAR_BAND[1]:g} Hz; {len(linear.poles)} poles, "
                         f"{len(linear.zeros)} zeros")
            lines.append(f"  doublets of the linearised netlist (pole with zero): {doublet_text(result)}")
            others = ", ".join(hertz(p) for p in linear.picked.other_poles) or "none"
            lines.append(f"  other poles of the linearised netlist: {others}")
        if result.pz_counts != (0, 0):
            rebuild = ("" if math.isnan(result.rebuild[0]) else
                       f", the rebuilt transfer {result.rebuild[0]:.3g} dB and {result.rebuild[1]:.3g} deg from .ac")
            lines.append(f"  .pz printed {result.pz_counts[0]} poles and {result.pz_counts[1]} zeros{rebuild}")
        if result.pz_failure:
            lines.append(f"  .pz: {result.pz_failure}")
        row = "  {:22s} {:>14s} {:>14s} {:>9s} {:>14s}"
        lines.append(row.format("", "model", ".ac", "error", "linearised"))
        lines += [row.format(*cells) for cells in loop_rows(result)]
    lines += [f"  {failure}" for failure in result.failures]
    return lines


def summary_lines(results: list[PointResult]) -> list[str]:
    """One line a point: the loop of the model against .ac, the root rule and the state of .pz."""
    row = "{:8s} {:>6s} {:>12s} {:>12s} {:>8s} {:>10s} {:>10s} {:>8s} {:>12s} {:>10s}  {:8s} {:9s} {:7s} {}"
    lines = [row.format("corner", "CL", "crossing", ".ac", "error", "PM", ".ac PM", "error", "Fig.2 cross", "Fig.2 PM",
                        "PM rule", "root rule", ".pz", "point")]
    for result in results:
        engine = result.engine
        errors = crossing_errors(result) if engine else []
        lines.append(row.format(
            result.corner, f"{result.load * 1e12:g}pF", crossing_text(engine.crossings) if engine else "-",
            crossing_text(result.ac), ", ".join(percent(e[0]) for e in errors) or "-",
            margin_text(engine.crossings) if engine else "-", margin_text(result.ac),
            ", ".join(f"{e[1]:+.2f}" for e in errors) or "-", crossing_text(engine.fig2_crossings) if engine else "-",
            margin_text(engine.fig2_crossings) if engine else "-", rule_text(result), root_rule_text(result),
            pz_word(result), "pass" if result.passed else "FAIL"))
    return lines


def pz_word(result: PointResult) -> str:
    return "FAILED" if result.pz_failure else "ok"


def worst_lines(results: list[PointResult]) -> list[str]:
    lines = []
    for name, (label, error) in worst_errors(results).items():
        shown = f"{error:+.2f} deg" if "margin" in name else percent(error)
        lines.append(f"worst {name} error: {shown} at {label}")
    fits = [(result.label, result.linear.fit) for result in results if result.linear is not None]
    if fits:
        label, (decibels, _) = max(fits, key=lambda item: item[1][0])
        other, (_, degrees) = max(fits, key=lambda item: item[1][1])
        lines.append(f"linearised loop against .ac: at most {decibels:.3g} dB ({label}) and {degrees:.3g} deg ({other})")
    failed = [result.label for result in results if result.pz_failure]
    lines.append(f".pz failed at {len(failed)} of {len(results)} points" +
                 (f": {', '.join(failed)}" if failed else ""))
    return lines


def pz_text(result: PointResult) -> str:
    """The state of .pz at one point in a few words."""
    if not result.pz_failure:
        return "matched" if result.matches else "not compared"
    if "iteration limit" in result.pz_failure:
        return "failed at the iteration limit"
    if "rebuilt" in result.pz_failure:
        return (f"failed, {result.pz_counts[0]} poles and {result.pz_counts[1]} zeros whose transfer misses .ac "
                f"by {result.rebuild[0]:.2g} dB")
    return f"failed: {result.pz_failure}"


def fig2_text(result: PointResult) -> str:
    """The Fig. 2 crossings and margins with their errors against .ac."""
    crossings = result.engine.fig2_crossings
    errors = crossing_errors(result, fig2=True)
    if not errors:
        return f"{crossing_text(crossings)}, {margin_text(crossings)}"
    return "; ".join(f"{f / 1e6:.3f} MHz ({percent(e[0])}), {pm:.1f} deg ({e[1]:+.2f} deg)"
                     for (f, pm), e in zip(crossings, errors))


def list_table(title: str, heads: list[str], rows: list[list[str]]) -> list[str]:
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [heads, *rows]:
        lines += ["   * - " + cells[0], *(f"     - {cell}" for cell in cells[1:])]
    return lines + [""]


def rst_tables(results: list[PointResult], command: str) -> str:
    """The loop table and the root table as reStructuredText list-tables."""
    loop, roots = [], []
    for result in results:
        where = [result.corner, f"{result.load * 1e12:g} pF"]
        engine = result.engine
        if engine is None:
            loop.append(where + ["none"] * 7 + [rule_text(result)])
            roots.append(where + ["none"] * 9 + [root_rule_text(result), pz_text(result)])
            continue
        errors = crossing_errors(result)
        loop.append(where + [crossing_text(engine.crossings), crossing_text(result.ac),
                             ", ".join(percent(e[0]) for e in errors) or "none", margin_text(engine.crossings),
                             margin_text(result.ac), ", ".join(f"{e[1]:+.2f} deg" for e in errors) or "none",
                             fig2_text(result), rule_text(result)])
        cells = [f"{model} / {found} ({error})" if error else f"{model} / {found}"
                 for _, model, found, error, _ in root_rows(result)]
        linear = result.linear
        if linear is not None:
            margins = crossing_errors(result, linear=True)
            cells.append(f"{margin_text(engine.crossings)} / {margin_text(linear.crossings)}" +
                         (f" ({', '.join(f'{e[1]:+.2f} deg' for e in margins)})" if margins else ""))
            cells.append(f"{linear.fit[0]:.3g} dB, {linear.fit[1]:.3g} deg")
            cells.append(str(len(linear.picked.doublets)))
        else:
            cells += ["failed", "failed", "failed"]
        roots.append(where + cells + [root_rule_text(result), pz_text(result)])
    text = [f".. Generated by `{command}`; do not edit.", ""]
    text += list_table("Loop of the as-drawn model and of Fig. 2 against .ac of the transistor netlist",
                       ["Corner", "CL", "Crossing, model", "Crossing, .ac", "Error", "PM, model", "PM, .ac", "Error",
                        "Fig. 2 crossing and PM (error)", "PM rule"], loop)
    text += list_table("Roots of the as-drawn model against the linearised transistor netlist (model / linearised)",
                       ["Corner", "CL", "wp1", "w0", "Q", "Third pole", "LHP zero", "RHP zero", "PM",
                        "Linearised against .ac", "Doublets", "Root rule", ".pz"], roots)
    return "\n".join(text)
