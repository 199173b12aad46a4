* offset_open: open-loop transfer of the hold amplifier with inn swept around inp

* supply, input and reference
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 {vcm}
vdiff inn inp 0
iref vdd ibias {ibias}

xdut vdd vss inp inn out ibias holdamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* inn from 20 mV below inp to 20 mV above it, in steps of 10 uV
dc vdiff -20m 20m 10u
wrdata offset_open.txt v(out)
echo "offset_open finished"
.endc

.end
