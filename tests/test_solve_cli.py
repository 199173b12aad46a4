"""The solve command as a user meets it"""

import math
import re
from pathlib import Path

import pytest

from ensign_poles.cli import main
from ensign_poles.smallsignal.network import read_model
from ensign_poles.smallsignal.poles import report
from ensign_poles.smallsignal.transfer import solve

ROOT = Path(__file__).parent.parent
BUDGET = ROOT / "designs" / "models" / "two_stage_budget.toml"
LINE = re.compile(r"^approximation (\w+) = ([-+0-9.eE]+)( \w*Hz)? \(exact ([-+0-9.eE]+)( \w*Hz)?, error ([0-9.]+) %\)$")
PREFIX = {" Hz": 1.0, " kHz": 1e3, " MHz": 1e6, " GHz": 1e9}


def test_unknown_builtin_model_is_refused(tmp_path, monkeypatch, capsys):
    print("solving builtin:nomodel")
    monkeypatch.chdir(tmp_path)
    assert main(["solve", "builtin:nomodel"]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "no built-in model 'nomodel'" in error
    for known in ("builtin:two_stage", "builtin:folded_cascode", "builtin:rnmc"):
        assert known in error
    assert "Traceback" not in error
    assert list(tmp_path.iterdir()) == []


def test_approximation_and_exact_share_their_unit(capsys):
    print(f"solving {BUDGET.name}")
    assert main(["solve", str(BUDGET)]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("approximation")]
    print("\n".join(lines))
    assert lines

    # each value against the engine's own, in rad/s for frequencies
    poles = report(solve(read_model(BUDGET)).numeric())
    for line in lines:
        match = LINE.match(line)
        assert match, f"unreadable line '{line}'"
        name, shown, unit, exact, exact_unit, _ = match.groups()
        assert unit == exact_unit, f"{name} is shown in{unit} and its exact value in{exact_unit}"
        scale = 1.0 if unit is None else 2 * math.pi * PREFIX[unit]
        assert float(shown) * scale == pytest.approx(poles.approximations[name], rel=1e-5)
        assert float(exact) * scale == pytest.approx(poles.exact[name], rel=1e-5)
