* two differential pairs and their neighbours, nets whole as a c extraction names them
.subckt pairs inp inn out vdd vss
X0 pa inp tail vss sg13_hv_nmos w=4.5u l=0.5u
X1 pb inn tail vss sg13_hv_nmos w=4.5u l=0.5u
C0 pa out 3f
C1 pb OUT 1f
c2 pa m 0.5f
C3 pb m 1.5e-15
C4 xa out 0.2f
C5 xb out 0.2f
C6 xa m 1f
C7 xb m 2.5f
C8 pa vss 4f
C9 pb vss 4.5f
C10 xa vss 2f
C11 xb vss 2f
C12 pa pb 0.25f
C13 out vss 1f
C14 m vdd 1f
.ends pairs
