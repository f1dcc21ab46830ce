* cfd_comparator: held idle under seeded input noise, with and without a chain saturated high
* ibias and vcm follow spec/cfd.yaml as in comparator.sp; a test holds them equal
.param vcm={vdd-0.5} ibias=20u noise=0.7m offset=21m

* rst stays high, so the hold is on for the whole run. Copy 1 rests at zero input; copy 2 at
* +21 mV, a 3 sigma ZCD offset through the difference amplifier's gain of 5, which saturates the
* chain towards a rising output.
vs1 vdd1 0 {vdd}
ib1 vdd1 ibias1 {ibias}
vr1 rst1 0 {vdd}
vd1 dif1 0 dc 0 trrandom(2 0.5n 0 {noise} 0)
ep1 inp1 0 vol='vcm + v(dif1)/2'
en1 inn1 0 vol='vcm - v(dif1)/2'
x1 inp1 inn1 rst1 ibias1 out1 vdd1 0 cfd_comparator
cl1 out1 0 10f

vs2 vdd2 0 {vdd}
ib2 vdd2 ibias2 {ibias}
vr2 rst2 0 {vdd}
vd2 dif2 0 dc 0 trrandom(2 0.5n 0 {noise} {offset})
ep2 inp2 0 vol='vcm + v(dif2)/2'
en2 inn2 0 vol='vcm - v(dif2)/2'
x2 inp2 inn2 rst2 ibias2 out2 vdd2 0 cfd_comparator
cl2 out2 0 10f

.tran 0.5n 200n

.meas tran noise_rms rms v(dif1) from=0 to=200n
.meas tran s_peak1 max v(x1.s) from=0 to=200n
.meas tran s_peak2 max v(x2.s) from=0 to=200n
.meas tran out_peak1 max v(out1) from=0 to=200n
.meas tran out_peak2 max v(out2) from=0 to=200n
.meas tran i_idle avg i(vs1) from=100n to=200n
.meas tran noise_mv param='noise_rms * 1e3'
.meas tran idle_supply_ua param='-i_idle * 1e6'
.meas tran idle_peak_frac param='max(max(s_peak1, s_peak2), max(out_peak1, out_peak2)) / vdd'

.end
