* holdamp: the hold amplifier on sky130
* Written by `ensign-poles size --kit sky130` from sizes.toml and the template holdamp.spice.j2; do not edit.
* PMOS folded cascode (M1 to M8, tail M11), PMOS common source M9 with its sink M10, Cc and Rc from out into vx,
* and the bias network MB1 to MB6 fed from ibias. Every finger is an instance of its own, with the source
* and drain area and perimeter of a finger between two others.
.subckt holdamp vdd vss inp inn out ibias
* M1: input device of inn, drain into the mirror side
XM1_1 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_2 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
* M2: input device of inp, drain into vx
XM2_1 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_2 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
* M11: tail source
XM11_1 vs pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM11_2 vs pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM11_3 vs pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.31 as=0.31 pd=2.31 ps=2.31
* M3: mirror diode
XM3_1 vm vm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM3_2 vm vm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM3_3 vm vm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.31 as=0.31 pd=2.31 ps=2.31
* M4: mirror output
XM4_1 v1 vm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM4_2 v1 vm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM4_3 v1 vm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.31 as=0.31 pd=2.31 ps=2.31
* M5: common gate of the mirror side
XM5_1 vm vcn vy vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM5_2 vm vcn vy vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM5_3 vm vcn vy vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM5_4 vm vcn vy vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM5_5 vm vcn vy vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
* M6: common gate into v1, its source is vx
XM6_1 v1 vcn vx vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM6_2 v1 vcn vx vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM6_3 v1 vcn vx vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM6_4 v1 vcn vx vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM6_5 v1 vcn vx vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
* M7: folding sink of vy
XM7_1 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_2 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_3 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_4 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_5 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_6 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_7 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_8 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_9 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
* M8: folding sink of vx
XM8_1 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_2 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_3 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_4 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_5 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_6 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_7 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_8 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_9 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
* M9: second stage, common source
XM9_1 out v1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM9_2 out v1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM9_3 out v1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM9_4 out v1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM9_5 out v1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM9_6 out v1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.31 as=0.31 pd=2.31 ps=2.31
* M10: output sink
XM10_1 out ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM10_2 out ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM10_3 out ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM10_4 out ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM10_5 out ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM10_6 out ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM10_7 out ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM10_8 out ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM10_9 out ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM10_10 out ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM10_11 out ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM10_12 out ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
* MB1: reference diode of ibias
XMB1_1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
* MB2: sink of the PMOS bias diode
XMB2_1 pbias ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.155 as=0.155 pd=1.31 ps=1.31
* MB3: PMOS bias diode of the tail
XMB3_1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.31 as=0.31 pd=2.31 ps=2.31
* MB4: source of the cascode bias
XMB4_1 vcn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.31 as=0.31 pd=2.31 ps=2.31
* MB5: cascode bias diode, one finger of M6's size at the reference current
XMB5_1 vcn vcn vcr vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
* MB6: triode device that sets the replica of vx, fingers in series
XMB6_1 vcr vcn mb6_1 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XMB6_2 mb6_1 vcn mb6_2 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XMB6_3 mb6_2 vcn mb6_3 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XMB6_4 mb6_3 vcn mb6_4 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XMB6_5 mb6_4 vcn vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
* Cc: compensation capacitor, top plate on vx
XCC_1 vx vr sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCC_2 vx vr sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
* Rc: nulling resistor from out to Cc, 1 res_xhigh_po body
XRC_1 out vr vss sky130_fd_pr__res_xhigh_po_5p73 W=5.73 L=0.5
.ends holdamp
