* rc: schematic of the drawn cell
* Written by `ensign-poles netlist` from designs/cells/sky130/cells.toml and the template cell.spice.j2; do not edit.
.subckt rc a b
XR1 a b 0 sky130_fd_pr__res_xhigh_po_5p73 W=5.73 L=0.5
.ends rc
