"""Operating points of the transistor netlist"""

from __future__ import annotations

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..gmid.sweep import PARAMETERS, model_library, physical
from ..kit import Kit
from ..spice.runner import SpiceError, run_ngspice
from .design import Corner
from .operating import Point
from .topology import ROLES

VALUE = re.compile(r"^@m\.xdut\.x(\w+?)_1\.m\S+\[(\w+)\]\s*=\s*(\S+)\s*$", re.I)


def annotated_roles():
    """The devices whose fingers are in parallel, which the model reads; a series chain is left out."""
    return [role for role in ROLES if not role.series]


def op_deck(kit: Kit, corner: Corner, netlist: Path, vcm: float, ibias: float) -> str:
    """The follower at vcm with the BSIM4 values of the first finger of every device printed."""
    lines = [f"* follower operating point at {vcm} V, {corner.name}", f".lib {model_library(kit)} {corner.process}",
             f".temp {corner.temp:g}", f".include {Path(netlist).resolve()}", f"vdd vdd 0 {corner.vdd:g}",
             f"vin inp 0 {vcm:g}", f"ib vdd ibias {ibias:.6g}", "xdut vdd 0 inp out out ibias holdamp", ".control",
             "set num_threads=1", "op"]
    for role in annotated_roles():
        device = f"@m.xdut.x{role.name.lower()}_1.m{kit.devices[role.kind]}"
        lines += [f"print {device}[{name}]" for name in PARAMETERS]
    lines += ["print v(out)", 'echo "operating point finished"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_op(output: str, fingers: dict[str, int]) -> dict[str, Point]:
    """Points of every annotated device from an operating-point run, the first finger's values times the fingers."""
    found: dict[str, dict] = {}
    for line in output.splitlines():
        if match := VALUE.match(line.strip()):
            name, key, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SpiceError(f"unreadable operating point line '{line.strip()}' ({name.upper()})")
            found.setdefault(name.upper(), {})[key.lower()] = value
    points = {}
    for role in annotated_roles():
        values = found.get(role.name, {})
        missing = [name for name in PARAMETERS if name not in values]
        if missing:
            raise SpiceError(f"the operating point lacks {', '.join(missing)} of {role.name}")
        single = physical(lambda name: values[name])
        count = fingers[role.name]
        scaled = {name: count * float(value) for name, value in single.items() if name not in ("vth", "vdsat")}
        scaled |= {"vth": float(single["vth"]), "vdsat": float(single["vdsat"])}
        points[role.name] = Point(math.nan, scaled)
    return points


def operating_points(kit: Kit, corners: list[Corner], netlist: Path, vcm: float, ibias: float, fingers: dict,
                     folder: Path, jobs: int) -> dict[str, dict[str, Point]]:
    """Points of every annotated device at every corner, one ngspice session a corner, each in its own folder."""
    def work(corner: Corner):
        deck = op_deck(kit, corner, netlist, vcm, ibias)
        output = run_ngspice(deck, Path(folder) / f"op_{corner.name}", "operating point finished", name="op.spice")
        return corner.name, parse_op(output, fingers)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return dict(pool.map(work, corners))
