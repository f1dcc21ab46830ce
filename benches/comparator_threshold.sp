* cfd_comparator: set threshold from a DC transfer
* vcm and ibias follow spec/cfd.yaml (input_drop_v, bias_ua); a test holds them equal
.param vcm={vdd-0.5} ibias=20u

* The latch is released and bistable while s is low, so the threshold is read where the
* inverter output s crosses vdd/2.
vs1 vdd1 0 {vdd}
ib1 vdd1 ibias1 {ibias}
vr1 rst1 0 0
vd1 dif1 0 0
ep1 inp1 0 vol='vcm + v(dif1)/2'
en1 inn1 0 vol='vcm - v(dif1)/2'
x1 inp1 inn1 rst1 ibias1 out1 vdd1 0 cfd_comparator
cl1 out1 0 10f

.dc vd1 -1m 1m 10u

.meas dc v_set when v(x1.s)='vdd/2' rise=1
.meas dc set_threshold_mv param='v_set * 1e3'

.end
