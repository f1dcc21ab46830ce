* Ideal idle hold for the walk bench: 50 uA out of each copy's comparator node pb while its rst is high
* Only for a cfd_comparator that has no hold of its own; the bench names its ZCDs x1 to x10.
.param hold=50u
.func held(level) {0.5 * (1 + tanh((level - 0.5 * v(vdd)) / (0.05 * v(vdd))))}
bhold1 x1.xcmp.pb 0 i = {hold} * held(v(rst1))
bhold2 x2.xcmp.pb 0 i = {hold} * held(v(rst2))
bhold3 x3.xcmp.pb 0 i = {hold} * held(v(rst3))
bhold4 x4.xcmp.pb 0 i = {hold} * held(v(rst4))
bhold5 x5.xcmp.pb 0 i = {hold} * held(v(rst5))
bhold6 x6.xcmp.pb 0 i = {hold} * held(v(rst6))
bhold7 x7.xcmp.pb 0 i = {hold} * held(v(rst7))
bhold8 x8.xcmp.pb 0 i = {hold} * held(v(rst8))
bhold9 x9.xcmp.pb 0 i = {hold} * held(v(rst9))
bhold10 x10.xcmp.pb 0 i = {hold} * held(v(rst10))
