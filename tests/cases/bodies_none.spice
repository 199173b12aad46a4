* no Rc
.subckt holdamp vdd vss inp inn out ibias
XM9_1 out v1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.31 as=0.31 pd=2.31 ps=2.31
XCC_1 vx vr sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCC_2 vx vr sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
.ends holdamp
