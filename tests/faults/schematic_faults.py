#!/usr/bin/env python3
"""Schematic faults of the hold amplifier"""

# Writes cg_fifth_width.patch and vx_short_pm.patch from the committed holdamp.spice, so that both still apply
# after the sizing changes the netlist. Run it from the project's root after `make schematics`.

import difflib
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
NETLIST = "designs/holdamp/sky130/holdamp.spice"
FAULTS = ROOT / "tests" / "faults"

HEADER = "Deliberate test bug: a planted fault for the sign-off's faults check, never applied to the product.\n\n"

CG_FIFTH = """It puts M6, the common-gate device whose source is vx and whose drain is v1, at a fifth of its width in the
schematic of the hold amplifier. Of its {fingers} fingers of W = {width:g} um only the first is kept, widened to
W = {narrow:g} um (a fifth of the whole width), with the same L and nets and with its source and drain area and
perimeter recomputed for that width. Nothing else changes. The patched netlist no longer matches the one the
sizing loop writes, and the amplifier layout is not drawn yet, so the fault stands in the schematic only.
This patch is written by tests/faults/schematic_faults.py from the committed netlist.

"""

VX_SHORT = """It shorts vx to v1 in the schematic of the hold amplifier by naming the net vx v1 on every device line.
The drains of M2 and M8, the top plate of Cc and the source of M6 all land on v1, so M6 has its drain and
source on the same net and the common-gate stage no longer separates Cc and Rc from the first-stage output.
Cc and Rc then act as a plain Miller branch from out to v1. The comment lines are left as they are. The
patched netlist no longer matches the one the sizing loop writes, and the amplifier layout is not drawn
yet, so the fault stands in the schematic only.
This patch is written by tests/faults/schematic_faults.py from the committed netlist.

"""

M6_LINE = re.compile(r"^XM6_(\d+) (.*) W=(\S+) L=(\S+) ad=(\S+) as=(\S+) pd=(\S+) ps=(\S+)$")


def patch_text(before: list[str], after: list[str]) -> str:
    lines = difflib.unified_diff(before, after, f"a/{NETLIST}", f"b/{NETLIST}", n=3)
    return f"diff --git a/{NETLIST} b/{NETLIST}\n" + "".join(lines)


def fifth_width(lines: list[str]) -> tuple[list[str], dict]:
    """M6 as one finger of a fifth of its whole width."""
    fingers = [M6_LINE.match(line.rstrip("\n")) for line in lines]
    found = [match for match in fingers if match]
    if not found:
        raise SystemExit(f"{NETLIST} has no finger of M6")
    width = float(found[0].group(3))
    if any(float(match.group(3)) != width for match in found):
        raise SystemExit(f"the fingers of M6 in {NETLIST} differ in width")

    # the diffusion beyond the gate is the first finger's ad over its width
    extension = float(found[0].group(5)) / width
    narrow = round(width * len(found) / 5, 3)
    area = round(narrow * extension, 6)
    perimeter = round(narrow + 2 * extension, 6)
    first = found[0]
    kept = (f"XM6_1 {first.group(2)} W={narrow:g} L={first.group(4)} ad={area:g} as={area:g} "
            f"pd={perimeter:g} ps={perimeter:g}\n")
    after = []
    for line, match in zip(lines, fingers):
        if not match:
            after.append(line)
        elif match.group(1) == "1":
            after.append(kept)
    return after, {"fingers": len(found), "width": width, "narrow": narrow}


def vx_short(lines: list[str]) -> list[str]:
    """Every device line with the net vx renamed v1."""
    return [line if line.startswith("*") else re.sub(r"(?<=\s)vx(?=\s)", "v1", line) for line in lines]


def main():
    lines = (ROOT / NETLIST).read_text().splitlines(keepends=True)
    print(f"reading {NETLIST}")

    narrowed, sizes = fifth_width(lines)
    (FAULTS / "cg_fifth_width.patch").write_text(HEADER + CG_FIFTH.format(**sizes) + patch_text(lines, narrowed))
    print(f"wrote cg_fifth_width.patch: M6 from {sizes['fingers']} x {sizes['width']:g} um to 1 x {sizes['narrow']:g} um")

    shorted = vx_short(lines)
    changed = sum(a != b for a, b in zip(lines, shorted))
    (FAULTS / "vx_short_pm.patch").write_text(HEADER + VX_SHORT + patch_text(lines, shorted))
    print(f"wrote vx_short_pm.patch: {changed} device lines moved from vx to v1")


if __name__ == "__main__":
    main()
