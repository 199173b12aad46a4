"""gm/ID figures of the budget"""

# This script generates the figures of the user guide The gm/ID tables from the tables in build/gmid/sky130.
# Run it from the top of the checkout: PYTHONPATH=src .venv/bin/python doc/gmid_figures.py

import sys
from pathlib import Path

from ensign_poles.gmid.sweep import read_corners
from ensign_poles.gmid.table import load_tables
from ensign_poles.kit import load_kit
from ensign_poles.sizing.operating import point_at
from ensign_poles.tomlfile import read_toml

KIT = "sky130"
TABLES = Path("build/gmid/sky130")
LIMITS = Path("signoff/holdamp_sky130.limits.toml")
DESIGN = Path("designs/holdamp/sky130/design.toml")
SIZES = Path("designs/holdamp/sky130/sizes.toml")

# planned devices of the budget: kind, current in A, width and length in um
PLANNED = (("pfet_lvt", 1e-6, 20.0, 1.0), ("pfet", 1e-6, 20.0, 1.0))

# other drain voltages of the planned devices, in V
OTHER_VDS = (0.3, 1.0)

# steps of the fixed point of the well's body bias
STEPS = 50


def gm_id(table, fingers, current, l, vds, vsb):
    return point_at(table, fingers, current, l, vds, vsb).values["gm"] / current


def well_on_vdd(table, fingers, current, l, vds, vdd, vcm):
    """Vsb of a pair whose n-well is on vdd and whose gate sits at vcm, so that Vsb = vdd - vcm - Vsg."""
    vsb = 0.0
    for _ in range(STEPS):
        vsg = point_at(table, fingers, current, l, vds, vsb).vgs
        vsb = vdd - vcm - vsg
    if abs(vdd - vcm - point_at(table, fingers, current, l, vds, vsb).vgs - vsb) > 1e-6:
        sys.exit(f"the body bias of {table.name} did not settle in {STEPS} steps")
    return vsb


def row(label, values):
    print(f"{label:<44}" + "".join(f"{value:>10}" for value in values))


def main():
    kit = load_kit(KIT)
    corners = read_corners(LIMITS)
    names = [corner.name for corner in corners]
    vdd = {entry["name"]: float(entry["vdd"]) for entry in read_toml(LIMITS, "limits file", SystemExit)["corner"]}
    design = read_toml(DESIGN, "design file", SystemExit)
    sizes = read_toml(SIZES, "sizes file", SystemExit)
    vcm = float(design["vcm"])
    vds_pair = float(design["device"]["M1"]["vds"])
    print(f"reading the tables of {', '.join(kit.gmid['kinds'])} at {', '.join(names)} from {TABLES}")
    tables = {kind: load_tables(kit, kind, names, TABLES) for kind in kit.gmid["kinds"]}

    # planned devices at Vsb = 0 and with the well on vdd
    print(f"\nplanned devices, Vds = {vds_pair:g} V, gate at vcm = {vcm:g} V for the well on vdd")
    row("device", names)
    for kind, current, width, l in PLANNED:
        fingers = round(width / kit.finger_width(kind))
        label = f"{kind} {current * 1e6:g} uA {width:g}/{l:g} ({fingers} fingers)"
        row(f"{label}, Vsb = 0", [f"{gm_id(tables[kind][c], fingers, current, l, vds_pair, 0.0):.2f}" for c in names])
        biases = {c: well_on_vdd(tables[kind][c], fingers, current, l, vds_pair, vdd[c], vcm) for c in names}
        row(f"{label}, well on vdd",
            [f"{gm_id(tables[kind][c], fingers, current, l, vds_pair, biases[c]):.2f}" for c in names])
        row("  Vsb of the well on vdd (V)", [f"{biases[c]:.3f}" for c in names])
        for vds in OTHER_VDS:
            row(f"  at Vds = {vds:g} V, Vsb = 0",
                [f"{gm_id(tables[kind][c], fingers, current, l, vds, 0.0):.2f}" for c in names])

    # the sized design
    print(f"\nsized design from {SIZES}, Vds and Vsb from {DESIGN}")
    row("device", [*names, "sizes tt"])
    for name, device in sizes["device"].items():
        kind, fingers, l = device["kind"], int(device["fingers"]), float(device["l"])
        current = float(device["current_ua"]) * 1e-6
        vds, vsb = float(design["device"][name]["vds"]), float(design["device"][name]["vsb"])
        label = f"{name} {kind} {fingers}x{device['w']:g}/{l:g} {current * 1e6:g} uA Vds {vds:g} Vsb {vsb:g}"
        row(label, [*(f"{gm_id(tables[kind][c], fingers, current, l, vds, vsb):.2f}" for c in names),
                    f"{device['gm_id_tt']:g}"])


if __name__ == "__main__":
    main()
