* noise_parts: operating point and noise contributions of the hold amplifier in unity-gain feedback

* supply, input and reference
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 dc {vcm} ac 1
iref vdd ibias {ibias}

xdut vdd vss inp out out ibias holdamp
cl out 0 {cload}

.control
set num_threads=1
unset sqrnoise

* gm and drain current of every finger of the input pair, the sinks and the mirror
op
print @m.xdut.xm1_1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xdut.xm1_1.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xdut.xm1_2.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xdut.xm1_2.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xdut.xm2_1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xdut.xm2_1.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xdut.xm2_2.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xdut.xm2_2.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xdut.xm3_1.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xm3_1.msky130_fd_pr__pfet_01v8[id]
print @m.xdut.xm3_2.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xm3_2.msky130_fd_pr__pfet_01v8[id]
print @m.xdut.xm3_3.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xm3_3.msky130_fd_pr__pfet_01v8[id]
print @m.xdut.xm4_1.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xm4_1.msky130_fd_pr__pfet_01v8[id]
print @m.xdut.xm4_2.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xm4_2.msky130_fd_pr__pfet_01v8[id]
print @m.xdut.xm4_3.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xm4_3.msky130_fd_pr__pfet_01v8[id]
print @m.xdut.xm7_1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm7_1.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xm7_2.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm7_2.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xm7_3.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm7_3.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xm7_4.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm7_4.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xm7_5.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm7_5.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xm7_6.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm7_6.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xm7_7.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm7_7.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xm7_8.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm7_8.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xm7_9.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm7_9.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xm8_1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm8_1.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xm8_2.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm8_2.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xm8_3.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm8_3.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xm8_4.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm8_4.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xm8_5.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm8_5.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xm8_6.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm8_6.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xm8_7.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm8_7.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xm8_8.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm8_8.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xm8_9.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm8_9.msky130_fd_pr__nfet_01v8[id]

* the bench's sweep with a summary of every noise generator, integrated in V rms
noise v(out) vin dec 100 1 1meg 1
print all
echo "noise_parts finished"
.endc

.end
