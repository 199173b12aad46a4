* a res_xhigh_po body outside Rc
.subckt holdamp vdd vss inp inn out ibias
XM9_1 out v1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.31 as=0.31 pd=2.31 ps=2.31
XCC_1 vx vr sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCC_2 vx vr sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XRC_1 out vr vss sky130_fd_pr__res_xhigh_po_5p73 W=5.73 L=0.5
XRB_1 ibias vb vss sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=10
.ends holdamp
