"""The hold amplifier's devices and nets"""

from __future__ import annotations

from dataclasses import dataclass

import jinja2

from ..gmid.sweep import source_drain

PORTS = ("vdd", "vss", "inp", "inn", "out", "ibias")
WELL_TIES = {"vdd": "vdd", "source": "vs"}


@dataclass(frozen=True)
class Role:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    about: str
    series: bool = False


# the pair's bulk is "well", which the chosen tie replaces
ROLES = (
    Role("M1", "pfet_lvt", "vy", "inn", "vs", "well", "input device of inn, drain into the mirror side"),
    Role("M2", "pfet_lvt", "vx", "inp", "vs", "well", "input device of inp, drain into vx"),
    Role("M11", "pfet", "vs", "pbias", "vdd", "vdd", "tail source"),
    Role("M3", "pfet", "vm", "vm", "vdd", "vdd", "mirror diode"),
    Role("M4", "pfet", "v1", "vm", "vdd", "vdd", "mirror output"),
    Role("M5", "nfet", "vm", "vcn", "vy", "vss", "common gate of the mirror side"),
    Role("M6", "nfet", "v1", "vcn", "vx", "vss", "common gate into v1, its source is vx"),
    Role("M7", "nfet", "vy", "ibias", "vss", "vss", "folding sink of vy"),
    Role("M8", "nfet", "vx", "ibias", "vss", "vss", "folding sink of vx"),
    Role("M9", "pfet", "out", "v1", "vdd", "vdd", "second stage, common source"),
    Role("M10", "nfet", "out", "ibias", "vss", "vss", "output sink"),
    Role("MB1", "nfet", "ibias", "ibias", "vss", "vss", "reference diode of ibias"),
    Role("MB2", "nfet", "pbias", "ibias", "vss", "vss", "sink of the PMOS bias diode"),
    Role("MB3", "pfet", "pbias", "pbias", "vdd", "vdd", "PMOS bias diode of the tail"),
    Role("MB4", "pfet", "vcn", "pbias", "vdd", "vdd", "source of the cascode bias"),
    Role("MB5", "nfet", "vcn", "vcn", "vcr", "vss", "cascode bias diode, one finger of M6's size at the reference current"),
    Role("MB6", "nfet", "vcr", "vcn", "vss", "vss", "triode device that sets the replica of vx, fingers in series",
         series=True),
)

ROLE = {role.name: role for role in ROLES}


def finger_nets(role: Role, fingers: int, well_tie: str) -> list[list[str]]:
    """Drain, gate, source and bulk of every finger; series fingers chain from drain to source."""
    bulk = WELL_TIES[well_tie] if role.bulk == "well" else role.bulk
    if not role.series:
        return [[role.drain, role.gate, role.source, bulk]] * fingers
    chain = [role.drain] + [f"{role.name.lower()}_{k}" for k in range(1, fingers)] + [role.source]
    return [[chain[k], role.gate, chain[k + 1], bulk] for k in range(fingers)]


def render(kit, sizes: dict, source: str) -> str:
    """The holdamp subcircuit from a sizes table: devices by name with fingers and l, cc and rc."""
    well_tie = sizes["bias"]["well_tie"]
    if well_tie not in WELL_TIES:
        raise ValueError(f"well tie '{well_tie}' is not one of {', '.join(WELL_TIES)}")
    devices = []
    missing = [role.name for role in ROLES if role.name not in sizes.get("device", {})]
    if missing:
        raise ValueError(f"the sizes table lacks the devices {', '.join(missing)}")
    for role in ROLES:
        size = sizes["device"][role.name]
        area, perimeter = source_drain(kit, kit.finger_width(role.kind))
        devices.append({"name": role.name, "role": role.about, "area": f"{area:.6g}", "perimeter": f"{perimeter:.6g}",
                        "fingers": finger_nets(role, int(size["fingers"]), well_tie), "model": kit.devices[role.kind],
                        "w": f"{kit.finger_width(role.kind):g}", "l": f"{float(size['l']):g}"})
    cc = sizes["cc"]
    rc = sizes.get("rc", {})
    if not all(key in rc for key in ("w", "l", "units")) or int(rc["units"]) < 1:
        raise ValueError("the sizes table lacks Rc's w, l and units")
    environment = jinja2.Environment(loader=jinja2.PackageLoader("ensign_poles", "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("holdamp.spice.j2").render(
        kit=kit.name, source=source, devices=devices,
        cc={"units": int(cc["units"]), "model": kit.devices["mim"], "w": f"{float(cc['w']):g}", "l": f"{float(cc['l']):g}"},
        rc={"model": f"{kit.devices['rpoly']}_{float(rc['w']):.2f}".replace(".", "p"), "w": f"{float(rc['w']):g}",
            "l": f"{float(rc['l']):g}", "units": int(rc["units"])})
