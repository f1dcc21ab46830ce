* cfd_comparator: delay at two input slopes, set threshold and reset-latch regeneration
* The caller sets .param vdd, vcm, ibias, trip and the slopes slow, fast and creep (V/s), and includes the cell netlist.

* delay: released at 10 ns, ramps cross zero at 23 ns
vs1 vdd1 0 {vdd}
ib1 vdd1 ibias1 {ibias}
vr1 rst1 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vd1 dif1 0 pwl(0 {-3n*slow} 20n {-3n*slow} 60n {37n*slow})
ep1 inp1 0 vol='vcm + v(dif1)/2'
en1 inn1 0 vol='vcm - v(dif1)/2'
x1 inp1 inn1 rst1 ibias1 out1 vdd1 0 cfd_comparator
cl1 out1 0 10f

vs2 vdd2 0 {vdd}
ib2 vdd2 ibias2 {ibias}
vr2 rst2 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vd2 dif2 0 pwl(0 {-3n*fast} 20n {-3n*fast} 60n {37n*fast})
ep2 inp2 0 vol='vcm + v(dif2)/2'
en2 inn2 0 vol='vcm - v(dif2)/2'
x2 inp2 inn2 rst2 ibias2 out2 vdd2 0 cfd_comparator
cl2 out2 0 10f

* set threshold: a creeping ramp from -3 mV
vs3 vdd3 0 {vdd}
ib3 vdd3 ibias3 {ibias}
vr3 rst3 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vd3 dif3 0 pwl(0 -3m 20n -3m 100n {-3m+80n*creep})
ep3 inp3 0 vol='vcm + v(dif3)/2'
en3 inn3 0 vol='vcm - v(dif3)/2'
x3 inp3 inn3 rst3 ibias3 out3 vdd3 0 cfd_comparator
cl3 out3 0 10f

* regeneration: latch released with s low, out and qb started 2 mV apart near the trip point
vs4 vdd4 0 {vdd}
ib4 vdd4 ibias4 {ibias}
vr4 rst4 0 0
vp4 inp4 0 {vcm-0.1}
vn4 inn4 0 {vcm+0.1}
x4 inp4 inn4 rst4 ibias4 out4 vdd4 0 cfd_comparator
.ic v(out4)={trip+1m} v(x4.qb)={trip-1m}
bd4 split4 0 v=v(out4)-v(x4.qb)

.tran 10p 100n

.meas tran t_zero_slow when v(dif1)=0 rise=1
.meas tran t_out_slow when v(out1)='vdd/2' rise=1
.meas tran t_zero_fast when v(dif2)=0 rise=1
.meas tran t_out_fast when v(out2)='vdd/2' rise=1
.meas tran v_set find v(dif3) when v(out3)='vdd/2' rise=1
.meas tran t_regen_small when v(split4)=0.02 rise=1
.meas tran t_regen_large when v(split4)=0.2 rise=1
.meas tran i_quiescent avg i(vs1) from=12n to=19n
.meas tran delay_slow_ns param='(t_out_slow - t_zero_slow) * 1e9'
.meas tran delay_fast_ns param='(t_out_fast - t_zero_fast) * 1e9'
.meas tran delay_spread_ps param='(delay_slow_ns - delay_fast_ns) * 1e3'
.meas tran set_threshold_mv param='v_set * 1e3'
.meas tran regeneration_tau_ps param='(t_regen_large - t_regen_small) / 2.302585 * 1e12'
.meas tran supply_ua param='-i_quiescent * 1e6'

.end
