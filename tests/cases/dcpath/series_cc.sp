* Rc of two bodies in series from out to Cc, as the hold amplifier draws it: no DC path
.subckt holdamp vdd vss inp inn out ibias
XM9_1 out v1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1
XCC_1 vx vr sky130_fd_pr__cap_mim_m3_1 W=16.05 L=16.05
XRC_1 out mid vss sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=0.5
XRC_2 mid vr vss sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=0.5
XM6_1 v1 vcn vx vss sky130_fd_pr__nfet_01v8 W=1 L=1
.ends holdamp
