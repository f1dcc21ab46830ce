* cfd_bias: start-up from a supply ramp, and the output currents at the working point
* The loads are the consumers' bias diodes, as sized in build/sizing/cfd.json; a test holds
* them equal. The control block repeats ramp, stop, band and least, which it cannot read.
.param ramp=1u stop=20u band=0.05 least=2u

vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
xdut cmp amp att flt vdd 0 cfd_bias

* comparator and difference amplifier: NMOS diodes fed by the PMOS copies
vcmp cmp lcmp 0
xlcmp lcmp lcmp 0 0 sg13_hv_nmos w=7.5u l=1u ng=1
vamp amp lamp 0
xlamp lamp lamp 0 0 sg13_hv_nmos w=16.5u l=0.5u ng=3

* followers: PMOS diodes drained by the NMOS copies
vatt latt att 0
xlatt latt latt vdd vdd sg13_hv_pmos w=45u l=0.5u ng=6
vflt lflt flt 0
xlflt lflt lflt vdd vdd sg13_hv_pmos w=45u l=0.5u ng=6

.control
* working point, solved apart from the ramp at the final supply
op
let work = i(vcmp)
let cmp_ua = i(vcmp) * 1e6
let amp_ua = i(vamp) * 1e6
let att_ua = i(vatt) * 1e6
let flt_ua = i(vflt) * 1e6
* the reference's own current: the supply less the four outputs, which all return through it
let own_ua = -i(vsup) * 1e6 - cmp_ua - amp_ua - att_ua - flt_ua
let errors = vector(4)
let errors[0] = (cmp_ua / 20 - 1) * 100
let errors[1] = (amp_ua / 25 - 1) * 100
let errors[2] = (att_ua / 25 - 1) * 100
let errors[3] = (flt_ua / 25 - 1) * 100
let output_error_pct = errors[0]
let index = 1
while index < 4
  if abs(errors[index]) > abs(output_error_pct)
    let output_error_pct = errors[index]
  end
  let index = index + 1
end
print cmp_ua amp_ua att_ua flt_ua own_ua output_error_pct

* ramp from zero with every node at zero
tran 10n 20u 0 20n uic
let work = op1.work
let current = i(vcmp)
let outside = abs(current - work) gt 0.05 * work
let count = length(time)
let last = -1
let index = 0
while index < count
  if outside[index] > 0
    let last = index
  end
  let index = index + 1
end

* settled when the band is entered for good; the run's length when never, or with no working point
let settled_us = 20
if work > 2e-6
  if last < count - 1
    let settled_us = time[last + 1] * 1e6
  end
end
let work_ua = work * 1e6
print work_ua settled_us
.endc

.end
