* cfd_zcd: small-signal bandwidth of the difference amplifier and of the comparator's chain
* the bias currents follow spec/cfd.yaml (bias_ua of each cell); a test holds them equal
.param iamp=25u icmp=20u ifollower=25u

* A follower on vref sets the common mode of the crossing; rst is low.
vs vdd 0 {vdd}
vr ref 0 {vref}
xf ref cm bf vdd 0 cfd_follower
ibf bf 0 {ifollower}
iba vdd ba {iamp}
ibc vdd bc {icmp}
vrst rst 0 0
vd dif 0 0 ac 1
ep inp 0 vol='v(cm) + v(dif)/2'
en inn 0 vol='v(cm) - v(dif)/2'
x1 inp inn rst ba bc out vdd 0 cfd_zcd
cl out 0 10f

* -3 dB points against the gain at 1 MHz
.control
ac dec 40 1meg 10g
let amplifier = vm(x1.dp, x1.dn)
let chain = vm(x1.xcmp.c3a, x1.xcmp.c3b)
let edge = amplifier[0] / sqrt(2)
meas ac f_diffamp when amplifier=$&edge fall=1
let edge = chain[0] / sqrt(2)
meas ac f_chain when chain=$&edge fall=1
let gain = amplifier[0]
let bandwidth_mhz = f_diffamp / 1e6
let chain_bandwidth_mhz = f_chain / 1e6
echo "diffamp_gain = $&gain"
echo "bandwidth_mhz = $&bandwidth_mhz"
echo "chain_bandwidth_mhz = $&chain_bandwidth_mhz"
.endc

.end
