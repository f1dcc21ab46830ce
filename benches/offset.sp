* cfd_zcd: input offset from a DC transfer at the common mode of the crossing
* the bias currents follow spec/cfd.yaml (bias_ua of each cell); a test holds them equal
.param iamp=25u icmp=20u ifollower=25u

* A follower on vref gives the common mode that the ZCD sees at rest. rst is low, so the
* latch is released and the comparator's idle current (when it has one) is off.
vs vdd 0 {vdd}
vr ref 0 {vref}
xf ref cm bf vdd 0 cfd_follower
ibf bf 0 {ifollower}
iba vdd ba {iamp}
ibc vdd bc {icmp}
vrst rst 0 0
vd dif 0 0
ep inp 0 vol='v(cm) + v(dif)/2'
en inn 0 vol='v(cm) - v(dif)/2'
x1 inp inn rst ba bc out vdd 0 cfd_zcd
cl out 0 10f

* KLU fails the first op of a few mismatch samples at ff_cold (sample 37, singular matrix at the
* comparator's t1), and a gmin of 1e-10 S brings them in with the offset of the default solver.
.option gmin=1e-10

* The inverter output s crosses vdd/2 where the comparator switches. A 0.25 mV sweep brackets
* that point and a 5 uV sweep reads it, starting one coarse step above the bracket. The coarse
* sweep only interpolates between its points, so the true point can sit at the bracket's top,
* and a fine sweep started there begins mid-transition and finds no fall (ff_cold, sample 18).
* Both sweep downwards, so the released latch is set from the first point on and never
* regenerates inside a sweep; upward sweeps that flipped it took up to three times as long. A
* comparator that never switches in the first sweep reads as the end of the range on the side
* that it stays on.
.control
dc vd 20m -20m -0.25m
let half = v(vdd)[0] / 2
let switching = v(x1.xcmp.s)
let last = length(switching) - 1
if switching[0] < half
  let zcd_offset_mv = 20
else
  if switching[last] > half
    let zcd_offset_mv = -20
  else
    meas dc coarse when v(x1.xcmp.s)=$&half fall=1
    let low = floor(coarse / 0.25m) * 0.25m
    let high = low + 0.5m
    dc vd $&high $&low -5u
    let half = v(vdd)[0] / 2
    meas dc v_offset when v(x1.xcmp.s)=$&half fall=1
    let zcd_offset_mv = v_offset * 1e3
  end
end
echo "zcd_offset_mv = $&zcd_offset_mv"
.endc

.end
