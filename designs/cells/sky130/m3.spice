* m3: schematic of the drawn cell
* Written by `ensign-poles netlist` from designs/cells/sky130/cells.toml and the template cell.spice.j2; do not edit.
.subckt m3 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 W=2 L=8
XM2 d g s b sky130_fd_pr__pfet_01v8 W=2 L=8
XM3 d g s b sky130_fd_pr__pfet_01v8 W=2 L=8
XM4 d g s b sky130_fd_pr__pfet_01v8 W=2 L=8
XM5 d g s b sky130_fd_pr__pfet_01v8 W=2 L=8
XM6 d g s b sky130_fd_pr__pfet_01v8 W=2 L=8
XM7 d g s b sky130_fd_pr__pfet_01v8 W=2 L=8
.ends m3
