"""Noise of the res_xhigh_po bodies"""

from __future__ import annotations

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..kit import Kit
from ..tomlfile import read_toml
from .design import Corner, read_limits
from .rc import body_ohm

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# band of the noise row, Hz
BAND = (1.0, 1e6)

NOISE_ROW = "noise"
CROSSING_ROW = "gbw"
UNITS = {NOISE_ROW: "uV", CROSSING_ROW: "MHz"}
COLUMNS = ("row", "where", "value", "unit", "netlist")

INSTANCE = re.compile(r"^(XRC_\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)((?:\s+\w+\s*=\s*\S+)+)\s*$", re.I)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")


class BodyError(ValueError):
    """A netlist, limits file or sign-off report that the body count cannot read."""


@dataclass(frozen=True)
class Body:
    """One res_xhigh_po instance of Rc, w by l um, with its typical resistance in Ohm."""

    name: str
    plus: str
    minus: str
    w: float
    l: float
    ohm: float


@dataclass
class Point:
    """Signoff's noise figure at one netlist, corner and load beside the total with the bodies, in V rms."""

    netlist: str
    corner: str
    load: str
    signoff: float
    crossing_hz: float
    bodies: dict            # body name -> V rms at the output
    limit: float

    @property
    def total(self) -> float:
        return total_with_bodies(self.signoff, list(self.bodies.values()))

    @property
    def hidden_miss(self) -> bool:
        """Signoff's figure meets the row and the total with the bodies does not."""
        return self.signoff <= self.limit < self.total


def model_name(kit: Kit, w: float) -> str:
    return f"{kit.devices['rpoly']}_{w:.2f}".replace(".", "p")


def read_bodies(kit: Kit, netlist: Path | str) -> list[Body]:
    """The res_xhigh_po instances of a holdamp netlist, which must form Rc from out to the bottom plate of Cc.

    An XRC line that does not parse, a body whose model does not fit its width, and a res_xhigh_po instance
    outside Rc fail, because the hand count knows the noise path of Rc only.
    """
    path = Path(netlist)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise BodyError(f"netlist {path} cannot be read: {getattr(problem, 'strerror', None) or problem}") from None
    widths = [float(w) for w in kit.rule("rpoly", "widths")]
    bodies, plates, previous = [], set(), ""

    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path}:{number}"
        head = words[0].upper()
        if head.startswith("+") and previous.startswith("XRC"):
            raise BodyError(f"{where}: '{line.strip()}' continues a body of Rc, which must stand on one line")
        previous = head
        if head.startswith("XCC_") and len(words) >= 3:
            plates.add(words[2])
        if kit.devices["rpoly"].lower() not in line.lower() and not head.startswith("XRC"):
            continue

        # read one body of Rc
        match = INSTANCE.match(line.strip())
        if not match or not head.startswith("XRC_"):
            raise BodyError(f"{where}: '{line.strip()}' is not a res_xhigh_po body of Rc (XRC_n plus minus sub model "
                            f"W= L=)")
        name, plus, minus, _, model, rest = match.groups()
        parameters = {key.upper(): value for key, value in PARAMETER.findall(rest)}
        if set(parameters) != {"W", "L"}:
            raise BodyError(f"{where}: '{line.strip()}' must give W and L and nothing else")
        try:
            w, l = float(parameters["W"]), float(parameters["L"])
        except ValueError:
            raise BodyError(f"{where}: '{line.strip()}' needs numbers for W and L") from None
        if not (math.isfinite(w) and math.isfinite(l) and l > 0):
            raise BodyError(f"{where}: '{line.strip()}' has W {w:g} and L {l:g}")
        if not any(abs(w - width) < 1e-9 for width in widths):
            raise BodyError(f"{where}: W {w:g} um of {name} is not a res_xhigh_po width of kit {kit.name} "
                            f"({', '.join(f'{width:g}' for width in widths)} um)")
        if model.lower() != model_name(kit, w).lower():
            raise BodyError(f"{where}: {name} has the model {model}, where W {w:g} um needs {model_name(kit, w)}")
        bodies.append(Body(name.upper(), plus, minus, w, l, body_ohm(kit, w, l)))

    if not bodies:
        raise BodyError(f"netlist {path} has no res_xhigh_po body of Rc")
    check_chain(bodies, plates, path)
    return bodies


def check_chain(bodies: list[Body], plates: set[str], path: Path) -> None:
    """The bodies in one series chain from out to the bottom plate of Cc."""
    node, left = "out", list(bodies)
    while left:
        step = next((body for body in left if node in (body.plus, body.minus)), None)
        if step is None:
            break
        left.remove(step)
        node = step.minus if step.plus == node else step.plus
    if left or node not in plates:
        raise BodyError(f"netlist {path}: the bodies {', '.join(body.name for body in bodies)} do not form one chain "
                        f"from out to the bottom plate of Cc ({', '.join(sorted(plates)) or 'no XCC line'})")


def thermal_density(ohm: float, temp_c: float) -> float:
    """4kTR in V^2/Hz."""
    return 4 * BOLTZMANN * (temp_c + KELVIN) * ohm


def flat_noise(ohm: float, temp_c: float, band: tuple[float, float]) -> float:
    """4kTR integrated over a band, V rms, as at an open node with nothing else on it."""
    low, high = band
    return math.sqrt(thermal_density(ohm, temp_c) * (high - low))


def rc_band_power(crossing_hz: float, band: tuple[float, float] = BAND) -> float:
    """The band integral of |H|^2, in Hz, of the noise voltage of an Rc body to the follower's output.

    The noise voltage sits in series with Cc, so it drives a current of about s Cc vn into vx, which M6 passes
    to v1 as it does the pair's signal current. Referred to the input it is s Cc vn / gm1 = j (f / fu) vn, with fu
    the loop's unity crossing, and the follower passes it to the output. The closed loop is taken as flat over the
    band, which keeps the count on the high side while fu lies above the band.
    """
    if not (math.isfinite(crossing_hz) and crossing_hz > 0):
        raise BodyError(f"unity crossing of {crossing_hz} Hz is not a positive number")
    low, high = band
    return (high**3 - low**3) / (3 * crossing_hz**2)


def body_noise(body: Body, temp_c: float, crossing_hz: float, band: tuple[float, float] = BAND) -> float:
    """V rms that one body of Rc adds at the follower's output over the band."""
    return math.sqrt(thermal_density(body.ohm, temp_c) * rc_band_power(crossing_hz, band))


def total_with_bodies(signoff: float, contributions: list[float]) -> float:
    """Signoff's noise with the bodies' noise added in power, in the unit of the arguments."""
    return math.sqrt(signoff**2 + sum(value**2 for value in contributions))


def parse_where(where: str, origin: str) -> tuple[str, dict[str, str]]:
    """The corner and the conditions of a report's 'where' field, such as 'tt cload=1p vcm=0.4'."""
    words = where.split()
    if not words or "=" in words[0] or not all(re.fullmatch(r"\w+=[^=\s,]+", word) for word in words[1:]):
        raise BodyError(f"{origin}: '{where}' is not a corner followed by name=value conditions")
    return words[0], dict(word.split("=", 1) for word in words[1:])


def read_values(path: Path | str) -> dict[tuple[str, str, str, str], float]:
    """The noise and crossing figures of a sign-off report, by (row, netlist, corner, load) in V rms and Hz.

    A missing file or column, a row of these two that does not parse, a wrong unit and a point given twice fail.
    """
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            entries = list(reader)
            columns = reader.fieldnames or []
    except FileNotFoundError:
        raise BodyError(f"sign-off report {path} does not exist") from None
    except (OSError, UnicodeDecodeError, csv.Error) as problem:
        raise BodyError(f"sign-off report {path} cannot be read: {getattr(problem, 'strerror', None) or problem}") from None
    if not entries or any(column not in columns for column in COLUMNS):
        raise BodyError(f"sign-off report {path} has no rows under the columns {', '.join(COLUMNS)}")

    found = {}
    for number, entry in enumerate(entries, start=2):
        row = entry["row"]
        if row not in UNITS:
            continue
        origin = f"sign-off report {path}:{number}"
        if None in entry or any(entry[column] is None for column in COLUMNS):
            raise BodyError(f"{origin}: the {row} line does not have the columns {', '.join(COLUMNS)}")
        corner, conditions = parse_where(entry["where"], origin)
        if "cload" not in conditions:
            raise BodyError(f"{origin}: the {row} figure at '{entry['where']}' names no cload")
        if entry["unit"] != UNITS[row]:
            raise BodyError(f"{origin}: the {row} figure is in '{entry['unit']}', not {UNITS[row]}")
        try:
            value = float(entry["value"])
        except ValueError:
            value = math.nan
        if not (math.isfinite(value) and value > 0):
            raise BodyError(f"{origin}: the {row} figure '{entry['value']}' is not a positive number")
        key = (row, entry["netlist"], corner, conditions["cload"])
        if key in found:
            raise BodyError(f"{origin}: the {row} figure at {entry['netlist']} '{entry['where']}' is given twice")
        found[key] = value * (1e-6 if row == NOISE_ROW else 1e6)
    if not any(key[0] == NOISE_ROW for key in found):
        raise BodyError(f"sign-off report {path} has no {NOISE_ROW} figure")
    return found


def noise_row(limits: Path | str) -> tuple[float, list[str]]:
    """The noise row's maximum in V rms and its loads."""
    data = read_toml(limits, "limits file", BodyError)
    row = next((entry for entry in data.get("spec", []) if entry.get("name") == NOISE_ROW), None)
    loads = row.get("at", {}).get("cload") if row else None
    if isinstance(loads, str):
        loads = [loads]
    if row is None or row.get("unit") != "uV" or not isinstance(row.get("max"), (int, float)) or not loads:
        raise BodyError(f"limits file {limits} has no {NOISE_ROW} row with a max in uV and its cload")
    return float(row["max"]) * 1e-6, [str(load) for load in loads]


def budget(kit: Kit, netlist: Path | str, values: Path | str, limits: Path | str, progress=print) -> list[Point]:
    """Signoff's noise figure and the total with the bodies at every netlist of the report, corner and load."""
    bodies = read_bodies(kit, netlist)
    for body in bodies:
        progress(f"{body.name}: {body.w:g} by {body.l:g} um, {body.ohm:.1f} Ohm")
    corners: list[Corner] = read_limits(limits).corners
    limit, loads = noise_row(limits)
    figures = read_values(values)
    progress(f"read {len(figures)} noise and crossing figures from {values}")

    points = []
    for netlist_kind in sorted({key[1] for key in figures if key[0] == NOISE_ROW}):
        for corner in corners:
            for load in loads:
                where = f"{netlist_kind} {corner.name} at CL {load}F"
                try:
                    signoff = figures[(NOISE_ROW, netlist_kind, corner.name, load)]
                    crossing = figures[(CROSSING_ROW, netlist_kind, corner.name, load)]
                except KeyError as missing:
                    raise BodyError(f"sign-off report {values} has no {missing.args[0][0]} figure at {where}") from None
                contributions = {body.name: body_noise(body, corner.temp, crossing) for body in bodies}
                points.append(Point(netlist_kind, corner.name, load, signoff, crossing, contributions, limit))
    return points


def budget_lines(points: list[Point]) -> list[str]:
    lines = [f"{'netlist':10s} {'corner':8s} {'CL':>4s} {'signoff':>10s} {'bodies':>8s} {'total':>10s} {'max':>6s}  "
             f"(uV rms from {BAND[0]:g} Hz to {BAND[1] / 1e6:g} MHz)"]
    for p in points:
        bodies = math.sqrt(sum(value**2 for value in p.bodies.values()))
        if p.hidden_miss:
            verdict = "misses with the bodies"
        elif p.signoff > p.limit:
            verdict = "misses in signoff"
        else:
            verdict = "meets"
        lines.append(f"{p.netlist:10s} {p.corner:8s} {p.load:>4s} {p.signoff * 1e6:10.3f} {bodies * 1e6:8.3f} "
                     f"{p.total * 1e6:10.3f} {p.limit * 1e6:6g}  {verdict}, unity crossing {p.crossing_hz / 1e6:.3f} MHz")
    return lines
