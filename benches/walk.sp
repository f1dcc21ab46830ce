* cfd channel: output delay and pulse width over CR-RC pulses of 0.1 to 1 V and 25 to 35 ns rise
* Bias currents come from ideal sources, as sized in spec/cfd.yaml (a test holds them equal). The
* supply figure belongs to the top cell, where cfd_bias feeds the channel, so none is printed here.
* iarm is sourced from vdd into the arming's bias pin, so the negative value draws 10 uA out of
* it, as the NMOS copy of cfd_bias will.
.param ifollower=25u iamp=25u icmp=20u iarm=-10u cload=50f start=3n
.csparam start={start}

* CR-RC pulse from start on: peak amp at tp = rise / 0.571, where rise is the 10 to 90 % time
.func crrc(amp, rise) {time > start ? amp * (time - start) / (rise / 0.571) * exp(1 - (time - start) / (rise / 0.571)) : 0}

vs vdd 0 {vdd}
vr ref 0 {vref}

* One channel per pulse: attenuator and filter to vref, a follower on each, the ZCD on
* d = filter - attenuated, the arming on in against vref, and the pulse shaper on the ZCD output.
* The pulses at vref + 0.5 mV and vref - 0.5 mV are the ends of the baseline tolerance.
* t25_a100
bin1 in1 0 v = {vref} + crrc(0.1, 25n)
xatt1 in1 att1 ref 0 cfd_attenuator
xflt1 in1 flt1 ref 0 cfd_filter
xfa1 att1 oa1 bfa1 vdd 0 cfd_follower
xff1 flt1 of1 bff1 vdd 0 cfd_follower
ibfa1 bfa1 0 {ifollower}
ibff1 bff1 0 {ifollower}
iba1 vdd ba1 {iamp}
ibc1 vdd bc1 {icmp}
x1 of1 oa1 rst1 ba1 bc1 so1 vdd 0 cfd_zcd
xarm1 in1 ref barm1 rst1 vdd 0 cfd_arming
iarm1 vdd barm1 {iarm}
xsh1 so1 out1 vdd 0 cfd_pulse_shaper
cl1 out1 0 {cload}

* t25_a200
bin2 in2 0 v = {vref} + crrc(0.2, 25n)
xatt2 in2 att2 ref 0 cfd_attenuator
xflt2 in2 flt2 ref 0 cfd_filter
xfa2 att2 oa2 bfa2 vdd 0 cfd_follower
xff2 flt2 of2 bff2 vdd 0 cfd_follower
ibfa2 bfa2 0 {ifollower}
ibff2 bff2 0 {ifollower}
iba2 vdd ba2 {iamp}
ibc2 vdd bc2 {icmp}
x2 of2 oa2 rst2 ba2 bc2 so2 vdd 0 cfd_zcd
xarm2 in2 ref barm2 rst2 vdd 0 cfd_arming
iarm2 vdd barm2 {iarm}
xsh2 so2 out2 vdd 0 cfd_pulse_shaper
cl2 out2 0 {cload}

* t25_a500
bin3 in3 0 v = {vref} + crrc(0.5, 25n)
xatt3 in3 att3 ref 0 cfd_attenuator
xflt3 in3 flt3 ref 0 cfd_filter
xfa3 att3 oa3 bfa3 vdd 0 cfd_follower
xff3 flt3 of3 bff3 vdd 0 cfd_follower
ibfa3 bfa3 0 {ifollower}
ibff3 bff3 0 {ifollower}
iba3 vdd ba3 {iamp}
ibc3 vdd bc3 {icmp}
x3 of3 oa3 rst3 ba3 bc3 so3 vdd 0 cfd_zcd
xarm3 in3 ref barm3 rst3 vdd 0 cfd_arming
iarm3 vdd barm3 {iarm}
xsh3 so3 out3 vdd 0 cfd_pulse_shaper
cl3 out3 0 {cload}

* t25_a1000
bin4 in4 0 v = {vref} + crrc(1, 25n)
xatt4 in4 att4 ref 0 cfd_attenuator
xflt4 in4 flt4 ref 0 cfd_filter
xfa4 att4 oa4 bfa4 vdd 0 cfd_follower
xff4 flt4 of4 bff4 vdd 0 cfd_follower
ibfa4 bfa4 0 {ifollower}
ibff4 bff4 0 {ifollower}
iba4 vdd ba4 {iamp}
ibc4 vdd bc4 {icmp}
x4 of4 oa4 rst4 ba4 bc4 so4 vdd 0 cfd_zcd
xarm4 in4 ref barm4 rst4 vdd 0 cfd_arming
iarm4 vdd barm4 {iarm}
xsh4 so4 out4 vdd 0 cfd_pulse_shaper
cl4 out4 0 {cload}

* t30_a1000
bin5 in5 0 v = {vref} + crrc(1, 30n)
xatt5 in5 att5 ref 0 cfd_attenuator
xflt5 in5 flt5 ref 0 cfd_filter
xfa5 att5 oa5 bfa5 vdd 0 cfd_follower
xff5 flt5 of5 bff5 vdd 0 cfd_follower
ibfa5 bfa5 0 {ifollower}
ibff5 bff5 0 {ifollower}
iba5 vdd ba5 {iamp}
ibc5 vdd bc5 {icmp}
x5 of5 oa5 rst5 ba5 bc5 so5 vdd 0 cfd_zcd
xarm5 in5 ref barm5 rst5 vdd 0 cfd_arming
iarm5 vdd barm5 {iarm}
xsh5 so5 out5 vdd 0 cfd_pulse_shaper
cl5 out5 0 {cload}

* t35_a1000
bin6 in6 0 v = {vref} + crrc(1, 35n)
xatt6 in6 att6 ref 0 cfd_attenuator
xflt6 in6 flt6 ref 0 cfd_filter
xfa6 att6 oa6 bfa6 vdd 0 cfd_follower
xff6 flt6 of6 bff6 vdd 0 cfd_follower
ibfa6 bfa6 0 {ifollower}
ibff6 bff6 0 {ifollower}
iba6 vdd ba6 {iamp}
ibc6 vdd bc6 {icmp}
x6 of6 oa6 rst6 ba6 bc6 so6 vdd 0 cfd_zcd
xarm6 in6 ref barm6 rst6 vdd 0 cfd_arming
iarm6 vdd barm6 {iarm}
xsh6 so6 out6 vdd 0 cfd_pulse_shaper
cl6 out6 0 {cload}

* t25_a100_high
bin7 in7 0 v = {vref + 0.5m} + crrc(0.1, 25n)
xatt7 in7 att7 ref 0 cfd_attenuator
xflt7 in7 flt7 ref 0 cfd_filter
xfa7 att7 oa7 bfa7 vdd 0 cfd_follower
xff7 flt7 of7 bff7 vdd 0 cfd_follower
ibfa7 bfa7 0 {ifollower}
ibff7 bff7 0 {ifollower}
iba7 vdd ba7 {iamp}
ibc7 vdd bc7 {icmp}
x7 of7 oa7 rst7 ba7 bc7 so7 vdd 0 cfd_zcd
xarm7 in7 ref barm7 rst7 vdd 0 cfd_arming
iarm7 vdd barm7 {iarm}
xsh7 so7 out7 vdd 0 cfd_pulse_shaper
cl7 out7 0 {cload}

* t25_a1000_high
bin8 in8 0 v = {vref + 0.5m} + crrc(1, 25n)
xatt8 in8 att8 ref 0 cfd_attenuator
xflt8 in8 flt8 ref 0 cfd_filter
xfa8 att8 oa8 bfa8 vdd 0 cfd_follower
xff8 flt8 of8 bff8 vdd 0 cfd_follower
ibfa8 bfa8 0 {ifollower}
ibff8 bff8 0 {ifollower}
iba8 vdd ba8 {iamp}
ibc8 vdd bc8 {icmp}
x8 of8 oa8 rst8 ba8 bc8 so8 vdd 0 cfd_zcd
xarm8 in8 ref barm8 rst8 vdd 0 cfd_arming
iarm8 vdd barm8 {iarm}
xsh8 so8 out8 vdd 0 cfd_pulse_shaper
cl8 out8 0 {cload}

* t25_a100_low
bin9 in9 0 v = {vref - 0.5m} + crrc(0.1, 25n)
xatt9 in9 att9 ref 0 cfd_attenuator
xflt9 in9 flt9 ref 0 cfd_filter
xfa9 att9 oa9 bfa9 vdd 0 cfd_follower
xff9 flt9 of9 bff9 vdd 0 cfd_follower
ibfa9 bfa9 0 {ifollower}
ibff9 bff9 0 {ifollower}
iba9 vdd ba9 {iamp}
ibc9 vdd bc9 {icmp}
x9 of9 oa9 rst9 ba9 bc9 so9 vdd 0 cfd_zcd
xarm9 in9 ref barm9 rst9 vdd 0 cfd_arming
iarm9 vdd barm9 {iarm}
xsh9 so9 out9 vdd 0 cfd_pulse_shaper
cl9 out9 0 {cload}

* t25_a1000_low
bin10 in10 0 v = {vref - 0.5m} + crrc(1, 25n)
xatt10 in10 att10 ref 0 cfd_attenuator
xflt10 in10 flt10 ref 0 cfd_filter
xfa10 att10 oa10 bfa10 vdd 0 cfd_follower
xff10 flt10 of10 bff10 vdd 0 cfd_follower
ibfa10 bfa10 0 {ifollower}
ibff10 bff10 0 {ifollower}
iba10 vdd ba10 {iamp}
ibc10 vdd bc10 {icmp}
x10 of10 oa10 rst10 ba10 bc10 so10 vdd 0 cfd_zcd
xarm10 in10 ref barm10 rst10 vdd 0 cfd_arming
iarm10 vdd barm10 {iarm}
xsh10 so10 out10 vdd 0 cfd_pulse_shaper
cl10 out10 0 {cload}

* Each delay runs from the pulse start to out rising through vdd/2, and a pulse's width from that
* rise to out falling through vdd/2 again. A copy whose out never rises is timed at the end of
* the run and given a width of 0; an out that never falls is wide until the end; a second pulse
* stretches the width to its own fall, and extra_pulses counts it.
.control
tran 50p 36n
set cases = ( t25_a100 t25_a200 t25_a500 t25_a1000 t30_a1000 t35_a1000 t25_a100_high t25_a1000_high t25_a100_low t25_a1000_low )
let half = v(vdd)[0] / 2
let points = length(time)
let index = vector(points - 1)
let last = points - 1
let finish = time[last]
let after = time[1, last] gt (start + 1n)
let delays = vector(10)
let widths = vector(10)
let copy = 0
foreach k 1 2 3 4 5 6 7 8 9 10
  let out = v(out$k)
  let high = out ge half
  let ups = high[1, last] gt high[0, last - 1]
  let downs = high[0, last - 1] gt high[1, last]
  let edges = floor(mean(ups) * last + 0.5) + high[0]

  * first rise
  let rise = finish
  if high[0] > 0
    let rise = time[0]
  else
    if edges > 0
      let j = vecmin(index + points * (1 - ups)) + 1
      let rise = time[j - 1] + (half - out[j - 1]) * (time[j] - time[j - 1]) / (out[j] - out[j - 1])
    end
  end

  * last fall. A pulse still high when the run ends is taken as wide as the whole run, so that
  * it fails the width row however late it rose.
  let fall = rise + finish
  if high[last] < 1
    let fall = finish
    if mean(downs) > 0
      let j = vecmax((index + 1) * downs)
      let fall = time[j - 1] + (half - out[j - 1]) * (time[j] - time[j - 1]) / (out[j] - out[j - 1])
    end
  end

  * zero crossing of d at the ZCD input, after the lobe has begun
  let d = v(of$k) - v(oa$k)
  let crossing = finish
  let ups = (d[1, last] ge 0) * (d[0, last - 1] lt 0) * after
  if mean(ups) > 0
    let j = vecmin(index + points * (1 - ups)) + 1
    let crossing = time[j - 1] - d[j - 1] * (time[j] - time[j - 1]) / (d[j] - d[j - 1])
  end

  let delays[copy] = rise - start
  let widths[copy] = (fall - rise) * (edges gt 0)
  let delay_ns = delays[copy] * 1e9
  let crossing_ns = (crossing - start) * 1e9
  let extra_pulses = edges - 1
  let copy = copy + 1
  echo "delay_$cases[$&copy]_ns = $&delay_ns"
  echo "crossing_$cases[$&copy]_ns = $&crossing_ns"
  echo "extra_pulses = $&extra_pulses"
end

* walk: over the 25 ns pulses at each baseline, and over the rises of the 1 V pulse at vref
let walk_vref_ps = (vecmax(delays[0, 3]) - vecmin(delays[0, 3])) * 1e12
let walk_high_ps = abs(delays[6] - delays[7]) * 1e12
let walk_low_ps = abs(delays[8] - delays[9]) * 1e12
let amplitude_walk_ps = walk_vref_ps
if walk_high_ps > amplitude_walk_ps
  let amplitude_walk_ps = walk_high_ps
end
if walk_low_ps > amplitude_walk_ps
  let amplitude_walk_ps = walk_low_ps
end
let risetime_walk_ps = (vecmax(delays[3, 5]) - vecmin(delays[3, 5])) * 1e12
echo "walk_vref_ps = $&walk_vref_ps"
echo "walk_high_ps = $&walk_high_ps"
echo "walk_low_ps = $&walk_low_ps"
echo "amplitude_walk_ps = $&amplitude_walk_ps"
echo "risetime_walk_ps = $&risetime_walk_ps"

* widths, the one farthest outside or nearest the 5 to 20 ns window first
let below = 5n - widths
let above = widths - 20n
let outside = below * (below ge above) + above * (above gt below)
let order = vector(10)
let count = 0
while count < 10
  let worst = vecmax(outside)
  let j = vecmin(order + 10 * (outside lt worst))
  let pulse_width_ns = widths[j] * 1e9
  echo "pulse_width_ns = $&pulse_width_ns"
  let outside[j] = -1
  let count = count + 1
end
.endc

.end
