* noise: output noise of the hold amplifier in unity-gain feedback

* supply, input and reference
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 dc {vcm} ac 1
iref vdd ibias {ibias}

xdut vdd vss inp out out ibias holdamp
cl out 0 {cload}

.control
set num_threads=1

* ngspice integrates the density over the sweep and gives onoise_total in V rms (V^2 only under sqrnoise)
unset sqrnoise
noise v(out) vin dec 100 1 1meg
let noise_uvrms = onoise_total*1e6
print noise_uvrms
.endc

.end
