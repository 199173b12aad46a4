"""xschem symbol of the hold amplifier"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CASES

ROOT = Path(__file__).parent.parent
SYMBOL = ROOT / "designs" / "holdamp" / "sky130" / "holdamp.sym"
NETLIST = ROOT / "designs" / "holdamp" / "sky130" / "holdamp.spice"
DIRECTIONS = {"vdd": "inout", "vss": "inout", "inp": "in", "inn": "in", "out": "out", "ibias": "in"}


def pins(text: str) -> list[tuple[str, str]]:
    """(name, direction) of every pin box of a symbol, in the file's order."""
    found = []
    for line in text.splitlines():
        if line.startswith("B 5 "):
            name = re.search(r"\bname=(\S+?)[ }]", line)
            direction = re.search(r"\bdir=(\S+?)[ }]", line)
            assert name and direction, f"unreadable pin line '{line}'"
            found.append((name.group(1), direction.group(1)))
    return found


def test_pins_follow_the_subcircuit():
    ports = next(line.split()[2:] for line in NETLIST.read_text().splitlines() if line.startswith(".subckt holdamp"))
    found = pins(SYMBOL.read_text())
    print(found)
    assert [name for name, _ in found] == ports
    assert dict(found) == DIRECTIONS


def test_testbench_netlists_with_xschem(tmp_path):
    assert shutil.which("xschem"), "xschem is not on the PATH, so the symbol cannot be netlisted"
    shutil.copy(SYMBOL, tmp_path / "holdamp.sym")
    shutil.copy(CASES / "holdamp_tb.sch", tmp_path / "tb.sch")
    (tmp_path / "xschemrc").write_text("append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library\n")
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--netlist_path", str(tmp_path / "out"), "tb.sch"],
                          cwd=tmp_path, capture_output=True, text=True, timeout=60)
    netlist = tmp_path / "out" / "tb.spice"
    # xschem 3.4.7 leaves batch mode with status 10 after a good netlist, so the netlist itself is the check
    print(f"xschem exited with {done.returncode}", done.stdout[-500:], done.stderr[-500:])
    assert netlist.is_file() and "error" not in done.stderr.lower()
    text = netlist.read_text()
    print(text)
    assert "MISSING" not in text
    # the testbench ties inn to out as a follower
    assert re.search(r"^x1 vdd vss vin vo vo iref holdamp$", text, re.M)
    assert ".include holdamp.spice" in text


def test_a_garbled_pin_fails():
    with pytest.raises(AssertionError, match="unreadable pin line"):
        pins("B 5 0 0 1 1 {dir=in}\n")
