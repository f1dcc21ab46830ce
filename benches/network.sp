* cfd network: linear-ramp crossing at the follower inputs and outputs
* ibias follows spec/cfd.yaml (cfd_follower bias_ua); a test holds it equal
.param ibias=25u start=1n cload=100f

* attenuator and filter from in to the corner's vref, a follower on each, and a stand-in for the
* difference amplifier's gate on each follower output; one copy for each rise and amplitude
vs vdd 0 {vdd}
vr ref 0 {vref}

v1 in1 0 pwl(0 {vref} {start} {vref} {start+25n} {vref+0.1})
xa1 in1 att1 ref 0 cfd_attenuator
xf1 in1 flt1 ref 0 cfd_filter
xfa1 att1 oa1 ba1 vdd 0 cfd_follower
xff1 flt1 of1 bf1 vdd 0 cfd_follower
iba1 ba1 0 {ibias}
ibf1 bf1 0 {ibias}
cla1 oa1 0 {cload}
clf1 of1 0 {cload}

v2 in2 0 pwl(0 {vref} {start} {vref} {start+25n} {vref+1})
xa2 in2 att2 ref 0 cfd_attenuator
xf2 in2 flt2 ref 0 cfd_filter
xfa2 att2 oa2 ba2 vdd 0 cfd_follower
xff2 flt2 of2 bf2 vdd 0 cfd_follower
iba2 ba2 0 {ibias}
ibf2 bf2 0 {ibias}
cla2 oa2 0 {cload}
clf2 of2 0 {cload}

v3 in3 0 pwl(0 {vref} {start} {vref} {start+35n} {vref+0.1})
xa3 in3 att3 ref 0 cfd_attenuator
xf3 in3 flt3 ref 0 cfd_filter
xfa3 att3 oa3 ba3 vdd 0 cfd_follower
xff3 flt3 of3 bf3 vdd 0 cfd_follower
iba3 ba3 0 {ibias}
ibf3 bf3 0 {ibias}
cla3 oa3 0 {cload}
clf3 of3 0 {cload}

v4 in4 0 pwl(0 {vref} {start} {vref} {start+35n} {vref+1})
xa4 in4 att4 ref 0 cfd_attenuator
xf4 in4 flt4 ref 0 cfd_filter
xfa4 att4 oa4 ba4 vdd 0 cfd_follower
xff4 flt4 of4 bf4 vdd 0 cfd_follower
iba4 ba4 0 {ibias}
ibf4 bf4 0 {ibias}
cla4 oa4 0 {cload}
clf4 of4 0 {cload}

.tran 50p 9n

* crossing from the ramp's start, in ns
.meas tran tin1 when v(flt1)=v(att1) rise=1 td=1.5n
.meas tran tout1 when v(of1)=v(oa1) rise=1 td=1.5n
.meas tran tin2 when v(flt2)=v(att2) rise=1 td=1.5n
.meas tran tout2 when v(of2)=v(oa2) rise=1 td=1.5n
.meas tran tin3 when v(flt3)=v(att3) rise=1 td=1.5n
.meas tran tout3 when v(of3)=v(oa3) rise=1 td=1.5n
.meas tran tin4 when v(flt4)=v(att4) rise=1 td=1.5n
.meas tran tout4 when v(of4)=v(oa4) rise=1 td=1.5n
.meas tran in_t25_a100_ns param='(tin1 - start) * 1e9'
.meas tran out_t25_a100_ns param='(tout1 - start) * 1e9'
.meas tran in_t25_a1000_ns param='(tin2 - start) * 1e9'
.meas tran out_t25_a1000_ns param='(tout2 - start) * 1e9'
.meas tran in_t35_a100_ns param='(tin3 - start) * 1e9'
.meas tran out_t35_a100_ns param='(tout3 - start) * 1e9'
.meas tran in_t35_a1000_ns param='(tin4 - start) * 1e9'
.meas tran out_t35_a1000_ns param='(tout4 - start) * 1e9'

.end
