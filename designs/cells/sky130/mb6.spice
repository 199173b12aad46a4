* mb6: schematic of the drawn cell
* Written by `ensign-poles netlist` from designs/cells/sky130/cells.toml and the template cell.spice.j2; do not edit.
.subckt mb6 d g s b
XM1 d g n1 b sky130_fd_pr__nfet_01v8 W=1 L=8
XM2 n1 g n2 b sky130_fd_pr__nfet_01v8 W=1 L=8
XM3 n2 g n3 b sky130_fd_pr__nfet_01v8 W=1 L=8
XM4 n3 g n4 b sky130_fd_pr__nfet_01v8 W=1 L=8
XM5 n4 g s b sky130_fd_pr__nfet_01v8 W=1 L=8
.ends mb6
