* a degeneration body under the source of a sink, with the continuation line of a long instance: a DC path
.subckt holdamp vdd vss inp inn out ibias
XM7_1 vx vbn s7 vss sky130_fd_pr__nfet_01v8
+ W=1 L=8
XRD_1 s7 vss vss sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=2
XCC_1 vx vr sky130_fd_pr__cap_mim_m3_1 W=16.05 L=16.05
XRC_1 out vr vss sky130_fd_pr__res_xhigh_po_5p73 W=5.73 L=0.5
.ends holdamp
