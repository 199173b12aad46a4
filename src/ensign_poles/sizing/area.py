"""Area estimate of the sized amplifier from the cells that the project's generators draw"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from ..kit import Kit
from ..layout.mim import draw_mim
from ..layout.mos import draw_mos
from ..layout.rpoly import draw_rpoly
from ..tomlfile import read_toml


@dataclass(frozen=True)
class Part:
    name: str
    drawn: str
    area_um2: float


def box_area(drawing) -> float:
    x0, y0, x1, y1 = drawing.bbox()
    return (x1 - x0) * (y1 - y0)


def entry(table, path: str, name: str, keys: tuple) -> dict:
    if not isinstance(table, dict):
        raise ValueError(f"{path} has no [{name}] table")
    for key in keys:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{path}: [{name}] {key} must be a positive number, not {value!r}")
    return table


def estimate(kit: Kit, sizes_path: Path | str) -> list[Part]:
    """Each device as one row of its fingers drawn by the MOS generator, Cc by the MiM generator and Rc by the
    poly resistor generator; the area of each is its bounding box.

    Every device is drawn at its own finger count. A chain of fingers in series is drawn as one row of its
    fingers, as if they were in parallel. The sum of the boxes leaves out the routing
    and the space between cells.
    """
    path = Path(sizes_path)
    sizes = read_toml(path, "sizes file", ValueError)
    devices = sizes.get("device")
    if not isinstance(devices, dict) or not devices:
        raise ValueError(f"{path} has no [device.*] tables")
    parts = []
    for name in devices:
        table = entry(devices[name], str(path), f"device.{name}", ("fingers", "w", "l"))
        fingers = table["fingers"]
        if not isinstance(fingers, int):
            raise ValueError(f"{path}: [device.{name}] fingers must be a whole number, not {fingers!r}")
        drawn = fingers
        area = box_area(draw_mos(kit, table.get("kind"), table["w"], table["l"], drawn))
        parts.append(Part(name, f"{table.get('kind')} {drawn} fingers of {table['w']:g}/{table['l']:g}", area))
    cc = entry(sizes.get("cc"), str(path), "cc", ("units", "w", "l"))
    parts.append(Part("Cc", f"{cc['units']} MiM units of {cc['w']:g} by {cc['l']:g}",
                      box_area(draw_mim(kit, cc["w"], cc["l"], cc["units"]))))
    rc = entry(sizes.get("rc"), str(path), "rc", ("units", "w", "l"))
    parts.append(Part("Rc", f"{rc['units']} res_xhigh_po bodies of {rc['w']:g} by {rc['l']:g}",
                      rc["units"] * box_area(draw_rpoly(kit, rc["w"], rc["l"]))))
    return parts


def area_limit(limits_path: Path | str) -> float:
    """The area row's maximum of a limits file."""
    rows = [row for row in read_toml(limits_path, "limits file", ValueError).get("spec", []) if row.get("name") == "area"]
    if len(rows) != 1 or isinstance(rows[0].get("max"), bool) or not isinstance(rows[0].get("max"), (int, float)):
        raise ValueError(f"limits file {limits_path} has no single area row with a numeric max")
    return float(rows[0]["max"])


def area_lines(parts: list[Part], limit_um2: float | None) -> list[str]:
    lines = [f"{part.name:<5} {part.drawn:<40} {part.area_um2:10.1f} um2" for part in parts]
    total = sum(part.area_um2 for part in parts)
    about = "sum of the cells' boxes, before routing"
    lines.append(f"{'total':<5} {about:<40} {total:10.1f} um2")
    if limit_um2 is not None:
        lines.append(f"the area row allows a bounding box of at most {limit_um2:g} um2 for the drawn amplifier")
    return lines
