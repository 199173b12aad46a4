* input_pair: schematic of the drawn cell
* Written by `ensign-poles netlist` from designs/cells/sky130/cells.toml and the template cell.spice.j2; do not edit.
.subckt input_pair s d1 d2 g1 g2 w
XM1_1 d1 g1 s w sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1
XM1_2 d1 g1 s w sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1
XM1_3 d1 g1 s w sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1
XM1_4 d1 g1 s w sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1
XM1_5 d1 g1 s w sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1
XM1_6 d1 g1 s w sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1
XM1_7 d1 g1 s w sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1
XM1_8 d1 g1 s w sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1
XM2_1 d2 g2 s w sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1
XM2_2 d2 g2 s w sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1
XM2_3 d2 g2 s w sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1
XM2_4 d2 g2 s w sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1
XM2_5 d2 g2 s w sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1
XM2_6 d2 g2 s w sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1
XM2_7 d2 g2 s w sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1
XM2_8 d2 g2 s w sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1
.ends input_pair
