"""Verilog-A view of the hold amplifier"""

from __future__ import annotations

import math
from pathlib import Path

from ..sizing import annotate
from ..sizing.design import mim_capacitance
from ..sizing.predict import model_values
from ..sizing.report import read_setup

# the model's parameters in the order of the as-drawn model's table
PARAMETERS = ("gm1", "gx", "Cx", "gm6", "gmb6", "gds6", "gm3", "Cm", "g1", "C1", "gm2", "ROUT", "COUT", "Cc", "Rc", "Cin")
PORTS = ("vdd", "vss", "inp", "inn", "out", "ibias")
CORNER = "tt"


class ViewError(ValueError):
    """A view that cannot be written from its inputs."""


def va_text(values: dict, source: str) -> str:
    """The as-drawn model's node equations as a Verilog-A module with the given small-signal values.

    Every internal node returns its current to vss. out is a real pin that carries the capacitance of the
    devices on it, and each input carries its device's gate; the load stands outside. vdd and ibias are pins
    of the subcircuit and carry nothing.
    """
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ViewError(f"the model's values lack {', '.join(missing)}")
    bad = [name for name in PARAMETERS if not (math.isfinite(values[name]) and values[name] > 0)]
    if bad:
        raise ViewError(f"the model's values {', '.join(bad)} are not positive, finite numbers")
    lines = [f"// holdamp: the as-drawn small-signal model of the hold amplifier at {CORNER}",
             f"// Written by {source} from the operating point of designs/holdamp/sky130/holdamp.spice; do not edit.",
             "`include \"disciplines.vams\"", "",
             f"module holdamp({', '.join(PORTS)});",
             f"    inout {', '.join(PORTS)};",
             f"    electrical {', '.join(PORTS)};",
             "    electrical vx, vy, vm, v1, vr;"]
    for name in PARAMETERS:
        lines.append(f"    parameter real {name} = {values[name]:.9e};")
    lines += [
        "",
        "    analog begin",
        "        // input pair, half the signal into each folding node",
        "        I(vx, vss) <+ gm1 / 2 * V(inp, inn);",
        "        I(vss, vy) <+ gm1 / 2 * V(inp, inn);",
        "",
        "        // folding node vx and the common gate M6",
        "        I(vx, vss) <+ gx * V(vx, vss) + ddt(Cx * V(vx, vss));",
        "        I(vx, v1) <+ (gm6 + gmb6) * V(vx, vss);",
        "        I(v1, vx) <+ gds6 * V(v1, vx);",
        "",
        "        // folding node vy and the common gate M5",
        "        I(vy, vss) <+ gx * V(vy, vss) + ddt(Cx * V(vy, vss));",
        "        I(vy, vm) <+ (gm6 + gmb6) * V(vy, vss);",
        "        I(vm, vy) <+ gds6 * V(vm, vy);",
        "",
        "        // mirror M3 and M4",
        "        I(vm, vss) <+ gm3 * V(vm, vss) + ddt(Cm * V(vm, vss));",
        "        I(v1, vss) <+ gm3 * V(vm, vss);",
        "",
        "        // first-stage output",
        "        I(v1, vss) <+ g1 * V(v1, vss) + ddt(C1 * V(v1, vss));",
        "",
        "        // Rc and Cc from out into vx",
        "        I(out, vr) <+ V(out, vr) / Rc;",
        "        I(vr, vx) <+ ddt(Cc * V(vr, vx));",
        "",
        "        // second stage, its output resistance and the devices' own capacitance",
        "        I(out, vss) <+ gm2 * V(v1, vss);",
        "        I(out, vss) <+ V(out, vss) / ROUT + ddt(COUT * V(out, vss));",
        "",
        "        // gates of the input pair",
        "        I(inp, vss) <+ ddt(Cin * V(inp, vss));",
        "        I(inn, vss) <+ ddt(Cin * V(inn, vss));",
        "    end",
        "endmodule", ""]
    return "\n".join(lines)


def tt_values(kit_name: str, folder: Path) -> dict:
    """The as-drawn model's values of the committed netlist at tt, from one operating point of the follower."""
    setup = read_setup(kit_name)
    corner = next((corner for corner in setup.corners if corner.name == CORNER), None)
    if corner is None:
        raise ViewError(f"the limits file has no corner {CORNER}")
    points = annotate.operating_points(setup.kit, [corner], setup.netlist, setup.vcm, setup.ibias, setup.fingers,
                                       Path(folder), 1)[corner.name]
    cc = mim_capacitance(setup.kit, setup.cc_side, setup.cc_units, corner.cap)
    values = model_values(points, cc, setup.rc)

    # the gate of M1 moves from out, where the follower puts it, to the inn pin
    cin = points["M1"].cgg
    return values | {"COUT": values["COUT_own"] - cin, "Cin": cin}


def write_va(kit_name: str, out: Path | str, folder: Path | str) -> Path:
    out = Path(out)
    text = va_text(tt_values(kit_name, Path(folder)), f"`ensign-poles verilog-a --kit {kit_name}`")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
