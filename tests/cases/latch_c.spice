* latch nodes whole, as a c extraction names them
.subckt latch out qb vdd vss
X0 vss qb out vss sg13_hv_nmos w=2u l=0.5u
C0 out vss 1.5f
c1 qb out 0.5F
Cw2 n1 vss 2f
Cw3 OUT vdd 1e-15
.ends latch
