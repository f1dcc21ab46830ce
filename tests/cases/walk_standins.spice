* Behavioural stand-in for cfd_arming, for the walk bench until the cell is drawn
* This is not a cell: ideal sources and a delay line throughout.

* Arming: a Schmitt trigger on in - vref (arm on rising past arm, disarm on falling below
* disarm), a pure delay, and rst driven high while idle with an edge of about 0.1 ns. The
* feedback through the 0.1 mV wide tanh flips it about 0.2 mV early, near 4.8 and 3.7 mV. The
* bias pin only sees a resistor, so either direction of bias current is accepted.
.subckt cfd_arming in vref ibias rst vdd vss params: arm=5m disarm=3.5m delay=3n
rbias ibias vss 10k
bdecide decide vss v = 0.5 * (1 + tanh((v(in, vref) - {arm} + ({arm} - {disarm}) * v(armed, vss)) / 0.1m))
rarmed decide armed 1k
carmed armed vss 20f
bsend send vss v = v(armed, vss)
tdelay send vss late vss z0=1k td={delay}
rlate late vss 1k
bout drive vss v = v(vdd, vss) * (1 - v(late, vss))
rout drive rst 1k
cout rst vss 100f
.ends cfd_arming
