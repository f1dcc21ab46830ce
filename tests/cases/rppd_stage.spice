* rppd_stage: NMOS pair with a tail and rppd loads of two series units a side
.subckt rppd_stage inp inn ibias outp outn vdd vss
* bias
xmb ibias ibias vss vss sg13_hv_nmos w=2u l=1u ng=1
xmt tail ibias vss vss sg13_hv_nmos w=8u l=1u ng=4
* pair
xmd1 vss vss vss vss sg13_hv_nmos w=4u l=0.5u ng=2
xm1 outn inp tail vss sg13_hv_nmos w=4u l=0.5u ng=2
xm2 outp inn tail vss sg13_hv_nmos w=4u l=0.5u ng=2
xmd2 vss vss vss vss sg13_hv_nmos w=4u l=0.5u ng=2
* loads
xrd1 vss vss vss rppd w=0.5u l=5.4u
xr1a1 vdd r1a_1 vss rppd w=0.5u l=5.4u
xr1a2 r1a_1 outn vss rppd w=0.5u l=5.4u
xr1b1 vdd r1b_1 vss rppd w=0.5u l=5.4u
xr1b2 r1b_1 outp vss rppd w=0.5u l=5.4u
xrd2 vss vss vss rppd w=0.5u l=5.4u
.ends rppd_stage
