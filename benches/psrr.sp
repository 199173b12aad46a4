* psrr: supply rejection of the hold amplifier in unity-gain feedback

* supply with the ripple, input and reference
vdd vdd 0 dc {vdd} ac 1
vss vss 0 0
vin inp 0 {vcm}
iref vdd ibias {ibias}

xdut vdd vss inp out out ibias holdamp
cl out 0 {cload}

.control
set num_threads=1

* ripple transfer from vdd to out at 10 kHz
ac lin 1 10k 10k
let ripple = v(out)/v(vdd)
let psrr_db = -db(ripple)
print psrr_db
.endc

.end
