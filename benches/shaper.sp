* cfd_pulse_shaper: width of the pulse from one rising edge of in, into the 50 fF load
* in rises at start with a 100 ps edge and stays high to the end of the run, as the reset latch
* holds it. The run lasts twice the pulse_width row's 20 ns after the edge.
.param start=1n edge=100p stop=41n

vs vdd 0 {vdd}
vi in 0 pwl(0 0 {start} 0 {start+edge} {vdd})
xdut in out vdd 0 cfd_pulse_shaper
cl out 0 50f

.control
tran 20p 41n
let half = vdd / 2
let last = length(time) - 1

* An edge that never comes is forced into the last step, so a pulse that never ends is as long
* as the run and a pulse that never starts is as short as nothing.
let up = v(out)
let up[0] = 0
let up[last] = vdd
let down = v(out)
let down[last - 1] = vdd
let down[last] = 0
meas tran t_in when v(in)=half rise=1
meas tran t_up when up=half rise=1
meas tran t_down when down=half fall=1

let pulse_width_ns = (t_down - t_up) * 1e9
let delay_ns = (t_up - t_in) * 1e9
print pulse_width_ns delay_ns
.endc

.end
