"""Kit data loader"""

from __future__ import annotations

import math
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from .tomlfile import read_toml

KITS = ("sky130",)

# keys every kit file must give, by table
REQUIRED = {
    "layers": ("nwell", "diff", "tap", "poly", "poly_res", "nsdm", "psdm", "lvtn", "npc", "rpm", "urpm", "licon", "li",
               "mcon", "met1", "via1", "met2", "via2", "met3", "capm", "via3", "met4"),
    "labels": ("li", "met1", "met2", "met3", "met4"),
    "pins": ("li", "met1", "met2", "met3", "met4"),
    "devices": ("nfet", "pfet", "pfet_lvt", "mim", "rpoly"),
    "fingers": ("nfet", "pfet", "pfet_lvt"),
    "spice": ("lib", "pmos"),
    "gmid": ("kinds", "lengths", "vgs_step", "vds", "vsb"),
    "rules.diff": ("width", "space", "poly_extension"),
    "rules.tap": ("width", "diff_space", "licon_enclosure"),
    "rules.poly": ("width", "space", "endcap", "diff_space"),
    "rules.licon": ("size", "space", "diff_enclosure", "diff_enclosure_end", "poly_enclosure", "poly_enclosure_end",
                    "gate_space", "poly_licon_diff_space", "npc_enclosure"),
    "rules.li": ("width", "space", "licon_enclosure_end", "min_area"),
    "rules.mcon": ("size", "space", "met1_enclosure", "met1_enclosure_end"),
    "rules.met1": ("width", "space", "min_area"),
    "rules.via1": ("size", "space", "met1_enclosure", "met1_enclosure_end", "met2_enclosure", "met2_enclosure_end"),
    "rules.met2": ("width", "space", "min_area"),
    "rules.via2": ("size", "space", "met2_enclosure", "met2_enclosure_end", "met3_enclosure"),
    "rules.met3": ("width", "space"),
    "rules.via3": ("size", "space", "met3_enclosure", "met3_enclosure_end", "met4_enclosure"),
    "rules.met4": ("width", "space"),
    "rules.implant": ("width", "space", "diff_enclosure"),
    "rules.nwell": ("width", "space", "pdiff_enclosure", "ndiff_space"),
    "rules.lvtn": ("width", "space", "gate_enclosure"),
    "rules.npc": ("width", "space"),
    "rules.capm": ("width", "space", "met3_enclosure", "via3_enclosure", "met3_space", "max_size", "area_cap",
                   "perimeter_cap"),
    "rules.rpoly": ("widths", "min_length", "contact_width", "contact_length", "contact_enclosure", "contact_space",
                    "urpm_enclosure", "urpm_width", "psdm_enclosure", "npc_enclosure", "sheet_ohm", "length_offset",
                    "width_offset", "narrow_width", "narrow_slope", "head_ohm_um", "head_width"),
}


class KitError(ValueError):
    """Kit data that is missing, unknown or unreadable."""


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    grid: float
    layers: dict
    labels: dict
    pins: dict
    devices: dict
    rules: dict
    source: str
    fingers: dict
    spice: dict
    gmid: dict

    def layer(self, name: str) -> tuple[int, int]:
        try:
            return tuple(self.layers[name])
        except KeyError:
            raise KitError(f"kit {self.name}: no layer '{name}' in {self.source}") from None

    def finger_width(self, kind: str) -> float:
        """Width of one finger of a MOS kind, in um."""
        try:
            return float(self.fingers[kind])
        except KeyError:
            raise KitError(f"kit {self.name}: no finger width for '{kind}' in {self.source}") from None

    def rule(self, section: str, key: str):
        try:
            return self.rules[section][key]
        except KeyError:
            raise KitError(f"kit {self.name}: no rule '{section}.{key}' in {self.source}") from None

    def snap(self, value: float) -> float:
        """Round a coordinate to the kit's grid."""
        return round(round(value / self.grid) * self.grid, 6)

    def on_grid(self, value: float) -> bool:
        """Whether a finite size lies on the kit's grid, to a millionth of a grid step."""
        steps = value / self.grid
        return math.isfinite(steps) and abs(steps - round(steps)) < 1e-6

    def snap_up(self, value: float) -> float:
        """Round a size up to the kit's grid."""
        steps = value / self.grid
        whole = round(steps)
        return round((whole if abs(steps - whole) < 1e-6 else int(steps) + 1) * self.grid, 6)


def _lookup(data: dict, dotted: str):
    table = data
    for part in dotted.split("."):
        if not isinstance(table, dict) or part not in table:
            return None
        table = table[part]
    return table


def read_kit(path: Path | str) -> Kit:
    """Read and check one kit file."""
    path = Path(path)
    data = read_toml(path, "kit file", KitError)

    # check every required key
    missing = []
    for table, keys in REQUIRED.items():
        found = _lookup(data, table)
        if not isinstance(found, dict):
            missing.append(f"[{table}]")
            continue
        missing += [f"{table}.{key}" for key in keys if key not in found]
    for key in ("name", "pdk", "grid"):
        if key not in data:
            missing.append(key)
    if missing:
        raise KitError(f"kit file {path} lacks {', '.join(missing)}")

    # check the layer pairs
    for table in ("layers", "labels", "pins"):
        for key, value in data[table].items():
            if not (isinstance(value, list) and len(value) == 2 and all(isinstance(v, int) and v >= 0 for v in value)):
                raise KitError(f"kit file {path}: {table}.{key} must be [layer, datatype], not {value!r}")

    return Kit(name=data["name"], pdk=data["pdk"], grid=float(data["grid"]), layers=data["layers"],
               labels=data["labels"], pins=data["pins"], devices=data["devices"], rules=data["rules"],
               source=str(path), fingers=data["fingers"], spice=data["spice"], gmid=data["gmid"])


def load_kit(name: str) -> Kit:
    """The kit data shipped with the package, by kit name."""
    if name not in KITS:
        raise KitError(f"unknown kit '{name}'; the kits with data are {', '.join(KITS)}")
    with resources.as_file(resources.files("ensign_poles") / "kits" / f"{name}.toml") as path:
        return read_kit(path)
