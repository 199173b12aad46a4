v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {holdamp.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 80 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l3 lab=vin}
C {devices/lab_pin.sym} -80 30 0 0 {name=l4 lab=vo}
C {devices/lab_pin.sym} 80 0 0 0 {name=l5 lab=vo}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l6 lab=iref}
