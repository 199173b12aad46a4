* mim: schematic of the drawn cell
* Written by `ensign-poles netlist` from designs/cells/sky130/cells.toml and the template cell.spice.j2; do not edit.
.subckt mim top bot
XC1 top bot sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XC2 top bot sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
.ends mim
