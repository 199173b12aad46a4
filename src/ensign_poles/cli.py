"""ensign-poles command"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .kit import KitError, load_kit
from .layout.draw import LayoutError


def build_layouts(args) -> int:
    from .cells import draw_cell, read_cells

    kit = load_kit(args.kit)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for entry in read_cells(args.cells):
        if args.only and entry.name not in args.only:
            continue
        print(f"drawing {entry.name} ({entry.generator})", flush=True)
        draw_cell(kit, entry).write(out / f"{entry.name}.gds")
    return 0


def build_netlists(args) -> int:
    from .cells import cell_netlist, read_cells

    kit = load_kit(args.kit)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    source = Path(args.cells).as_posix()
    for entry in read_cells(args.cells):
        if args.only and entry.name not in args.only:
            continue
        print(f"writing {entry.name}.spice", flush=True)
        (out / f"{entry.name}.spice").write_text(cell_netlist(kit, entry, source))
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="ensign-poles", description="Pole-zero analysis and the hold amplifier's cells")
    commands = parser.add_subparsers(dest="command", required=True)

    for name, action, about in (("layout", build_layouts, "draw the cells of a cell list as GDS"),
                                ("netlist", build_netlists, "write the schematic netlist of each cell")):
        command = commands.add_parser(name, help=about)
        command.add_argument("--kit", default="sky130")
        command.add_argument("--cells", required=True, help="cell list, such as designs/cells/sky130/cells.toml")
        command.add_argument("--out", required=True, help="output folder")
        command.add_argument("--only", nargs="*", help="cell names to build")
        command.set_defaults(action=action)

    args = parser.parse_args(argv)
    try:
        return args.action(args)
    except (KitError, LayoutError, ValueError) as error:
        print(f"ensign-poles: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
