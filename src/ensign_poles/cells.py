"""Cell list of a kit and the generator of each cell"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .kit import Kit, KitError
from .layout.draw import Drawing, LayoutError
from .layout import input_pair, mim, mos, rpoly
from .netlist import render_cell
from .tomlfile import read_toml

# generator name: (layout function, schematic function, parameter names)
GENERATORS = {
    "mos": (lambda kit, name, p: mos.draw_mos(kit, p["kind"], p["w"], p["l"], p["fingers"], name=name),
            lambda kit, p: mos.mos_schematic(kit, p["kind"], p["w"], p["l"], p["fingers"]),
            ("kind", "w", "l", "fingers")),
    "input_pair": (lambda kit, name, p: input_pair.draw_input_pair(kit, p["kind"], p["w"], p["l"], p["fingers"],
                                                                   p["rows"], name=name),
                   lambda kit, p: input_pair.input_pair_schematic(kit, p["kind"], p["w"], p["l"], p["fingers"],
                                                                  p["rows"]),
                   ("kind", "w", "l", "fingers", "rows")),
    "mim": (lambda kit, name, p: mim.draw_mim(kit, p["w"], p["l"], p["units"], name=name),
            lambda kit, p: mim.mim_schematic(kit, p["w"], p["l"], p["units"]),
            ("w", "l", "units")),
    "rpoly": (lambda kit, name, p: rpoly.draw_rpoly(kit, p["w"], p["l"], name=name),
              lambda kit, p: rpoly.rpoly_schematic(kit, p["w"], p["l"]),
              ("w", "l")),
}


@dataclass
class CellEntry:
    name: str
    generator: str
    params: dict


def read_cells(path: Path | str) -> list[CellEntry]:
    """The [[cell]] entries of a cell list, each checked against its generator."""
    path = Path(path)
    data = read_toml(path, "cell list", KitError)
    entries, seen = [], set()
    for raw in data.get("cell", []):
        raw = dict(raw)
        name, generator = raw.pop("name", None), raw.pop("generator", None)
        if not name or generator not in GENERATORS:
            raise KitError(f"{path}: every cell needs a name and one of the generators {', '.join(GENERATORS)}")
        if name in seen:
            raise KitError(f"{path}: cell {name} is listed twice")
        seen.add(name)
        wanted = set(GENERATORS[generator][2])
        if set(raw) != wanted:
            raise KitError(f"{path}: cell {name} needs exactly {', '.join(sorted(wanted))} for {generator}")
        entries.append(CellEntry(name, generator, raw))
    if not entries:
        raise KitError(f"{path} lists no cell")
    return entries


def draw_cell(kit: Kit, entry: CellEntry) -> Drawing:
    return GENERATORS[entry.generator][0](kit, entry.name, entry.params)


def cell_netlist(kit: Kit, entry: CellEntry, source: str) -> str:
    ports, devices = GENERATORS[entry.generator][1](kit, entry.params)
    return render_cell(entry.name, ports, devices, source)


__all__ = ["CellEntry", "read_cells", "draw_cell", "cell_netlist", "LayoutError"]
