* rpoly: schematic of the drawn cell
* Written by `ensign-poles netlist` from designs/cells/sky130/cells.toml and the template cell.spice.j2; do not edit.
.subckt rpoly a b
XR1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=5
.ends rpoly
