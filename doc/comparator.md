# cfd_comparator

The comparator turns the sign of the difference amplifier's output into one rising edge per event.
Three NMOS pairs with rppd loads come first and give a gain of about 90 at tt. They drive the
paper's preamplifier, an NMOS pair with PMOS diode loads. That pair copies its currents into a
decision stage, which is a pair of NMOS diodes with a cross-coupled pair at half their width. A
differential buffer, biased by copies of the decision diodes, converts to one rail-to-rail node
that an inverter squares into `s`. The reset latch is a pair of NOR gates, `out = nor(rst, qb)` and
`qb = nor(s, out)`. While `rst` is high, `out` is held low. Once `rst` falls, the first rising `s`
sets `out`, and it stays high whatever `s` does until the next reset. The latch therefore rests low
and gives one rising edge per release. While `rst` is high, an idle hold of 50 uA is also drawn out
of the PMOS-loaded pair's `pb` side, so the decision stage rests on the side that keeps `s` low
whatever the chain holds (*Idle hold and bleeds* below). Every device is an sg13_hv device of
L >= 0.5 um or an rppd unit, and bias comes from the `ibias` pin, which cfd_bias feeds in the
channel.

| Pin | Direction | Meaning |
|---|---|---|
| inp, inn | input | difference amplifier outputs, common mode near vdd - 0.5 V |
| rst | input | high holds `out` low and steers the idle hold into `pb`, low releases the latch |
| ibias | input | 20 uA into the cell |
| out | output | rises once when inp - inn crosses zero after a release |
| vdd, vss | supply | 3.0 to 3.6 V, ground |

## Why a chain of rppd stages

The comparator alone sets most of the channel's amplitude walk. A 100 mV pulse reaches the
comparator at 6.75 mV/ns and a 1 V pulse at 67.5 mV/ns (1.35 and 13.5 mV/ns at the ZCD input, times
its gain of 5), and any difference in delay between the two is walk. The first comparator had only
the paper's preamplifier (gain 2.8) ahead of the buffer, and its buffer node behaved as an
integrator of a ramp, with a delay that goes as the square root of 1/slope. After extraction it
spread its delay by 1.28 ns at tt, more than twice the whole 500 ps walk row.

Gain ahead of the buffer cures that, because the buffer then sees a step rather than a ramp. Each
chain stage is an NMOS pair with two series rppd units as the load of each side, and the loads set
the gain without a second mirror pole. What spread remains comes from saturation recovery. A stage
that limits on the slow ramp still tracks its input and lags it by about its time constant, while
on the fast ramp it jumps from one limit to the other and lags by about 0.6 of it. Every stage
therefore adds a little spread, and the later, slower stages add most.

| Stage | Tail (uA) | Devices a side | Load (kohm) | Gain | Output common mode at tt (V) |
|---|---|---|---|---|---|
| 1 | 80 | 2 x 11/0.5 um | 10.4 | 5 | 2.89 |
| 2 | 120 | 1 x 8/0.5 um | 9.5 | 4 | 2.73 |
| 3 | 120 | 1 x 8/0.5 um | 9.4 | 4 | 2.73 |
| PMOS-loaded pair | 40 | 2 x 2/0.5 um | PMOS diodes | | |

The sizing (`epitas/sizing/comparator.py`) takes the number of stages, each stage's tail ratio,
gm/ID, gain and unit count from `spec/cfd.yaml`. From the gm/ID tables it finds the device width
and gds, and from gm and gds the load, which it draws as two rppd units from the sheet resistance in
the kit's `cornerRES.lib`. It then checks that every pair and tail keeps 0.1 V of VDS above vdss at
rest, at tt and again at ss_hot and ff_cold with the corner's rppd sheet and temperature. A stage 2
gain of 6.6 fails at ss_hot and a gain of 8 at tt, and the sizing stops with the stage and corner.

The chain's currents follow from the probe on the schematic that the review recorded (80, 80 and
100 uA), with two changes found while sizing. Stages 2 and 3 take 120 uA at a gain of 4, because
their lower load resistance shortens the recovery of the later stages, which dominate. The
PMOS-loaded pair takes 40 uA instead of 80, which made the stages behind the chain slower than the
chain's spread and took about 85 ps off the schematic spread at tt. The supply is 456 uA at tt,
under the 600 uA of the comparator budget.

Every mirror copy is sized at its own VDS. The diode sets the gate voltage at its current, and the
copy's width is then found from the tables at that gate voltage and at the drain voltage that the
copy will see (the tails at the sources of their pairs, m5 and m6 at vdd less the decision diodes'
VGS, m11 and m12 at vdd less the buffer mirror's VSG). Sized at the diode's VDS, as before, the
copies carried 5 to 20 % more than designed, because of channel-length modulation at their higher
VDS. Where the 0.5 um grid cannot draw the exact width (m5 and m6 would need 2.41 um), the stages
behind the copy are designed for what the drawn copy carries. `epitas size` runs an `op` at tt
and stops if any designed branch current misses it by more than 5 %. Every one now lands within
1 %.

The table below gives each node's lag behind the input's zero crossing on the slow ramp less its lag
on the fast one, in ps, so each row is the spread accumulated up to that node. It comes from `epitas
characterise --schematic` and `make characterise` (RC extraction). The spread peaks at the PMOS-loaded
pair and the decision stage and falls again at the buffer.

| Node | Schematic tt | ss_hot | ff_cold | Extracted tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| c1a / c1b | 19.0 | 14.3 | 19.7 | 23.8 | 12.8 | 26.3 |
| c2a / c2b | 66.4 | 52.0 | 66.7 | 126.9 | 95.7 | 127.4 |
| c3a / c3b | 126.3 | 98.0 | 124.5 | 186.8 | 155.4 | 182.0 |
| pa / pb | 113.3 | 38.2 | 126.3 | 185.9 | 88.0 | 196.7 |
| xa / xb | 122.6 | 106.8 | 127.3 | 181.3 | 158.8 | 191.1 |
| ob | 90.6 | 105.8 | 97.6 | 135.0 | 124.9 | 146.3 |

## Decision stage

At a cross-coupled to diode ratio of 0.5 the decision stage has a loop gain of 0.5, so it adds gain
but does not regenerate. That is a departure from the paper's regenerative circuit. The NOR latch
behind the inverter holds the decision instead. The alternative is a decision stage with a loop
gain just above 1, equalised by an NMOS switch between `xa` and `xb` while `rst` is high. Both were
run on the schematic of this sizing with the comparator bench, the alternative as a copy of the
netlist with m9 and m10 at 4.5 um (ratio 1.1) and a 2/0.5 um switch.

| Decision stage | Spread tt (ps) | ss_hot (ps) | ff_cold (ps) | Width of the ob switching loop at tt (mV) |
|---|---|---|---|---|
| ratio 0.5 (kept) | 94 | 105 | 95 | 0.278 |
| ratio 1.1, equalised | 111 | 168 | 105 | 0.287 |

The loop width comes from a triangle of 0.02 mV/ns up and down at the input, with `ob` watched at
vdd/2. Most of it is the delay times the ramp on both edges, so the latch's own hysteresis is the
difference of about 0.01 mV, 0.002 mV at the ZCD input, well inside 0.1 mV. The latch spreads the
delay more, at ss_hot by 60 %, so the ratio of 0.5 stays. The sizing stops if the drawn ratio
differs from the asked one by more than 5 %, because the finger grid would otherwise round a narrow
cross-coupled pair up to the diode's width.

## Noise and offset

The chain sets the comparator's noise and random offset, because its gain of about 90 divides
everything behind it. The sizing computes both from the devices as predicted at the operating point
(`epitas/sizing/chain.py`). At tt the white noise density at the comparator input is 7.2 nV/rtHz,
1.4 nV/rtHz at the ZCD input through its gain of 5. Stage 1 gives 7.0 nV/rtHz of it, and its rppd
loads carry a fifth of the stage-1 noise power, while stages 2 and 3 add 1.5 and 0.4 nV/rtHz. A
`.noise` run on the schematic at tt (`tests/test_chain.py`) gives 7.37 nV/rtHz at 50 MHz, where the
flicker noise of the stage-1 pair still adds about 2 %. The flicker corner lies near 1.6 MHz.

The random offset is estimated from the kit's threshold mismatch of 7 mV um per device and the rppd
mismatch of the loads, each stage divided by the gain ahead of it. This gives 3.2 mV sigma at the
comparator input and 0.64 mV at the ZCD input. Seeded mismatch samples of the chain alone come out
higher, at 3.41 mV for the 40 samples in the test suite and 3.81 mV for a run of 400 samples outside
CI. Most of the gap is the kit's 3 nm spread of each device's length, which the estimate leaves out
and which at L = 0.5 um adds about 1.7 mV sigma at the input. With only the rppd mismatch applied,
200 samples give 0.68 mV, so the pair devices set the offset. The 400-sample figure is 0.76 mV at the
ZCD input, against the 3 mV of zcd_offset_sigma, which the difference amplifier's own offset must
share. These figures were computed for stage-1 units of 4 x 5.5 um a side; the units are now
2 x 11 um of the same area, and the estimate is unchanged.

## Layout

![cfd_comparator layout](cfd_comparator.png)

The picture is rendered from the GDS by `make picture` (`layout/picture.py`, KLayout with the kit's
layer colours).

The cell is 54.2 x 87.2 um (4799 um^2 in `signoff run`) and has seven rows, from the bottom: the
bias mirror with every tail and the hold's copy, the chain's pairs, the chain's loads, the
PMOS-loaded pair, the bleeds around the hold's switch to `pb`, the decision stage with the buffer
pair and the NMOS logic, and every PMOS in one n-well. Before the hold and the bleeds it was
46.7 x 73.2 um. A p+ tap strip runs
across the cell under the loads, because the loads row would otherwise lie more than 20 um from a
tap. Each row hangs on one vertical axis, and the halves of every differential net lie in mirror
image about it.

| Row | Left to right | Groups |
|---|---|---|
| pmos | mhr mhd, md7 m5 m3 m4 m6 md8, md9 m13 m14 md10, m15 m17 m18 m22 m21 | the hold's return, loads, buffer mirror, then the inverter and latch |
| nlatch | md5 m7 m9 m10 m8 md6, md11 m11 m12 md12, m16 m19 m20 m24 m23 | decision stage, buffer pair, then the inverter and latch |
| pair | md1 m1a m2a m2b m1b md2 | PMOS-loaded pair, a b b a |
| hold | mbla2 mbla1 mhs mblb1 mblb2 | the bleeds of `pa` and `pb` in mirror image about the hold's switch to `pb` |
| loads | rd1 rc3a1 rc3b2 rc2a1 rc2b2 rc1a1 rc1b2 rc1a2 rc1b1 rc2a2 rc2b1 rc3a2 rc3b1 rd2 | the three stages' loads, nested |
| chain | md13 ma3 ma2 ma1a mb1a mb1b ma1b mb2 mb3 md14 | the three stages' pairs, nested, gates contacted on top |
| nbias | md3 mha mt3a mt2a mt1a m0a mb m0b mt1b mt2b mt3b mhb md4 | every tail and the hold's copy in two halves around the bias diode |

The loads are unit resistors from the kit's rppd generator (`epitas::resistor` in
`layout/epitas.tcl`), w = 0.5 um, with 'bar 0' and no guard ring, and their heads brought to metal2.
Magic writes rppd without EXTBlock, so `make gds` adds it with `layout/extblock.py`, drawn as the
kit's own rppd cell has it. A load is two units in series, both ends at the bottom head and the link
at the top. The two loads of a stage go a b a b, the b chain the mirror image of the a chain
(rc1a1 rc1b2 | rc1a2 rc1b1), so that the ends and the links of the two sides are wired as mirror
images. Their centroids then lie one unit pitch (1.34 um) apart. The chain row has its gates
contacted on top, so each stage's inputs, drains, sources and the bottom heads of its loads meet in
the one channel between the chain row and the loads row. Metal4 risers carry only the last stage's
outputs to the PMOS-loaded pair, and `pa`, `pb`, `ibias`, the tails and `vdd`.

After RC extraction, `epitas balance` gives this table of the differential pairs. Each total is the
net's wiring to every other net. The links inside the loads are not named in the extraction, because
LVS merges series rppd units, so they are left out.

| Pair | Total (fF) | To vss (fF) | Largest coupling to a switching net (fF) |
|---|---|---|---|
| inp / inn | 6.01 / 5.28 | | 0 |
| c1a / c1b | 15.72 / 13.70 | 1.74 / 1.66 | 0 |
| c2a / c2b | 11.61 / 12.02 | 1.49 / 1.51 | 0 |
| c3a / c3b | 13.67 / 14.62 | 3.33 / 3.78 | 0 |
| pa / pb | 6.30 / 6.67 | 1.25 / 0.71 | 0 |
| xa / xb | 12.19 / 11.91 | 4.13 / 4.89 | ob 0.73 / 0.04, m 0.14 / 0.53 |

The buffer couples to one half of the decision stage through its own devices: the drain stub of
m12 (`ob`) runs beside its gate stub (`xa`), and that of m11 (`m`) beside its gate stub (`xb`). The
worst difference is 0.70 fF, to `ob`, against 0.48 fF before the decision diodes were resized.

### Wiring of the chain

The first plan asked for at most 5 fF of wiring on each chain node, because it expected 13 ps of
spread for every fF on each node. Five layouts missed that by about three times, and the spread
still met its row with room. The chain's nodes carry about 80 fF in all, and the extracted spread
at tt lies 47 ps above the schematic one, under 1 ps per fF. The 5 fF target is therefore
withdrawn, and the spread itself, held by the stretch row comparator_delay_spread after RC
extraction at every corner, is the target. The attempts, each built, extracted with `signoff
extract` and measured with `net_capacitance`, in fF:

| Attempt | Change | c1a / c1b | c2a / c2b | c3a / c3b | pa / pb |
|---|---|---|---|---|---|
| 1 | four stage-1 units a side, PMOS-loaded pair four units a side in its own row | 19.5 / 19.2 | 13.1 / 13.6 | 15.9 / 17.6 | 9.1 / 9.9 |
| 2 | stage 1 in two units a side (11 um, two fingers) | 15.7 / 13.7 | 11.6 / 12.0 | 15.8 / 18.2 | 9.1 / 9.9 |
| 3 | PMOS-loaded pair nested around the chain in the chain row | 23.1 / 22.7 | 15.3 / 15.7 | 28.3 / 28.4 | 21.1 / 22.2 |
| 4 | PMOS-loaded pair in two units a side | 19.5 / 19.1 | 13.1 / 13.6 | 16.7 / 16.8 | 6.3 / 6.7 |
| 5 | attempts 2 and 4 together (kept) | 15.7 / 13.7 | 11.6 / 12.0 | 13.7 / 14.6 | 6.3 / 6.7 |

The largest part of c1a is its coupling to the stage's own source net `t1` (5.4 fF in attempt 1),
which runs beside the drains in the devices and through the channel. The rest is the channel
itself: about fifteen tracks share it, so each stub crosses several levels. Attempt 5 leaves
2.0 fF of difference between c1a and c1b, which delays both halves alike on a differential ramp
to first order.

## Characterisation

Two benches of `signoff/cfd.toml` hold the comparator's own targets, and `signoff run` simulates
both on the RC-extracted cell at every corner, under `.option klu`. They judge two stretch rows:
comparator_delay_spread (at most 230 ps, the comparator's share of the walk) and
comparator_set_threshold (within +-0.5 mV). Each bench sets its own common mode (vdd - 0.5 V) and
bias (20 uA), and a test holds them and the slopes equal to `input_drop_v`, `bias_ua` and
`slopes_mv_ns` of the specification.

The delay bench (`benches/comparator.sp`) has two copies of the cell, released at 2 ns. They get
differential ramps at 6.75 and 67.5 mV/ns, each starting 1.56 ns times its slope below zero, which
is where the CFD's lobe sits, and crossing zero at 11.56 ns. Delays run from the ramp's zero
crossing to `out` at vdd/2, and the run ends at 20 ns with a 20 ps step. The threshold bench
(`benches/comparator_threshold.sp`) sweeps the differential input of one released copy from -1 to
+1 mV in 10 uV steps and reads the input at which the inverter output `s` crosses vdd/2. The
latch itself is bistable while `s` is low, so the DC transfer is read ahead of it. The earlier
bench found the threshold with a creep of 0.02 mV/ns, and its 0.19 mV was almost all the creep's
lag. The step, the window and the comparison with the creep are given with the CPU of each run in
`benches/README.md`.

| Figure | Target | Extracted tt | ss_hot | ff_cold | Schematic tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| delay at 6.75 mV/ns (ns) | | 4.10 | 4.65 | 3.80 | 2.84 | 3.20 | 2.66 |
| delay at 67.5 mV/ns (ns) | | 3.92 | 4.43 | 3.63 | 2.71 | 3.03 | 2.54 |
| delay spread (ps) | 230 | 179.0 | 215.8 | 167.6 | 126.7 | 177.9 | 117.5 |
| set threshold at the input (mV) | +-0.5 | 0.035 | 0.034 | 0.051 | | | |
| same, at the ZCD input (mV) | +-0.1 | 0.007 | 0.007 | 0.010 | | | |
| supply current released, hold in its return diode (uA) | 600 at tt | 518 | 501 | 537 | 515 | 498 | 535 |

The extracted columns come from `signoff run signoff/cfd.toml` (the spec check's comparator runs)
and the schematic columns from `signoff sim signoff/cfd.toml comparator --schematic`, both with the
hold and the bleeds. The set threshold was not run on the schematic. The supply is measured
released, where the hold's 50 uA goes through its return diode. Before the hold the extracted delays were 4.01, 4.47
and 3.72 ns at 6.75 mV/ns and 3.87, 4.35 and 3.57 ns at 67.5 mV/ns, and the supply 456, 441 and
473 uA. The fastest delay of the comparator is now 3.63 ns (ff_cold, 67.5 mV/ns), so the rearm
bench's early-pulse limit, that delay less 1 ns, becomes 2.63 ns.

`make characterise` runs the same benches on the extracted netlist, adds the reset latch's
regeneration case and the per-node crossings above, and compares the regeneration with a hand
calculation. The regeneration copy shares the delay bench's transient, which moves the spread by
up to 0.2 ps against the `signoff run` figures. The regeneration target of the reset latch is
withdrawn, because the latch switches on a rail-to-rail edge after the inverter and adds a
constant delay and no walk.

| Figure | Extracted tt | ss_hot | ff_cold | Schematic tt |
|---|---|---|---|---|
| regeneration time constant, simulated (ps) | 60.5 | 95.5 | 44.7 | 42.5 |
| regeneration time constant, hand calculation (ps) | 47.4 | 74.7 | 35.1 | 28.9 |

The regeneration time constant is fitted to the growth of q - qb from 20 to 200 mV. The hand
calculation takes the reset latch at its trip point (both nodes tied in an `op`) and divides the
capacitance of one node by the transconductance that drives it:
tau = C / (gm_n + gm_p - gds), where C sums the gate capacitance of the two devices that node
drives, the junction and overlap capacitance of the three drains on it, and half the extracted
wiring on `out` and `qb`, and gm comes from the NMOS and the stacked PMOS driven by the other node.
It lies low by about a quarter, because it leaves out the Miller doubling of the cross-coupled
gate-drain overlap and the series resistance of the PMOS stack. The test suite runs the bench once
at tt on the schematic and measures each figure again from the waveforms of that run, and the supply
current also against the branch currents that the sizing predicts, the chain's loads included.

## A node held by leakage

Both `signoff/cfd.toml` and `epitas characterise` set `rshunt=1e15`, because KLU does not
converge on the extracted cell without a shunt on the kit models' internal nodes. Without it the
op at ff_cold fails gmin and source stepping, and the tt transient stops on "timestep too small".
The default solver converges at every corner without one. The singular-matrix message that KLU
prints names a different node from run to run (an rppd link, a piece of `xb`, a PSP internal
node), so it points at where the factorisation stopped and not at a weak node.

The shunt moves the delays because of `pa`. At the bench's DC start the input sits at -1.56 ns
times the slope, and the chain sends the whole 40 uA tail of the PMOS-loaded pair to `pb`. The
diode m3 then carries about 0.2 pA at tt and a few fA at ff_cold, and `pa` rests where leakage
puts it, 56 mV below vdd at tt. Any shunt competes with that current. Runs with explicit 1e12 ohm
resistors on halves of the node list found `pa` alone (its pieces in each copy) and the internal
nodes of the devices on it. Before the bleeds below, 1e15 against 1e16 ohm moved the fast delay
by 2.1 ps at tt and 9.9 ps at ff_cold. A probe with ideal bleed currents in a copy of the
extracted netlist then gave spreads of 182.7, 214.1 and 172.7 ps at 20 nA and 195.0, 238.9 and
182.2 ps at 500 nA (tt, ss_hot, ff_cold), so the 121 to 148 ps of the starved diode were
flattered.

## Idle hold and bleeds

At idle d(t) is zero, so a free comparator decides at random and toggles with noise, and a latch
released on that decision sets at the release instead of at the crossing. While `rst` is high we
therefore draw 50 uA out of `pb`, 1.25 times the 40 uA tail of the PMOS-loaded pair. Even with the
chain saturated the other way, so that the whole tail goes to `pa`, m6 then copies more than m5 and
the decision stage rests on the side that keeps `s` and `out` low. The chain ahead of the pair is
never held, so at the release it already follows the lobe of d(t), which has the same sign, and only
the pair and the decision stage leave the hold.

The hold is a copy of the bias diode in the bias row (mha and mhb, 8/1 um in two fingers each,
either side of the tails). Its current is steered, not switched off: mhs (NMOS, gate `rst`) takes
it from `pb` while `rst` is high, and once released mhr (PMOS, gate `rst`) takes it from `hr`, the
node of a PMOS diode mhd sized like the loads at 50 uA. The copy therefore never turns off, and no
inverse of `rst` is needed. The diode keeps `hn` near the level that `pb` gives it while held, so
`hn` moves by about 0.5 V at the release. A first version returned the hold straight to vdd, and
`hn` then swung by 1.6 V. Through the copies' gate-drain capacitance that kicked `ibias`, the gate
of every tail, by 3.5 mV that had not decayed 6 ns later (schematic, tt), and the tails ran 2.7 %
high. With the diode the kick is 1.4 mV. Released, the hold costs its 50 uA through the diode.
Held at zero input, m4, m6 and the buffer copy it as well, and the comparator draws 573, 562 and
583 uA at 3.3 V (tt, ss_hot, ff_cold, extracted idle bench below) against 456 uA at tt before the
hold, so the hold costs about 117 uA at tt, inside the 140 uA of *Epitas architecture*, section
*Budgets*.

The sizing checks the hold at every corner with the whole tail and the hold in m4: the copy must
keep 0.1 V above its vdss behind mhs, and m6 must stay in saturation into the decision diode. From
`make size` (`design.held` in the sizing file):

| Corner | pb (V) | hn (V) | Copy margin over vdss + 0.1 V (V) | m6 margin (V) |
|---|---|---|---|---|
| tt | 1.63 | 1.58 | 1.37 | 1.61 |
| ss_hot | 1.17 | 1.10 | 0.85 | 1.08 |
| ff_cold | 2.06 | 2.01 | 1.81 | 2.06 |

Without a hold, `pa` rests on leakage whenever the chain sends the whole tail to `pb`, which is the
state of the bench's DC start and of the channel during the lobe. The diode m3 then carries
femtoamps at ff_cold, and `pa` rests where leakage and the simulator's shunt put it. Each side now
has a bleed of two NMOS in series (2/10 um each, gates on `ibias`), about 0.3 uA at every corner,
which keeps m3 and m4 conducting. We chose two in series because their lower device stays inside
the gm/ID tables (VDS 0.066 V at tt), so the sizing predicts their current and the operating-point
test compares them. Stacks of three and five units with a shared lower part gave 90 and 58 nA on
the schematic and moved the ss_hot spread by 3 and 6 ps less than the 0.3 uA stack, but their
lower devices sit below the tables' first VDS point.

The comparator bench no longer follows the shunt. `tests/test_shunt.py` runs the delay bench on the
extracted cell at tt with rshunt of 1e15 and 1e16 ohm and finds no move in any delay (under
0.01 ps). The same comparison at ss_hot and ff_cold also gave 0.0 ps (run by hand on the extracted
netlist with the test's deck).

The bleed costs spread, as the probe with ideal sources had shown. The delay at 67.5 mV/ns gets
shorter once `pa` no longer starts from near vdd, while the delay at 6.75 mV/ns, set by the chain's
saturation recovery, hardly moves. On the extracted cell the spread rose from 134.8, 121.3 and
147.6 ps to 179.0, 215.8 and 167.6 ps at tt, ss_hot and ff_cold, by 44, 94 and 20 ps. In a
schematic probe of an earlier form of the hold (an NMOS return switch, no bleed), the hold alone
raised the spread at ss_hot from 106 to 152 ps. It pulls `pb` below the pair's tail, which turns m1
on and leaves `pa` at a level set while the channel was idle. The ss_hot spread keeps 14 ps of the 230 ps row. It is also sensitive to the
layout of the hold. In the version that returned the hold to vdd, drawing mhr as two 3 um fingers
instead of one 6 um finger moved the rows and raised the ss_hot spread from 219.6 to 242.3 ps,
although no net's capacitance changed by more than 2.5 fF. The cause of those 23 ps is not found
yet.

### Idle cases

The bench `benches/comparator_idle.sp` holds `rst` high for 200 ns and puts 0.7 mV rms of seeded
Gaussian noise (trrandom, 0.5 ns step) on the differential input of two copies, one at zero and one
at +21 mV. That offset is a 3 sigma ZCD offset through the difference amplifier's gain of 5, and it
saturates the chain towards a rising output. It prints the highest of `out` and `s` over vdd, and
our stretch row comparator_idle_hold holds that to 0.5.

| Case | tt | ss_hot | ff_cold |
|---|---|---|---|
| held, extracted, highest of `out` and `s` over vdd (signoff run) | 0.0011 | 0.0012 | 0.0011 |
| hold removed (`tests/cases/comparator_no_hold.patch`), schematic, highest of `s` at zero input (V) | 3.31 | 2.95 | 3.61 |
| hold removed, schematic, highest of `s` at +21 mV (V) | 3.30 | 3.00 | 3.60 |

Without the hold, the noise alone drives `s` to the rail at zero input at every corner, and a
latch released then would set at the release. `out` stays low in these runs only because `rst`
holds the latch. The held figures on the schematic and the hold-removed ones at tt are checked by
`tests/test_hold.py`. The hold-removed figures in the table were run once from the same deck, on
the version that returned the hold to vdd, which the patch leaves the same apart from the
return.

The extracted netlist also holds 14 floating pieces named `net_X_30_93`, one for each rppd unit
of the loads row (the two dummies included). Each is the unit's PolyRes body, named by its lower
left corner at y = 30.93 um. Magic extracts the body as a node of its own, and the kit's rppd
subcircuit has only its two heads and the substrate as terminals, so the body keeps only its
capacitors (about 1.2 fF to vss). The model already carries that capacitance, and nothing in the
layout is open, so the pieces are left as they are.

## Open points

- The buffer's coupling to the decision stage is 0.70 fF of difference (`ob` to `xa` and `xb`),
  over the 0.5 fF that the first layout reached.
- The ss_hot spread keeps only 14 ps of its 230 ps row, and in an earlier version a change of the
  hold's switch to two fingers moved it by 23 ps for a reason not found yet (*Idle hold and
  bleeds*).
- The bleeds carry about 0.3 uA, more than the few tens of nA that the plan names, because a longer
  stack leaves the gm/ID tables.
