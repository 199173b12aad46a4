"""gm/ID sweep against ngspice and hand figures"""

import dataclasses
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from ensign_poles.gmid import sweep
from ensign_poles.gmid.sweep import GmidError, Session, build_tables, convert, read_corners, read_raw, run_session
from ensign_poles.kit import KitError
from ensign_poles.spice.runner import SpiceError, run_deck
from ensign_poles.cores import core_count

LIMITS = Path(__file__).parent.parent / "signoff" / "holdamp_sky130.limits.toml"
CORNERS = read_corners(LIMITS)
KINDS = ("nfet", "pfet", "pfet_lvt")
JOBS = core_count()

# the point of the second simulation, in um and V, and its gm/ID window in 1/V
LENGTH, VDS, VSB = 1.0, 0.4, 0.3
MODERATE = (10.0, 15.0)
FREQUENCY = 1e6

# the weak-inversion curve
LONG, VDS_WEAK = 4.0, 0.4

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def small_grid(kit, lengths, vds, vsb):
    return dataclasses.replace(kit, gmid=kit.gmid | {"lengths": {kind: lengths for kind in kit.gmid["kinds"]},
                                                      "vds": vds, "vsb": vsb})


def tt_corner():
    return next(corner for corner in CORNERS if corner.name == "tt")


def index(values, wanted, what):
    found = np.flatnonzero(np.isclose(values, wanted, atol=1e-9))
    assert found.size == 1, f"the table has no single {what} of {wanted}: {values}"
    return int(found[0])


def curve(table, length, vds, vsb):
    """The Vgs curve of one table at one length, Vds and Vsb."""
    i, j = index(table["l"], length, "length"), index(table["vsb"], vsb, "Vsb")
    k = index(table["vds"], vds, "Vds")
    return {name: table[name][i, j, k] for name in sweep.QUANTITIES} | {"vgs": table["vgs"]}


def printed(output):
    """The `name = value` lines of an ngspice run."""
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", output, re.MULTILINE)}


# sweep every kind at every corner
@pytest.fixture(scope="module")
def small_kit(sky130):
    return small_grid(sky130, [LENGTH, LONG], {"start": 0.35, "stop": 0.45, "step": 0.05}, [0.0, VSB])


@pytest.fixture(scope="module")
def tables(small_kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    print(f"sweeping {len(KINDS)} kinds at {len(CORNERS)} corners, {JOBS} sessions at once")
    written = build_tables(small_kit, CORNERS, folder, JOBS, "pytest tests/test_gmid_spice.py")
    found = {}
    for path in written:
        with np.load(path) as data:
            found[str(data["kind"]), str(data["corner"])] = {name: data[name] for name in data.files}
    assert sorted(found) == sorted((kind, corner.name) for kind in KINDS for corner in CORNERS)
    return found


# simulate one finger alone
def moderate_point(table):
    """Index of the Vgs nearest gm/ID 12.5 at the second simulation's point."""
    points = curve(table, LENGTH, VDS, VSB)
    ratio = points["gm"] / points["id"]
    inside = np.flatnonzero((ratio >= MODERATE[0]) & (ratio <= MODERATE[1]))
    assert inside.size, f"gm/ID never lies between {MODERATE[0]} and {MODERATE[1]} /V: {ratio}"
    return int(inside[np.argmin(np.abs(ratio[inside] - 12.5))])


def lone_deck(kit, kind, vgs):
    corner = tt_corner()
    model = kit.devices[kind]
    width = kit.finger_width(kind)
    area, perimeter = sweep.source_drain(kit, width)
    sign = -1 if kind in kit.spice["pmos"] else 1
    device = f"@m.x1.m{model}"
    return f"""* lone finger of {model} at {corner.name}
.lib {sweep.model_library(kit)} {corner.process}
.temp {corner.temp}

vg g 0 {sign * vgs:.6g} ac 1
vd d 0 {sign * VDS:.6g}
vb b 0 {-sign * VSB:.6g}
x1 d g 0 b {model} W={width:g} L={LENGTH:g} ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}

.control
set num_threads=1
set numdgt=10
op
let op_id = abs({device}[id])
let op_gm = {device}[gm]
let op_cgg = {device}[cgg]
let op_overlap = {device}[cgso] + {device}[cgdo] + {device}[cgbo]
print op_id op_gm op_cgg op_overlap

* ngspice counts a source's current from its + node through the source to its - node, so the gate
* draws -i(vg) = j w Cgg Vac and Cgg is -Im(i(vg)) / (2 pi f Vac), with Vac = 1 V
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let ac_cgg = -imag(vg#branch) / (2 * pi * {FREQUENCY:g})
print ac_cgg
echo "lone finger finished"
.endc
.end
"""


@pytest.fixture(scope="module")
def lone(small_kit, tables, tmp_path_factory):
    folder = tmp_path_factory.mktemp("lone")
    points = {kind: moderate_point(tables[kind, "tt"]) for kind in KINDS}

    def work(kind):
        vgs = float(tables[kind, "tt"]["vgs"][points[kind]])
        print(f"lone {kind} at Vgs = {vgs:.2f} V, Vds = {VDS} V, Vsb = {VSB} V, L = {LENGTH} um")
        run = run_deck(lone_deck(small_kit, kind, vgs), folder / kind, finished="lone finger finished")
        return printed(run.output)

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        found = dict(zip(KINDS, pool.map(work, KINDS)))
    for kind in KINDS:
        missing = {"op_id", "op_gm", "op_cgg", "op_overlap", "ac_cgg"} - found[kind].keys()
        assert not missing, f"the lone {kind} run printed no {', '.join(sorted(missing))}"
    return {kind: found[kind] | {"k": points[kind]} for kind in KINDS}


@pytest.mark.parametrize("kind", KINDS)
def test_id_and_gm_agree_with_a_lone_op(tables, lone, kind):
    table = curve(tables[kind, "tt"], LENGTH, VDS, VSB)
    k, run = lone[kind]["k"], lone[kind]
    for name in ("id", "gm"):
        error = run[f"op_{name}"] / table[name][k] - 1
        print(f"{kind} {name}: table {table[name][k]:.5g}, lone .op {run[f'op_{name}']:.5g}, {100 * error:+.3f} %")
        assert abs(error) <= 0.01, f"{kind} {name} of the lone .op is {100 * error:+.2f} % from the table"


@pytest.mark.parametrize("kind", KINDS)
def test_cgg_agrees_with_a_lone_ac(tables, lone, kind):
    table = curve(tables[kind, "tt"], LENGTH, VDS, VSB)
    k, run = lone[kind]["k"], lone[kind]
    error = run["ac_cgg"] / table["cgg"][k] - 1
    print(f"{kind} cgg: table {table['cgg'][k]:.5g} F, lone .ac {run['ac_cgg']:.5g} F, {100 * error:+.3f} %")
    assert abs(error) <= 0.05, f"{kind} cgg of the lone .ac is {100 * error:+.2f} % from the table"


@pytest.mark.parametrize("kind", KINDS)
def test_overlap_brings_cgg_to_the_ac(tables, lone, kind):
    table = curve(tables[kind, "tt"], LENGTH, VDS, VSB)
    k, run = lone[kind]["k"], lone[kind]
    share = run["op_overlap"] / run["op_cgg"]
    stored = table["cgg"][k] / run["ac_cgg"] - 1
    bare = run["op_cgg"] / run["ac_cgg"] - 1
    print(f"{kind}: table cgg {table['cgg'][k]:.5g} F ({100 * stored:+.2f} % from the .ac), BSIM4 cgg without "
          f"overlap {run['op_cgg']:.5g} F ({100 * bare:+.2f} %), overlap {run['op_overlap']:.5g} F "
          f"({100 * share:.1f} % of it)")

    # a dropped or subtracted overlap would leave the table no nearer the .ac than the bare cgg
    assert abs(stored) < abs(bare)
    if share > 0.1:
        assert abs(bare) > 0.05
    else:
        verdict = "would" if abs(bare) <= 0.05 else "would not"
        print(f"{kind}: the overlap is under 10 % of cgg here, and the 5 % limit alone {verdict} pass a table without it")


# compare gm with the slope of id
@pytest.mark.parametrize("kind", KINDS)
def test_gm_is_the_slope_of_id(tables, kind):
    table = tables[kind, "tt"]
    vgs = table["vgs"]
    worst, where, count = 0.0, None, 0
    for i, length in enumerate(table["l"]):
        for j, vsb in enumerate(table["vsb"]):
            for m, vds in enumerate(table["vds"]):
                current, gm = table["id"][i, j, m], table["gm"][i, j, m]
                for k in range(1, len(vgs) - 1):
                    if not MODERATE[0] <= gm[k] / current[k] <= MODERATE[1]:
                        continue
                    slope = (current[k + 1] - current[k - 1]) / (vgs[k + 1] - vgs[k - 1])
                    error = gm[k] / slope - 1
                    count += 1
                    if abs(error) >= abs(worst):
                        worst, where = error, (length, vsb, vds, vgs[k])
    assert count, f"{kind}: no point with gm/ID between {MODERATE[0]} and {MODERATE[1]} /V"
    print(f"{kind}: {count} points in moderate inversion, worst gm {100 * worst:+.3f} % from the slope of id "
          f"at L = {where[0]} um, Vsb = {where[1]} V, Vds = {where[2]} V, Vgs = {where[3]:.2f} V")
    assert abs(worst) <= 0.02


# bound weak-inversion gm/ID by Ut
@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
@pytest.mark.parametrize("kind", KINDS)
def test_weak_inversion_gmid(tables, kind, corner):
    points = curve(tables[kind, corner.name], LONG, VDS_WEAK, 0.0)
    ratio = points["gm"] / points["id"]
    k = int(np.argmax(ratio))
    thermal = BOLTZMANN * (corner.temp + 273.15) / CHARGE
    edge = ", the first point of the grid" if k == 0 else ""
    print(f"{kind} at {corner.name} ({corner.temp:g} C): largest gm/ID {ratio[k]:.3f} /V at Vgs = {points['vgs'][k]:.2f} V"
          f"{edge}, bounds {0.6 / thermal:.3f} to {1 / thermal:.3f} /V")
    assert 0.6 / thermal < ratio[k] < 1 / thermal


# feed bad raw files
@pytest.fixture(scope="module")
def tiny_kit(sky130):
    return small_grid(sky130, [LENGTH], {"start": 0.35, "stop": 0.4, "step": 0.05}, [0.0])


@pytest.fixture(scope="module")
def raw_file(tiny_kit, tmp_path_factory):
    print("sweeping one nfet finger for a raw file")
    return run_session(tiny_kit, Session("nfet", tt_corner()), tmp_path_factory.mktemp("raw") / "nfet")


def split(blob):
    marker = blob.index(b"Binary:\n") + len(b"Binary:\n")
    header = blob[:marker].decode("ascii")
    count = int(re.search(r"^No\. Variables:\s*(\d+)$", header, re.MULTILINE).group(1))
    points = int(re.search(r"^No\. Points:\s*(\d+)$", header, re.MULTILINE).group(1))
    values = np.frombuffer(blob[marker:], dtype="<f8").reshape(points, count).copy()
    return header, values


def variables(header):
    lines = header.split("\n")
    first = lines.index("Variables:") + 1
    last = lines.index("Binary:")
    return lines, first, [line.split() for line in lines[first:last]]


def join(header, values):
    return header.encode("ascii") + values.astype("<f8").tobytes()


def without(blob, name):
    """A raw file with one vector taken out of the header and the values."""
    header, values = split(blob)
    lines, first, found = variables(header)
    drop = [fields[1] for fields in found].index(name)
    kept = [fields for k, fields in enumerate(found) if k != drop]
    lines[first:first + len(found)] = ["\t" + "\t".join([str(k)] + fields[1:]) for k, fields in enumerate(kept)]
    header = re.sub(r"^No\. Variables:.*$", f"No. Variables: {len(kept)}", "\n".join(lines), flags=re.MULTILINE)
    return join(header, np.delete(values, drop, axis=1))


def shifted(blob, name, step):
    header, values = split(blob)
    _, _, found = variables(header)
    values[:, [fields[1] for fields in found].index(name)] += step
    return join(header, values)


def write(tmp_path, blob, name="bad.raw"):
    path = tmp_path / name
    path.write_bytes(blob)
    return path


def test_the_raw_file_converts(tiny_kit, raw_file):
    data = read_raw(raw_file)
    table = convert(tiny_kit, Session("nfet", tt_corner()), raw_file)
    print(f"{len(data)} vectors of {data['v(g)'].size} points; table id {table['id'].shape}")
    assert table["id"].shape == (1, 1, 2, 181)
    assert np.all(table["id"] > 0) and np.all(table["cgg"] > 0)


def test_read_raw_on_a_missing_file(tmp_path):
    with pytest.raises(GmidError, match="no sweep output at .*absent.raw"):
        read_raw(tmp_path / "absent.raw")


def test_read_raw_on_an_ascii_raw(raw_file, tmp_path):
    blob = raw_file.read_bytes().replace(b"Binary:\n", b"Values:\n", 1)
    with pytest.raises(GmidError, match="is not a binary raw file"):
        read_raw(write(tmp_path, blob))


def test_read_raw_on_a_text_file(tmp_path):
    with pytest.raises(GmidError, match="is not a binary raw file"):
        read_raw(write(tmp_path, b"gm/ID sweep finished\n"))


def count_line(header, change):
    count = int(re.search(r"^No\. Variables:\s*(\d+)$", header, re.MULTILINE).group(1))
    return re.sub(r"^No\. Variables:.*$", f"No. Variables: {change(count)}", header, flags=re.MULTILINE)


GARBLED = {
    "no points line": lambda header: re.sub(r"^No\. Points:.*\n", "", header, flags=re.MULTILINE),
    "count in words": lambda header: count_line(header, lambda count: "sixty"),
    "count over the list": lambda header: count_line(header, lambda count: count + 1),
    "count under the list": lambda header: count_line(header, lambda count: count - 1),
    "no variables line": lambda header: header.replace("Variables:\n", "Vectors:\n", 1),
}


@pytest.mark.parametrize("garble", GARBLED, ids=list(GARBLED))
def test_read_raw_on_a_garbled_header(raw_file, tmp_path, garble):
    blob = raw_file.read_bytes()
    marker = blob.index(b"Binary:\n")
    header = GARBLED[garble](blob[:marker].decode("ascii"))
    path = write(tmp_path, header.encode("ascii") + blob[marker:])
    with pytest.raises(GmidError, match="garbled header"):
        found = read_raw(path)
        print(f"{garble}: read {len(found)} vectors")


def test_read_raw_on_a_file_cut_short(raw_file, tmp_path):
    blob = raw_file.read_bytes()
    assert len(read_raw(write(tmp_path, blob, "whole.raw"))["v(g)"]) == 2 * 181
    for cut in (1, 8, len(blob) // 3):
        print(f"raw file short by {cut} of {len(blob)} bytes")
        with pytest.raises(GmidError, match="is cut short"):
            read_raw(write(tmp_path, blob[:-cut]))


@pytest.mark.parametrize("name", ["@m.xm0_0.msky130_fd_pr__nfet_01v8[cgdo]", "i(@m.xm0_0.msky130_fd_pr__nfet_01v8[id])",
                                  "v(d)"])
def test_convert_lacking_a_vector(tiny_kit, raw_file, tmp_path, name):
    # read_raw drops the i( ) around a device current
    path = write(tmp_path, without(raw_file.read_bytes(), name))
    lacking = name.removeprefix("i(").removesuffix(")") if name.startswith("i(@") else name
    assert lacking not in read_raw(path)
    with pytest.raises(GmidError, match=f"lacks {re.escape(lacking)}$"):
        convert(tiny_kit, Session("nfet", tt_corner()), path)


def test_convert_off_the_vgs_grid(tiny_kit, raw_file, tmp_path):
    path = write(tmp_path, shifted(raw_file.read_bytes(), "v(g)", 0.005))
    with pytest.raises(GmidError, match="is not on the grid of kit sky130"):
        convert(tiny_kit, Session("nfet", tt_corner()), path)


def test_convert_against_another_vds_grid(tiny_kit, raw_file):
    other = dataclasses.replace(tiny_kit, gmid=tiny_kit.gmid | {"vds": {"start": 0.4, "stop": 0.45, "step": 0.05}})
    with pytest.raises(GmidError, match="is not on the grid of kit sky130"):
        convert(other, Session("nfet", tt_corner()), raw_file)


def test_convert_against_another_vgs_step(tiny_kit, raw_file):
    other = dataclasses.replace(tiny_kit, gmid=tiny_kit.gmid | {"vgs_step": 0.02})
    with pytest.raises(GmidError, match=r"holds 362 points of v\(g\), not 182"):
        convert(other, Session("nfet", tt_corner()), raw_file)


# run without models
def test_run_without_a_model_library(tiny_kit, tmp_path, monkeypatch):
    empty = tmp_path / "pdk"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    with pytest.raises(KitError, match=f"model library {re.escape(str(empty))}/.* does not exist"):
        run_session(tiny_kit, Session("nfet", tt_corner()), tmp_path / "run")
    assert not (tmp_path / "run" / "sweep.raw").exists()


@pytest.mark.parametrize("library, cause", [
    (".lib ff\n.endl ff\n", "section definition tt not found"),
    (".lib tt\n.endl tt\n", "incomplete or empty netlist"),
])
def test_run_with_a_library_lacking_the_models(tiny_kit, tmp_path, monkeypatch, library, cause):
    path = tmp_path / "pdk" / tiny_kit.pdk / tiny_kit.spice["lib"]
    path.parent.mkdir(parents=True)
    path.write_text("* models of the test, without devices\n" + library)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(SpiceError, match=cause):
        run_session(tiny_kit, Session("nfet", tt_corner()), tmp_path / "run")
    assert not (tmp_path / "run" / "sweep.raw").exists()
