* psrr_tran: a 10 kHz ripple on vdd through the hold amplifier in unity-gain feedback

* supply with 10 mV of ripple, input and reference
vdd vdd 0 dc {vdd} sin({vdd} 10m 10k)
vss vss 0 0
vin inp 0 {vcm}
iref vdd ibias {ibias}

xdut vdd vss inp out out ibias holdamp
cl out 0 {cload}

* The output ripple is near 1 uV, so the tolerances sit far below it.
.options reltol=1e-6 vntol=1e-12 abstol=1e-16 chgtol=1e-20

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ten periods, the last five of them fitted
tran 0.1u 1m 0 0.1u
wrdata psrr_tran.txt v(vdd) v(out)
echo "psrr_tran finished"
.endc

.end
