* Rc of three 0.35 by 0.5 um bodies in series, read in full
.subckt holdamp vdd vss inp inn out ibias
XM9_1 out v1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.31 as=0.31 pd=2.31 ps=2.31
XCC_1 vx vr sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCC_2 vx vr sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XRC_1 out vr_1 vss sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=0.5
XRC_2 vr_1 vr_2 vss sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=0.5
XRC_3 vr_2 vr vss sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=0.5
.ends holdamp
