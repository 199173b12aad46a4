* step: settling of the hold amplifier as a follower after 0.4 V steps

* supply, input and reference
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 pulse({vlow} {vhigh} 1u 5n 5n 12u 30u)
iref vdd ibias {ibias}

* unity-gain follower
xdut vdd vss inp inn out ibias holdamp
cl out 0 {cload}
vfollow out inn 0

* The band is 0.4 mV on a 0.6 V output, so the relative tolerance must lie well below 1e-3.
.options reltol=1e-5 vntol=1e-7

.control
set num_threads=1

* one step up at 1 us and one down 12 us later
* The maximum step is 2 ns. An amplifier that rings after the fall needs less: the first sizing rang at
* about 25 MHz, where a peak of the ring could decide the last exit from the band and 2 ns overstated
* those peaks by about 3 %, so it ran at 0.5 ns. tests/test_step_bench.py runs doc/step_convergence.py on
* the committed amplifier, which fails when halving the step moves a settling time by more than 1 %.
tran 2n 25.01u 0 2n

* resample on the grid of the time step
linearize v(out) v(inp)
let vout = v(out)
let vin = v(inp)
let points = length(time)
let index = vector(points)
let dt = time[1] - time[0]

* find the levels and edges of the input, each edge at its midpoint
let vlow = vin[0]
let vhigh = vecmax(vin)
let step = vhigh - vlow
let band = 1e-3*step
let middle = (vlow + vhigh)/2
let above = vin gt middle
let rise_edge = vecmin(index + points*(1 - above))
let fall_edge = vecmin(index + points*(above + (index lt rise_edge)))

* figures of each half, in us and V/us
let settle = 0*vector(2)
let slew = 0*vector(2)
let rate_peak = 0*vector(2)

* An input that does not step leaves no edge, so the settling figures get the whole run.
if step < 1e-3
  echo "step: the input moves by $&step V, so it has no edge"
  let settle = settle + time[points - 1]*1e6
  let slew = slew + time[points - 1]*1e6
else
  * Each half ends 20 ns before the next edge, before the input starts to move.
  let guard = floor(20e-9/dt + 0.5)
  let starts = vector(2)
  let ends = vector(2)
  let directions = vector(2)
  let starts[0] = rise_edge
  let ends[0] = fall_edge - guard
  let directions[0] = 1
  let starts[1] = fall_edge
  let ends[1] = points - 1
  let directions[1] = -1

  let before = vout[rise_edge - guard]

  * The rate is taken over 5 ns so that a single short time step cannot make its peak.
  let width = floor(5e-9/dt + 0.5)
  let rate = (vout[width, points - 1] - vout[0, points - 1 - width])/(width*dt)
  let rate_index = index[0, points - 1 - width]

  let half = 0
  while half < 2
    let first_point = starts[half]
    let last_point = ends[half]
    let direction = directions[half]
    let edge = time[first_point - 1] + dt*(middle - vin[first_point - 1])/(vin[first_point] - vin[first_point - 1])
    let span = time[last_point] - edge

    * The final value is the settled output at the end of this half, not the input level, so that
    * an offset or a finite loop gain does not count as slow settling.
    let final = vout[last_point]
    let distance = abs(vout - final)
    let inside = (index ge first_point)*(index le last_point)

    * find the last exit from the band between grid points
    let outside = inside*(distance gt band)
    let exit_point = vecmax(index*outside)
    if exit_point < first_point
      let exit_time = edge
    else
      let over = distance[exit_point] - band
      let under = band - distance[exit_point + 1]
      let exit_time = time[exit_point] + dt*over/(over + under)
    end
    let settle[half] = (exit_time - edge)*1e6

    * An output that moves less than 90 % or more than 110 % of the input step, or that leaves the
    * band in the last quarter of its half, has not settled and gets the whole half.
    let moved = direction*(final - before)
    if abs(moved - step) > 0.1*step
      echo "step: the output moved by $&moved V where the input moved by $&step V"
      let settle[half] = span*1e6
    end
    if exit_time > edge + 0.75*span
      echo "step: the output leaves the band in the last quarter of its half"
      let settle[half] = span*1e6
    end

    * The slewing time runs from the edge to where the output first comes within 5 % of the step
    * (20 mV) of its final value.
    let near = inside*(distance le 0.05*step)
    let near_point = vecmin(index + points*(1 - near))
    if near_point < points
      let slew[half] = (time[near_point] - edge)*1e6
    else
      let slew[half] = span*1e6
    end

    * take the peak rate toward the new level
    let window = (rate_index ge first_point)*(rate_index le last_point - width)
    let rate_peak[half] = vecmax(direction*rate*window)/1e6

    let before = final
    let half = half + 1
  end
end

let settle_rise_us = settle[0]
let settle_fall_us = settle[1]
let slew_rise_us = slew[0]
let slew_fall_us = slew[1]
let sr_rise = rate_peak[0]
let sr_fall = rate_peak[1]
print settle_rise_us
print settle_fall_us
print slew_rise_us
print slew_fall_us
print sr_rise
print sr_fall
.endc

.end
