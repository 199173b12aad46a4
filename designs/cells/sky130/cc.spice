* cc: schematic of the drawn cell
* Written by `ensign-poles netlist` from designs/cells/sky130/cells.toml and the template cell.spice.j2; do not edit.
.subckt cc top bot
XC1 top bot sky130_fd_pr__cap_mim_m3_1 W=16.05 L=16.05
XC2 top bot sky130_fd_pr__cap_mim_m3_1 W=16.05 L=16.05
.ends cc
