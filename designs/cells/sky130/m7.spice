* m7: schematic of the drawn cell
* Written by `ensign-poles netlist` from designs/cells/sky130/cells.toml and the template cell.spice.j2; do not edit.
.subckt m7 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM2 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM3 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM4 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM5 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM6 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM7 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM8 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM9 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM10 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM11 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM12 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM13 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM14 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM15 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM16 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM17 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM18 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM19 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM20 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM21 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM22 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM23 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM24 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM25 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM26 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM27 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM28 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM29 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
XM30 d g s b sky130_fd_pr__nfet_01v8 W=1 L=8
.ends m7
