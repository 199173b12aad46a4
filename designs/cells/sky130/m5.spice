* m5: schematic of the drawn cell
* Written by `ensign-poles netlist` from designs/cells/sky130/cells.toml and the template cell.spice.j2; do not edit.
.subckt m5 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 W=1 L=1
XM2 d g s b sky130_fd_pr__nfet_01v8 W=1 L=1
XM3 d g s b sky130_fd_pr__nfet_01v8 W=1 L=1
XM4 d g s b sky130_fd_pr__nfet_01v8 W=1 L=1
XM5 d g s b sky130_fd_pr__nfet_01v8 W=1 L=1
XM6 d g s b sky130_fd_pr__nfet_01v8 W=1 L=1
XM7 d g s b sky130_fd_pr__nfet_01v8 W=1 L=1
XM8 d g s b sky130_fd_pr__nfet_01v8 W=1 L=1
.ends m5
