# cfd_comparator

The comparator turns the sign of the difference amplifier's output into one rising edge per event.
An NMOS preamplifier with PMOS diode loads (gain about 2.8 at tt) feeds copies of its currents into
a decision stage, NMOS diodes with a weaker cross-coupled pair (ratio 0.71), so positive feedback
raises the gain without hysteresis. A differential buffer, biased by copies of the decision diodes,
converts to one rail-to-rail node that an inverter squares into `s`. The reset latch is a pair of
NOR gates, `out = nor(rst, qb)` and `qb = nor(s, out)`. While `rst` is high, `out` is held low. Once
`rst` falls, the first rising `s` sets `out`, and it stays high whatever `s` does until the next
reset. The latch therefore rests low and gives one rising edge per release, which is the fix of
finding 2 of the plan's design review. Every device is an sg13_hv device of L >= 0.5 um, the input
pair is eight unit devices in an ABBA row with a dummy at each end, and bias comes from the `ibias`
pin until the reference cell exists.

| Pin | Direction | Meaning |
|---|---|---|
| inp, inn | input | difference amplifier outputs, common mode near vdd - 0.5 V |
| rst | input | high holds `out` low, low releases the latch |
| ibias | input | 20 uA into the cell |
| out | output | rises once when inp - inn crosses zero after a release |
| vdd, vss | supply | 3.0 to 3.6 V, ground |

## Characterisation

`make characterise` (that is, `epitas characterise`) runs `benches/comparator.sp` at the three
locked corners on the netlist that `signoff extract` gives, and `epitas characterise --schematic`
runs it on `cells/`. The input common mode (vdd less `input_drop_v`), the bias current and the ZCD
gain are read from the specification. Each run has four copies of the cell: two differential ramps
at 6.75 and 67.5 mV/ns at the input (the 100 mV and 1 V pulses of the walk bench, 1.35 and 13.5
mV/ns, through a gain of 5), a ramp of 0.1 mV/ns for the set threshold, and a released latch started
2 mV off its trip point. Delays run from the zero crossing of the ramp to `out` at vdd/2. The set
threshold includes the 0.1 mV/ns ramp times the delay, about 0.3 mV.

| Figure | tt | ss_hot | ff_cold | Schematic tt |
|---|---|---|---|---|
| delay at 6.75 mV/ns (ns) | 4.58 | 5.46 | 4.09 | 2.80 |
| delay at 67.5 mV/ns (ns) | 2.97 | 3.54 | 2.67 | 1.60 |
| delay spread (ps) | 1612 | 1916 | 1414 | 1201 |
| set threshold at the input (mV) | 2.90 | 2.85 | 2.92 | 2.41 |
| same, referred through a gain of 5 (mV) | 0.58 | 0.57 | 0.58 | 0.48 |
| regeneration time constant, simulated (ps) | 105 | 166 | 77 | 43 |
| regeneration time constant, hand calculation (ps) | 85 | 136 | 63 | 29 |
| quiescent supply current (uA) | 482 | 463 | 505 | 482 |

The extracted columns come from `epitas characterise` on the layout sized from the gm/ID tables at
the cells' own finger widths (input pair units of 4.5 um), and the schematic column from the same
command with `--schematic`. The test suite runs the bench once at tt
on the schematic and measures each figure again from the waveforms of that run (crossing times, the
input at the output's half-supply crossing, a least-squares exponential fit and the average supply
current), and the supply current also against the branch currents that the sizing predicts.

The regeneration time constant is fitted to the growth of q - qb from 20 to 200 mV. The hand
calculation takes the reset latch at its trip point (both nodes tied in an `op`) and divides the
capacitance of one node by the transconductance that drives it:
tau = C / (gm_n + gm_p - gds), where C sums the gate capacitance of the two devices that node drives,
the junction and overlap capacitance of the three drains on it, and half the extracted wiring on
`out` and `qb` (every piece `out__*` and `qb__*` counts when resistance is extracted too), and gm
comes from the NMOS and the stacked PMOS driven by the other node. At tt on the
extracted cell this gives C = 41.6 fF and gm = 0.50 mS, so 85 ps against 105 ps simulated. The hand
figure lies 18 % low after extraction and 33 % low on the schematic, because it leaves out the
Miller doubling of the cross-coupled gate-drain overlap and the series resistance of the PMOS stack.

## Open points

- The regeneration time constant misses its 50 ps target after extraction at every corner. The
  schematic meets it at tt and ff_cold. The routing adds about 27 fF to each latch node, and at
  ss_hot even the schematic sits at 67 ps, because the hv devices at 120 C and 3.0 V have too little
  gm for their own capacitance. A compact latch with short local wiring is the next step.
- The delay spread between the two slopes, 1.4 to 1.9 ns, is three to four times the walk budget of 500 ps
  on its own. The decision stage has too little gain, so the buffer needs several millivolts
  at the input before it switches, and that takes nanoseconds on a slow ramp.
- The set threshold of +2.9 mV, 0.58 mV at the ZCD input, is outside the +-0.25 mV of the
  zcd_offset row. It comes from the buffer, whose mirror halves sit at different VDS at the switching
  point. Both rows stay in `signoff/pending` with these figures.
- The mirror copies carry more than the sizing asks, because it sizes each copy at its diode's
  current and leaves out channel-length modulation at the copy's higher VDS. In the operating point
  at tt the buffer devices m11 to m14 carry 56 uA against 45.7 uA designed, and the tail 170 uA
  against 160 uA. The operating-point test predicts these currents from the tables and passes, so
  this is a sizing error and not a table error.
