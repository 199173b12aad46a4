"""ensign-poles command"""

from __future__ import annotations

import argparse
import sys

from .kit import KitError
from .layout.draw import LayoutError
from .gmid.sweep import GmidError
from .sizing.design import SizingError
from .smallsignal.network import ModelError
from .spice.runner import SpiceError
from .cores import CoresError
from .commands import (OutputError, build_gmid, build_layouts, build_netlists, print_area, print_tables, run_bodies, run_lookup,
                       run_proof, run_report, run_size, run_study, run_sweep, solve_model, write_budget,
                       write_gmid_slices, write_verilog_a)


def positive_count(text: str) -> int:
    """A --jobs value: a whole number of at least 1."""
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count} must be at least 1")
    return count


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

    command = commands.add_parser("solve", help="solve a small-signal model and print G(s), poles, zeros and margins")
    command.add_argument("model", help="MODEL.toml, or builtin:two_stage, builtin:folded_cascode, builtin:rnmc")
    command.add_argument("--set", action="append", metavar="NAME=VALUE", help="a value for one symbol")
    command.set_defaults(action=solve_model)
    command = commands.add_parser("tables", help="derive and print the two-stage and three-stage tables")
    command.set_defaults(action=print_tables)
    command = commands.add_parser("proof", help="hold the engine to ngspice .pz and .ac over fixed-seed draws")
    command.add_argument("--model", action="append", choices=["two_stage", "folded_cascode", "rnmc"])
    command.add_argument("--count", type=int, default=100)
    command.add_argument("--seed", type=int, default=1)
    command.add_argument("--out", default="build/proof", help="run folders")
    command.add_argument("--scale-to", type=float, help="scale the .pz netlists so that the poles sit near this (rad/s)")
    command.add_argument("--budget", help="a budget file of fixed cases to run as well")
    command.add_argument("--jobs", type=positive_count, help="ngspice runs at once (default: JOBS, else the cores of the affinity)")
    command.set_defaults(action=run_proof)
    command = commands.add_parser("study", help="zeros, margins and second-crossing ratio of both two-stage models")
    command.set_defaults(action=run_study)

    command = commands.add_parser("gmid", help="sweep the kit's MOS devices at every corner into gm/ID tables")
    command.add_argument("--kit", default="sky130")
    command.add_argument("--out", required=True, help="table folder, such as build/gmid/sky130")
    command.add_argument("--jobs", type=positive_count, help="ngspice sessions at once (default: JOBS, else the cores of the affinity)")
    command.add_argument("--limits", help="limits file whose corners are swept (default: signoff/holdamp_KIT.limits.toml)")
    command.set_defaults(action=build_gmid)
    def table_point(command, tables: str) -> None:
        command.add_argument("--kit", default="sky130")
        command.add_argument("--tables", required=True, help=tables)
        command.add_argument("--l", type=float, required=True, help="length in um")
        command.add_argument("--vds", type=float, required=True, help="V")
        command.add_argument("--vsb", type=float, required=True, help="V")

    command = commands.add_parser("gmid-slice", help="write one L, Vds and Vsb of every kind's table as a text slice")
    table_point(command, "table folder, such as build/gmid/sky130")
    command.add_argument("--corner", required=True)
    command.add_argument("--out", required=True, help="slice folder, such as tests/cases/gmid_slice")
    command.set_defaults(action=write_gmid_slices)
    command = commands.add_parser("lookup", help="look up gm/ID table quantities at one point")
    table_point(command, "folder of tables or slices")
    command.add_argument("kind")
    command.add_argument("corner")
    against = command.add_mutually_exclusive_group(required=True)
    against.add_argument("--gm-id", type=float, help="S/A")
    against.add_argument("--vgs", type=float, help="V")
    command.add_argument("quantity", nargs="+", help="gm_id, id_w, gm_gds, ft, cgg_w, vgs, a stored array, or a/b")
    command.set_defaults(action=run_lookup)

    command = commands.add_parser("size", help="size the hold amplifier from the gm/ID tables and the as-drawn model")
    command.add_argument("--kit", default="sky130")
    command.add_argument("--design", help="design choices (default: designs/holdamp/KIT/design.toml)")
    command.add_argument("--out", help="folder of sizes.toml, holdamp.spice, bias.spice, rc.rst and budget.rst (default: designs/holdamp/KIT)")
    command.add_argument("--work", default="build/size", help="run folders of the ngspice checks")
    command.add_argument("--jobs", type=positive_count, help="ngspice runs at once (default: JOBS, else the cores of the affinity)")
    command.set_defaults(action=run_size)

    command = commands.add_parser("report", help="the engine's prediction against ngspice .pz and .ac of the netlist")
    command.add_argument("--kit", default="sky130")
    command.add_argument("--out", help="report and run folders (default: build/report/KIT)")
    command.add_argument("--jobs", type=positive_count, help="ngspice runs at once (default: JOBS, else the cores of the affinity)")
    command.set_defaults(action=run_report)
    command = commands.add_parser("sweep", help="the loop and step benches over the load range at every corner")
    command.add_argument("--kit", default="sky130")
    command.add_argument("--config", help="sign-off configuration (default: signoff/holdamp_KIT.toml)")
    command.add_argument("--loads", help="loads in pF with commas between them (default: 1p,1.5p,...,5p)")
    command.add_argument("--corners", help="corners with commas between them (default: every corner of the limits file)")
    command.add_argument("--bench", action="append", help="a bench to run (default: loop and step)")
    command.add_argument("--out", help="output folder (default: build/sweep/KIT)")
    command.add_argument("--jobs", type=positive_count, help="cores for each signoff sim call (default: JOBS, else the cores of the affinity)")
    command.set_defaults(action=run_sweep)
    command = commands.add_parser("bodies", help="signoff's noise beside the total with the res_xhigh_po bodies by hand")
    command.add_argument("--kit", default="sky130")
    command.add_argument("--values", help="sign-off report (default: build/signoff/holdamp_KIT/spec/values.csv)")
    command.add_argument("--netlist", help="netlist of the amplifier (default: designs/holdamp/KIT/holdamp.spice)")
    command.set_defaults(action=run_bodies)
    command = commands.add_parser("area", help="area estimate of the sized amplifier from the generators' cells")
    command.add_argument("--kit", default="sky130")
    command.add_argument("--sizes", help="sizes.toml of a sizing run (default: designs/holdamp/KIT/sizes.toml)")
    command.set_defaults(action=print_area)
    command = commands.add_parser("verilog-a", help="the Verilog-A view of the as-drawn model at tt")
    command.add_argument("--kit", default="sky130")
    command.add_argument("--out", help="the .va file (default: build/holdamp/KIT/holdamp.va)")
    command.set_defaults(action=write_verilog_a)
    command = commands.add_parser("budget", help="noise and offset budgets of the sized amplifier by device group")
    command.add_argument("--kit", default="sky130")
    command.add_argument("--netlist", help="sized netlist with bias.spice beside it (default: designs/holdamp/KIT/holdamp.spice)")
    command.add_argument("--signoff-values", help="spec/values.csv of a sign-off run, whose offset_sigma is shown beside")
    command.add_argument("--out", help="folder of budget.rst and the run folders (default: build/budget/KIT)")
    command.add_argument("--jobs", type=positive_count, help="ngspice runs at once (default: 2, or JOBS if fewer)")
    command.set_defaults(action=write_budget)

    args = parser.parse_args(argv)
    try:
        return args.action(args)
    except (KitError, LayoutError, ModelError, GmidError, SizingError, SpiceError, CoresError, OutputError,
            ValueError) as error:
        print(f"ensign-poles: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        # a file or folder that could not be read or written after the checks, such as a full disk
        where = f"{error.filename}: " if error.filename else ""
        print(f"ensign-poles: {where}{error.strerror or error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
