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

* gm and drain current of every finger of the input pair, the sinks and the mirror; the test adds one
* print line a finger after op, from the fingers of the netlist
op

* the bench's sweep with a summary of every noise generator, integrated in V rms
noise v(out) vin dec 100 1 1meg 1
print all
echo "noise_parts finished"
.endc

.end
