"""The linearised transistor netlist and the rule that matches its roots to the model's"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from ensign_poles.gmid.sweep import model_library
from ensign_poles.sizing import linearise
from ensign_poles.sizing.linearise import LineariseError, Network, fit, pencil, read_instances, read_printed
from ensign_poles.sizing.report import (LINEAR_BAND, LINEAR_DB, LINEAR_DEG, ROOT_TOLERANCE, fit_rule, pm_rule,
                                        root_rule)
from ensign_poles.sizing.report_match import DOUBLET, Picked, RootPair, compare, doublets, nearest_zero, pick
from ensign_poles.spice.runner import SpiceError, run_ngspice

from conftest import CASES


# an RC ladder solved by the pencil and by hand
def ladder(r1=1e3, c1=1e-9, r2=2e3, c2=0.5e-9) -> Network:
    network = Network()
    network.branch(network.g, "inn", "n1", 1 / r1)
    network.branch(network.c, "n1", "0", c1)
    network.branch(network.g, "n1", "out", 1 / r2)
    network.branch(network.c, "out", "0", c2)
    return network


def test_rc_ladder_poles_and_transfer_by_hand():
    r1, c1, r2, c2 = 1e3, 1e-9, 2e3, 0.5e-9
    system = pencil(ladder(r1, c1, r2, c2), held=())
    # 1 / (s^2 r1 r2 c1 c2 + s (r1 c1 + r2 c2 + r1 c2) + 1)
    a, b = r1 * r2 * c1 * c2, r1 * c1 + r2 * c2 + r1 * c2
    hand = sorted(np.roots([a, b, 1]), key=abs)
    poles = system.poles()
    print(f"poles {poles} rad/s, by hand {hand}")
    assert len(poles) == 2 and poles == pytest.approx(hand, rel=1e-9)
    assert len(system.zeros()) == 0
    s = 2j * math.pi * 1e5
    assert system.transfer([1e5])[0] == pytest.approx(1 / (a * s * s + b * s + 1), rel=1e-9)


def test_lead_network_zero_and_pole_by_hand():
    # R and C in parallel from inn to out, R2 from out to ground: zero at -1/(R C), pole at -(R + R2)/(R R2 C)
    r, c, r2 = 1e4, 1e-10, 5e3
    network = Network()
    network.branch(network.g, "inn", "out", 1 / r)
    network.branch(network.c, "inn", "out", c)
    network.branch(network.g, "out", "0", 1 / r2)
    system = pencil(network, held=())
    print(f"poles {system.poles()}, zeros {system.zeros()}")
    assert system.zeros() == pytest.approx([-1 / (r * c)], rel=1e-9)
    assert system.poles() == pytest.approx([-(r + r2) / (r * r2 * c)], rel=1e-9)
    assert system.transfer([0.0])[0].real == pytest.approx(r2 / (r + r2), rel=1e-12)


def test_load_is_added_to_a_copy():
    base = ladder()
    loaded = linearise.with_load(base, 2e-12)
    assert loaded.c[("out", "out")] == pytest.approx(base.c[("out", "out")] + 2e-12)
    assert base.c[("out", "out")] == pytest.approx(0.5e-9)


def test_pencil_needs_its_nodes():
    with pytest.raises(LineariseError, match="no node nowhere"):
        pencil(ladder(), held=(), output="out", source="nowhere")
    network = Network()
    network.branch(network.g, "inn", "out", 1e-3)
    with pytest.raises(LineariseError, match="no conductance or no capacitance"):
        pencil(network, held=()).poles()


# the asymmetric capacitances, against ngspice
@pytest.fixture(scope="module")
def common_source(tmp_path_factory, sky130):
    """The linearisation's output and .ac of tests/cases/linearise_cs.sp at tt, each run in its own folder."""
    folder = tmp_path_factory.mktemp("linearise_cs")
    netlist = (CASES / "linearise_cs.sp").resolve()
    lines = [f".lib {model_library(sky130)} tt", f".include {netlist}", "vdd vdd 0 1.8", "vss vss 0 0"]
    ports, instances = read_instances(netlist, "cs")
    deck = linearise.linearise_deck(lines + ["vin inn 0 dc 0.75", "xdut vdd vss inn out cs"], instances, ports,
                                    sky130, "the common-source case")
    output = run_ngspice(deck, folder / "linear", linearise.FINISHED, name="linear.spice")
    ac = "\n".join(["* .ac of the common-source case", *lines, "vin inn 0 dc 0.75 ac 1", "xdut vdd vss inn out cs",
                    ".control", "set num_threads=1", "set wr_singlescale", "ac dec 20 1 1e9", "wrdata cs.txt v(out)",
                    'echo "ac finished"', ".endc", ".end"]) + "\n"
    run_ngspice(ac, folder / "ac", "ac finished", name="ac.spice")
    data = np.loadtxt(folder / "ac" / "cs.txt")
    return output, ports, instances, data[:, 0], -(data[:, 1] + 1j * data[:, 2])


def fit_of(common_source, sky130, output=None):
    text, ports, instances, frequency, loop = common_source
    network = linearise.network_from_output(output or text, sky130, ports, instances)
    return fit(pencil(network, held=("vdd", "vss")), frequency, loop, *LINEAR_BAND)


def test_common_source_follows_ac(common_source, sky130):
    decibels, degrees = fit_of(common_source, sky130)
    print(f"the linearised common-source stage lies {decibels:.3g} dB and {degrees:.3g} deg from .ac")
    assert decibels <= 1e-3 and degrees <= 1e-2


def test_series_resistances_count(common_source, sky130):
    # M2's rsh nrs is 117 Ohm and its gm 42 uS: without the series resistances the gain moves by about 0.4 %
    text = re.sub(r"^(\s*rsh\s+)[-+0-9.eE]+\s*$", r"\g<1>0", common_source[0], flags=re.M)
    assert text != common_source[0]
    found = fit_of(common_source, sky130, text)
    print(f"without the series resistances the stage lies {found[0]:.3g} dB from .ac")
    assert found[0] > 0.02


def test_dropping_cdg_misses_ac(common_source, sky130):
    # cdg of M1 is about 80 times its cgd in saturation; a stamp without it must fail the fit rule
    text = common_source[0]
    lines = [line for line in text.splitlines() if not re.search(r"xm1\.\S+\[cdg\]", line)]
    lines.insert(0, f"{linearise.mos_path(common_source[2][0])}[cdg] = 0")
    found = fit_of(common_source, sky130, "\n".join(lines))
    print(f"without cdg the stage lies {found[0]:.3g} dB and {found[1]:.3g} deg from .ac")
    assert fit_rule(found) != []
    assert fit_rule(fit_of(common_source, sky130)) == []



# garbled or missing operating points
def test_missing_value_fails(common_source, sky130):
    text = common_source[0]
    cut = "\n".join(line for line in text.splitlines() if "[gmbs]" not in line or "xm2" not in line)
    with pytest.raises(LineariseError, match="lacks gmbs of XM2"):
        fit_of(common_source, sky130, cut)


@pytest.mark.parametrize("text, message", [
    ("@m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm] = 1e-5\n", "stops before the end"),
    (f"@m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm] = abc\nprobes\n{linearise.FINISHED}\n", "unreadable value"),
    (f"@m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm] = nan\nprobes\n{linearise.FINISHED}\n", "not a number"),
    ("", "stops before the end"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(LineariseError, match=message):
        read_printed(text)


def test_reverse_mode_is_refused(common_source, sky130):
    text = re.sub(r"(xm1\.\S+\[vds\] = )(\S+)", r"\1-0.5", common_source[0])
    assert text != common_source[0]
    with pytest.raises(LineariseError, match="reverse mode"):
        fit_of(common_source, sky130, text)


def test_netlist_errors(tmp_path, sky130):
    with pytest.raises(LineariseError, match="does not exist"):
        read_instances(tmp_path / "none.sp")
    bad = tmp_path / "bad.sp"
    bad.write_text(".subckt holdamp a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(LineariseError, match="kit subcircuits only"):
        read_instances(bad)
    bad.write_text(".subckt other a b\nX1 a b foo\n.ends\n")
    with pytest.raises(LineariseError, match="no subcircuit holdamp"):
        read_instances(bad)
    bad.write_text(".subckt holdamp a b\nX1 a b nokit_device W=1\n.ends\n")
    ports, instances = read_instances(bad)
    with pytest.raises(LineariseError, match="neither a MOS nor a passive"):
        linearise.is_mos(sky130, instances[0])


def test_probe_must_conserve_current():
    instance = linearise.Instance("XC1", ("a", "b"), "sky130_fd_pr__cap_mim_m3_1", {})
    good = {"real(vp1_1_1#branch)": -1e-3, "imag(vp1_1_1#branch)": -2e-6, "real(vp1_1_2#branch)": 1e-3,
            "imag(vp1_1_2#branch)": 2e-6, "real(vp1_2_1#branch)": 1e-3, "imag(vp1_2_1#branch)": 2e-6,
            "real(vp1_2_2#branch)": -1e-3, "imag(vp1_2_2#branch)": -2e-6}
    network = Network()
    linearise.stamp_probe(network, good, 1, instance, ["a", "b"])
    assert network.g[("a", "a")] == pytest.approx(1e-3) and network.g[("a", "b")] == pytest.approx(-1e-3)
    assert network.c[("a", "a")] == pytest.approx(2e-6 / (2 * math.pi * linearise.PROBE_HZ))
    rounded = dict(good, **{"real(vp1_1_2#branch)": 1.0000001e-3})
    with pytest.raises(LineariseError, match="does not conserve current"):
        linearise.stamp_probe(Network(), rounded, 1, instance, ["a", "b"])
    missing = {key: value for key, value in good.items() if key != "imag(vp1_2_2#branch)"}
    with pytest.raises(LineariseError, match="printed no current at terminal 2 with terminal 2 driven"):
        linearise.stamp_probe(Network(), missing, 1, instance, ["a", "b"])


def test_sheet_resistance_is_read_and_garbled_fails():
    path = "@m.xdut.xm1.msky130_fd_pr__nfet_01v8"
    before, _ = read_printed(f"rsh of {path}\n model x\n rsh 461.32\nprobes\n{linearise.FINISHED}\n")
    assert before[f"{path}[rsh]"] == 461.32
    with pytest.raises(LineariseError, match="unreadable value"):
        read_printed(f"rsh of {path}\n rsh abc\nprobes\n{linearise.FINISHED}\n")


# the fit rule, just inside and past
@pytest.mark.parametrize("found, holds", [
    ((0.99 * LINEAR_DB, 0.0), True), ((1.01 * LINEAR_DB, 0.0), False),
    ((0.0, 0.99 * LINEAR_DEG), True), ((0.0, 1.01 * LINEAR_DEG), False), ((math.nan, 0.0), False),
])
def test_fit_rule(found, holds):
    assert (fit_rule(found) == []) == holds


# the matching rule
POLES = [-70.0, -2.0e6, -2.1e6, -5e6 + 2e7j, -5e6 - 2e7j, -1.7e6, -8e7, -4e9]
ZEROS = [-1.95e6, -1.8e6 + 0.3e6j, -1.8e6 - 0.3e6j, 4e7, -6e6, 9e9]


def test_doublets_in_both_orders():
    found = []
    for order in (1, -1):
        picked = pick(np.array(POLES[::order]), np.array(ZEROS[::order]))
        found.append(picked)
        print(picked)
    assert found[0] == found[1]
    picked = found[0]
    # nearest first: 2.0e6 with 1.95e6 (2.5 %); 2.1e6 and 1.7e6 find 1.95e6 taken (7.1 % and 14.7 %), and
    # 1.7e6 takes the complex pair at 1.8e6 + 0.3e6 j (18.6 %), while 2.1e6 lies 20.2 % from it
    assert picked.doublets == [(-1.7e6, -1.8e6 + 0.3e6j), (-2.0e6, -1.95e6)]
    assert picked.dominant == -70 and picked.pair == (-5e6 + 2e7j, -5e6 - 2e7j)
    assert picked.third == -2.1e6 and picked.other_poles == [-8e7, -4e9]
    assert picked.zeros == {"LHP": -6e6, "RHP": 4e7}


@pytest.mark.parametrize("share, paired", [(0.99 * DOUBLET, True), (1.01 * DOUBLET, False)])
def test_doublet_share_just_inside_and_past(share, paired):
    pole = -1e6
    zero = pole * (1 - share)
    found, _, _ = doublets([pole], [zero])
    assert bool(found) == paired


def test_pair_of_real_poles_and_no_dominant():
    picked = pick(np.array([-1e2, -3e7, -1e7, -9e8]), np.array([5e8]))
    assert picked.pair == (-1e7, -3e7) and picked.third == -9e8
    with pytest.raises(SpiceError, match="not a real pole in the left half-plane"):
        pick(np.array([1e2, -1e7, -2e7]), np.array([5e8]))
    with pytest.raises(SpiceError, match="too few for a pair"):
        pick(np.array([-1e2, -1e7]), np.array([5e8]))


def test_nearest_zero_in_both_orders():
    zeros = [-5e6, -6.2e6 + 0.5e6j, -6.2e6 - 0.5e6j, -2e5, 3e7]
    for order in (1, -1):
        assert nearest_zero(-5.9e6, zeros[::order], "LHP") == -6.2e6 + 0.5e6j
        assert nearest_zero(-5.4e6, zeros[::order], "LHP") == -5e6
        assert nearest_zero(3.3e7, zeros[::order], "RHP") == 3e7
    assert nearest_zero(3.3e7, [-1e6], "RHP") is None


def test_root_errors_against_a_hand_calculation():
    # model: wp1 100, pair -3e6 +- 4e6 j (w0 5e6, Q 5/6), LHP zero 2e7, RHP zero 5e7
    # netlist: wp1 80, pair -3.2e6 +- 2.4e6 j (w0 4e6, Q 4/6.4), zeros -2.5e7 and 4e7
    model = Picked(-100 + 0j, (-3e6 + 4e6j, -3e6 - 4e6j), -1e7 + 0j, {"LHP": -2e7 + 0j, "RHP": 5e7 + 0j})
    found = Picked(-80 + 0j, (-3.2e6 + 2.4e6j, -3.2e6 - 2.4e6j), -1.25e7 + 0j)
    pairs, missing = compare(model, found, [-2.5e7, 4e7, -9e8])
    errors = {name: pair.error for name, pair in pairs.items()}
    print(errors, missing)
    assert missing == []
    assert errors["wp1"] == pytest.approx(100 / 80 - 1)
    assert errors["w0"] == pytest.approx(5 / 4 - 1)
    assert errors["Q"] == pytest.approx((5 / 6) / (4 / 6.4) - 1)
    assert errors["third pole"] == pytest.approx(1 / 1.25 - 1)
    assert errors["LHP zero"] == pytest.approx(2 / 2.5 - 1)
    assert errors["RHP zero"] == pytest.approx(5 / 4 - 1)
    _, missing = compare(model, found, [-2.5e7])
    assert missing and "no RHP zero" in missing[0]


@pytest.mark.parametrize("name", sorted(ROOT_TOLERANCE))
def test_root_rule_just_inside_and_past(name):
    limit = ROOT_TOLERANCE[name]
    for sign in (1, -1):
        inside = {name: RootPair(name, 1 + sign * 0.99 * limit, 1.0)}
        past = {name: RootPair(name, 1 + sign * 1.01 * limit, 1.0)}
        assert root_rule(inside, []) == []
        problems = root_rule(past, [])
        print(problems)
        assert problems and name in problems[0]
    assert root_rule({}, ["the linearised netlist has no LHP zero"]) != []
    assert root_rule({name: RootPair(name, 1.0, 0.0)}, []) != []


def test_third_pole_is_not_held():
    assert root_rule({"third pole": RootPair("third pole", 2.0, 1.0)}, []) == []


def test_margin_against_the_linearised_netlist():
    problems = pm_rule([(2e6, 78.0)], [(2e6, 74.9)], against="the linearised netlist", crossing=math.inf)
    assert problems and "the linearised netlist" in problems[0]
    assert pm_rule([(3e6, 78.0)], [(2e6, 75.1)], against="the linearised netlist", crossing=math.inf) == []


def test_case_file_is_a_kit_circuit():
    ports, instances = read_instances(CASES / "linearise_cs.sp", "cs")
    assert ports == ["vdd", "vss", "inn", "out"] and [i.name for i in instances] == ["XM1", "XM2"]
    assert Path(CASES / "linearise_cs.sp").read_text().startswith("* Common-source stage")
