* a capacitor line cut short
.subckt latch out qb vdd vss
Cw0 out vss 1.5f
Cw1 qb vss
.ends latch
