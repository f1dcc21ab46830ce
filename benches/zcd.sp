* cfd_zcd: delay at two input slopes, the difference amplifier's part beside the whole
* the bias currents follow spec/cfd.yaml (bias_ua of each cell); a test holds them equal
.param iamp=25u icmp=20u ifollower=25u slow=1.35e6 fast=13.5e6 lead=1.56n

* The comparator bench's ramps at the difference amplifier's input: released at 2 ns, each
* ramp starts at -lead*slope and crosses zero at 11.56 ns. A follower on vref sets the common
* mode of the crossing.
vs vdd 0 {vdd}
vr ref 0 {vref}
xf ref cm bf vdd 0 cfd_follower
ibf bf 0 {ifollower}
vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)

iba1 vdd ba1 {iamp}
ibc1 vdd bc1 {icmp}
vd1 dif1 0 pwl(0 {-lead*slow} 10n {-lead*slow} 30n {(20n-lead)*slow})
ep1 inp1 0 vol='v(cm) + v(dif1)/2'
en1 inn1 0 vol='v(cm) - v(dif1)/2'
x1 inp1 inn1 rst ba1 bc1 out1 vdd 0 cfd_zcd
cl1 out1 0 10f

iba2 vdd ba2 {iamp}
ibc2 vdd bc2 {icmp}
vd2 dif2 0 pwl(0 {-lead*fast} 10n {-lead*fast} 30n {(20n-lead)*fast})
ep2 inp2 0 vol='v(cm) + v(dif2)/2'
en2 inn2 0 vol='v(cm) - v(dif2)/2'
x2 inp2 inn2 rst ba2 bc2 out2 vdd 0 cfd_zcd
cl2 out2 0 10f

.tran 20p 20n

.meas tran t_zero_slow when v(dif1)=0 rise=1
.meas tran t_amp_slow when v(x1.dp)=v(x1.dn) rise=1
.meas tran t_out_slow when v(out1)='vdd/2' rise=1
.meas tran t_zero_fast when v(dif2)=0 rise=1
.meas tran t_amp_fast when v(x2.dp)=v(x2.dn) rise=1
.meas tran t_out_fast when v(out2)='vdd/2' rise=1
.meas tran delay_slow_ns param='(t_out_slow - t_zero_slow) * 1e9'
.meas tran delay_fast_ns param='(t_out_fast - t_zero_fast) * 1e9'
.meas tran delay_spread_ps param='(delay_slow_ns - delay_fast_ns) * 1e3'
.meas tran diffamp_slow_ps param='(t_amp_slow - t_zero_slow) * 1e12'
.meas tran diffamp_fast_ps param='(t_amp_fast - t_zero_fast) * 1e12'
.meas tran diffamp_spread_ps param='diffamp_slow_ps - diffamp_fast_ps'
.meas tran comparator_spread_ps param='delay_spread_ps - diffamp_spread_ps'

.end
