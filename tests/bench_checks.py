"""Parsers and checks of the supply rejection, noise and offset benches"""

import math
import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from ensign_poles.spice.runner import SpiceError

import benchdecks

ROOT = Path(__file__).parent.parent
BENCHES = ROOT / "benches"
DESIGN = ROOT / "designs" / "holdamp" / "sky130"

# the point of the second simulations
CORNER, TEMP, CLOAD = "tt", 27, "5p"
SUPPLY, VCM = 1.8, 0.4

# agreement of the checks
PSRR_TOLERANCE_DB = 1.0
NOISE_FACTOR = 1.5
OFFSET_TOLERANCE_MV = 0.1

# the ripple of the transient and the band of the noise bench
RIPPLE_HZ, RIPPLE_PERIODS = 10e3, 5
NOISE_START_HZ, NOISE_STOP_HZ = 1.0, 1e6

CHARGE = 1.602176634e-19

FIGURE = re.compile(r"^(\w+)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
OPERATING = re.compile(r"^@m\.xdut\.x(m\w+?)_(\d+)\.\S+\[(gm|id)\]\s*=\s*(.*?)\s*$")
NOISE_TOTAL = re.compile(r"^onoise_total(\.\S+)?\s*=\s*(.*?)\s*$")

# ngspice joins a resistor's name and its sources with underscores (onoise_total_r.NAME_thermal)
RESISTOR_NOISE = re.compile(r"^onoise_total_(r\.\S+?)(?:_(1overf|thermal))?(?=\s*=)")

# the devices of the estimate, by their names in the netlist
PAIR = ("m1", "m2")
LOADS = ("m3", "m4", "m7", "m8")


class FigureError(ValueError):
    """A bench or deck output with a missing, repeated or unreadable value."""


class CheckError(ValueError):
    """Data that a check cannot judge: too short, out of order, not a number or without the crossing it needs."""


# parsers
def parse_figure(output: str, name: str) -> float:
    """The one value that a bench printed as `name = number`."""
    found = []
    for number, line in enumerate(output.splitlines(), 1):
        match = FIGURE.match(line.strip())
        if not match or match.group(1) != name:
            continue
        if not NUMBER.fullmatch(match.group(2)):
            raise FigureError(f"line {number} of the output has an unreadable {name}: '{line.strip()}'")
        found.append(float(match.group(2)))
    if len(found) != 1:
        raise FigureError(f"the output holds {name} {len(found)} times, where it must hold it once")
    return found[0]


@dataclass
class Device:
    gm: float
    current: float


def parse_operating_point(output: str, fingers: dict[str, int]) -> dict[str, Device]:
    """gm and drain current of each device, summed over its fingers; every finger must be printed once."""
    values = {}
    for number, line in enumerate(output.splitlines(), 1):
        if not line.startswith("@m.xdut."):
            continue
        match = OPERATING.match(line.strip())
        if not match or not NUMBER.fullmatch(match.group(4)):
            raise FigureError(f"line {number} of the output is an unreadable operating point: '{line.strip()}'")
        device, finger, quantity, text = match.groups()
        key = (device, int(finger), quantity)
        if key in values:
            raise FigureError(f"the output holds {quantity} of {device} finger {finger} twice")
        values[key] = float(text)

    devices = {}
    for device, count in fingers.items():
        sums = {}
        for quantity in ("gm", "id"):
            missing = [finger for finger in range(1, count + 1) if (device, finger, quantity) not in values]
            if missing:
                raise FigureError(f"the output lacks {quantity} of {device} fingers {missing}")
            sums[quantity] = sum(abs(values[(device, finger, quantity)]) for finger in range(1, count + 1))
        devices[device] = Device(sums["gm"], sums["id"])
    return devices


@dataclass
class NoiseParts:
    total: float
    generators: dict[str, float]

    def power(self, device: str | None = None, source: str | None = None) -> float:
        """Integrated output noise power in V^2 of the generators of one device, one source or both."""
        return sum(value**2 for name, value in self.generators.items()
                   if (device is None or group(name) == device) and (source is None or name.rsplit(".", 1)[1] == source))


def group(name: str) -> str:
    """The netlist device (m1, m7, mb2) of a noise generator of a finger."""
    match = re.match(r"m\.xdut\.x(m\w+?)_\d+\.", name)
    return match.group(1) if match else name


def dotted(line: str) -> str:
    """A resistor's noise line in the dotted form of the MOS lines (onoise_total.r.NAME.thermal)."""
    return RESISTOR_NOISE.sub(lambda match: f"onoise_total.{match.group(1)}" + (f".{match.group(2)}" if match.group(2)
                                                                                  else ""), line)


def parse_noise_parts(output: str) -> NoiseParts:
    """onoise_total and its per-generator summary, which must add up to it in power."""
    total, entries = [], {}
    for number, line in enumerate(output.splitlines(), 1):
        if not line.startswith("onoise_total"):
            continue
        match = NOISE_TOTAL.match(dotted(line.strip()))
        if not match or not NUMBER.fullmatch(match.group(2)):
            raise FigureError(f"line {number} of the output is an unreadable noise total: '{line.strip()}'")
        name, value = match.group(1), float(match.group(2))
        if name is None:
            total.append(value)
        elif name[1:] in entries:
            raise FigureError(f"the output holds the noise of {name[1:]} twice")
        else:
            entries[name[1:]] = value
    if len(total) != 1:
        raise FigureError(f"the output holds onoise_total {len(total)} times, where it must hold it once")
    if not entries:
        raise FigureError("the output holds no noise summary of the generators")

    # a device's line is the sum of the generator lines below it
    devices = {name for name in entries if any(other.startswith(name + ".") for other in entries)}
    generators = {name: value for name, value in entries.items() if name not in devices}
    for device in devices:
        parts = sum(value**2 for name, value in generators.items() if name.startswith(device + "."))
        if not math.isclose(parts, entries[device] ** 2, rel_tol=1e-4):
            raise FigureError(f"the generators of {device} add up to {math.sqrt(parts):.6g} V, not {entries[device]:.6g} V")
    parts = sum(value**2 for value in generators.values())
    if not math.isclose(parts, total[0] ** 2, rel_tol=1e-4):
        raise FigureError(f"the generators add up to {math.sqrt(parts):.6g} V, not onoise_total {total[0]:.6g} V")
    return NoiseParts(total[0], generators)


def netlist_fingers(devices) -> dict[str, int]:
    """How many fingers each named device has in the netlist."""
    counts = Counter(match.group(1).lower() for match in
                     re.finditer(r"^X(M\w+?)_\d+\s", (DESIGN / "holdamp.spice").read_text(), re.MULTILINE))
    missing = [device for device in devices if not counts[device]]
    if missing:
        raise FigureError(f"the netlist has no fingers of {missing}")
    return {device: counts[device] for device in devices}


def finger_prints(devices) -> list[str]:
    """A print of gm and id for every finger of the named devices, with the model of each finger in the netlist."""
    models = {(match.group(1).lower(), int(match.group(2))): match.group(3).lower() for match in
              re.finditer(r"^X(M\w+?)_(\d+)\s+(?:\S+\s+){4}(\S+)", (DESIGN / "holdamp.spice").read_text(), re.MULTILINE)}
    lines = []
    for device, count in netlist_fingers(devices).items():
        for finger in range(1, count + 1):
            name = f"@m.xdut.x{device}_{finger}.m{models[(device, finger)]}"
            lines.append(f"print {name}[gm] {name}[id]")
    return lines


def read_columns(path: Path, columns: int) -> np.ndarray:
    """The rows of a wrdata file with one scale and columns - 1 vectors."""
    if not path.is_file():
        raise SpiceError(f"the run wrote no {path.name}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"unreadable {path}: {error}") from None
    if data.shape[1] != columns or data.shape[0] < 2:
        raise SpiceError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not {columns}")
    return data


# checks
def ripple_amplitude(time: np.ndarray, values: np.ndarray, frequency: float, periods: int) -> float:
    """Amplitude of the sine at frequency over the last periods, fitted with an offset and a drift."""
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise CheckError("the transient holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise CheckError("the transient's time does not rise at every point")
    start = time[-1] - periods / frequency
    if start < time[0]:
        raise CheckError(f"the transient lasts {time[-1] - time[0]:.4g} s, shorter than {periods} periods")
    window = time >= start
    if np.count_nonzero(window) < 20 * periods:
        raise CheckError(f"the last {periods} periods hold {np.count_nonzero(window)} points, fewer than 20 a period")
    t = time[window] - start
    basis = np.column_stack([np.ones_like(t), t, np.sin(2 * np.pi * frequency * t), np.cos(2 * np.pi * frequency * t)])
    fit, *_ = np.linalg.lstsq(basis, values[window], rcond=None)
    return float(math.hypot(fit[2], fit[3]))


def compare_psrr(bench_db: float, transient_db: float, tolerance: float = PSRR_TOLERANCE_DB) -> list[str]:
    if not abs(bench_db - transient_db) <= tolerance:
        return [f"the bench gives {bench_db:.4g} dB and the transient {transient_db:.4g} dB, more than {tolerance} dB apart"]
    return []


def crossing(sweep: np.ndarray, values: np.ndarray, target: float) -> float:
    """The sweep value where values pass target, interpolated between the points around it; exactly one passage."""
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(values)) and math.isfinite(target)):
        raise CheckError("the sweep holds a value that is not a number")
    if np.any(np.diff(sweep) <= 0):
        raise CheckError("the sweep does not rise at every point")
    side = values >= target
    passages = np.flatnonzero(side[:-1] != side[1:])
    if len(passages) != 1:
        raise CheckError(f"the sweep passes {target:.6g} {len(passages)} times, where it must pass it once")
    k = passages[0]
    share = (target - values[k]) / (values[k + 1] - values[k])
    return float(sweep[k] + share * (sweep[k + 1] - sweep[k]))


def compare_offset(bench_mv: float, sweep_mv: float, tolerance: float = OFFSET_TOLERANCE_MV) -> list[str]:
    if not abs(bench_mv - sweep_mv) <= tolerance:
        return [f"the bench gives {bench_mv:.4g} mV and the open-loop sweep {sweep_mv:.4g} mV, more than {tolerance} mV apart"]
    return []


def thermal_density(devices: dict[str, Device]) -> float:
    """Input-referred thermal noise density in V^2/Hz of the pair, the sinks and the mirror.

    Each device sits in weak to moderate inversion (gm/ID 11 to 19 at tt), so its drain noise is
    taken as the shot noise 2 q ID, which is 4 kT gamma gm with gamma = n/2. The noise current of
    each of the six devices reaches the first stage's output at a gain of one, through the cascode
    or the mirror, and the pair turns an input voltage into gm1 times as much current.
    """
    gm1 = (devices["m1"].gm + devices["m2"].gm) / 2
    if not gm1 > 0:
        raise CheckError(f"the input pair has a gm of {gm1} S")
    currents = sum(devices[name].current for name in PAIR + LOADS)
    return 2 * CHARGE * currents / gm1**2


def compare_noise(bench_uv: float, estimate_uv: float, factor: float = NOISE_FACTOR) -> list[str]:
    if not (bench_uv > 0 and estimate_uv > 0):
        return [f"the bench gives {bench_uv} uV and the estimate {estimate_uv} uV, where both must be positive"]
    ratio = max(bench_uv / estimate_uv, estimate_uv / bench_uv)
    if not ratio <= factor:
        return [f"the bench gives {bench_uv:.4g} uV and the estimate {estimate_uv:.4g} uV, a factor of {ratio:.3g} apart"]
    return []


# decks
def compose(deck: Path, header: list[str]) -> str:
    """A runnable deck: the title line of deck, the given header and parameters, then the rest of deck."""
    lines = deck.read_text().splitlines()
    parameters = f".param vdd={SUPPLY} cload={CLOAD} vcm={VCM}"
    return "\n".join([lines[0], *header, parameters, *lines[1:]]) + "\n"


def kit_header() -> list[str]:
    return benchdecks.kit_header(CORNER, TEMP)
