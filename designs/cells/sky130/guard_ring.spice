* guard_ring: schematic of the drawn cell
* Written by `ensign-poles netlist` from designs/cells/sky130/cells.toml and the template cell.spice.j2; do not edit.
.subckt guard_ring vss
.ends guard_ring
