"""Noise and offset against the stretch rows"""

import math
from pathlib import Path

import pytest

from ensign_poles.sizing.design import SizingError
from ensign_poles.sizing.objectives import largest, noise_objective, offset_objective, stretch_limits

ROOT = Path(__file__).parent.parent
LIMITS = ROOT / "signoff" / "holdamp_sky130.limits.toml"

# relative step past and inside each limit
NUDGE = 1e-3

PARTS = {"input pair": 1.0, "folding sinks": 4.0, "mirror": 2.0}


def test_stretch_limits_of_the_specification():
    found = stretch_limits(LIMITS)
    print(found)
    assert found == pytest.approx({"noise": 100e-6, "offset_sigma": 2e-3})


@pytest.mark.parametrize("text, reason", [
    ("[[spec]]\nname = \"noise\"\nfigure = \"noise.noise_uvrms\"\nmax = 100\n", r"no row offset_sigma"),
    ("[[spec]]\nname = \"noise\"\nfigure = \"noise.noise_uvrms\"\nmax = \"100\"\n[[spec]]\nname = \"offset_sigma\"\n"
     "figure = \"offset.offset_mv\"\nmax = 2\n", r"row noise needs a positive max in uV"),
    ("[[spec]]\nname = \"noise\"\nfigure = \"noise.noise_uvrms\"\nmax = 100\n[[spec]]\nname = \"offset_sigma\"\n"
     "figure = \"loop.pm_deg\"\nmax = 2\n", r"no row offset_sigma of the figure offset\.offset_mv"),
    ("[[spec]\n", r"not valid TOML"),
], ids=["missing_row", "garbled_max", "wrong_figure", "garbled_file"])
def test_stretch_limits_faults(tmp_path, text, reason):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match=reason) as caught:
        stretch_limits(path)
    print(caught.value)


def test_stretch_limits_of_a_missing_file(tmp_path):
    with pytest.raises(SizingError, match="does not exist"):
        stretch_limits(tmp_path / "absent.toml")


# the worst corner and the largest group, in both orders
@pytest.mark.parametrize("order", [1, -1], ids=["worst_last", "worst_first"])
def test_noise_takes_the_worst_corner(order):
    totals = dict(list({"tt": 90e-6, "ss_hot": 120e-6, "ff_cold": 80e-6}.items())[::order])
    parts = {corner: dict(list(PARTS.items())[::order]) for corner in totals}
    found = noise_objective(totals, parts, 100e-6)
    print(found)
    assert (found.where, found.value, found.largest) == ("ss_hot", 120e-6, "folding sinks")
    assert found.share == pytest.approx(4 / 7) and not found.met


@pytest.mark.parametrize("value, met", [(100e-6 * (1 + NUDGE), False), (100e-6 * (1 - NUDGE), True)],
                         ids=["past", "inside"])
def test_noise_at_the_limit(value, met):
    found = noise_objective({"tt": value}, {"tt": PARTS}, 100e-6)
    print(found)
    assert found.met is met and ("missed" in str(found)) is not met


def test_offset_sums_in_power():
    # 1, 4 and 2 mV give sqrt(1 + 16 + 4) = 4.583 mV, the sinks 16/21 of the power
    parts = {"input pair": 1e-3, "folding sinks": 4e-3, "mirror": 2e-3}
    found = offset_objective(parts, "tt", 2e-3)
    print(found)
    assert found.value == pytest.approx(math.sqrt(21) * 1e-3) and found.largest == "folding sinks"
    assert found.share == pytest.approx(16 / 21) and not found.met
    assert str(found).startswith("offset_sigma 4.58 mV at tt against at most 2 mV (missed); the folding sinks give 76.2 %")


def test_offset_just_inside():
    found = offset_objective({"input pair": 2e-3 * (1 - NUDGE)}, "tt", 2e-3)
    assert found.met and found.share == 1.0


def test_largest_takes_the_first_of_equal_parts():
    assert largest({"mirror": 2.0, "input pair": 2.0})[0] == "mirror"
    assert largest({"input pair": 2.0, "mirror": 2.0})[0] == "input pair"


@pytest.mark.parametrize("totals, parts, reason", [
    ({}, {}, "no corner"),
    ({"tt": math.nan}, {"tt": PARTS}, "not a positive number"),
    ({"tt": 0.0}, {"tt": PARTS}, "not a positive number"),
    ({"tt": 1e-4}, {}, "no groups at tt"),
    ({"tt": 1e-4}, {"tt": {"mirror": math.nan}}, "cannot be shared out"),
    ({"tt": 1e-4}, {"tt": {}}, "cannot be shared out"),
], ids=["empty", "nan", "zero", "no_groups", "nan_part", "no_parts"])
def test_noise_faults(totals, parts, reason):
    with pytest.raises(SizingError, match=reason) as caught:
        noise_objective(totals, parts, 100e-6)
    print(caught.value)
