* one body between two nets that both carry DC, with the subcircuit's name in upper case
.SUBCKT holdamp vdd vss inp inn out ibias
XR_1 vdd ibias vss sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=5
XMB1_1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8
.ENDS holdamp
