"""Second-crossing study against hand analysis"""

import math

import numpy as np
import pytest

from ensign_poles.smallsignal import study
from ensign_poles.smallsignal.models import folded_cascode, two_stage
from ensign_poles.smallsignal.transfer import solve

LOAD = study.LOADS[0]
WIRING = 50e-15
ZERO_LIMIT = 2 * math.pi * 1e8
RATIO_STEP = 0.02

# the dominant pole sits near 0.2 rad/s, so the sweep starts well below it for the phase to unwrap from 0
SWEEP = np.geomspace(1e-3, 1e11, 14 * 2000 + 1)


def fig2_nodes(values, load, s):
    """Node equations of Fig. 2 at complex frequencies s, unknowns v1, vx, vout, with vs = 1.

    Each row sums the currents leaving its node. R1 = 1/g1 and gmB = gm6 + gmb6 + gds6 of the as-drawn point,
    and COUT = CL + WIRING.
    """
    gmB = values["gm6"] + values["gmb6"] + values["gds6"]
    compensation = s * values["Cc"] / (1 + s * values["Rc"] * values["Cc"])
    output = 1 / values["ROUT"] + s * (load + WIRING)
    zero, one = np.zeros_like(s), np.ones_like(s)

    # write rows v1, vx, vout
    matrix = np.array([[values["g1"] + s * values["C1"], -gmB * one, zero],
                       [zero, gmB + compensation, -compensation],
                       [values["gm2"] * one, -compensation, output + compensation]])
    drive = np.array([-values["gm1"] * one, zero, zero])
    return np.moveaxis(matrix, -1, 0), np.moveaxis(drive, -1, 0)


def drawn_nodes(values, load, s):
    """Node equations of the folded cascode as drawn, unknowns vx, vy, vm, v1, vout, with vs = 1."""
    common_gate = values["gm6"] + values["gmb6"]
    gds = values["gds6"]
    folding = values["gx"] + s * values["Cx"] + common_gate + gds
    compensation = s * values["Cc"] / (1 + s * values["Rc"] * values["Cc"])
    output = 1 / values["ROUT"] + s * (load + WIRING)
    zero, one = np.zeros_like(s), np.ones_like(s)

    # write rows vx, vy, vm, v1, vout
    matrix = np.array([
        [folding + compensation, zero, zero, -gds * one, -compensation],
        [zero, folding, -gds * one, zero, zero],
        [zero, -(common_gate + gds) * one, values["gm3"] + s * values["Cm"] + gds, zero, zero],
        [-(common_gate + gds) * one, zero, values["gm3"] * one, values["g1"] + s * values["C1"] + gds, zero],
        [-compensation, zero, zero, values["gm2"] * one, output + compensation]])
    drive = np.array([-values["gm1"] / 2 * one, values["gm1"] / 2 * one, zero, zero, zero])
    return np.moveaxis(matrix, -1, 0), np.moveaxis(drive, -1, 0)


def response(nodes, values, load, w):
    """vout/vs at angular frequencies w."""
    matrix, drive = nodes(values, load, 1j * np.asarray(w, dtype=float))
    return np.linalg.solve(matrix, drive[..., None])[:, -1, 0]


def numerator(nodes, values, load, sigma):
    """Cramer numerator of vout/vs at real s: the determinant with the vout column replaced by the drive."""
    matrix, drive = nodes(values, load, np.asarray(sigma, dtype=complex))
    matrix[:, :, -1] = drive
    return np.linalg.det(matrix).real


def refine(function, low, high):
    """The sign change of function between low and high, two points of the same sign, by geometric bisection."""
    start = np.sign(function(low))
    for _ in range(60):
        middle = math.copysign(math.sqrt(low * high), low)
        if np.sign(function(middle)) == start:
            low = middle
        else:
            high = middle
    return math.copysign(math.sqrt(low * high), low)


def unity_crossings(nodes, values, load):
    """Every w in rad/s where |vout/vs| passes 1."""
    level = np.log(np.abs(response(nodes, values, load, SWEEP)))
    changes = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    return [refine(lambda w: math.log(abs(response(nodes, values, load, [w])[0])), SWEEP[k], SWEEP[k + 1])
            for k in changes]


def phase_margin(nodes, values, load, w):
    """180 degrees plus the phase of vout/vs at w, unwrapped from DC, where a positive gain has phase 0."""
    grid = np.append(SWEEP[SWEEP < w], w)
    return 180.0 + np.degrees(np.unwrap(np.angle(response(nodes, values, load, grid))))[-1]


def real_zeros(nodes, values, load):
    """Real zeros of vout/vs below 100 MHz, as values of s, by rising magnitude."""
    found = []
    for side in (-1.0, 1.0):

        # scan one half of the axis
        sigma = side * np.geomspace(1e3, ZERO_LIMIT, 4001)
        level = numerator(nodes, values, load, sigma)
        for k in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
            found.append(refine(lambda x: numerator(nodes, values, load, [x])[0], sigma[k], sigma[k + 1]))
    return sorted(found, key=abs)


def at_ratio(values, ratio):
    """The point with gm6 and gmb6 scaled together so that gm6 + gmb6 + gds6 = ratio gm1."""
    scale = (ratio * values["gm1"] - values["gds6"]) / (values["gm6"] + values["gmb6"])
    return values | {"gm6": values["gm6"] * scale, "gmb6": values["gmb6"] * scale}


def megahertz(w):
    return abs(w) / (2 * math.pi) / 1e6


def report_rows(text):
    """The rows of the first table of report_rst, keyed by load and model, as lists of the other cells."""
    rows = []
    for line in text.split(".. list-table::")[1].splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
    return {(row[0], row[1]): row[2:] for row in rows[1:]}


@pytest.fixture(scope="module")
def transfers():
    print("solving Fig. 2 and the folded cascode as drawn")
    return {model.name: solve(model) for model in (two_stage(), folded_cascode())}


@pytest.fixture
def solved_once(transfers, monkeypatch):
    # thresholds and report_rst solve both models on every call, about 5 s each time
    monkeypatch.setattr(study, "solve", lambda model: transfers[model.name])


def test_fig2_point_against_hand_analysis(transfers):
    values = study.AS_DRAWN
    fig2 = transfers["two_stage"].compiled()

    # evaluate the first load
    print(f"evaluating the study at CL {LOAD * 1e12:g} pF")
    point, _ = study.evaluate(values, LOAD, fig2, transfers["folded_cascode"].compiled())

    # work the DC gain
    gain = values["gm1"] / values["g1"] * values["gm2"] * values["ROUT"]
    assert abs(response(fig2_nodes, values, LOAD, [1e-6])[0]) == pytest.approx(gain, rel=1e-6)

    # Point carries no gain, so it is read from the transfer that evaluate builds from fig2_values
    seen = fig2(study.fig2_values(values) | {"COUT": LOAD + WIRING}).adc
    print(f"DC gain {seen:.6g}, by hand gm1 R1 gm2 ROUT = {gain:.6g}")
    assert seen == pytest.approx(gain, rel=1e-9)

    # The vx row gives vx = Ycc vout/(gmB + Ycc) with Ycc = s Cc/(1 + s Rc Cc), so gmB + Ycc is the whole
    # numerator: one real zero at s = -gmB/(Cc (1 + gmB Rc)), in the LHP. Cc lands on the buffered node Vx,
    # so the Miller zero 1/(Cc (1/gm2 - Rc)) does not apply.
    gmB = values["gm6"] + values["gmb6"] + values["gds6"]
    zero = -gmB / (values["Cc"] * (1 + gmB * values["Rc"]))
    at_dc = numerator(fig2_nodes, values, LOAD, [0.0])[0]
    assert abs(numerator(fig2_nodes, values, LOAD, [zero])[0]) < 1e-9 * abs(at_dc)

    # compare the zero and its half-plane
    print(f"zeros {point.zeros} rad/s, by hand {zero:.6g} rad/s LHP")
    assert len(point.zeros) == 1
    assert abs(point.zeros[0].imag) < 1e-9 * abs(point.zeros[0])
    assert point.zeros[0].real < 0
    assert point.zeros[0].real == pytest.approx(zero, rel=1e-6)

    # solve |H(jw)| = 1
    hand = unity_crossings(fig2_nodes, values, LOAD)
    margin = phase_margin(fig2_nodes, values, LOAD, hand[0])
    print(f"crossings {[f'{megahertz(c.w):.4f} MHz' for c in point.crossings]}, by hand {megahertz(hand[0]):.4f} MHz")
    print(f"phase margin {[round(c.pm_deg, 3) for c in point.crossings]}, by hand {margin:.3f} deg")
    assert len(hand) == 1
    assert len(point.crossings) == 1
    assert point.crossings[0].w == pytest.approx(hand[0], rel=1e-6)
    assert point.crossings[0].pm_deg == pytest.approx(margin, abs=0.05)


def test_as_drawn_threshold_against_own_crossing_count(solved_once, monkeypatch):
    # The full sweep takes about two minutes. One load and the study's grid from 1.70 down to 1.46 hold the
    # as-drawn threshold at 1 pF; the Fig. 2 cliff lies above this window, so its entry is not read.
    monkeypatch.setattr(study, "LOADS", (LOAD,))
    grid = np.round(np.arange(4.0, 0.49, -RATIO_STEP), 3)
    grid = grid[(grid <= 1.70) & (grid >= 1.46)]

    # sweep the window
    table = study.thresholds(ratios=grid, progress=print)
    threshold = next(entry for entry in table if entry.model == "as drawn")
    print(f"as-drawn threshold at CL {LOAD * 1e12:g} pF: {threshold.ratio}")
    assert threshold.ratio is not None
    above = round(threshold.ratio + RATIO_STEP, 3)
    below = round(threshold.ratio - RATIO_STEP, 3)

    # count crossings by hand
    counts = {}
    for ratio in sorted({round(float(r), 3) for r in grid} | {above, threshold.ratio, below}):
        counts[ratio] = len(unity_crossings(drawn_nodes, at_ratio(study.AS_DRAWN, ratio), LOAD))
        print(f"gmB/gm1 {ratio:.2f}: unity crossings by hand {counts[ratio]}")

    # check both sides
    assert counts[above] == 1
    assert counts[threshold.ratio] > 1
    assert counts[below] > 1
    assert all(count == 1 for ratio, count in counts.items() if ratio > threshold.ratio)


def test_report_rows_against_hand_analysis(solved_once, monkeypatch):
    values = study.AS_DRAWN

    # shorten the threshold sweep
    sweep = study.thresholds
    monkeypatch.setattr(study, "thresholds",
                        lambda values, progress=None: sweep(values, ratios=np.array([1.56, 1.54]), progress=progress))

    # write the report
    print("writing the report")
    rows = report_rows(study.report_rst(values, progress=print))

    for load in study.LOADS:
        for model, nodes in (("Fig. 2", fig2_nodes), ("as drawn", drawn_nodes)):
            zeros, crossing, margin = rows[(f"{load * 1e12:g} pF", model)]
            print(f"{load * 1e12:g} pF {model}: {zeros} | {crossing} | {margin}")

            # compare zeros and half-planes
            expected = [(megahertz(z), "RHP" if z > 0 else "LHP") for z in real_zeros(nodes, values, load)]
            written = [(float(entry.split()[0]), entry.split()[2]) for entry in zeros.split(", ")]
            print(f"  by hand: {', '.join(f'{f:.4g} MHz {side}' for f, side in expected)}")
            assert [side for _, side in written] == [side for _, side in expected]
            assert [f for f, _ in written] == pytest.approx([f for f, _ in expected], rel=6e-3)

            # compare crossing and margin
            w = unity_crossings(nodes, values, load)[0]
            hand_margin = phase_margin(nodes, values, load, w)
            print(f"  by hand: {megahertz(w):.4g} MHz, {hand_margin:.2f} deg")
            assert crossing != "none"
            assert float(crossing.split()[0]) == pytest.approx(megahertz(w), rel=6e-3)
            assert float(margin.split()[0]) == pytest.approx(hand_margin, abs=0.1)
