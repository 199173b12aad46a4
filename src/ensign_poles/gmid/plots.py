"""gm/ID plots"""

from __future__ import annotations

from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from ..kit import Kit
from .table import Table, load_table, resolve_kit

# plots start at this current density (A/um), because the cold tables reach 1e-24 A/um at Vgs = 0, which
# would squeeze every useful curve into a corner
LEAST_DENSITY = 1e-10


def plot_point(table: Table) -> tuple[float, float]:
    """Vds at the grid point nearest half the top of the sweep, which is the supply, and the lowest Vsb."""
    vds = table.vds[int(np.argmin(np.abs(table.vds - table.vds[-1] / 2)))]
    return float(vds), float(table.vsb[0])


def plot_table(table: Table, path: Path | str, vds: float | None = None, vsb: float | None = None) -> Path:
    """gm/ID against id/W, gm/gds and fT against gm/ID, one curve for each length."""
    default_vds, default_vsb = plot_point(table)
    vds = default_vds if vds is None else vds
    vsb = default_vsb if vsb is None else vsb

    figure = Figure(figsize=(15, 4.8), dpi=100, layout="constrained")
    FigureCanvasAgg(figure)
    density, gain, speed = figure.subplots(1, 3)
    for l in table.l:
        label = f"L = {l:g} um"
        ratio = table.curve("gm_id", l, vds, vsb)
        densities = table.curve("id_w", l, vds, vsb)
        shown = densities >= LEAST_DENSITY
        density.semilogx(densities[shown], ratio[shown], label=label)

        # only the part of the curve from the gm/ID peak upward in Vgs, which lookups use
        shown[:int(np.argmax(ratio))] = False
        gain.semilogy(ratio[shown], table.curve("gm_gds", l, vds, vsb)[shown], label=label)
        speed.semilogy(ratio[shown], table.curve("ft", l, vds, vsb)[shown], label=label)

    density.set(xlabel="id/W (A/um)", ylabel="gm/ID (S/A)", title="gm/ID against current density")
    gain.set(xlabel="gm/ID (S/A)", ylabel="gm/gds", title="intrinsic gain")
    speed.set(xlabel="gm/ID (S/A)", ylabel="fT (Hz)", title="transit frequency gm/(2 pi Cgg)")
    for axes in (density, gain, speed):
        axes.grid(True, which="major", alpha=0.5)
        axes.grid(True, which="minor", alpha=0.15)
    density.legend(fontsize="small")
    figure.suptitle(f"{table.model or table.kind} at {table.corner} ({table.process}, {table.temp:g} C), one finger "
                    f"of W = {table.w:g} um, Vds = {vds:g} V, Vsb = {vsb:g} V")
    path = Path(path)
    figure.savefig(path)
    return path


def write_plots(kit: Kit | str, folder: Path | str, corners: list[str], progress=print) -> list[Path]:
    """A PNG beside every table of a kit's kinds at the given corners."""
    kit = resolve_kit(kit)
    folder = Path(folder)
    written = []
    for kind in kit.gmid["kinds"]:
        for corner in corners:
            table = load_table(kit, kind, corner, folder)
            path = plot_table(table, folder / f"{kind}_{corner}.png")
            progress(f"plotted {path}")
            written.append(path)
    return written
