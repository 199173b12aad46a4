* holdamp: the hold amplifier on sky130
* Written by `ensign-poles size --kit sky130` from sizes.toml and the template holdamp.spice.j2; do not edit.
* PMOS folded cascode (M1 to M8, tail M11), PMOS common source M9 with its sink M10, Cc and Rc from out into vx,
* and the bias network MB1 to MB6 fed from ibias. Every finger is an instance of its own, with the source
* and drain area and perimeter of a finger between two others.
.subckt holdamp vdd vss inp inn out ibias
* M1: input device of inn, drain into the mirror side
XM1_1 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_2 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_3 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_4 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_5 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_6 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_7 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_8 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_9 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_10 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_11 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_12 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_13 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_14 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_15 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_16 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_17 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_18 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_19 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_20 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_21 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_22 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_23 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_24 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_25 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_26 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_27 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_28 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_29 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_30 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_31 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_32 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_33 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_34 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_35 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_36 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_37 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_38 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_39 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_40 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_41 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_42 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_43 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_44 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM1_45 vy inn vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
* M2: input device of inp, drain into vx
XM2_1 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_2 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_3 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_4 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_5 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_6 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_7 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_8 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_9 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_10 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_11 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_12 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_13 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_14 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_15 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_16 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_17 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_18 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_19 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_20 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_21 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_22 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_23 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_24 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_25 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_26 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_27 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_28 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_29 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_30 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_31 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_32 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_33 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_34 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_35 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_36 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_37 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_38 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_39 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_40 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_41 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_42 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_43 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_44 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
XM2_45 vx inp vs vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.3875 as=0.3875 pd=2.81 ps=2.81
* M11: tail source
XM11_1 vs pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM11_2 vs pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM11_3 vs pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM11_4 vs pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM11_5 vs pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.31 as=0.31 pd=2.31 ps=2.31
* M3: mirror diode
XM3_1 vm vm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM3_2 vm vm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM3_3 vm vm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM3_4 vm vm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM3_5 vm vm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM3_6 vm vm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM3_7 vm vm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.31 as=0.31 pd=2.31 ps=2.31
* M4: mirror output
XM4_1 v1 vm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM4_2 v1 vm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM4_3 v1 vm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM4_4 v1 vm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM4_5 v1 vm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM4_6 v1 vm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM4_7 v1 vm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.31 as=0.31 pd=2.31 ps=2.31
* M5: common gate of the mirror side
XM5_1 vm vcn vy vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM5_2 vm vcn vy vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM5_3 vm vcn vy vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM5_4 vm vcn vy vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM5_5 vm vcn vy vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM5_6 vm vcn vy vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM5_7 vm vcn vy vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM5_8 vm vcn vy vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
* M6: common gate into v1, its source is vx
XM6_1 v1 vcn vx vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM6_2 v1 vcn vx vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM6_3 v1 vcn vx vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM6_4 v1 vcn vx vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM6_5 v1 vcn vx vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM6_6 v1 vcn vx vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM6_7 v1 vcn vx vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM6_8 v1 vcn vx vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
* M7: folding sink of vy
XM7_1 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_2 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_3 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_4 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_5 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_6 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_7 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_8 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_9 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_10 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_11 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_12 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_13 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_14 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_15 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_16 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_17 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_18 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_19 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_20 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_21 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_22 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_23 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_24 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_25 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_26 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_27 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_28 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_29 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM7_30 vy ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
* M8: folding sink of vx
XM8_1 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_2 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_3 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_4 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_5 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_6 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_7 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_8 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_9 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_10 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_11 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_12 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_13 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_14 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_15 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_16 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_17 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_18 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_19 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_20 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_21 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_22 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_23 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_24 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_25 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_26 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_27 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_28 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_29 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM8_30 vx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
* M9: second stage, common source
XM9_1 out v1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM9_2 out v1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.31 as=0.31 pd=2.31 ps=2.31
XM9_3 out v1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.31 as=0.31 pd=2.31 ps=2.31
* M10: output sink
XM10_1 out ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM10_2 out ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM10_3 out ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM10_4 out ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM10_5 out ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM10_6 out ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM10_7 out ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM10_8 out ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM10_9 out ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM10_10 out ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM10_11 out ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XM10_12 out ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
* MB1: reference diode of ibias
XMB1_1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XMB1_2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
* MB2: sink of the PMOS bias diode
XMB2_1 pbias ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XMB2_2 pbias ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
* MB3: PMOS bias diode of the tail
XMB3_1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.31 as=0.31 pd=2.31 ps=2.31
* MB4: source of the cascode bias
XMB4_1 vcn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.31 as=0.31 pd=2.31 ps=2.31
* MB5: cascode bias diode, one finger of M6's size at the reference current
XMB5_1 vcn vcn vcr vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.155 as=0.155 pd=1.31 ps=1.31
* MB6: triode device that sets the replica of vx, fingers in series
XMB6_1 vcr vcn mb6_1 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XMB6_2 mb6_1 vcn mb6_2 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XMB6_3 mb6_2 vcn mb6_3 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XMB6_4 mb6_3 vcn mb6_4 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
XMB6_5 mb6_4 vcn vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.155 as=0.155 pd=1.31 ps=1.31
* Cc: compensation capacitor, top plate on vx
XCC_1 vx vr sky130_fd_pr__cap_mim_m3_1 W=16.05 L=16.05
XCC_2 vx vr sky130_fd_pr__cap_mim_m3_1 W=16.05 L=16.05
* Rc: nulling resistor from out to Cc, 1 res_xhigh_po body
XRC_1 out vr vss sky130_fd_pr__res_xhigh_po_5p73 W=5.73 L=0.5
.ends holdamp
