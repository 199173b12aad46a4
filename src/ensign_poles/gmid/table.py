"""gm/ID table lookup"""

from __future__ import annotations

import math
import zipfile
import zlib
from dataclasses import dataclass, field
from pathlib import Path
from typing import Mapping, NamedTuple

import numpy as np

from ..kit import Kit, KitError, load_kit
from .sweep import QUANTITIES, GmidError, table_name

# the array dimensions, in order, with their symbols and units
AXES = ("l", "vsb", "vds", "vgs")
SYMBOLS = {"l": ("L", "um"), "vsb": ("Vsb", "V"), "vds": ("Vds", "V"), "vgs": ("Vgs", "V")}

TEXT_FIELDS = ("kit", "kind", "model", "corner", "process", "command")
NUMBER_FIELDS = ("temp", "w")

# ratios by name, from the stored arrays of one grid point and the finger width
RATIOS = {
    "gm_id": lambda get, w: get("gm") / get("id"),
    "id_w": lambda get, w: get("id") / w,
    "gm_gds": lambda get, w: get("gm") / get("gds"),
    "ft": lambda get, w: get("gm") / (2 * math.pi * get("cgg")),
    "cgg_w": lambda get, w: get("cgg") / w,
}

# denominators of the ratios, which must be positive everywhere
POSITIVE = ("id", "gds", "cgg")

# a point this close to an end of an axis is on that end, to absorb the rounding of printed grids
SNAP = 1e-9

# a width this close to a whole number of fingers takes that number
FINGER_SNAP = 1e-9

SLICE_FIELDS = ("kit", "kind", "model", "corner", "process", "temp", "w", "l", "vds", "vsb")


class Fingers(NamedTuple):
    count: int
    gm_id: float


def describe(values: np.ndarray, unit: str) -> str:
    if values.size == 1:
        return f"only {values[0]:.10g} {unit}"
    return f"{values[0]:.10g} to {values[-1]:.10g} {unit}"


@dataclass(frozen=True, eq=False)
class Table:
    """gm/ID table of one MOS kind at one corner, for one finger of width w (um).

    Arrays are shaped (L, Vsb, Vds, Vgs) and hold magnitudes in A, S, V and F, for PMOS too. id, gds and cgg are
    positive everywhere; cgd and csb are the model's own and go slightly negative at some points.
    Lookups take a length of the grid only, because the models are binned in L and a value interpolated between
    two grid lengths can lie tens of percent from a simulation at that length. They interpolate
    bilinearly in Vsb and Vds, then linearly along Vgs. Ratios are formed at the grid points before
    interpolation, in the manner of the gm/ID starter kits.
    """

    kit: str
    kind: str
    corner: str
    temp: float
    w: float
    l: np.ndarray
    vsb: np.ndarray
    vds: np.ndarray
    vgs: np.ndarray
    arrays: dict = field(repr=False)
    model: str = ""
    process: str = ""
    command: str = ""
    source: str = ""

    @property
    def name(self) -> str:
        return f"{self.kind} {self.corner} ({self.kit})"

    def point(self, l: float, vds: float, vsb: float) -> str:
        return f"L = {l:.10g} um, Vds = {vds:.10g} V, Vsb = {vsb:.10g} V"

    def quantities(self) -> list[str]:
        return ["vgs", *self.arrays, *RATIOS]

    def check_quantity(self, quantity: str) -> None:
        parts = quantity.split("/")
        known = set(self.quantities())
        if len(parts) > 2 or not all(part in known for part in parts):
            raise GmidError(f"unknown quantity '{quantity}' of gm/ID table {self.name}; the known ones are "
                            f"{', '.join(self.quantities())}, and a/b of any two")

    def length_index(self, l: float) -> int:
        """Index of a length on the grid; a length between, below or above the grid lengths is refused."""
        l = float(l)
        found = np.flatnonzero(np.abs(self.l - l) <= SNAP) if math.isfinite(l) else []
        if len(found) != 1:
            lengths = ", ".join(f"{value:.10g}" for value in self.l)
            raise GmidError(f"L = {l:.10g} um is not a length of gm/ID table {self.name}; its lengths are {lengths} "
                            f"um; lengths are not interpolated, because the models are binned in L and a value "
                            f"between two lengths can lie far from a simulation at that length (add the length to "
                            f"the kit's [gmid] lengths and rebuild the tables)")
        return int(found[0])

    def bracket(self, axis: str, value: float) -> list[tuple[int, float]]:
        """Grid indices and weights of one axis around a value."""
        points = getattr(self, axis)
        symbol, unit = SYMBOLS[axis]
        value = float(value)
        if not (math.isfinite(value) and points[0] - SNAP <= value <= points[-1] + SNAP):
            raise GmidError(f"{symbol} = {value:.10g} {unit} is outside gm/ID table {self.name}, which holds "
                            f"{describe(points, unit)}")
        if points.size == 1:
            return [(0, 1.0)]
        value = min(max(value, points[0]), points[-1])
        k = min(int(np.searchsorted(points, value, side="right")) - 1, points.size - 2)
        lower, upper = points[k], points[k + 1]
        t = (value - lower) / (upper - lower)
        return [(k, 1.0 - t), (k + 1, t)]

    def row(self, quantity: str, index: tuple[int, int, int]) -> np.ndarray:
        """One quantity along Vgs at one grid point of L, Vsb and Vds."""
        if quantity == "vgs":
            return self.vgs
        if quantity in self.arrays:
            return self.arrays[quantity][index]
        if quantity in RATIOS:
            return RATIOS[quantity](lambda name: self.arrays[name][index], self.w)
        top, bottom = quantity.split("/")
        return self.row(top, index) / self.row(bottom, index)

    def curve(self, quantity: str, l: float, vds: float, vsb: float) -> np.ndarray:
        """A quantity at every stored Vgs, at one grid length and interpolated to one Vds and Vsb."""
        self.check_quantity(quantity)
        i = self.length_index(l)
        total = np.zeros(self.vgs.size)
        for j, b in self.bracket("vsb", vsb):
            for k, c in self.bracket("vds", vds):
                if b * c:
                    total = total + b * c * self.row(quantity, (i, j, k))
        if not np.all(np.isfinite(total)):
            raise GmidError(f"{quantity} of gm/ID table {self.name} is not finite at {self.point(l, vds, vsb)}")
        return total

    def gm_id_range(self, l: float, vds: float, vsb: float) -> tuple[float, float]:
        """Lowest and highest gm/ID (S/A) on the curve from its peak upward in Vgs."""
        ratio = self.curve("gm_id", l, vds, vsb)
        peak = int(np.argmax(ratio))
        return float(ratio[peak:].min()), float(ratio[peak])

    def segments(self, gm_id, l: float, vds: float, vsb: float) -> tuple[np.ndarray, np.ndarray]:
        """Segment index and fraction along Vgs where gm/ID first falls to each value, walking up from its peak.

        The pfet_01v8 models rise again in gm/ID over part of moderate inversion, so a gm/ID there is reached at
        more than one Vgs; the lowest of them is taken.
        """
        ratio = self.curve("gm_id", l, vds, vsb)
        peak = int(np.argmax(ratio))
        lowest, highest = float(ratio[peak:].min()), float(ratio[peak])
        wanted = np.atleast_1d(np.asarray(gm_id, dtype=float))
        outside = ~(np.isfinite(wanted) & (wanted >= lowest - SNAP) & (wanted <= highest + SNAP))
        if outside.any():
            raise GmidError(f"gm/ID = {wanted[outside][0]:.10g} S/A is outside gm/ID table {self.name} at "
                            f"{self.point(l, vds, vsb)}, which holds {lowest:.10g} to {highest:.10g} S/A from "
                            f"its peak upward in Vgs")
        wanted = np.clip(wanted, lowest, highest)
        if peak == ratio.size - 1:
            return np.full(wanted.shape, peak - 1), np.ones(wanted.shape)

        # find the first falling segment that holds each value
        upper, lower = ratio[peak:-1], ratio[peak + 1:]
        holds = (upper[None, :] >= wanted[:, None]) & (lower[None, :] <= wanted[:, None])
        index = peak + np.argmax(holds, axis=1)
        drop = ratio[index] - ratio[index + 1]
        fraction = np.divide(ratio[index] - wanted, drop, out=np.zeros_like(wanted), where=drop > 0)
        return index, fraction

    def lookup(self, quantity: str, l: float, vds: float, vsb: float, *, vgs=None, gm_id=None):
        """A quantity at one L, Vds and Vsb, against Vgs or against gm/ID; a float, or an array for an array."""
        if (vgs is None) == (gm_id is None):
            raise GmidError("a lookup takes exactly one of vgs and gm_id")
        values = self.curve(quantity, l, vds, vsb)
        if vgs is not None:
            given = np.asarray(vgs, dtype=float)
            for value in np.atleast_1d(given):
                self.bracket("vgs", value)
            found = np.interp(np.clip(given, self.vgs[0], self.vgs[-1]), self.vgs, values)
        else:
            given = np.asarray(gm_id, dtype=float)
            index, fraction = self.segments(given, l, vds, vsb)
            found = values[index] + fraction * (values[index + 1] - values[index])
            found = found.reshape(given.shape)
        return float(found) if np.ndim(found) == 0 else found

    def fingers_for(self, id: float, gm_id: float, l: float, vds: float, vsb: float) -> Fingers:
        """Whole fingers that carry a current (A) at a gm/ID (S/A) or just below that density, and the gm/ID then."""
        if not (math.isfinite(id) and id > 0):
            raise GmidError(f"a device of gm/ID table {self.name} needs a positive current, not {id!r} A")
        density = self.lookup("id_w", l, vds, vsb, gm_id=gm_id)
        count = max(1, math.ceil(id / density / self.w - FINGER_SNAP))

        # the gm/ID at the density of the rounded width, which rises with Vgs over the whole curve
        reached = id / (count * self.w)
        densities = self.curve("id_w", l, vds, vsb)
        if not np.all(np.diff(densities) > 0):
            raise GmidError(f"id_w of gm/ID table {self.name} does not rise with Vgs at {self.point(l, vds, vsb)}")
        if reached < densities[0]:
            raise GmidError(f"{count} fingers of {self.kind} at {id:.4g} A run at {reached:.4g} A/um, below the "
                            f"{densities[0]:.4g} A/um of gm/ID table {self.name} at Vgs = {self.vgs[0]:g} V")
        vgs = float(np.interp(reached, densities, self.vgs))
        return Fingers(count, self.lookup("gm_id", l, vds, vsb, vgs=vgs))


def worst_corner(tables: Mapping[str, Table], quantity: str, l: float, vds: float, vsb: float, *, vgs=None,
                 gm_id=None, lowest: bool) -> tuple[str, float]:
    """The corner with the lowest (or highest) value of a quantity, and that value; a tie goes to the first."""
    if not tables:
        raise GmidError("no gm/ID tables to pick a worst corner from")
    kinds = {table.kind for table in tables.values()}
    if len(kinds) > 1:
        raise GmidError(f"a worst corner is picked among tables of one kind, not of {', '.join(sorted(kinds))}")
    chosen = None
    for corner, table in tables.items():
        if corner != table.corner:
            raise GmidError(f"the table given for corner {corner} is gm/ID table {table.name}")
        value = table.lookup(quantity, l, vds, vsb, vgs=vgs, gm_id=gm_id)
        if chosen is None or (value < chosen[1] if lowest else value > chosen[1]):
            chosen = (corner, value)
    return chosen


def resolve_kit(kit: Kit | str) -> Kit:
    if isinstance(kit, Kit):
        return kit
    try:
        return load_kit(kit)
    except KitError as problem:
        raise GmidError(str(problem)) from None


def slice_name(kit: str, kind: str, corner: str) -> str:
    return f"{kit}_{kind}_{corner}.txt"


def corners_in(folder: Path, kit: Kit) -> set[str]:
    """Corners of the tables and slices of a kit's kinds found in a folder."""
    kinds = sorted(kit.gmid["kinds"], key=len, reverse=True)
    found = set()
    for path in folder.iterdir():
        stem = path.stem
        if path.suffix == ".txt" and stem.startswith(f"{kit.name}_"):
            stem = stem[len(kit.name) + 1:]
        elif path.suffix != ".npz":
            continue
        # the longest kind first, so that pfet_lvt_tt is not read as pfet at lvt_tt
        for kind in kinds:
            if stem.startswith(f"{kind}_"):
                found.add(stem[len(kind) + 1:])
                break
    return found


def load_table(kit: Kit | str, kind: str, corner: str, folder: Path | str) -> Table:
    """The table {kind}_{corner}.npz of a folder, or the slice {kit}_{kind}_{corner}.txt where no table is."""
    kit = resolve_kit(kit)
    if kind not in kit.gmid["kinds"]:
        raise GmidError(f"unknown device kind '{kind}': kit {kit.name} has gm/ID tables of "
                        f"{', '.join(kit.gmid['kinds'])}")
    folder = Path(folder)
    if not folder.is_dir():
        raise GmidError(f"missing gm/ID tables: the folder {folder} does not exist (make gmid builds them)")
    tables, cut = folder / table_name(kind, corner), folder / slice_name(kit.name, kind, corner)

    # read the table or the slice
    if tables.is_file():
        table = read_npz(tables)
    elif cut.is_file():
        table = read_slice(cut)
    else:
        known = corners_in(folder, kit)
        if known and corner not in known:
            raise GmidError(f"unknown corner '{corner}': the gm/ID tables of kit {kit.name} in {folder} are at "
                            f"{', '.join(sorted(known))}")
        raise GmidError(f"missing gm/ID table: neither {tables} nor {cut} exists")

    # hold it to the request and to the kit
    source = table.source
    for attribute, wanted in (("kit", kit.name), ("kind", kind), ("corner", corner)):
        if getattr(table, attribute) != wanted:
            raise GmidError(f"gm/ID table {source} is of {attribute} {getattr(table, attribute)}, not {wanted}")
    if not math.isclose(table.w, kit.finger_width(kind), rel_tol=1e-9):
        raise GmidError(f"gm/ID table {source} was swept at a finger width of {table.w:g} um, but kit {kit.name} "
                        f"draws {kind} in fingers of {kit.finger_width(kind):g} um; rebuild the tables")
    return table


def build(source: str, fields: dict, axes: dict, arrays: dict) -> Table:
    """A Table from read values, with every check of a garbled file."""

    def garbled(reason: str) -> GmidError:
        return GmidError(f"gm/ID table {source} is garbled: {reason}")

    try:
        text = {name: str(fields[name]) for name in TEXT_FIELDS}
        numbers = {name: float(fields[name]) for name in NUMBER_FIELDS}
    except (TypeError, ValueError):
        raise garbled("temp and w must be numbers") from None
    if not all(math.isfinite(value) for value in numbers.values()) or numbers["w"] <= 0:
        raise garbled(f"temp {numbers['temp']} and w {numbers['w']} must be finite, and w positive")

    # check the axes
    shape = []
    for name in AXES:
        try:
            points = np.asarray(axes[name], dtype=float)
        except (TypeError, ValueError):
            raise garbled(f"axis {name} is not numeric") from None
        if points.ndim != 1 or points.size == 0:
            raise garbled(f"axis {name} is not a list of points")
        if not np.all(np.isfinite(points)):
            raise garbled(f"axis {name} holds values that are not finite")
        if np.any(np.diff(points) <= 0):
            raise garbled(f"axis {name} does not rise ({', '.join(f'{v:g}' for v in points[:8])}...)")
        axes[name] = points
        shape.append(points.size)
    if axes["vgs"].size < 2:
        raise garbled("axis vgs holds fewer than two points")
    if axes["l"][0] <= 0:
        raise garbled("axis l holds a length that is not positive")

    # check the arrays
    for name in QUANTITIES:
        try:
            values = np.asarray(arrays[name], dtype=float)
        except (TypeError, ValueError):
            raise garbled(f"array {name} is not numeric") from None
        if values.shape != tuple(shape):
            raise garbled(f"array {name} is shaped {values.shape}, not {tuple(shape)} (L, Vsb, Vds, Vgs)")
        if not np.all(np.isfinite(values)):
            raise garbled(f"array {name} holds values that are not finite")
        if name in POSITIVE and np.any(values <= 0):
            raise garbled(f"array {name} holds values that are not positive")
        arrays[name] = values

    return Table(kit=text["kit"], kind=text["kind"], corner=text["corner"], temp=numbers["temp"], w=numbers["w"],
                 l=axes["l"], vsb=axes["vsb"], vds=axes["vds"], vgs=axes["vgs"], arrays=arrays,
                 model=text["model"], process=text["process"], command=text["command"], source=source)


def read_npz(path: Path | str) -> Table:
    """A table as written by the sweep."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"missing gm/ID table: {path} does not exist")
    with path.open("rb") as file:
        if file.read(4) != b"PK\x03\x04":
            raise GmidError(f"gm/ID table {path} is not a readable npz file: it does not begin as a zip archive")
    try:
        with np.load(path, allow_pickle=False) as data:
            missing = [name for name in (*TEXT_FIELDS, *NUMBER_FIELDS, *AXES, *QUANTITIES) if name not in data.files]
            if missing:
                raise GmidError(f"gm/ID table {path} is garbled: it lacks {', '.join(missing)}")
            fields = {name: data[name][()] for name in (*TEXT_FIELDS, *NUMBER_FIELDS)}
            axes = {name: data[name] for name in AXES}
            arrays = {name: data[name] for name in QUANTITIES}
    except GmidError:
        raise
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as problem:
        raise GmidError(f"gm/ID table {path} is not a readable npz file: {problem}") from None
    except Exception as problem:
        # a damaged archive or array header raises many more: NotImplementedError for an unknown compression,
        # RuntimeError for an encrypted member, LZMAError, tokenize.TokenError, SyntaxError, MemoryError, ...
        raise GmidError(f"gm/ID table {path} is not a readable npz file: {type(problem).__name__}: {problem}") from None
    return build(str(path), fields, axes, arrays)


def read_slice(path: Path | str) -> Table:
    """A slice as written by write_slice: one L, Vds and Vsb, one row per Vgs."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise GmidError(f"missing gm/ID slice: {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise GmidError(f"gm/ID slice {path} is not readable text: {problem}") from None

    def garbled(reason: str) -> GmidError:
        return GmidError(f"gm/ID slice {path} is garbled: {reason}")

    # read the header
    fields, columns, rows = {}, None, []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            body = text[1:].strip()
            if body.startswith("generated by:"):
                fields.setdefault("command", body.split(":", 1)[1].strip())
            key, equals, value = body.partition("=")
            if equals and key.strip() in SLICE_FIELDS:
                fields[key.strip()] = value.strip()
            continue
        if columns is None:
            columns = text.split()
            unknown = [name for name in columns if name not in ("vgs", *QUANTITIES)]
            if unknown or len(set(columns)) != len(columns):
                raise garbled(f"line {number} is not a row of column names ({', '.join(unknown) or 'repeated'})")
            continue

        # read one row per Vgs
        values = text.split()
        if len(values) != len(columns):
            raise garbled(f"line {number} holds {len(values)} values, not {len(columns)}; is the file cut short?")
        row = []
        for value in values:
            try:
                row.append(float(value))
            except ValueError:
                raise garbled(f"line {number}: '{value}' is not a number") from None
        rows.append(row)

    missing = [name for name in (*SLICE_FIELDS, "command") if name not in fields]
    if missing:
        raise garbled(f"its header lacks {', '.join(missing)}")
    if columns is None or not rows:
        raise garbled("it holds no rows")
    absent = [name for name in ("vgs", *QUANTITIES) if name not in columns]
    if absent:
        raise garbled(f"it lacks the columns {', '.join(absent)}")

    # make one point of L, Vsb and Vds
    data = np.array(rows)
    axes = {"vgs": data[:, columns.index("vgs")]}
    for name in ("l", "vds", "vsb"):
        try:
            axes[name] = [float(fields[name])]
        except ValueError:
            raise garbled(f"{name} = {fields[name]} is not a number") from None
    arrays = {name: data[:, columns.index(name)].reshape(1, 1, 1, -1) for name in QUANTITIES}
    return build(str(path), fields, axes, arrays)


def write_slice(table: Table, l: float, vds: float, vsb: float, path: Path | str, command: str) -> Path:
    """One L, Vds and Vsb of a table as text, one row per stored Vgs."""
    path = Path(path)
    values = {name: table.curve(name, l, vds, vsb) for name in QUANTITIES}
    header = [
        f"# generated by: {command}",
        "# Generated file, do not edit. A gm/ID slice of one length, Vds and Vsb, for one finger of width w,",
        f"# cut from {table.source}, which was generated by: {table.command}",
        "# Units: l and w in um, voltages in V, id in A, gm, gds and gmb in S, capacitances in F, temp in C.",
        f"# kit = {table.kit}",
        f"# kind = {table.kind}",
        f"# model = {table.model}",
        f"# corner = {table.corner}",
        f"# process = {table.process}",
        f"# temp = {table.temp:g}",
        f"# w = {table.w:g}",
        f"# l = {l:.10g}",
        f"# vds = {vds:.10g}",
        f"# vsb = {vsb:.10g}",
        " ".join(f"{name:>17}" for name in ("vgs", *QUANTITIES)),
    ]
    rows = [" ".join(f"{value:>17.10g}" for value in (vgs, *(values[name][k] for name in QUANTITIES)))
            for k, vgs in enumerate(table.vgs)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(header + rows) + "\n")
    return path


def write_slices(kit: Kit | str, tables: Path | str, corner: str, l: float, vds: float, vsb: float,
                 out: Path | str, command: str, progress=print) -> list[Path]:
    """A slice of every MOS kind of a kit at one corner, from the full tables."""
    kit = resolve_kit(kit)
    loaded = [load_table(kit, kind, corner, tables) for kind in kit.gmid["kinds"]]

    # check the point in every table before writing any slice, since the kinds have lengths of their own
    for table in loaded:
        table.curve("id", l, vds, vsb)

    written = []
    for table in loaded:
        path = write_slice(table, l, vds, vsb, Path(out) / slice_name(kit.name, table.kind, corner), command)
        progress(f"{table.kind} at {corner}: {path}")
        written.append(path)
    return written


def load_tables(kit: Kit | str, kind: str, corners, folder: Path | str) -> dict[str, Table]:
    """The tables of one kind at several corners, by corner name."""
    kit = resolve_kit(kit)
    return {corner: load_table(kit, kind, corner, folder) for corner in corners}
