"""Design inputs, limits and device sizes"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import Kit
from ..tomlfile import read_toml
from .topology import ROLE, ROLES


class SizingError(ValueError):
    """A design input, limits file or size table that is missing or garbled, or a design that cannot be sized."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    cap: str


@dataclass(frozen=True)
class Limits:
    """The rows of the specification that the sizing predicts, in their own units."""

    corners: list
    supply_ua: float
    gain_db: float
    gbw_mhz: float
    pm_deg: float
    source: str


@dataclass
class Device:
    name: str
    kind: str
    l: float
    fingers: int
    current: float          # A, the whole device
    vds: float
    vsb: float
    rule: str
    gm_id: float = math.nan  # at tt, from the tables


@dataclass
class Design:
    kit: str
    limits: str
    tables: str
    vcm: float
    inputs: list
    headroom_corners: list
    loads: list             # F
    currents: dict          # A
    margins: dict
    units: int
    cc_range: tuple         # pF
    devices: dict           # name -> entry of the file
    source: str
    extra: dict = field(default_factory=dict)


def _number(table: dict, key: str, where: str) -> float:
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}: {key} must be a number, not {value!r}")
    return float(value)


def read_design(path: Path | str) -> Design:
    """The design choices, each checked."""
    path = Path(path)
    data = read_toml(path, "design file", SizingError)
    where = f"design file {path}"
    for key in ("kit", "limits", "tables", "vcm", "inputs", "headroom_corners", "loads_pf", "currents", "margins",
                "compensation", "device"):
        if key not in data:
            raise SizingError(f"{where} lacks {key}")
    currents = {key: _number(data["currents"], key, f"{where} [currents]") * 1e-6
                for key in ("reference", "tail", "branch", "second")}
    if any(value <= 0 for value in currents.values()):
        raise SizingError(f"{where}: every current must be positive")
    margins = {key: _number(data["margins"], key, f"{where} [margins]")
               for key in ("gbw", "pm_spread_deg", "pm_extraction_deg", "ratio", "saturation_mv", "gain_margin_db")}
    if margins["pm_spread_deg"] < 0 or margins["pm_extraction_deg"] < 0:
        raise SizingError(f"{where}: the phase-margin allowances must not be negative")
    margins["pm_deg"] = margins["pm_spread_deg"] + margins["pm_extraction_deg"]
    compensation = data["compensation"]
    cc = compensation.get("cc_pf", {})
    cc_range = tuple(_number(cc, key, f"{where} [compensation] cc_pf") for key in ("min", "max", "step"))
    if not 0 < cc_range[0] < cc_range[1] or cc_range[2] <= 0:
        raise SizingError(f"{where}: cc_pf needs 0 < min < max and a positive step")
    units = compensation.get("units")
    if not isinstance(units, int) or units < 1:
        raise SizingError(f"{where}: [compensation] units must be a whole number of MiM units")
    missing = [role.name for role in ROLES if role.name not in data["device"]]
    unknown = [name for name in data["device"] if name not in ROLE]
    if missing or unknown:
        raise SizingError(f"{where}: devices missing {', '.join(missing) or 'none'}, unknown {', '.join(unknown) or 'none'}")
    for name, entry in data["device"].items():
        for key in ("l", "vds", "vsb"):
            _number(entry, key, f"{where} [device.{name}]")
        rules = [key for key in ("gm_id", "mirror", "replica", "series") if key in entry]
        if len(rules) != 1:
            raise SizingError(f"{where} [device.{name}]: give exactly one of gm_id, mirror, replica, series")
    return Design(kit=str(data["kit"]), limits=str(data["limits"]), tables=str(data["tables"]),
                  vcm=_number(data, "vcm", where), inputs=[float(v) for v in data["inputs"]],
                  headroom_corners=list(data["headroom_corners"]), loads=[float(v) * 1e-12 for v in data["loads_pf"]],
                  currents=currents, margins=margins, units=units, cc_range=cc_range, devices=data["device"],
                  source=str(path))


def _row(rows: dict, name: str, bound: str, where: str) -> float:
    if name not in rows or bound not in rows[name]:
        raise SizingError(f"{where} has no {bound} on the row {name}")
    return _number(rows[name], bound, f"{where} row {name}")


def read_limits(path: Path | str) -> Limits:
    """The corners and the loop rows of a locked limits file."""
    path = Path(path)
    data = read_toml(path, "limits file", SizingError)
    where = f"limits file {path}"
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(str(entry["name"]), str(entry["process"]), float(entry["temp"]), float(entry["vdd"]),
                                  str(entry.get("cap", "typ"))))
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"{where}: every [[corner]] needs a name, process, temp and vdd") from None
    if not corners:
        raise SizingError(f"{where} names no corner")
    rows = {entry.get("name"): entry for entry in data.get("spec", [])}
    return Limits(corners, _row(rows, "supply_current", "max", where), _row(rows, "dc_gain", "min", where),
                  _row(rows, "gbw", "min", where), _row(rows, "phase_margin", "min", where), str(path))


def device_currents(design: Design) -> dict[str, float]:
    """The drain current of every device, in A."""
    c = design.currents
    fold = c["tail"] / 2 + c["branch"]
    return {"M1": c["tail"] / 2, "M2": c["tail"] / 2, "M11": c["tail"], "M3": c["branch"], "M4": c["branch"],
            "M5": c["branch"], "M6": c["branch"], "M7": fold, "M8": fold, "M9": c["second"], "M10": c["second"],
            "MB1": c["reference"], "MB2": c["reference"], "MB3": c["reference"], "MB4": c["reference"],
            "MB5": c["reference"], "MB6": c["reference"]}


def mirror_fingers(current: float, reference_current: float, reference_fingers: int, name: str, reference: str) -> int:
    """Fingers of a mirror that copies its reference's finger current; the ratio must come out whole."""
    exact = current / reference_current * reference_fingers
    whole = round(exact)
    if whole < 1 or abs(exact - whole) > 0.01 * exact:
        raise SizingError(f"{name} would need {exact:.3f} fingers to mirror {reference}; choose currents in a whole ratio")
    return whole


def check_lengths(kit: Kit, design: Design) -> None:
    """Every device length must be a length of its kind's gm/ID tables, which are not interpolated in L."""
    from ..gmid.table import SNAP

    for name, entry in design.devices.items():
        kind = ROLE[name].kind
        lengths = kit.gmid["lengths"][kind]
        if not any(abs(float(entry["l"]) - length) <= SNAP for length in lengths):
            raise SizingError(f"{design.source} [device.{name}]: L = {float(entry['l']):.10g} um of {name} ({kind}) is not "
                              f"a length of the gm/ID tables, which hold {', '.join(f'{v:g}' for v in lengths)} um "
                              f"of {kind} (kit {kit.name} [gmid] lengths) and are not interpolated between them")


def size_devices(kit: Kit, design: Design, tables: dict) -> dict[str, Device]:
    """Fingers of every device from its rule: a gm/ID at tt, a mirror, a replica or a series chain.

    `tables` maps a device kind to its tt table.
    """
    from .operating import fingers_at

    check_lengths(kit, design)
    currents = device_currents(design)
    sized: dict[str, Device] = {}

    def make(name: str, fingers: int, rule: str) -> Device:
        entry = design.devices[name]
        device = Device(name, ROLE[name].kind, float(entry["l"]), fingers, currents[name], float(entry["vds"]),
                        float(entry["vsb"]), rule)
        sized[name] = device
        return device

    # devices by gm/ID, references first
    for name, entry in design.devices.items():
        if "gm_id" in entry:
            kind = ROLE[name].kind
            fingers = fingers_at(tables[kind], kit.finger_width(kind), currents[name], float(entry["gm_id"]),
                                 float(entry["l"]), float(entry["vds"]), float(entry["vsb"]))
            make(name, fingers, f"gm/ID {float(entry['gm_id']):g} at tt")

    # mirrors and replicas
    for name, entry in design.devices.items():
        if "mirror" in entry or "replica" in entry:
            other = entry.get("mirror") or entry.get("replica")
            if other not in sized:
                raise SizingError(f"{name} copies {other}, which is not sized by a gm/ID")
            if ROLE[other].kind != ROLE[name].kind or float(design.devices[other]["l"]) != float(entry["l"]):
                raise SizingError(f"{name} must have the kind and length of {other} that it copies")
            if "mirror" in entry:
                fingers = mirror_fingers(currents[name], currents[other], sized[other].fingers, name, other)
                make(name, fingers, f"mirror of {other}")
            else:
                fingers = max(1, round(currents[name] / currents[other] * sized[other].fingers))
                make(name, fingers, f"fingers of {other}'s size, {currents[name] / fingers * 1e6:.3g} uA a finger against "
                                    f"{currents[other] / sized[other].fingers * 1e6:.3g} uA in {other}")
        elif "series" in entry:
            count = entry["series"]
            if not isinstance(count, int) or count < 1:
                raise SizingError(f"{name}: series must be a whole number of fingers")
            make(name, count, f"{count} fingers in series")
    return {role.name: sized[role.name] for role in ROLES}


def mim_capacitance(kit: Kit, side: float, units: int, cap: str) -> float:
    """Capacitance in F of `units` square MiM units of the given side at a cap corner (low, typ, high)."""
    ca = kit.rule("capm", "model_ca")[cap] * 1e-15
    dw = kit.rule("capm", "model_dw")[cap]
    return units * ca * (side + dw) ** 2


def mim_side(kit: Kit, cc: float, units: int) -> float:
    """Side in um, on the kit's grid, of square units whose typical capacitance is nearest cc."""
    ca = kit.rule("capm", "model_ca")["typ"] * 1e-15
    dw = kit.rule("capm", "model_dw")["typ"]
    side = kit.snap(math.sqrt(cc / units / ca) - dw)
    if not kit.rule("capm", "width") <= side <= kit.rule("capm", "max_size"):
        raise SizingError(f"Cc of {cc * 1e12:.3g} pF needs MiM units of {side} um, outside the kit's "
                          f"{kit.rule('capm', 'width')} to {kit.rule('capm', 'max_size')} um")
    return side
