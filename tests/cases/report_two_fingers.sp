* report_two_fingers: .pz and .ac of two nfet_01v8 fingers in common source, for the report's tests
* Run as `ngspice -b report_two_fingers.sp` with the kit under /opt/pdk; it writes the .pz lines to the
* console and the .ac sweep to report_two_fingers_ac.txt.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
vdd vdd 0 1.8
vg g 0 dc 0.55 ac 1
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1
xm2 d g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1
rl vdd d 100k
cl d 0 100f

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
pz g 0 d 0 vol pz
print all
ac dec 20 1 1g
let h = v(d)/v(g)
let t = -v(d)/v(g)
wrdata report_two_fingers_ac.txt h t
echo "pz finished"
.endc

.end
