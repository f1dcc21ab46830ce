* a capacitor value that is no SPICE number
.subckt latch out qb vdd vss
Cw0 out vss 1.5f
Cw1 qb vss 2.5fx
.ends latch
