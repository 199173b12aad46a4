* offset: output offset of the hold amplifier in unity-gain feedback

* supply, input and reference
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 {vcm}
iref vdd ibias {ibias}

xdut vdd vss inp out out ibias holdamp

.control
set num_threads=1

* follower output against its input
op
let offset_mv = (v(out) - v(inp))*1e3
print offset_mv
.endc

.end
