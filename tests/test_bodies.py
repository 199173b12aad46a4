"""Noise of the res_xhigh_po bodies by hand"""

import math
import re
import tomllib
from pathlib import Path

import pytest

from benchdecks import DESIGN, kit_header
from ensign_poles.cli import main
from ensign_poles.sizing.bodies import (BAND, Body, BodyError, Point, body_noise, budget, flat_noise, rc_band_power,
                                        read_bodies, read_values, thermal_density, total_with_bodies)
from ensign_poles.sizing.rc import body_ohm
from ensign_poles.spice.runner import run_ngspice

from conftest import CASES

ROOT = Path(__file__).parent.parent
LIMITS = ROOT / "signoff" / "holdamp_sky130.limits.toml"
FINISHED = "bodies finished"
FIGURE = re.compile(r"^(\S+) = (\S+)\s*$")

# the one-resistor run of the kit's narrowest body
NARROW_L = 10.0
NARROW_BAND = (1e3, 1e4)


def figures(output: str) -> dict[str, float]:
    """Every 'name = number' line that ngspice printed."""
    found = {}
    for line in output.splitlines():
        if match := FIGURE.match(line.strip()):
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pytest.fail(f"ngspice printed '{line.strip()}', which is not a number")
    return found


# 4kTR by hand
def test_thermal_density_by_hand():
    # 4 x 1.380649e-23 J/K x 300.15 K x 73.5 kOhm, and over 1 kHz to 10 kHz
    density = thermal_density(73.5e3, 27.0)
    print(f"4kTR of 73.5 kOhm at 27 C: {density:.6e} V^2/Hz, {flat_noise(73.5e3, 27.0, NARROW_BAND) * 1e6:.4f} uVrms")
    assert density == pytest.approx(1.218341284e-15, rel=1e-9)
    assert flat_noise(73.5e3, 27.0, NARROW_BAND) == pytest.approx(3.311354943e-6, rel=1e-9)


def test_rc_body_by_hand(sky130):
    # w' = 5.73 - 0.056 = 5.674 um; 2000 x (0.5 - 0.0592) / 5.674 = 155.37540 plus 2 x 188.2 / (5.674 + 1.41) = 53.13382
    ohm = body_ohm(sky130, 5.73, 0.5)
    assert ohm == pytest.approx(208.5092192, rel=1e-9)

    # (1e18 - 1) / (3 x 2.092033772 MHz^2) of |f / fu|^2 over the band, times 4kTR at 27 C
    assert rc_band_power(2.092033772e6) == pytest.approx(76162.53014, rel=1e-9)
    found = body_noise(Body("XRC_1", "out", "vr", 5.73, 0.5, ohm), 27.0, 2.092033772e6)
    print(f"Rc of {ohm:.2f} Ohm at tt with a crossing of 2.092 MHz: {found * 1e6:.4f} uVrms")
    assert found == pytest.approx(0.5130670488e-6, rel=1e-9)


def test_rc_band_power_needs_a_crossing():
    for crossing in (0.0, -1e6, math.nan):
        with pytest.raises(BodyError, match="unity crossing") as caught:
            rc_band_power(crossing)
        print(caught.value)


# the total with the bodies against the row's 100 uV
@pytest.mark.parametrize("bodies_uv, total_uv, hidden", [(4.5, 100.0013, True), (4.4, 99.99685, False)],
                         ids=["past", "inside"])
def test_total_with_bodies(bodies_uv, total_uv, hidden):
    # 99.9^2 + 4.5^2 = 10000.26 and 99.9^2 + 4.4^2 = 9999.37 uV^2
    point = Point("schematic", "tt", "1p", 99.9e-6, 2e6, {"XRC_1": bodies_uv * 1e-6}, 100e-6)
    print(f"signoff 99.9 uV, bodies {bodies_uv} uV, total {point.total * 1e6:.5f} uV")
    assert total_with_bodies(99.9, [bodies_uv]) == pytest.approx(total_uv, abs=1e-5)
    assert point.total == pytest.approx(total_uv * 1e-6, abs=1e-11)
    assert point.hidden_miss is hidden


def test_total_adds_every_body_in_power():
    assert total_with_bodies(3.0, [2.0, 2.0, 2.0 * math.sqrt(2)]) == pytest.approx(5.0, rel=1e-12)


def test_signoff_miss_is_no_hidden_miss():
    point = Point("schematic", "ss_hot", "5p", 100.1e-6, 2e6, {"XRC_1": 0.5e-6}, 100e-6)
    print(f"signoff {point.signoff * 1e6:.1f} uV, total {point.total * 1e6:.4f} uV")
    assert not point.hidden_miss


# the netlist reader
def test_read_bodies_committed(sky130):
    sizes = tomllib.loads((DESIGN / "sizes.toml").read_text())["rc"]
    bodies = read_bodies(sky130, DESIGN / "holdamp.spice")
    for body in bodies:
        print(body)
    assert len(bodies) == int(sizes["units"])
    assert all((body.w, body.l) == (float(sizes["w"]), float(sizes["l"])) for body in bodies)
    assert sum(body.ohm for body in bodies) == pytest.approx(float(sizes["ohm"]), rel=5e-4)
    assert bodies[0].plus == "out" and bodies[-1].minus == "vr"


def test_read_bodies_series(sky130):
    bodies = read_bodies(sky130, CASES / "bodies_series.spice")
    print(bodies)
    assert [body.name for body in bodies] == ["XRC_1", "XRC_2", "XRC_3"]
    assert all(body.ohm == pytest.approx(body_ohm(sky130, 0.35, 0.5), rel=1e-12) for body in bodies)


@pytest.mark.parametrize("name, reason", [
    ("bodies_no_length.spice", r"must give W and L and nothing else"),
    ("bodies_garbled_length.spice", r"needs numbers for W and L"),
    ("bodies_no_model.spice", r"'XRC_1 out vr vss W=5\.73 L=0\.5' must give W and L and nothing else"),
    ("bodies_wrong_model.spice", r"XRC_1 has the model sky130_fd_pr__res_xhigh_po_5p73, where W 0\.35 um needs "
                                 r"sky130_fd_pr__res_xhigh_po_0p35"),
    ("bodies_multiplier.spice", r"must give W and L and nothing else"),
    ("bodies_continued.spice", r"'\+ mult=2' continues a body of Rc, which must stand on one line"),
    ("bodies_broken_chain.spice", r"the bodies XRC_1, XRC_2 do not form one chain from out to the bottom plate of Cc"),
    ("bodies_outside_rc.spice", r"'XRB_1 ibias vb vss .*' is not a res_xhigh_po body of Rc"),
    ("bodies_none.spice", r"has no res_xhigh_po body of Rc"),
    ("no_such_netlist.spice", r"cannot be read"),
])
def test_read_bodies_faults(sky130, name, reason):
    with pytest.raises(BodyError) as caught:
        read_bodies(sky130, CASES / name)
    print(caught.value)
    assert re.search(reason, str(caught.value)), str(caught.value)


# the sign-off report reader
def test_read_values():
    found = read_values(CASES / "bodies_values.csv")
    print(len(found), "figures")
    assert len(found) == 20
    assert found[("noise", "schematic", "tt", "1p")] == pytest.approx(382.35022064e-6, rel=1e-12)
    assert found[("gbw", "schematic", "ff_cold", "5p")] == pytest.approx(2.643273887e6, rel=1e-12)


@pytest.mark.parametrize("name, reason", [
    ("no_such_values.csv", r"does not exist"),
    ("bodies_values_empty.csv", r"has no rows under the columns"),
    ("bodies_values_no_unit_column.csv", r"has no rows under the columns row, where, value, unit, netlist"),
    ("bodies_values_garbled_value.csv", r"bodies_values_garbled_value\.csv:\d+: the noise figure '349\.5O347629' is "
                                        r"not a positive number"),
    ("bodies_values_garbled_where.csv", r"'ff_hot cload 1p vcm=0\.4' is not a corner followed by name=value"),
    ("bodies_values_short_line.csv", r"the noise line does not have the columns"),
    ("bodies_values_wrong_unit.csv", r"the noise figure is in 'mV', not uV"),
    ("bodies_values_twice.csv", r"the noise figure at schematic 'ff_cold cload=1p vcm=0\.4' is given twice"),
    ("bodies_values_no_noise.csv", r"has no noise figure"),
])
def test_read_values_faults(name, reason):
    with pytest.raises(BodyError) as caught:
        read_values(CASES / name)
    print(caught.value)
    assert re.search(reason, str(caught.value)), str(caught.value)


@pytest.mark.parametrize("name, reason", [
    ("bodies_values_no_point.csv", r"has no noise figure at schematic ff_cold at CL 5pF"),
    ("bodies_values_no_crossing.csv", r"has no gbw figure at schematic ss_hot at CL 5pF"),
])
def test_budget_needs_every_point(sky130, name, reason):
    with pytest.raises(BodyError, match=reason) as caught:
        budget(sky130, DESIGN / "holdamp.spice", CASES / name, LIMITS)
    print(caught.value)


def test_budget_every_corner_and_load(sky130):
    points = budget(sky130, CASES / "bodies_series.spice", CASES / "bodies_values.csv", LIMITS)
    for point in points:
        print(point.corner, point.load, f"{point.signoff * 1e6:.3f} uV, total {point.total * 1e6:.3f} uV")
    assert [(p.corner, p.load) for p in points] == [(corner, load) for corner in
                                                     ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold") for load in
                                                     ("1p", "5p")]
    # each body of 0.35 by 0.5 um is 3475.207 Ohm; sqrt(4k x 300.15 K x 3475.207 x 76162.53) = 2.0946035 uV
    tt = points[0]
    assert len(tt.bodies) == 3 and tt.bodies["XRC_1"] == pytest.approx(2.094603535e-6, rel=1e-8)
    assert all(p.total > p.signoff for p in points) and not any(p.hidden_miss for p in points)


# the command, with signoff's figure at tt and CL 1 pF near the row
def report_with(tmp_path: Path, tt_uv: float) -> Path:
    lines = []
    for line in (CASES / "bodies_values.csv").read_text().splitlines():
        row, where, value, *rest = line.split(",")
        if row == "noise":
            value = f"{tt_uv:.6f}" if where.startswith("tt cload=1p ") else "90"
        lines.append(",".join([row, where, value, *rest]))
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("tt_uv, code", [(99.94, 1), (99.93, 0)], ids=["past", "inside"])
def test_command_hidden_miss(tmp_path, monkeypatch, capsys, tt_uv, code):
    # three bodies of 3475.2 Ohm add 3.628 uV at tt with CL 1 pF, so 99.94 uV becomes 100.006 uV and 99.93 uV 99.996 uV
    monkeypatch.chdir(ROOT)
    found = main(["bodies", "--kit", "sky130", "--values", str(report_with(tmp_path, tt_uv)),
                  "--netlist", str(CASES / "bodies_series.spice")])
    output = capsys.readouterr().out
    print(output)
    assert found == code
    tt = next(line for line in output.splitlines() if line.startswith("schematic  tt         1p"))
    assert ("misses with the bodies" in tt) is (code == 1)


def test_command_signoff_miss(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    found = main(["bodies", "--kit", "sky130", "--values", str(CASES / "bodies_values.csv")])
    output = capsys.readouterr().out
    print(output)
    assert found == 0 and output.count("misses in signoff") == 10


@pytest.mark.parametrize("name", ["no_such_values.csv", "bodies_values_garbled_value.csv", "bodies_values_empty.csv"])
def test_command_bad_report(monkeypatch, capsys, name):
    monkeypatch.chdir(ROOT)
    found = main(["bodies", "--kit", "sky130", "--values", str(CASES / name)])
    error = capsys.readouterr().err
    print(found, error)
    assert found == 2 and "sign-off report" in error


def test_command_unknown_kit(capsys):
    found = main(["bodies", "--kit", "nokit", "--values", str(CASES / "bodies_values.csv")])
    error = capsys.readouterr().err
    print(found, error)
    assert found == 2 and "nokit" in error


# ngspice and the kit's body
def test_kit_body_has_no_noise(tmp_path):
    deck = "\n".join([
        "* one res_xhigh_po_0p35 body of 0.35 by 10 um in .noise",
        kit_header("tt", 27)[0], ".temp 27",
        "vin a 0 dc 0 ac 1", f"xr a out 0 sky130_fd_pr__res_xhigh_po_0p35 l={NARROW_L:g}",
        "vt b 0 dc 0.1", f"xt b 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={NARROW_L:g}",
        ".control", "set num_threads=1", "op", "let r_ohm = -0.1/i(vt)", "print r_ohm",
        f"noise v(out) vin dec 100 {NARROW_BAND[0]:g} {NARROW_BAND[1]:g}", "setplot noise2",
        "let noise_uvrms = onoise_total*1e6", "print noise_uvrms", f'echo "{FINISHED}"', ".endc", ".end", ""])
    found = figures(run_ngspice(deck, tmp_path / "narrow", FINISHED, name="narrow.spice"))
    ohm, noise = found["r_ohm"], found["noise_uvrms"] * 1e-6
    hand = flat_noise(ohm, 27.0, NARROW_BAND)
    print(f"ngspice: {ohm / 1e3:.2f} kOhm and {noise * 1e6:.3f} uVrms from 1 kHz to 10 kHz; 4kTR: {hand * 1e6:.3f} uVrms")
    assert 60e3 < ohm < 90e3, f"the 0.35 by 10 um body is {ohm:.0f} Ohm"
    assert noise < 0.5 * hand, (f"ngspice now gives {noise * 1e6:.3f} uVrms for the body against {hand * 1e6:.3f} uVrms "
                                f"of 4kTR, so the kit seems to give the body its noise; count it no more by hand")


def test_rc_transfer_against_a_linear_resistor(sky130, tmp_path):
    # Rc's bodies as linear resistors of the same value, whose noise ngspice does give
    bodies = read_bodies(sky130, DESIGN / "holdamp.spice")
    netlist = []
    for line in (DESIGN / "holdamp.spice").read_text().splitlines():
        body = next((body for body in bodies if line.upper().startswith(body.name + " ")), None)
        netlist.append(f"R{body.name[1:]} {body.plus} {body.minus} {body.ohm:.6g}" if body else line)
    (tmp_path / "linear.spice").write_text("\n".join(netlist) + "\n")

    # the follower at tt with CL 1 pF, each resistor's density at 1 kHz and its total over the band
    names = [f"r.xdut.r{body.name[1:].lower()}" for body in bodies]
    lines = ["* follower with a linear Rc in .noise", *kit_header("tt", 27)[:3], f".include {tmp_path / 'linear.spice'}",
             "vdd vdd 0 1.8", "vss vss 0 0", "vin inp 0 dc 0.4 ac 1", "iref vdd ibias {ibias}",
             "xdut vdd vss inp out out ibias holdamp", "cl out 0 1p", ".control", "set num_threads=1", "unset sqrnoise",
             f"noise v(out) vin dec 100 {BAND[0]:g} {BAND[1]:g} 1", "setplot noise1", "let at_hz = frequency[300]",
             "print at_hz"]
    for k, name in enumerate(names):
        lines += [f"let density_{k} = onoise_{name}[300]", f"print density_{k}"]
    lines += ["setplot noise2"]
    for k, name in enumerate(names):
        lines += [f"let total_{k} = onoise_total_{name}", f"print total_{k}"]
    lines += [f'echo "{FINISHED}"', ".endc", ".end", ""]
    found = figures(run_ngspice("\n".join(lines), tmp_path / "linear", FINISHED, name="linear.spice"))

    # fu from the density at 1 kHz, where |H| = f / fu, then the hand count over the band
    ohm = sum(body.ohm for body in bodies)
    density = math.sqrt(sum(found[f"density_{k}"] ** 2 for k in range(len(bodies))))
    spice = math.sqrt(sum(found[f"total_{k}"] ** 2 for k in range(len(bodies))))
    crossing = math.sqrt(thermal_density(ohm, 27.0)) * found["at_hz"] / density
    hand = math.sqrt(sum(body_noise(body, 27.0, crossing) ** 2 for body in bodies))
    print(f"Rc {ohm:.1f} Ohm: {density * 1e12:.4f} pV/rtHz at {found['at_hz']:g} Hz, fu {crossing / 1e6:.3f} MHz, "
          f"ngspice {spice * 1e6:.4f} uVrms, by hand {hand * 1e6:.4f} uVrms, flat 4kTR "
          f"{flat_noise(ohm, 27.0, BAND) * 1e6:.3f} uVrms")
    assert found["at_hz"] == pytest.approx(1e3, rel=1e-9)
    assert 1e6 < crossing < 4e6
    assert spice <= hand <= 1.10 * spice
