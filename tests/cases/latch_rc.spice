* latch nodes split into pieces, named as an rc extraction names them
.subckt latch out qb vdd vss
Rw0 out out__label4xn1 14.6
Rw1 out__label4xn1 out__label4xt0 15.5
Rw2 qb qb__a_2954_6370n0 51.8
X0 vss qb__a_2954_6370n0 out__label4xt0 vss sg13_hv_nmos w=2u l=0.5u
Cw0 out__label4xn1 vss 1.5f
Cw1 vdd out__label4xt0 2.5e-15
Cw2 out__label4xn1 qb__a_2954_6370n0 0.75f
Cw3 out__label4xn1 out__label4xt0 9f
Cw4 qb__a_2954_6370n0 vss 3f
Cw5 outer vss 4f
.ends latch
