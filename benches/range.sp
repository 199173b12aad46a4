* range: the follower's input swept over the step range and beyond

* supply, input and reference
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 0.4
iref vdd ibias {ibias}

xdut vdd vss inp out out ibias holdamp

.control
set num_threads=1

* output against input from 0.15 V to 0.65 V
dc vin 0.15 0.65 0.005
let error = abs(v(out) - v(inp))*1e3
let range_error_mv = vecmax(error)
print range_error_mv
.endc

.end
