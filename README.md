# ensign-poles

ensign-poles does the pole-zero hand analysis of multi-stage amplifiers in code and uses it to size one real block, the hold amplifier of a microwatt sample-and-hold (PMOS folded cascode, common-source second stage, cascode compensation), on SKY130 and IHP SG13G2. This release holds the first parts of that work: the central SKY130 cells of the amplifier, drawn by gdstk generators and signed off in CI, the pole-zero engine with the reference's two tables derived from its symbolic results, gm/ID tables of the SKY130 devices at the five corners of the specification, and the whole amplifier as a transistor netlist sized from those tables and held to the loop rows of the specification on its schematic.

## Quick start

You need a machine of the project's kind (Debian with the open PDKs under `$PDK_ROOT`, Magic, Netgen, KLayout and ngspice on the PATH) and the `signoff` command described below. From a fresh clone:

| What | Command |
|---|---|
| Set up and run the main job (build every layout, table and netlist, size the amplifier, then sign off) | `make setup signoff` |
| Set up and pass the tests | `make setup test` |

`make setup` makes a virtual environment in `.venv` and installs the package with its dependencies from PyPI. CI runs `.ci/run`, which installs the system packages it needs, runs both commands and prints `signoff/pending` last. On a clean clone pinned to two cores (`taskset -c 0,1 .ci/run`, empty HOME, 2026-12-25) it took 46 min 9 s: 55 s to set up, 15 min 44 s for `make all`, 14 min 3 s for the tests and 15 min 27 s for the sign-off.

## Tools the project needs

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. It runs the kit's KLayout DRC deck and Magic's full rules, LVS by Magic extraction and Netgen, parasitic extraction, the specification's benches and the planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. |
| Magic, Netgen, KLayout, ngspice | Called by `signoff`. |
| Python 3.11 with sympy, lcapy, numpy, scipy, jinja2, spicelib, gdstk, klayout and matplotlib | The package itself. All of them are installed from PyPI by `make setup`. |

## The cells

The generators draw every cell from the kit data in `src/ensign_poles/kits/sky130.toml`, which holds the layer numbers, device names and design rules. The sizes are in `designs/cells/sky130/cells.toml`.

The first five cells below are drawn at the budget sizes of the plan. Beside them, the list draws the cells of 15 device groups of the sized amplifier (`m3` to `m11`, `mb1` to `mb6`) and `cc` and `rc`, each reading its sizes from `designs/holdamp/sky130/sizes.toml`, and two guard rings, `guard_ring` (p+ taps on vss) and `nwell_ring` (n+ taps on the input pair's well net). The input pair at its sized 45 fingers of 2.5/2 um a side is not drawn yet. `doc/layout.rst` describes these cells, the rings and the project's guard-ring rule.

| Cell | Device | Ports |
|---|---|---|
| `mos_nfet` | nfet_01v8, the folding sink (M7, M8) | `d`, `s` on met2, `g`, `b` on met1 |
| `mos_pfet` | pfet_01v8, the mirror load (M3, M4) | `d`, `s` on met2, `g`, `b` on met1 |
| `input_pair` | M1 and M2 in pfet_01v8_lvt, 20/1 each in eight fingers (budget size), rows ABBA and BAAB with dummies on every side | `s`, `d1`, `d2`, `g1`, `g2` on met3, `w` (the n-well tap) on met1 |
| `mim` | cap_mim_m3_1, Cc of 2.0 pF (budget size) in two units of 22.2 by 22.2 um | `top` on met4, `bot` on met3 |
| `rpoly` | res_xhigh_po_0p35, 36.7 kOhm by the kit model's equations (budget size) in one body of 0.35 by 5 um | `a`, `b` on met1 |

Every MOS cell has a dummy gate at each end and a body tap row below the devices. Each dummy gate and the diffusion beyond it are tied to the region beside it (the source, or the drain at the end of an odd finger count), so LVS drops them. The input pair's n-well tap is a port of its own, so that the amplifier can tie it to vdd or to the common source. The schematic netlist of each cell is written from a Jinja2 template with the same sizes and committed in `designs/cells/sky130/`. `signoff`'s rebuilt check holds the committed netlists to the ones just written.

## The hold amplifier

`designs/holdamp/sky130/` holds the amplifier as sized: `design.toml` (your design choices, the one hand-written input), and the generated `sizes.toml`, `holdamp.spice` (`.subckt holdamp vdd vss inp inn out ibias`) and `bias.spice` (the reference current of 0.25 uA that the benches feed into ibias from vdd, which the supply row counts and which must be held close to that value). `doc/sizing.rst` describes the circuit, the sizing loop and its results beside the loop bench, `doc/gmid.rst` the gm/ID tables, and `doc/prediction.rst` the prediction report. The layout of the amplifier is not drawn yet, so `signoff` holds its schematic to the rows (items such as `gbw/schematic`), and the rows themselves stay on `signoff/pending`. Beside the specification's rows, `signoff/holdamp_sky130.toml` holds a row of the project's own, `gain_margin` (the loop bench's `gm_db`, at least 10 dB at every corner and load). Rc is chosen by the sizing loop, which runs the loop bench at every corner with CL of 1 pF and 5 pF for every drawable res_xhigh_po value and keeps the one with the largest least gain margin.

| Bench | Prints |
|---|---|
| `benches/loop.sp` | `idd_ua`, `gain_db` at 1 Hz, `gbw_mhz` and `pm_deg` at every unity crossing of the loop gain, and `gm_db`, the least gain margin over every phase crossing of -180 deg, measured by double injection in the follower's feedback wire |
| `benches/step.sp` | `settle_rise_us` and `settle_fall_us` to 0.1 % of the 0.4 V step, and the slewing time and peak slew rate of each edge |
| `benches/psrr.sp` | `psrr_db` at 10 kHz with ripple on vdd |
| `benches/noise.sp` | `noise_uvrms` at the follower's output from 1 Hz to 1 MHz |
| `benches/offset.sp` | `offset_mv`, out minus inp at the operating point |
| `benches/range.sp` | `range_error_mv` over an input sweep from 0.15 V to 0.65 V, for the design runs of `signoff/crossings_sky130.toml` |

`doc/benches.rst` gives every bench's figures at every corner, the load sweep and the runs at the crossings of the specification's ranges.

## Commands

The commands that start ngspice runs side by side (`gmid`, `size`, `report`, `sweep` and `proof`) start as many at once as the cores that the process's CPU affinity allows, so `taskset -c 0,1 make holdamp` uses two. Set `JOBS` in the environment to give the count for `make` and for the tool (`JOBS=2 make holdamp`), and `--jobs N` to give it for one command. A `JOBS` that is not a whole number of at least 1 is refused.

| Command | What it does |
|---|---|
| `make` or `make all` | Draws `build/gds/sky130/*.gds`, writes `build/cells/sky130/*.spice` and runs `make holdamp` |
| `make test` | Runs pytest |
| `make check-rules` | Runs the project's guard-ring rule on every built ring cell (`doc/layout.rst`) |
| `make gmid` | Sweeps nfet_01v8, pfet_01v8 and pfet_01v8_lvt at the five corners into `build/gmid/sky130/*.npz` with their plots (115 s on two cores, `JOBS=2 taskset -c 6,7 make gmid` of 2026-12-25, while other jobs ran on the machine's other cores) |
| `make holdamp` | Builds the tables and sizes the amplifier into `build/holdamp/sky130/` (`ensign-poles size` took 659 s with `--jobs 4` under `taskset -c 2-5` on 2026-12-25, while a CI run used two other cores; in CI on two cores `make all`, which includes it, took 15 min 44 s) |
| `make schematics` | Copies the written cell netlists and the sized amplifier into `designs/` for a commit |
| `make signoff` | Builds and runs `signoff run signoff/holdamp_sky130.toml` |
| `ensign-poles solve MODEL.toml` | Solves a small-signal model and prints G(s), the form, poles, zeros, GBW and every unity crossing with its phase margin (`builtin:two_stage`, `builtin:folded_cascode` and `builtin:rnmc` are built in, `--set NAME=VALUE` gives a value) |
| `ensign-poles tables` | Derives the reference's two-stage and three-stage tables from the symbolic results and compares each entry with the reference's |
| `ensign-poles proof` or `make proof` | Holds the engine's roots and G(jw) to ngspice .pz and .ac over fixed-seed draws of 100 parameter sets of each model (`--scale-to W` scales the .pz netlists so that the poles sit near W rad/s, `--budget FILE` adds fixed cases) |
| `ensign-poles study` | Compares Fig. 2 with the folded cascode as drawn and finds the gmB/gm1 ratio below which a second unity crossing appears |
| `ensign-poles gmid --kit sky130 --out DIR [--jobs N]` | Builds the gm/ID tables, at most N ngspice sessions at once (default: the number of cores) |
| `ensign-poles lookup --tables DIR KIND CORNER --l L --vds V --vsb V (--gm-id X \| --vgs X) QUANTITY...` | Looks up gm/ID table quantities (`gm_id`, `id_w`, `gm_gds`, `ft`, `cgg_w`, any stored one, or `a/b`) at one point |
| `ensign-poles gmid-slice --tables DIR --corner C --l L --vds V --vsb V --out DIR` | Writes one length, Vds and Vsb of every kind's table as a small text slice, as the tests use |
| `ensign-poles size --kit sky130 [--design FILE] [--out DIR]` | Sizes the amplifier, chooses Rc by the loop bench, checks the input range and writes `sizes.toml`, `holdamp.spice`, `bias.spice`, `rc.rst` and `budget.rst`; it prints the predicted gain, every crossing with its margin, w0 and Q of the pair and the zeros at every corner and load, and gmB/gm1 at every corner |
| `ensign-poles budget --kit sky130 [--netlist FILE] [--out DIR]` | Splits the follower's output noise and its offset sigma by device group, ngspice beside a hand estimate, into `budget.rst` (the sizing run writes the same file for the sized netlist) |
| `ensign-poles area --kit sky130 [--sizes FILE]` | Estimates the amplifier's area as the sum of the bounding boxes of the cells that the generators draw for every device, Cc and Rc of a `sizes.toml`, before routing, beside the area row |
| `ensign-poles bodies --kit sky130 [--values FILE]` | Adds the thermal noise of the res_xhigh_po bodies, which ngspice .noise leaves out, to the noise figures of a sign-off report, counted by hand as 4kTR |
| `ensign-poles report --kit sky130 [--out DIR]` | Holds the engine's prediction to the linearised transistor netlist and to ngspice .ac at every corner and CL 1, 2.2 and 5 pF, with .pz as a column and the reference's Fig. 2 model beside it (`doc/prediction.rst`) |
| `ensign-poles sweep --kit sky130` | Runs the loop and step benches through `signoff sim` over CL from 1 pF to 5 pF in nine steps at every corner, and writes a table and a plot to `build/sweep/sky130/` (436 s with 6 ngspice runs at once, the run of 2026-12-25 with `--jobs 6` on 6 of the machine's 8 cores) |
| `ensign-poles verilog-a --kit sky130 [--out FILE]` | Writes the Verilog-A view of the amplifier, the as-drawn model's node equations with its small-signal values at tt (`make views` writes `build/holdamp/sky130/holdamp.va`) |
| `ensign-poles layout --cells LIST --out DIR` | Draws the cells of a cell list |
| `ensign-poles netlist --cells LIST --out DIR` | Writes their schematic netlists |

A wrong kit name, a garbled kit file, cell list, design file, limits file or gm/ID table, a lookup outside a table's grid or at a length that is not a grid length, a missing rule, a size that is not positive, finite and on the kit's grid, a size the generator cannot draw, or an output folder that cannot be written stops the command with one line that names the cause and exit status 2. Every input is checked before the first file is written, so a refused command leaves its output folder as it was.

## Hand-over views

Two views of the hold amplifier let you take it into a larger design before its layout is drawn:

| File | View |
|---|---|
| `designs/holdamp/sky130/holdamp.sym` | An xschem symbol whose pins follow `.subckt holdamp vdd vss inp inn out ibias` in name and order, with vdd and vss inout, inp, inn and ibias in, and out out. Its instance line reads `x1 vdd vss inp inn out ibias holdamp`, and the netlist includes `holdamp.spice` in place of a subcircuit of its own. |
| `designs/holdamp/sky130/holdamp.va` | A Verilog-A module with the same pins: the as-drawn model's node equations with its small-signal values at tt, the devices' capacitance on out and each input's gate on its pin, and the load outside the model. Compile it with `openvaf holdamp.va` and load the `.osdi` file in ngspice with `pre_osdi`. It is generated by `ensign-poles verilog-a` and held to the built copy by `signoff`'s rebuilt check. |

`tests/test_symbol.py` netlists a follower testbench (`tests/cases/holdamp_tb.sch`) with xschem in batch mode. `tests/test_verilog_a.py` compiles the Verilog-A view and holds its open loop to that of the transistor netlist at tt with CL of 1 pF and 5 pF, within 1 dB in DC gain, 10 % in crossing and 3 degrees in phase margin. On 2026-12-25 it gave 104.69 dB against 104.66 dB, 1.807 MHz against 1.835 MHz and 78.9 degrees against 77.5 degrees with 1 pF, and 1.814 MHz against 1.859 MHz and 73.7 degrees against 71.0 degrees with 5 pF. The LEF abstract and the datasheet wait for the amplifier's layout.

## The engine

The engine does the pole-zero hand analysis of Pole-Zero Analysis of Multi-Stage Amplifiers: A Tutorial Overview in code. `doc/engine.rst` describes the model format, the rule that picks the form of the poles, the margins, the derived tables and the comparison of Fig. 2 with the folded cascode as drawn. `doc/proof.rst` gives the proof of the engine against ngspice and its results.

## Open items

`signoff/pending` lists every row of the specification, every cell, view and fault that is not built or not met yet, and every test case of the project's own that fails. CI prints it last. No release is made while it holds a row. The design review of the plan and its status are in `doc/design_review.rst`.
