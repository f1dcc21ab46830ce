* comparator bench cut short before its .end
.param vcm={vdd-0.5} ibias=20u
vs1 vdd1 0 {vdd}
ib1 vdd1 ibias1 {ibias}
x1 inp1 inn1 rst1 ibias1 out1 vdd1 0 cfd_comparator
.tran 10p 30n
