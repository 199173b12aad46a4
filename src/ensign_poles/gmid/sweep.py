"""gm/ID sweeps in ngspice"""

from __future__ import annotations

import math
import os
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from ..kit import Kit, KitError
from ..spice.runner import run_ngspice
from ..tomlfile import read_toml

# BSIM4 operating-point values saved at every point
PARAMETERS = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cbd", "cbs", "capbd", "capbs",
              "cgso", "cgdo", "cgbo")

# what a table stores, as magnitudes for PMOS too, in A, S, V and F
QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cdb", "csb")

# a session loads the models once and sweeps some 200,000 device points; a hung one fails
HANG_SECONDS = 900


class GmidError(ValueError):
    """A gm/ID table or sweep that is missing, garbled or asked outside its grid."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float


@dataclass(frozen=True)
class Session:
    kind: str
    corner: Corner


def read_corners(limits: Path | str) -> list[Corner]:
    """The [[corner]] entries of a limits file."""
    data = read_toml(limits, "limits file", GmidError)
    found = []
    for entry in data.get("corner", []):
        try:
            found.append(Corner(str(entry["name"]), str(entry["process"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise GmidError(f"limits file {limits}: every [[corner]] needs a name, a process and a temp") from None
    if not found:
        raise GmidError(f"limits file {limits} names no corner")
    return found


def axis(start: float, stop: float, step: float) -> np.ndarray:
    """The points of an ngspice sweep from start to stop, both included."""
    count = int(round((stop - start) / step)) + 1
    if count < 2 or not math.isclose(start + (count - 1) * step, stop, abs_tol=1e-9):
        raise KitError(f"a sweep from {start} to {stop} in steps of {step} does not end on its stop")
    return np.round(start + step * np.arange(count), 9)


def grid(kit: Kit, kind: str) -> dict:
    """Lengths, Vgs, Vds and Vsb of one kind's sweep."""
    settings = kit.gmid
    if kind not in settings["kinds"]:
        raise GmidError(f"kit {kit.name} sweeps no device kind '{kind}'; its kinds are {', '.join(settings['kinds'])}")
    vds = settings["vds"]
    return {"l": np.array(settings["lengths"][kind], dtype=float),
            "vgs": axis(0.0, 1.8, float(settings["vgs_step"])),
            "vds": axis(float(vds["start"]), float(vds["stop"]), float(vds["step"])),
            "vsb": np.array(settings["vsb"], dtype=float)}


def source_drain(kit: Kit, width: float) -> tuple[float, float]:
    """Area (um2) and perimeter (um) of the source or drain of one finger: half a shared region on each side.

    The perimeter counts the gate edge, because the SKY130 models set permod = 1.
    """
    from ..layout.mos import region_width

    share = region_width(kit) / 2
    return width * share, 2 * share + width


def deck(kit: Kit, session: Session) -> str:
    """The sweep deck of one kind at one corner."""
    points = grid(kit, session.kind)
    width = kit.finger_width(session.kind)
    area, perimeter = source_drain(kit, width)
    sign = -1 if session.kind in kit.spice["pmos"] else 1
    devices = [{"name": f"xm{i}_{j}", "length": f"{length:g}", "bulk": j}
               for i, length in enumerate(points["l"]) for j in range(len(points["vsb"]))]
    environment = jinja2.Environment(loader=jinja2.PackageLoader("ensign_poles", "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    vds = kit.gmid["vds"]
    return environment.get_template("gmid_sweep.spice.j2").render(
        model=kit.devices[session.kind], corner=session.corner, lib=model_library(kit), width=f"{width:g}",
        area=f"{area:.6g}", perimeter=f"{perimeter:.6g}", sign=sign, devices=devices, parameters=PARAMETERS,
        vsb=[float(v) for v in points["vsb"]], vgs_stop=1.8, vgs_step=float(kit.gmid["vgs_step"]),
        vds=(float(vds["start"]), float(vds["stop"]), float(vds["step"])))


def model_library(kit: Kit) -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's device models cannot be found")
    path = Path(root) / kit.pdk / kit.spice["lib"]
    if not path.is_file():
        raise KitError(f"the kit's model library {path} does not exist")
    return path


def run_session(kit: Kit, session: Session, folder: Path) -> Path:
    """Run one sweep in its own folder on one thread; returns the raw file."""
    run_ngspice(deck(kit, session), folder, "gm/ID sweep finished", name="sweep.spice", seconds=HANG_SECONDS)
    return Path(folder) / "sweep.raw"


def convert(kit: Kit, session: Session, raw: Path) -> dict:
    """The arrays of a table from a sweep's raw file, shaped (L, Vsb, Vds, Vgs), as physical values.

    The intrinsic capacitances are not reciprocal, so csb and cgd can come out negative at a few points in triode.
    """
    points = grid(kit, session.kind)
    shape = (len(points["vds"]), len(points["vgs"]))
    data = read_raw(raw)

    def trace(name: str) -> np.ndarray:
        if name not in data:
            raise GmidError(f"sweep output {raw} lacks {name}")
        values = data[name]
        if values.size != shape[0] * shape[1]:
            raise GmidError(f"sweep output {raw} holds {values.size} points of {name}, not {shape[0] * shape[1]}")
        return values.reshape(shape)

    sign = -1 if session.kind in kit.spice["pmos"] else 1
    vgs, vds = sign * trace("v(g)"), sign * trace("v(d)")
    if not (np.allclose(vgs, points["vgs"][None, :], atol=1e-6) and np.allclose(vds, points["vds"][:, None], atol=1e-6)):
        raise GmidError(f"sweep output {raw} is not on the grid of kit {kit.name}")

    model = kit.devices[session.kind]
    table = {name: np.zeros((len(points["l"]), len(points["vsb"])) + shape) for name in QUANTITIES}
    for i in range(len(points["l"])):
        for j in range(len(points["vsb"])):
            def value(name: str) -> np.ndarray:
                return trace(f"@m.xm{i}_{j}.m{model}[{name}]")

            for name, found in physical(value).items():
                table[name][i, j] = found
    return points | table


def physical(value) -> dict:
    """The stored quantities from BSIM4's operating-point values, `value(name)` giving each one.

    BSIM4 gives cgg, cgs and cgd without the overlap, and cgs, cgd, cbd and cbs as negative terms of the
    capacitance matrix, while the junctions come apart as capbd and capbs.
    """
    return {"id": np.abs(value("id")), "gm": value("gm"), "gds": value("gds"), "gmb": value("gmbs"),
            "vth": np.abs(value("vth")), "vdsat": np.abs(value("vdsat")),
            "cgg": value("cgg") + value("cgso") + value("cgdo") + value("cgbo"),
            "cgs": -value("cgs") + value("cgso"), "cgd": -value("cgd") + value("cgdo"),
            "cdb": value("capbd") - value("cbd"), "csb": value("capbs") - value("cbs")}


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """The vectors of a real binary ngspice raw file, by name; i(@...) and v(@...) lose their wrapper."""
    try:
        blob = Path(path).read_bytes()
    except OSError as problem:
        raise GmidError(f"no sweep output at {path}: {problem}") from None
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise GmidError(f"sweep output {path} is not a binary raw file")
    header = blob[:marker].decode("ascii", "replace").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        flags = next(line for line in header if line.startswith("Flags:")).split(":")[1].split()
        first = header.index("Variables:") + 1
        names = [header[first + k].split()[1] for k in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise GmidError(f"sweep output {path} has a garbled header") from None
    if len(header) - first != count:
        raise GmidError(f"sweep output {path} has a garbled header: it lists {len(header) - first} vectors and counts {count}")
    if "complex" in flags:
        raise GmidError(f"sweep output {path} is complex, not a DC sweep")
    body = blob[marker + len("Binary:\n"):]
    if len(body) < 8 * count * points:
        raise GmidError(f"sweep output {path} is cut short: {len(body)} bytes for {points} points of {count} vectors")
    if len(body) > 8 * count * points:
        raise GmidError(f"sweep output {path} holds {len(body) - 8 * count * points} bytes beyond its {points} points")
    values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    return {(name[2:-1] if name[:2] in ("i(", "v(") and name.startswith("@", 2) else name): values[:, k]
            for k, name in enumerate(names)}


def write_table(kit: Kit, session: Session, arrays: dict, path: Path, command: str) -> None:
    np.savez_compressed(path, kit=kit.name, kind=session.kind, model=kit.devices[session.kind],
                        corner=session.corner.name, process=session.corner.process, temp=session.corner.temp,
                        w=kit.finger_width(session.kind), command=command, **arrays)


def table_name(kind: str, corner: str) -> str:
    return f"{kind}_{corner}.npz"


def build_tables(kit: Kit, corners: list[Corner], out: Path, jobs: int, command: str, progress=print,
                 kinds: list[str] | None = None) -> list[Path]:
    """Every kind at every corner, at most `jobs` ngspice sessions at once, each in its own folder."""
    out = Path(out)
    sessions = [Session(kind, corner) for kind in (kinds or kit.gmid["kinds"]) for corner in corners]
    for session in sessions:
        grid(kit, session.kind)
    # the grids and the model library before the folder is made
    model_library(kit)
    out.mkdir(parents=True, exist_ok=True)

    def work(session: Session) -> Path:
        start = time.monotonic()
        folder = out / "runs" / f"{session.kind}_{session.corner.name}"
        raw = run_session(kit, session, folder)
        path = out / table_name(session.kind, session.corner.name)
        write_table(kit, session, convert(kit, session, raw), path, command)
        raw.unlink()
        return path, time.monotonic() - start

    written = []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(work, session): session for session in sessions}
        for done, future in enumerate(as_completed(futures), 1):
            session = futures[future]
            path, seconds = future.result()
            progress(f"[{done}/{len(sessions)}] {session.kind} at {session.corner.name} in {seconds:.0f} s: {path}")
            written.append(path)
    return sorted(written)
