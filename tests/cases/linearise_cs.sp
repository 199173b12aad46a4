* Common-source stage with a diode load, for the linearisation's tests: M1 in saturation, whose cdg is
* several times its cgd, so that a stamp that takes the capacitances as reciprocal misses the feed-through
* from the gate to the drain. Ports: vdd and vss held, inn driven, out the output.
.subckt cs vdd vss inn out
XM1 out inn vss vss sky130_fd_pr__nfet_01v8 W=5 L=4
XM2 out out vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1
.ends cs
