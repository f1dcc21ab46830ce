* cfd_comparator: delay at two input slopes, set threshold and supply
* vcm and ibias follow spec/cfd.yaml (input_drop_v, bias_ua); a test holds them equal
.param vcm={vdd-0.5} ibias=20u slow=6.75e6 fast=67.5e6 creep=0.02e6 lead=1.56n

* delay: released at 10 ns; each ramp starts at -lead*slope, where the lobe of the CFD sits,
* and crosses zero at 21.56 ns
vs1 vdd1 0 {vdd}
ib1 vdd1 ibias1 {ibias}
vr1 rst1 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vd1 dif1 0 pwl(0 {-lead*slow} 20n {-lead*slow} 80n {(60n-lead)*slow})
ep1 inp1 0 vol='vcm + v(dif1)/2'
en1 inn1 0 vol='vcm - v(dif1)/2'
x1 inp1 inn1 rst1 ibias1 out1 vdd1 0 cfd_comparator
cl1 out1 0 10f

vs2 vdd2 0 {vdd}
ib2 vdd2 ibias2 {ibias}
vr2 rst2 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vd2 dif2 0 pwl(0 {-lead*fast} 20n {-lead*fast} 80n {(60n-lead)*fast})
ep2 inp2 0 vol='vcm + v(dif2)/2'
en2 inn2 0 vol='vcm - v(dif2)/2'
x2 inp2 inn2 rst2 ibias2 out2 vdd2 0 cfd_comparator
cl2 out2 0 10f

* set threshold: a slow creep from -0.6 mV, crossing zero at 50 ns. It adds creep times the
* delay (about 0.06 mV), which is left in.
vs3 vdd3 0 {vdd}
ib3 vdd3 ibias3 {ibias}
vr3 rst3 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vd3 dif3 0 pwl(0 -0.6m 20n -0.6m 120n {-0.6m+100n*creep})
ep3 inp3 0 vol='vcm + v(dif3)/2'
en3 inn3 0 vol='vcm - v(dif3)/2'
x3 inp3 inn3 rst3 ibias3 out3 vdd3 0 cfd_comparator
cl3 out3 0 10f

.tran 10p 120n

.meas tran t_zero_slow when v(dif1)=0 rise=1
.meas tran t_out_slow when v(out1)='vdd/2' rise=1
.meas tran t_zero_fast when v(dif2)=0 rise=1
.meas tran t_out_fast when v(out2)='vdd/2' rise=1
.meas tran v_set find v(dif3) when v(out3)='vdd/2' rise=1
.meas tran i_quiescent avg i(vs1) from=12n to=19n
.meas tran delay_slow_ns param='(t_out_slow - t_zero_slow) * 1e9'
.meas tran delay_fast_ns param='(t_out_fast - t_zero_fast) * 1e9'
.meas tran delay_spread_ps param='(delay_slow_ns - delay_fast_ns) * 1e3'
.meas tran set_threshold_mv param='v_set * 1e3'
.meas tran supply_ua param='-i_quiescent * 1e6'

.end
