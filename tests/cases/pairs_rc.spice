* the same pairs split into pieces, named as an rc extraction names them
.subckt pairs inp inn out vdd vss
Rw0 pa pa__a_2174_8798n0 12.5
Rw1 pa__a_2174_8798n0 pa__a_2174_8798t1 40.2
Rw2 pb pb__a_2882_8798n0 12.5
Rw3 out out__label4xn1 14.6
Rw4 m m__a_3598_4134n0 20.1
Rw5 xb xb__a_2530_4134n2 33.3
X0 pa__a_2174_8798t1 inp tail vss sg13_hv_nmos w=4.5u l=0.5u
X1 pb__a_2882_8798n0 inn tail vss sg13_hv_nmos w=4.5u l=0.5u
Cw0 pa__a_2174_8798n0 out 1f
Cw1 pa__a_2174_8798t1 out__label4xn1 2f
Cw2 pb__a_2882_8798n0 out__label4xn1 1f
Cw3 pa m__a_3598_4134n0 0.5f
Cw4 pb m 0.75f
Cw5 pb__a_2882_8798n0 m__a_3598_4134n0 0.75f
Cw6 xa out__label4xn1 0.2f
Cw7 xb__a_2530_4134n2 out 0.2f
Cw8 xa m__a_3598_4134n0 1f
Cw9 xb m 1.25f
Cw10 xb__a_2530_4134n2 m__a_3598_4134n0 1.25f
Cw11 pa__a_2174_8798n0 vss 1.5f
Cw12 pa__a_2174_8798t1 vss 2.5f
Cw13 pb vss 4.5f
Cw14 xa vss 2f
Cw15 xb__a_2530_4134n2 vss 2f
Cw16 pa__a_2174_8798t1 pb__a_2882_8798n0 0.25f
Cw17 pa__a_2174_8798n0 pa__a_2174_8798t1 9f
Cw18 xb xb__a_2530_4134n2 7f
Cw19 out__label4xn1 vss 1f
Cw20 m__a_3598_4134n0 m 6f
Cw21 m vdd 1f
.ends pairs
