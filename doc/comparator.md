# cfd_comparator

The comparator turns the sign of the difference amplifier's output into one rising edge per event.
An NMOS preamplifier with PMOS diode loads (gain about 2.8 at tt) feeds copies of its currents into
a decision stage, NMOS diodes with a weaker cross-coupled pair (ratio 0.71), so positive feedback
raises the gain without hysteresis. A differential buffer, biased by copies of the decision diodes,
converts to one rail-to-rail node that an inverter squares into `s`. The reset latch is a pair of
NOR gates, `out = nor(rst, qb)` and `qb = nor(s, out)`. While `rst` is high, `out` is held low. Once
`rst` falls, the first rising `s` sets `out`, and it stays high whatever `s` does until the next
reset. The latch therefore rests low and gives one rising edge per release, which is the fix of
finding 2 of the plan's design review. Every device is an sg13_hv device of L >= 0.5 um, and bias
comes from the `ibias` pin until the reference cell exists.

| Pin | Direction | Meaning |
|---|---|---|
| inp, inn | input | difference amplifier outputs, common mode near vdd - 0.5 V |
| rst | input | high holds `out` low, low releases the latch |
| ibias | input | 20 uA into the cell |
| out | output | rises once when inp - inn crosses zero after a release |
| vdd, vss | supply | 3.0 to 3.6 V, ground |

## Layout

![cfd_comparator layout](cfd_comparator.png)

The picture is rendered from the GDS by `make picture` (`layout/picture.py`, KLayout with the kit's
layer colours).

The cell is 42.8 x 34.1 um (1503 um^2 in `signoff run`) and has four rows, from the bottom: the
bias mirror, the input pair, the decision stage with the buffer pair and the NMOS logic, and every
PMOS in one n-well. Each row hangs on one vertical axis, and the halves of every differential net
lie in mirror image about it. Rows that carry no differential net (here the bias row) slide
sideways to fill the outline.

The sizing names each matched group, the side of each device in it, and its dummies, and the
placer orders the group from that. Pairs nest outwards from the centre in the order the sizing lists
them. A pair of one device a side sits a | b, and a pair of an even number of units goes a b b a on
each side, so every pair of a group shares one centroid. Each group has a dummy at both ends, and
the devices right of its centre are mirrored.

| Row | Left to right | Groups |
|---|---|---|
| pmos | md7 m5 m3 m4 m6 md8, md9 m13 m14 md10, m15 m17 m18 m22 m21 | loads, buffer mirror, then the inverter and latch |
| nlatch | md5 m7 m9 m10 m8 md6, md11 m11 m12 md12, m16 m19 m20 m24 m23 | decision stage, buffer pair, then the inverter and latch |
| pair | md1 m1a m2a m2b m1b m1c m2c m2d m1d md2 | input pair, a b b a a b b a |
| nbias | md3 m0a mb m0b md4 | the tail in two halves either side of the bias diode |

Wiring runs on metal3 tracks in the channels between rows, reached by metal2 stubs from the
contact columns and gates, with metal4 risers where a net joins two channels. The top NMOS row has
its gates contacted on top and the PMOS row sends its drains and sources down, so the decision
stage, the buffer, the inverter and the latch meet in the one channel between them. Their nodes
never leave it, and the logic gates are stacked column for column, each NMOS under its PMOS, as in
a standard cell. Only `ibias`, `tail`, `pa` and `pb` use risers.

Tracks in a channel are assigned from the bottom up. A net whose stub from the row below passes
within 0.42 um of another net's stub from the row above goes lower than that net. Where two nets
would each have to lie below the other, one of them is split into a lower and an upper track
joined by a metal4 jog (this cell needs none). The two halves of a differential pair take one
level when they lie on either side of the axis, or two neighbouring levels, with equal and
mirrored extents. No other net runs on the level next to a half where their extents overlap,
except a quiet net that covers both halves on a shared level (`vdd` above `pa` and `pb`).

After extraction with resistance (`parasitics = "rc"` in `signoff/cfd.toml`, as for every cell with
MOS to come), `epitas balance` gives this table of the differential pairs. Each row of couplings
lists only the switching nets.

| Pair | Total (fF) | To vss (fF) | To ob (fF) | To m (fF) | Other switching nets (fF) |
|---|---|---|---|---|---|
| inp / inn | 5.07 / 5.42 | 1.66 / 1.70 | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 |
| pa / pb | 15.89 / 16.62 | 2.10 / 1.55 | 0.00 / 0.00 | 0.00 / 0.01 | 0.00 |
| xa / xb | 12.70 / 12.79 | 3.78 / 4.56 | 0.38 / 0.00 | 0.15 / 0.63 | 0.00 |

The buffer couples to one half of the decision stage through its own devices: the drain stub of
m11 (`m`) runs beside its gate stub (`xb`), and that of m12 (`ob`) beside its gate stub (`xa`).
The coupling of the parallel input tracks was compared with a hand calculation at one point:
12.76 um of metal3 at 0.3 um spacing, with the kit's nominal sidewall coefficient of 37.679 aF/um
over (s - 0.045 um), gives 1.89 fF, and the extraction gives 2.13 fF with the gate stubs
(`tests/test_balance.py` holds the extraction within 1.0 to 1.3 times the hand figure).

### Layout targets

The figures below come from commit 6fa59dc: `signoff run` for the area, `signoff extract` with
`epitas balance` for the wiring and coupling, and `make characterise` against
`epitas characterise --schematic` for the delay spread. The extraction is the kit's nominal one, so
the wiring, coupling and area hold at every corner.

| Target | Limit | tt | ss_hot | ff_cold | Before this layout (tt) |
|---|---|---|---|---|---|
| delay spread, extracted over schematic | <= 1.15 | 1.069 | 1.097 | 1.049 | 1.34 |
| wiring on `out` / `qb` (fF) | <= 10 | 9.06 / 8.93 | same | same | 25.9 / 29.2 |
| largest coupling difference of a switching net to two halves (fF) | <= 0.5 | 0.48 (`m` to xa / xb) | same | same | 5.83 |
| cell area (um^2) | <= 2000 | 1503 | same | same | 2527 |

The layout was reached in five steps, each run through drc, lvs and extraction.

| Step | Change | out / qb (fF) | Worst coupling difference (fF) | Spread ratio (tt) | Area (um^2) |
|---|---|---|---|---|---|
| 1 | one axis, matched groups, facing rows, metal4 risers | 13.5 / 12.6 | 0.20 | 1.092 | 1579 |
| 2 | logic gates stacked, stub spacing 0.42 um | 9.8 / 9.6 | 0.59 | not run | 1436 |
| 3 | buffer mirror in its own group, no net beside a half | 9.7 / 9.4 | 0.40 | 1.144 | 1559 |
| 4 | buffer pair in its own group | 9.2 / 9.1 | 0.503 | 1.075 | 1533 |
| 5 | tracks 0.4 um from the rows | 9.1 / 8.9 | 0.48 | 1.069 | 1503 |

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
| delay at 6.75 mV/ns (ns) | 3.24 | 3.76 | 2.95 | 2.80 |
| delay at 67.5 mV/ns (ns) | 1.95 | 2.34 | 1.76 | 1.60 |
| delay spread (ps) | 1284 | 1419 | 1194 | 1201 |
| set threshold at the input (mV) | 2.16 | 2.00 | 2.22 | 2.41 |
| same, referred through a gain of 5 (mV) | 0.43 | 0.40 | 0.44 | 0.48 |
| regeneration time constant, simulated (ps) | 60.9 | 96.0 | 45.4 | 43.1 |
| regeneration time constant, hand calculation (ps) | 47.4 | 74.7 | 35.1 | 28.9 |
| quiescent supply current (uA) | 482 | 462 | 504 | 482 |

The extracted columns come from `make characterise` at commit 6fa59dc (RC extraction), and the
schematic column from `epitas characterise --schematic` on the same netlist. The schematic figures
at ss_hot and ff_cold are 1293 and 1138 ps of delay spread, and 66.8 and 32.5 ps of regeneration.
The test suite runs the bench once at tt on the schematic and measures each figure again from the
waveforms of that run (crossing times, the input at the output's half-supply crossing, a
least-squares exponential fit and the average supply current), and the supply current also against
the branch currents that the sizing predicts.

The regeneration time constant is fitted to the growth of q - qb from 20 to 200 mV. The hand
calculation takes the reset latch at its trip point (both nodes tied in an `op`) and divides the
capacitance of one node by the transconductance that drives it:
tau = C / (gm_n + gm_p - gds), where C sums the gate capacitance of the two devices that node drives,
the junction and overlap capacitance of the three drains on it, and half the extracted wiring on
`out` and `qb` (every piece `out__*` and `qb__*` counts when resistance is extracted too), and gm
comes from the NMOS and the stacked PMOS driven by the other node. At tt on the
extracted cell this gives C = 23.1 fF and gm = 0.50 mS, so 47 ps against 61 ps simulated. The hand
figure lies 22 % low after extraction and 33 % low on the schematic, because it leaves out the
Miller doubling of the cross-coupled gate-drain overlap and the series resistance of the PMOS stack.

## Open points

- The regeneration time constant misses its 50 ps target after extraction at tt (61 ps) and
  ss_hot (96 ps), and meets it at ff_cold (45 ps). The schematic meets it at tt and ff_cold. The
  local latch wiring brought each latch node from about 27 fF of wiring to 9 fF, and at ss_hot even
  the schematic sits at 67 ps, because the hv devices at 120 C and 3.0 V have too little gm for
  their own capacitance.
- The delay spread between the two slopes, 1.2 to 1.4 ns, is two to three times the walk budget of 500 ps
  on its own. The decision stage has too little gain, so the buffer needs several millivolts
  at the input before it switches, and that takes nanoseconds on a slow ramp.
- The set threshold of +2.2 mV, 0.43 mV at the ZCD input, is outside the +-0.25 mV of the
  zcd_offset row. It comes from the buffer, whose mirror halves sit at different VDS at the switching
  point. Both rows stay in `signoff/pending` with these figures.
- The mirror copies carry more than the sizing asks, because it sizes each copy at its diode's
  current and leaves out channel-length modulation at the copy's higher VDS. In the operating point
  at tt the buffer devices m11 to m14 carry 56 uA against 45.7 uA designed, and the tail 170 uA
  against 160 uA. The operating-point test predicts these currents from the tables and passes, so
  this is a sizing error and not a table error.
