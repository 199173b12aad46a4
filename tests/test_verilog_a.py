"""Verilog-A view of the hold amplifier against the transistor netlist"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ensign_poles.sizing.report import AC_FINISHED, ac_crossings, ac_deck, read_open_loop, read_setup
from ensign_poles.spice.runner import run_ngspice
from ensign_poles.views.verilog_a import PARAMETERS, PORTS, ViewError, va_text

ROOT = Path(__file__).parent.parent
VIEW = ROOT / "designs" / "holdamp" / "sky130" / "holdamp.va"
NETLIST = ROOT / "designs" / "holdamp" / "sky130" / "holdamp.spice"

# the view against the transistor netlist: DC gain in dB, crossing relative, phase margin in deg
GAIN_DB, CROSSING, MARGIN_DEG = 1.0, 0.10, 3.0


def test_pins_follow_the_subcircuit():
    ports = next(line.split()[2:] for line in NETLIST.read_text().splitlines() if line.startswith(".subckt holdamp"))
    module = next(line for line in VIEW.read_text().splitlines() if line.startswith("module holdamp("))
    print(module)
    assert list(PORTS) == ports
    assert module == f"module holdamp({', '.join(ports)});"


@pytest.mark.parametrize("change, message", [
    ({"gm1": float("nan")}, "not positive, finite"),
    ({"Cc": 0.0}, "not positive, finite"),
    ({"Rc": -1.0}, "not positive, finite"),
])
def test_bad_values_are_refused(change, message):
    values = {name: 1.0 for name in PARAMETERS}
    with pytest.raises(ViewError, match=message):
        va_text(values | change, "test")
    values.pop("gm2")
    with pytest.raises(ViewError, match="lack gm2"):
        va_text(values, "test")


def loop_of(folder: Path, osdi: Path, load: float) -> tuple[np.ndarray, np.ndarray]:
    """The open loop -v(out)/v(inn) of the view, driven as the prediction report drives the netlist."""
    deck = "\n".join([
        "* open loop of the Verilog-A view", ".control", f"pre_osdi {osdi}", ".endc",
        "vdd vdd 0 1.8", "vss vss 0 0", "vin inp 0 0.4", "N1 vdd vss inp inn out vdd holdamp_model",
        ".model holdamp_model holdamp", f"cl out 0 {load:g}", "lbreak out inn 1e12", "cdrive inn drive 1",
        "vdrive drive 0 dc 0 ac 1", ".control", "set num_threads=1", "set wr_singlescale", "ac dec 200 1 1e9",
        "let t = -v(out)/v(inn)", "wrdata view.txt t", 'echo "view finished"', ".endc", ".end"]) + "\n"
    run_ngspice(deck, folder, "view finished", name="view.spice")
    data = np.loadtxt(folder / "view.txt", skiprows=1, ndmin=2)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    assert shutil.which("openvaf"), "openvaf is not on the PATH, so the view cannot be compiled"
    folder = tmp_path_factory.mktemp("verilog_a")
    compiled = subprocess.run(["openvaf", str(VIEW), "-o", str(folder / "holdamp.osdi")], capture_output=True,
                              text=True)
    print(compiled.stdout[-300:], compiled.stderr[-300:])
    assert compiled.returncode == 0
    return folder / "holdamp.osdi"


@pytest.mark.parametrize("load", [1e-12, 5e-12])
def test_view_follows_the_netlist_at_tt(osdi, tmp_path, load):
    frequency, loop = loop_of(tmp_path / "view", osdi, load)
    setup = read_setup("sky130")
    corner = next(corner for corner in setup.corners if corner.name == "tt")
    run_ngspice(ac_deck(setup, corner, load), tmp_path / "netlist", AC_FINISHED, name="ac.spice")
    wanted_frequency, _, wanted = read_open_loop(tmp_path / "netlist" / "open_loop.txt")
    gain, wanted_gain = (20 * math.log10(abs(values[0])) for values in (loop, wanted))
    mine, theirs = ac_crossings(frequency, loop), ac_crossings(wanted_frequency, wanted)
    print(f"CL {load * 1e12:g} pF: view {gain:.2f} dB {mine}, netlist {wanted_gain:.2f} dB {theirs}")
    assert abs(gain - wanted_gain) <= GAIN_DB
    assert len(mine) == len(theirs) == 1
    (crossing, margin), (wanted_crossing, wanted_margin) = mine[0], theirs[0]
    assert abs(crossing / wanted_crossing - 1) <= CROSSING
    assert abs(margin - wanted_margin) <= MARGIN_DEG
