"""Operating points from the gm/ID tables"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..gmid.sweep import GmidError
from ..gmid.table import Table

# stored per finger and summed over the fingers
EXTENSIVE = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdb", "csb")
INTENSIVE = ("vth", "vdsat")


@dataclass
class Point:
    """Small-signal values of a whole device in S and F, with its Vgs, Vth and Vdsat in V."""

    vgs: float
    values: dict

    def __getattr__(self, name: str) -> float:
        try:
            return self.__dict__["values"][name]
        except KeyError:
            raise AttributeError(name) from None


def fingers_at(table: Table, width: float, current: float, gm_id: float, l: float, vds: float, vsb: float) -> int:
    if abs(table.w - width) > 1e-9:
        raise GmidError(f"gm/ID table {table.name} holds fingers of {table.w} um, not the kit's {width} um")
    return table.fingers_for(current, gm_id, l, vds, vsb).count


def point_at(table: Table, fingers: int, current: float, l: float, vds: float, vsb: float) -> Point:
    """The device of `fingers` fingers at a drain current, from the Vgs where the table's finger current is current/fingers."""
    density = current / (fingers * table.w)
    densities = table.curve("id_w", l, vds, vsb)
    if not densities[0] <= density <= densities[-1]:
        raise GmidError(f"{fingers} fingers at {current:.4g} A run at {density:.4g} A/um, outside gm/ID table "
                        f"{table.name} ({densities[0]:.3g} to {densities[-1]:.3g} A/um)")

    # interpolate in log(id) so that weak inversion keeps its exponential
    vgs = float(np.interp(np.log(density), np.log(densities), table.vgs))
    values = {name: fingers * table.lookup(name, l, vds, vsb, vgs=vgs) for name in EXTENSIVE}
    values |= {name: table.lookup(name, l, vds, vsb, vgs=vgs) for name in INTENSIVE}
    values["id"] = current
    return Point(vgs, values)
