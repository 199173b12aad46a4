v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include holdamp.spice"
}
V {}
S {}
E {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -60 -60 -60 60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -30 {}
L 4 0 30 0 80 {}
L 4 -20 -80 -20 -40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=ibias dir=in}
T {@symname} -40 -6 0 0 0.2 0.2 {}
T {@name} 20 -40 0 0 0.2 0.2 {}
T {+} -55 -38 0 0 0.2 0.2 {}
T {-} -55 22 0 0 0.2 0.2 {}
