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
FINISHED = "follower finished"


def annotated_roles():
    """The devices whose fingers are in parallel, which the model reads; a series chain is left out."""
    return [role for role in ROLES if not role.series]


def follower_deck(kit: Kit, corner: Corner, netlist: Path, vin: float, ibias: float, roles, parameters) -> str:
    """An operating point of the follower that prints the given BSIM4 values of the first finger of each device."""
    lines = [f"* follower operating point at {vin} V, {corner.name}", f".lib {model_library(kit)} {corner.process}",
             f".temp {corner.temp:g}", f".include {Path(netlist).resolve()}", f"vdd vdd 0 {corner.vdd:g}",
             f"vin inp 0 {vin:g}", f"ib vdd ibias {ibias:.6g}", "xdut vdd 0 inp out out ibias holdamp", ".control",
             "set num_threads=1", "op"]
    for role in roles:
        device = f"@m.xdut.x{role.name.lower()}_1.m{kit.devices[role.kind]}"
        lines += [f"print {device}[{name}]" for name in parameters]
    lines += ["print v(out)", f'echo "{FINISHED}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def op_deck(kit: Kit, corner: Corner, netlist: Path, vcm: float, ibias: float) -> str:
    """The follower at vcm with every BSIM4 value that the model reads."""
    return follower_deck(kit, corner, netlist, vcm, ibias, annotated_roles(), PARAMETERS)


def read_values(output: str) -> tuple[dict[str, dict[str, float]], float | None]:
    """The values a follower deck printed, by device and name, and v(out) where it was printed.

    An unreadable or non-finite number raises SpiceError naming the device.
    """
    found: dict[str, dict] = {}
    out = None
    for line in output.splitlines():
        line = line.strip()
        if match := VALUE.match(line):
            name, key, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SpiceError(f"unreadable operating point line '{line}' ({name.upper()})")
            found.setdefault(name.upper(), {})[key.lower()] = value
        elif line.startswith("v(out)"):
            try:
                out = float(line.split("=")[1])
            except (IndexError, ValueError):
                out = math.nan
            if not math.isfinite(out):
                raise SpiceError(f"unreadable output line '{line}'")
    return found, out


def parse_op(output: str, fingers: dict[str, int]) -> dict[str, Point]:
    """Points of every annotated device from an operating-point run, the first finger's values times the fingers."""
    found, _ = read_values(output)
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
        output = run_ngspice(deck, Path(folder) / f"op_{corner.name}", FINISHED, name="op.spice")
        return corner.name, parse_op(output, fingers)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return dict(pool.map(work, corners))
