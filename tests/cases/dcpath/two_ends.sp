* a body written with its two ends but no substrate terminal
.subckt holdamp vdd vss inp inn out ibias
XCC_1 vx vr sky130_fd_pr__cap_mim_m3_1 W=16.05 L=16.05
XRC_1 out vr sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=0.5
.ends holdamp
