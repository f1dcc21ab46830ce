# Zero-crossing detector

The zero-crossing detector (ZCD) is the difference amplifier followed by the comparator. The
difference amplifier takes the two follower outputs, the filtered path on `inp` and the
attenuated path on `inn`, and gives the comparator d(t) = v_filter - v_attenuated with a gain of
about 5 on `dp` and `dn`. It is an NMOS pair with rppd loads and a wide tail. The tail mirrors the
current into `ibias` by 16, and the loads drop 0.5 V at rest, so that `dp` and `dn` sit where the
comparator bench puts the comparator's inputs (vdd - 0.5 V). The comparator is the signed-off
`cfd_comparator` (doc/comparator.md), unchanged.

| Cell | Pin | Direction | Meaning |
|---|---|---|---|
| cfd_diffamp | inp, inn | input | follower outputs, filtered and attenuated path |
| | outp, outn | output | outp - outn = gain (inp - inn), common mode vdd - 0.5 V at tt |
| | ibias | input | 25 uA into the pin, into the tail's diode |
| | vdd, vss | supply | 3.0 to 3.6 V, ground and p+ ring |
| cfd_zcd | inp, inn | input | as cfd_diffamp |
| | rst | input | high holds `out` low, low releases the latch |
| | ibias_amp | input | 25 uA into the difference amplifier |
| | ibias_cmp | input | 20 uA into the comparator |
| | out | output | rises once when inp - inn crosses zero after the release |
| | vdd, vss | supply | as above |

## Sizing

Epitas sizes the difference amplifier from `spec/cfd.yaml` after the comparator and the
followers, because the followers set its input common mode and the comparator its output common
mode. The loads are 0.5 V over half the tail, 2.5 kohm a side, as two series rppd units of
2 x 9.4 um (1250 ohm each). The pair is then sized for the gm that gives a gain of 5 against the
load and its own gds, gm/ID of 10.7 at L = 1 um. Each side has four units of 35 um (five fingers
of 7 um), 140 um^2 of gate a side, placed a b b a a b b a with a dummy at each end. The tail
diode runs at a gm/ID of 14 with L = 0.5 um, for a low vdss, and the two tail halves of 160 um
sit either side of it.

| Quantity at tt | Sizing |
|---|---|
| tail | 400 uA (16 x 25 uA) |
| gm a side | 2.13 mS |
| gds a side | 17.1 uS |
| load | 2501 ohm |
| gain | 5.11 |
| input common mode (follower output at vref) | 1.261 V |
| output common mode | 2.800 V |
| predicted offset sigma, pair and loads | 0.91 mV |
| predicted offset sigma of the ZCD, with the comparator's 3.22 mV over the gain | 1.11 mV |

The sizing holds every device of the pair and the tail in saturation at each corner, with a margin
of 0.1 V at rest. It checks again with both inputs at the low end of the input range (1.1 V, or
the rest point where that is lower) and at the follower output at a 1 V pulse peak
(vref + 2.1 V), where the devices must still be saturated. The low end binds at ss_hot, where the
tail keeps 83 mV above its vdss at 1.1 V. A test finds the common mode at which that margin
reaches zero and holds that the sizing refuses a range 5 mV below it and takes one 5 mV above
it (`tests/test_diffamp.py`).

| Corner | vref (V) | input at rest (V) | output (V) | tail (uA) | load (ohm) | tail margin at 1.1 V / rest / peak (V) | pair margin at peak (V) |
|---|---|---|---|---|---|---|---|
| tt | 0.5 | 1.261 | 2.792 | 406 | 2501 | 0.125 / 0.250 / 1.315 | 0.946 |
| ss_hot | 0.6 | 1.329 | 2.399 | 432 | 2786 | 0.083 / 0.256 / 1.332 | 0.469 |
| ff_cold | 0.4 | 1.138 | 3.169 | 385 | 2240 | 0.172 / 0.201 / 1.292 | 1.377 |

The output common mode moves with the rppd sheet and its temperature coefficient, from 0.43 V
below vdd at ff_cold to 0.60 V below it at ss_hot. The comparator's chain stays in saturation
over that range (the operating-point test and the benches below run the comparator at these
points). An AC run of the committed netlist at tt gives a gain within 3 % of the sizing's
(`tests/test_diffamp.py`), and ngspice `op` holds every device's gm, gds and sid within 15 % of
the prediction (`tests/test_operating_point.py`).

The extracted figures below come from `signoff run signoff/cfd.toml` on the RC-extracted cells,
the schematic ones from `signoff sim signoff/cfd.toml BENCH --schematic`, and the sizing figures
from `epitas size`, all at the commit that brought this document.

## Bandwidth

The `zcd_bandwidth` bench runs an AC analysis of `cfd_zcd` at the common mode of the crossing,
with a follower on vref setting it, and reads the -3 dB point of `dp - dn` against its gain at
1 MHz. The stretch row `zcd_bandwidth` asks 250 MHz or more from the difference amplifier's input
to the comparator's input, so that the slope at the comparator stays near 0.89 of A(1-f)/tr
(*Epitas architecture*, section *Timing model*). The bench also prints the bandwidth through the
comparator's chain to `c3a - c3b`, which is part of the comparator's own delay and is not judged.

| Corner | gain | bandwidth, schematic (MHz) | bandwidth, extracted (MHz) | through the chain, schematic / extracted (MHz) |
|---|---|---|---|---|
| tt | 5.09 / 5.15 | 544 | 366 | 231 / 150 |
| ss_hot | 4.83 / 4.88 | 501 | 334 | 217 / 140 |
| ff_cold | 4.93 / 4.96 | 612 | 426 | 251 / 181 |

Extraction takes a third of the bandwidth, through the 258 fF of wiring in the difference
amplifier and the comparator's input. The row holds with 34 % of margin at ss_hot.

The plan also says that the linear stages from the difference amplifier to the latch input need
250 MHz or more together. If the latch input is read as the comparator's decision stage, the
chain is inside that figure, and through the chain the extracted ZCD gives only 140 to 181 MHz.
The comparator bench times that chain with its real slope and the walk bench will judge the
whole, but that reading of the plan is not met and stays open until the walk bench exists.

## Offset

The `offset` bench gives the figure of the rows `zcd_offset` and `zcd_offset_sigma`: the
differential input at the difference amplifier at which the comparator switches, at the common
mode of the crossing. A follower on the corner's vref sets that common mode. `rst` is low, so the
latch is released and the comparator's idle current (to come with the arming discriminator) is
off. Two DC sweeps read the point where the inverter output `s` crosses vdd/2: 0.25 mV steps from
+20 to -20 mV bracket it, and 5 uV steps over the bracket read it. A comparator that does not
switch within +-20 mV reads as the end of the range on its side, so a dead ZCD fails the row
instead of voiding the run.

| Corner | zcd_offset, schematic (mV) | zcd_offset, extracted (mV) | sigma of 40 samples, schematic (mV) | sigma of 40 samples, extracted (mV) |
|---|---|---|---|---|
| tt | +0.018 | -0.022 | 1.13 | 1.22 |
| ss_hot | +0.018 | -0.021 | 1.12 | 1.24 |
| ff_cold | +0.022 | -0.013 | 1.20 | 1.25 |

The rows allow +-0.25 mV and 3 mV, and the plan holds the systematic offset to 0.1 mV, because
each 0.1 mV moves a 100 mV pulse by about 70 ps. The extracted figures keep 0.23 mV of margin on
the row and 1.75 mV on the sigma. The sigma lies near the 1.11 mV that the sizing predicts from
7 mV um of threshold mismatch and the rppd mismatch of the loads.

The first layout had two units a side, a b b a, and set at +0.49 mV after extraction at tt
against +0.018 mV on the schematic. An op of the extracted cell showed why. The pair's sources
reach the tail through the tail track, and the outer (inp) units sat 0.3 mV higher on it than the
inner (inn) ones, so the inn side carried 1 uA more. With four units a side each side has units
at both the outer and the inner places, the mean distance from the centre is the same for both,
and the offset fell to -0.023 mV.

The tests check the bench itself on the schematic at tt (`tests/test_zcd.py`). A stimulus moved
by +2 and -2 mV reads back within 0.02 mV of the intrinsic figure plus the move, and a move of
+30 or -30 mV reads as +20 or -20 mV. A slow ramp of the released latch, 0.2 mV in 200 ns, sets
`out` within 0.05 mV of the DC transfer. The same ramp on the extracted ZCD at tt set at
-0.011 mV against -0.022 mV from the DC transfer, the 0.012 mV being the ramp's lag.

## Delay spread

The `zcd` bench applies the comparator bench's two ramps at the difference amplifier's input, at
1.35 and 13.5 mV/ns (the comparator's 6.75 and 67.5 mV/ns over the gain of 5), each starting
1.56 ns of slope below zero and crossing it at 11.56 ns after a release at 2 ns. It prints the
delay from the input crossing to `out` at each slope and their difference, and the same for the
difference amplifier alone, timed where `dp` crosses `dn`. The stretch row `zcd_delay_spread`
asks at most 280 ps, the comparator's 230 ps share of the walk budget and the difference
amplifier's 50 ps.

| Corner | ZCD spread, schematic (ps) | ZCD spread, extracted (ps) | difference amplifier's part, schematic / extracted (ps) | comparator's part, schematic / extracted (ps) | margin on 280 ps, extracted |
|---|---|---|---|---|---|
| tt | 96.7 | 122.5 | +6.6 / -8.9 | 90.0 / 131.4 | 158 |
| ss_hot | 111.4 | 114.8 | +3.3 / -8.2 | 108.1 / 123.0 | 165 |
| ff_cold | 104.9 | 138.1 | +7.2 / -4.6 | 97.8 / 142.6 | 142 |

The difference amplifier stays linear over the lobe (21 mV at its input at the fast slope), so it
delays both ramps alike, by 0.50 ns after extraction at tt. Its part of the spread is a few ps
either way, inside its 50 ps share. The comparator's part is close to the 121 to 148 ps that the
comparator bench gives at five times the slope. On the first layout the offset of 0.49 mV alone
moved the slow crossing by 0.36 ns and the spread came to 504 ps at tt, which is how the offset
showed up first.

## Layout

![cfd_zcd](cfd_zcd.png)

`cfd_zcd` holds the two cells as drawn. The difference amplifier is at the bottom and the
comparator on top of it, with their p+ rings abutting, so `vss` is one ring. A routing channel on
their left carries `dp`, `dn` and `vdd` on metal4 risers. `dp` and `dn` both reach out to the
farther of their two risers, so they are wired alike (60 um each) and each passes under the other's
riser once. The ports leave on metal3 to the left, and `out` to the right, where the comparator's
own tracks block the left. The cell is 8660 um^2.

![cfd_diffamp](cfd_diffamp.png)

The difference amplifier has three rows in one p+ ring: the tail halves around their diode at the
bottom, the pair in the middle and the six rppd units of the loads, a dummy at each end, on top.
Both cells are clean in drc, lvs and pex. Our own layout rules (`make check-layout`) read the GDS
and find the comparator's guard ring closed around its 77 gates, and the pair of each cell with
its two sides' centroids 0.000 um apart (tolerance 0.05 um) and a vss dummy at each end of the
row, in each cell's own GDS and inside `cfd_zcd`.

## Faults

| Fault | Patch | Caught by |
|---|---|---|
| comparator_half_width_offset | `ma1a`, one of the two inp units of the comparator's first chain pair, drawn at half width after its operating point is checked, netlist and layout rebuilt | spec:zcd_offset, +3.87 to +5.37 mV over the corners |
| guard_ring_gap | the right side of the p+ ring and its contacts left out | `make check-layout`, "guard ring open" |

## Bench cost

CPU is the user time of one ngspice run (one thread) on the extracted cells, from the decks that
`signoff run` wrote.

| Bench | Runs in CI | CPU per run, extracted (s) | CPU per run, schematic (s) |
|---|---|---|---|
| offset | 3 + 3 x 40 | 3.6 / 3.2 / 4.1 at the corners; over the 123 runs 4.5 mean, 4.2 median, 5.8 at the 90th percentile, 12.5 at most | 1.1 / 1.0 / 1.2 |
| zcd | 3 | 14.3 / 13.5 / 14.4 | 2.1 / 2.2 / 2.2 |
| zcd_bandwidth | 3 | 1.7 / 1.7 / 1.8 | 0.4 / 0.3 / 0.6 |

The offset bench is over the 5 s a run that the simulation budget takes in one run out of five, mostly
mismatch samples whose first op falls into gmin stepping at the comparator's stage-1 tail
(benches/README.md). The 123 runs take 9.3 CPU minutes, inside the 10 minutes of the plan's
budget.
