* Rc of two bodies in series whose middle net also feeds a gate: the chain ends at out and at the gate's net
.subckt holdamp vdd vss inp inn out ibias
XCC_1 vx vr sky130_fd_pr__cap_mim_m3_1 W=16.05 L=16.05
XRC_1 out mid vss sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=0.5
XRC_2 mid vr vss sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=0.5
XM9_1 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1
.ends holdamp
