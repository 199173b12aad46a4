"""Shared parts of the sizing tests"""

import math
import tomllib
from pathlib import Path

import pytest

from ensign_poles.sizing.design import Device, Limits, read_design, read_limits
from ensign_poles.sizing.predict import Prediction
from ensign_poles.sizing.rc import LOADS as RC_LOADS, RcRow
from ensign_poles.sizing.rc import judge as judge_rc

ROOT = Path(__file__).parent.parent
DESIGN = ROOT / "designs" / "holdamp" / "sky130"
LIMITS = ROOT / "signoff" / "holdamp_sky130.limits.toml"
KINDS = ("nfet", "pfet", "pfet_lvt")

# relative step past and inside each limit
NUDGE = 1e-3

# the rows and margins of the judge cases
ROWS = Limits(corners=[], supply_ua=10.0, gain_db=60.0, gbw_mhz=1.0, pm_deg=55.0, source="judge cases")
MARGINS = {"gbw": 1.2, "pm_deg": 15.0, "ratio": 1.3, "saturation_mv": 50.0}

def prediction(**change) -> Prediction:
    """A prediction that meets every row of ROWS with MARGINS, changed where given."""
    base = dict(corner="tt", load=1e-12, gain_db=80.0, crossings=[(2e6, 80.0)])
    return Prediction(**(base | change))


@pytest.fixture(scope="module")
def design():
    return read_design(DESIGN / "design.toml")


@pytest.fixture(scope="module")
def limits():
    return read_limits(LIMITS)


@pytest.fixture(scope="module")
def committed_sizes():
    return tomllib.loads((DESIGN / "sizes.toml").read_text())


@pytest.fixture(scope="module")
def devices(design, committed_sizes):
    """The devices of the committed sizes.toml with the Vds and Vsb estimates of the design file."""
    found = {}
    for name, entry in committed_sizes["device"].items():
        choice = design.devices[name]
        found[name] = Device(name, entry["kind"], float(entry["l"]), int(entry["fingers"]), entry["current_ua"] * 1e-6,
                             float(choice["vds"]), float(choice["vsb"]), entry["rule"],
                             float(entry.get("gm_id_tt", math.nan)))
    return found


def sweep_row(choice, least_gm: float, limits: Limits, **change) -> RcRow:
    """A judged row of the Rc sweep with its least gain margin at the last corner and CL 5 pF, where its figures
    are changed as given; unchanged, it holds every binding row."""
    corners = [corner.name for corner in limits.corners]
    figures = {(corner, load): {"idd_ua": [8.0], "gain_db": [85.0], "gbw_mhz": [2.0], "pm_deg": [75.0],
                                "gm_db": [least_gm + 3.0]} for corner in corners for load in RC_LOADS}
    figures[(corners[-1], RC_LOADS[-1])] |= {"gm_db": [least_gm]} | change
    return judge_rc(RcRow(choice, figures), limits, corners)
