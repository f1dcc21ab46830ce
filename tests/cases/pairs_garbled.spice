* a coupling capacitor whose value is no SPICE number
.subckt pairs inp inn out vdd vss
C0 pa out 3f
C1 pb out 1fF
C2 pa vss 4f
.ends pairs
