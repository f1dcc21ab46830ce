* cfd_comparator: delay at two input slopes and supply
* vcm and ibias follow spec/cfd.yaml (input_drop_v, bias_ua); a test holds them equal
.param vcm={vdd-0.5} ibias=20u slow=6.75e6 fast=67.5e6 lead=1.56n

* released at 2 ns; each ramp starts at -lead*slope, where the lobe of the CFD sits, and
* crosses zero at 11.56 ns
vs1 vdd1 0 {vdd}
ib1 vdd1 ibias1 {ibias}
vr1 rst1 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vd1 dif1 0 pwl(0 {-lead*slow} 10n {-lead*slow} 30n {(20n-lead)*slow})
ep1 inp1 0 vol='vcm + v(dif1)/2'
en1 inn1 0 vol='vcm - v(dif1)/2'
x1 inp1 inn1 rst1 ibias1 out1 vdd1 0 cfd_comparator
cl1 out1 0 10f

vs2 vdd2 0 {vdd}
ib2 vdd2 ibias2 {ibias}
vr2 rst2 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vd2 dif2 0 pwl(0 {-lead*fast} 10n {-lead*fast} 30n {(20n-lead)*fast})
ep2 inp2 0 vol='vcm + v(dif2)/2'
en2 inn2 0 vol='vcm - v(dif2)/2'
x2 inp2 inn2 rst2 ibias2 out2 vdd2 0 cfd_comparator
cl2 out2 0 10f

.tran 20p 20n

.meas tran t_zero_slow when v(dif1)=0 rise=1
.meas tran t_out_slow when v(out1)='vdd/2' rise=1
.meas tran t_zero_fast when v(dif2)=0 rise=1
.meas tran t_out_fast when v(out2)='vdd/2' rise=1
.meas tran i_quiescent avg i(vs1) from=4n to=9n
.meas tran delay_slow_ns param='(t_out_slow - t_zero_slow) * 1e9'
.meas tran delay_fast_ns param='(t_out_fast - t_zero_fast) * 1e9'
.meas tran delay_spread_ps param='(delay_slow_ns - delay_fast_ns) * 1e3'
.meas tran supply_ua param='-i_quiescent * 1e6'

.end
