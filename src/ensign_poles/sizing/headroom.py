"""Input range of the follower"""

from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..kit import Kit
from ..spice.runner import SpiceError, run_ngspice
from . import annotate
from .design import Corner, Design, SizingError
from .operating import point_at
from .topology import ROLES

# devices whose saturation is not asked: diodes are saturated by their connection, and MB6 works in triode
EXEMPT = {"M3", "MB1", "MB3", "MB5", "MB6"}


@dataclass
class Margin:
    """The least vds - vdsat of the saturated devices at one tie, corner and input, in V."""

    tie: str
    corner: str
    vin: float
    device: str
    margin: float
    source: str          # "tables" or "ngspice"


def least(margins: dict[str, float]) -> tuple[str, float]:
    """The device with the least margin; a tie goes to the first."""
    if not margins:
        raise SizingError("no device margins to pick the least from")
    name = min(margins, key=lambda key: (margins[key], list(margins).index(key)))
    return name, margins[name]


def table_margins(design: Design, devices: dict, tables: dict, corner: Corner, vin: float, tie: str) -> dict[str, float]:
    """vds - vdsat of the devices that set the input range, from the tables at an input level.

    The pair's source follows the input by its Vsg, found with the body bias that the tie gives; vx is the
    design's estimate for M8, and the output sits at the input.
    """
    vdd = corner.vdd
    pair = devices["M2"]
    table = tables[pair.kind][corner.name]
    vs = vin + 0.5
    for _ in range(30):
        vsb = vdd - vs if tie == "vdd" else 0.0
        point = point_at(table, pair.fingers, pair.current, pair.l, max(vs - devices["M8"].vds, 0.05), vsb)
        vs = vin + point.vgs
    vx = devices["M8"].vds
    found = {}
    tail = devices["M11"]
    found["M11"] = vdd - vs - point_at(tables[tail.kind][corner.name], tail.fingers, tail.current, tail.l,
                                        min(max(vdd - vs, 0.05), 1.8), 0.0).vdsat
    found["M2"] = vs - vx - point.vdsat
    sink = devices["M8"]
    found["M8"] = vx - point_at(tables[sink.kind][corner.name], sink.fingers, sink.current, sink.l, vx, 0.0).vdsat
    low = devices["M10"]
    found["M10"] = vin - point_at(tables[low.kind][corner.name], low.fingers, low.current, low.l, max(vin, 0.05), 0.0).vdsat
    high = devices["M9"]
    found["M9"] = vdd - vin - point_at(tables[high.kind][corner.name], high.fingers, high.current, high.l,
                                        vdd - vin, 0.0).vdsat
    return found


def follower_deck(kit: Kit, corner: Corner, netlist: Path, vin: float, ibias: float) -> str:
    """An operating point of the follower that prints vds and vdsat of one finger of every device."""
    return annotate.follower_deck(kit, corner, netlist, vin, ibias, ROLES, ("vds", "vdsat"))


def parse_follower(output: str) -> tuple[dict[str, float], float]:
    """vds - vdsat of every device (V, both as magnitudes) and the output level of one follower run."""
    found, out = annotate.read_values(output)
    missing = [role.name for role in ROLES if not {"vds", "vdsat"} <= set(found.get(role.name, {}))]
    if missing or out is None:
        raise SpiceError(f"the follower's operating point lacks {', '.join(missing) or 'v(out)'}")
    return {role.name: abs(found[role.name]["vds"]) - abs(found[role.name]["vdsat"]) for role in ROLES}, out


def run_follower(kit: Kit, corner: Corner, netlist: Path, vin: float, ibias: float, folder: Path) -> tuple[dict, float]:
    deck = follower_deck(kit, corner, netlist, vin, ibias)
    return parse_follower(run_ngspice(deck, folder, annotate.FINISHED, name="follower.spice"))


def spice_margins(kit: Kit, corners: list[Corner], netlist: Path, inputs: list[float], ibias: float, folder: Path,
                  tie: str, jobs: int) -> list[tuple[Margin, float]]:
    """The least margin and the output level of the follower at every corner and input, by ngspice .op."""
    cases = [(corner, vin) for corner in corners for vin in inputs]
    if not cases:
        raise SizingError("the follower's input range has no corner or no input to be checked at")

    def work(case):
        corner, vin = case
        margins, out = run_follower(kit, corner, netlist, vin, ibias, folder / f"{tie}_{corner.name}_{vin:g}")
        saturated = {name: value for name, value in margins.items() if name not in EXEMPT}
        name, value = least(saturated)
        return Margin(tie, corner.name, vin, name, value, "ngspice"), out

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(work, cases))

