* loop_open: open-loop gain of the hold amplifier at the follower's operating point

* supply, input and reference
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 {vcm}
iref vdd ibias {ibias}

xdut vdd vss inp inn out ibias holdamp
cl out 0 {cload}

* The inductor closes the loop at DC, so that the operating point is the follower's. Its resonance
* with the capacitor lies near 0.2 uHz, so from 1 Hz up the loop is open and vdrive sets inn.
lbreak out inn 1e12
cdrive inn drive 1
vdrive drive 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* open-loop transfer, positive at DC
ac dec 200 1 1g
let t = -v(out)/v(inn)
wrdata open_loop.txt t
let gain_db = db(t[0])
print gain_db
.endc

.end
