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

* The inverter output s crosses vdd/2 where the comparator switches. Three sweeps close in on
* that point, each at a fiftieth of the step before it, so the threshold is read to 0.4 uV from
* about 180 points. A comparator that never switches in the first sweep reads as the end of
* the range on the side that it stays on.
.control
dc vd -20m 20m 1m
let half = v(vdd)[0] / 2
let switching = v(x1.xcmp.s)
let last = length(switching) - 1
if switching[0] > half
  let zcd_offset_mv = -20
else
  if switching[last] < half
    let zcd_offset_mv = 20
  else
    meas dc coarse when v(x1.xcmp.s)=$&half rise=1
    let low = coarse - 1m
    let high = coarse + 1m
    dc vd $&low $&high 20u
    let half = v(vdd)[0] / 2
    meas dc medium when v(x1.xcmp.s)=$&half rise=1
    let low = medium - 20u
    let high = medium + 20u
    dc vd $&low $&high 0.4u
    let half = v(vdd)[0] / 2
    meas dc v_offset when v(x1.xcmp.s)=$&half rise=1
    let zcd_offset_mv = v_offset * 1e3
  end
end
echo "zcd_offset_mv = $&zcd_offset_mv"
.endc

.end
