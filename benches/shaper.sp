* cfd_pulse_shaper: width of the pulse from one rising edge of in, into the 50 fF load
* in rises at start with a 100 ps edge and stays high to the end of the run, as the reset latch
* holds it. The run lasts twice the pulse_width row's 20 ns after the edge, so a pulse that
* never ends reads about 40 ns.
.param start=1n edge=100p

vs vdd 0 {vdd}
vi in 0 pwl(0 0 {start} 0 {start+edge} {vdd})
xdut in out vdd 0 cfd_pulse_shaper
cl out 0 50f

.control
tran 50p 41n
let half = vdd / 2
let last = length(time) - 1
let before = time[last - 1]
let earlier = time[last - 2]

* An edge that never comes is forced into the last step but one, because meas finds no crossing
* in the first or the last step. A pulse that never ends then lasts the run, and a pulse that
* never starts lasts nothing. ngspice does not assign an element at a computed index, so the
* forced points are masks on time.
let up = v(out) * (time gt time[1]) * (time lt before) + vdd * (time ge before)
let down = v(out) * (time lt earlier) + vdd * (time eq earlier)
meas tran t_in when v(in)=half rise=1
meas tran t_up when up=half rise=1
meas tran t_down when down=half fall=1

let pulse_width_ns = (t_down - t_up) * 1e9
let delay_ns = (t_up - t_in) * 1e9
print pulse_width_ns delay_ns
.endc

.end
