"""Cell list of a kit and the generator of each cell"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .kit import Kit, KitError
from .layout.draw import Drawing, LayoutError
from .layout import guard_ring, input_pair, mim, mos, rpoly, series
from .netlist import render_cell
from .tomlfile import read_toml

# generator name: (layout function, schematic function, parameter names)
GENERATORS = {
    "mos": (lambda kit, name, p: mos.draw_mos(kit, p["kind"], p["w"], p["l"], p["fingers"], name=name),
            lambda kit, p: mos.mos_schematic(kit, p["kind"], p["w"], p["l"], p["fingers"]),
            ("kind", "w", "l", "fingers")),
    "series": (lambda kit, name, p: series.draw_series(kit, p["kind"], p["w"], p["l"], p["fingers"], name=name),
               lambda kit, p: series.series_schematic(kit, p["kind"], p["w"], p["l"], p["fingers"]),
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
    "guard_ring": (lambda kit, name, p: guard_ring.draw_guard_ring(kit, p["kind"], p["net"], p["width"], p["height"],
                                                                   p["space"], name=name),
                   lambda kit, p: guard_ring.guard_ring_schematic(kit, p["kind"], p["net"]),
                   ("kind", "net", "surrounds", "space")),
}

# generators whose cells hold no device: their schematic is a subcircuit of ports alone
EMPTY = ("guard_ring",)

# sizes of the generators: lengths in um on the kit's grid, and counts of whole units
LENGTHS = ("w", "l", "space")
COUNTS = ("fingers", "units")

# a cell name is a GDS cell, a subcircuit and a file name at once
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


@dataclass
class CellEntry:
    name: str
    generator: str
    params: dict
    source: str = ""       # the cell list it came from, for messages


def read_cells(path: Path | str, kit: Kit | None = None) -> list[CellEntry]:
    """The [[cell]] entries of a cell list, each checked against its generator, and with a kit against its grid."""
    path = Path(path)
    data = read_toml(path, "cell list", KitError)
    cells = data.get("cell", [])
    if not isinstance(cells, list) or not all(isinstance(raw, dict) for raw in cells):
        raise KitError(f"{path}: the cells must be [[cell]] tables")
    entries, seen = [], set()
    for raw in cells:
        raw = dict(raw)
        name, generator = raw.pop("name", None), raw.pop("generator", None)
        if not name or not isinstance(generator, str) or generator not in GENERATORS:
            raise KitError(f"{path}: every cell needs a name and one of the generators {', '.join(GENERATORS)}")
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise KitError(f"{path}: the cell name {name!r} must be a letter followed by letters, digits and "
                           f"underscores")
        if name in seen:
            raise KitError(f"{path}: cell {name} is listed twice")
        seen.add(name)
        if "part" in raw or "sizes" in raw:
            raw = sized_params(path, name, generator, raw)
        wanted = set(GENERATORS[generator][2])
        if set(raw) != wanted:
            raise KitError(f"{path}: cell {name} needs exactly {', '.join(sorted(wanted))} for {generator}")
        entries.append(CellEntry(name, generator, raw, str(path)))
    if not entries:
        raise KitError(f"{path} lists no cell")
    if kit is not None:
        for entry in entries:
            check_sizes(kit, entry)
    return entries


# what a cell takes from a part of the sizes file: generator -> (table, keys)
SIZED = {"mos": ("device", ("kind", "w", "l", "fingers")), "series": ("device", ("kind", "w", "l", "fingers")),
         "mim": (None, ("w", "l", "units")),
         "rpoly": (None, ("w", "l"))}


def sized_params(path: Path, name: str, generator: str, raw: dict) -> dict:
    """The sizes of a cell read from one part of a sizes file (a device such as M7, or cc or rc), with the
    other keys of the entry kept."""
    part, sizes_path = raw.pop("part", None), raw.pop("sizes", None)
    if generator not in SIZED:
        raise KitError(f"{path}: cell {name}: the {generator} generator takes no sizes from a sizes file")
    if not isinstance(part, str) or not isinstance(sizes_path, str):
        raise KitError(f"{path}: cell {name} needs both part and sizes to take its sizes from a sizes file")
    sizes = read_toml(Path(sizes_path), "sizes file", KitError)
    table, keys = SIZED[generator]
    found = (sizes.get(table) or {}).get(part) if table else sizes.get(part)
    if not isinstance(found, dict):
        raise KitError(f"{path}: cell {name}: {sizes_path} has no [{table + '.' if table else ''}{part}]")
    missing = [key for key in keys if key not in found]
    if missing:
        raise KitError(f"{path}: cell {name}: [{part}] of {sizes_path} lacks {', '.join(missing)}")
    clash = [key for key in keys if key in raw]
    if clash:
        raise KitError(f"{path}: cell {name} types {', '.join(clash)}, which it takes from {sizes_path}")
    if generator == "rpoly" and found.get("units", 1) != 1:
        raise KitError(f"{path}: cell {name}: [{part}] of {sizes_path} has {found['units']} bodies, and the rpoly "
                       "generator draws one")
    sized = {key: found[key] for key in keys}
    for key in ("w", "l"):
        if isinstance(sized.get(key), int) and not isinstance(sized[key], bool):
            sized[key] = float(sized[key])
    return raw | sized


def where(entry: CellEntry) -> str:
    return f"{entry.source}: cell {entry.name}" if entry.source else f"cell {entry.name}"


def check_sizes(kit: Kit, entry: CellEntry) -> None:
    """Refuse a length that is not positive, finite and on the kit's grid, a count that is not a whole number of at
    least 1, or an arrangement that is not a list of rows, naming the cell and the size."""
    for key, value in entry.params.items():
        if key in LENGTHS:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise LayoutError(f"{where(entry)}: {key} = {value!r} is not a size in um")
            if not (math.isfinite(value) and value > 0):
                raise LayoutError(f"{where(entry)}: {key} = {value} um is not a positive, finite size")
            if not kit.on_grid(value):
                raise LayoutError(f"{where(entry)}: {key} = {value} um is off the kit's {kit.grid:g} um grid")
        elif key in COUNTS:
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise LayoutError(f"{where(entry)}: {key} = {value!r} is not a whole number of at least 1")
        elif key == "rows":
            if not isinstance(value, list) or not all(isinstance(row, str) for row in value):
                raise LayoutError(f"{where(entry)}: rows = {value!r} is not a list of rows such as ['ABBA', 'BAAB']")
        elif key in ("kind", "net", "surrounds") and not isinstance(value, str):
            raise LayoutError(f"{where(entry)}: {key} = {value!r} is not a name")


def draw_cell(kit: Kit, entry: CellEntry, entries: list[CellEntry] = ()) -> Drawing:
    """The drawing of one cell; a size its generator cannot draw is refused naming the cell.

    A ring surrounds another cell of the list, named by `surrounds`, and is sized from that cell's drawn box.
    """
    check_sizes(kit, entry)
    params = dict(entry.params)
    try:
        if "surrounds" in params:
            inner = next((other for other in entries if other.name == params["surrounds"]), None)
            if inner is None or inner.name == entry.name:
                raise LayoutError(f"surrounds names no other cell of the list: '{params['surrounds']}'")
            x0, y0, x1, y1 = draw_cell(kit, inner, entries).bbox()
            params |= {"width": kit.snap_up(x1 - x0), "height": kit.snap_up(y1 - y0)}
        return GENERATORS[entry.generator][0](kit, entry.name, params)
    except LayoutError as problem:
        raise LayoutError(f"{where(entry)}: {problem}") from None


def cell_netlist(kit: Kit, entry: CellEntry, source: str) -> str:
    """The schematic netlist of one cell; a size its generator cannot draw is refused naming the cell."""
    check_sizes(kit, entry)
    try:
        ports, devices = GENERATORS[entry.generator][1](kit, entry.params)
    except LayoutError as problem:
        raise LayoutError(f"{where(entry)}: {problem}") from None
    return render_cell(entry.name, ports, devices, source, empty=entry.generator in EMPTY)


__all__ = ["CellEntry", "read_cells", "check_sizes", "draw_cell", "cell_netlist", "LayoutError"]
