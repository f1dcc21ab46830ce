# Bias reference

`cfd_bias` is a constant-gm reference (a beta multiplier) that sets the bias current of every
stage of the channel. M1 is a diode of two NMOS units and M2 is eight of the same units with an
rppd resistor R in its source. A PMOS mirror (M3 the diode, M4 the copy) forces equal currents
into the two branches, so the loop settles where VGS1 - VGS2 = I R. At that point the gm of M1 is
set by R alone, and the consumers' mirrors copy a current whose gm tracks the passives rather than
the transistors. The supply does not enter, apart from the output resistance of the devices.

Each bias pin of the channel gets its own mirror copy, built from the same unit devices as the
core. A consumer that takes current into its pin (an NMOS diode inside) is fed by PMOS copies on
vp, and one that draws current out (a PMOS diode inside) by NMOS copies on vn. Epitas reads the
list from the sized cells, with the current and its sense from each cell's `ibias` port.

| Pin | Consumer | Current (uA) | Copy | Units of 5 uA |
|---|---|---|---|---|
| ibias_cmp | cfd_comparator, inside cfd_zcd | 20 into the pin | PMOS on vp | 4 |
| ibias_amp | cfd_diffamp, inside cfd_zcd | 25 into the pin | PMOS on vp | 5 |
| ibias_att | cfd_follower on the attenuator | 25 out of the pin | NMOS on vn | 5 |
| ibias_flt | cfd_follower on the filter | 25 out of the pin | NMOS on vn | 5 |
| vdd | supply | 20 for the core, then the four outputs | | |
| vss | ground and substrate | | | |

The arming discriminator will get its own copy when it is sized (its pending row says so). The
main output is `ibias_cmp`, the current that the comparator was characterised with.

## Start-up

A beta multiplier has a second stable state at zero current. Both bias lines are decoupled to
their rails (0.5 pF from vp to vdd and from vn to vss), which keeps the gates quiet, and a
supply ramp then leaves the core in that state: vp rides up with vdd and vn stays at ground. The
start-up is a latch of five devices that rests with no current once the core runs.

| Device | Connection | Role |
|---|---|---|
| ms | vp to vss, gate x | pulls vp down while x is high, so the PMOS mirror conducts |
| mu, md | inverter from y to x | x is high while y is low |
| mk | y to vss, gate x, L = 4 um | holds y low while x is high |
| mc | vdd to y, gate vp, one PMOS unit | flips the latch once the mirror conducts |
| cx, cy | x to vdd, y to vss, 150 fF each | set the latch (x high, y low) as the supply ramps |

While the supply ramps, cx carries x up with vdd and cy holds y at ground, so ms turns on as soon
as vdd passes a threshold. Once the mirror conducts, mc pulls y past the inverter's threshold
against mk, x falls, and ms and mk turn off. After that y sits at vdd with mc in triode and no
current through it, and x at ground. The op at tt (`epitas size`, `build/sizing/op_cfd_bias`)
gives 0.45 pA in md and under 0.1 pA in each of the others, and the operating-point test holds
each of them under 1 nA.

Without cx and cy the latch is decided by the coupling of the ramp. In a schematic run of a
prototype with the same latch and no cx or cy (not kept), y rose first, the latch flipped before
ms ever turned on, and the core stayed at zero.

Once flipped, the latch can only be set again through the supply. mc ties y to vdd, so y follows
a falling supply (it read 0.20 V and 1.0 V at the end of the two dips below). In
`tests/test_bias.py` the supply at tt falls from 3.3 V to 0 V or to 1 V for 5 us and returns in
1 us, and the core settles again 5.9 us and 5.3 us after the dip starts. Other dips and corners
were not run.

## Sizing

`epitas size` sizes the units from the gm/ID tables at tt: an NMOS unit of 7.5/2 um at gm/ID 10
and a PMOS unit of 6.5/1 um at gm/ID 8, each at 5 uA. The core carries 10 uA a branch. The tables
give R from VGS1 - VGS2 at that current, with the VDS and the body effect of M2 (its source sits
86 mV above ground). That difference is only about 90 mV, and a few mV of interpolation error in it
moved the simulated current by 7.7 % on the first try. The length of the two series rppd units is
therefore trimmed with ngspice op until the branch current is within 0.2 % of 10 uA. Two steps
took it from 8575 ohm (tables) to 9023 ohm, two units of 1 x 17.27 um. M4 and every output copy
are sized at their own VDS against the consumer's diode, so each output is its consumer's current
at tt.

At every corner the sizing closes the loop again with the corner's tables and sheet resistance, and
checks that each output copy has at least 0.2 V of VDS above vdss at its consumer's pin. The least
headroom is 1.90 V (ibias_cmp at ss_hot), so the copies stay in saturation with a wide margin.

## Output currents

On the extracted cell (startup bench, `signoff sim signoff/cfd.toml startup`, and the same
figures in `signoff run`):

| Corner | ibias_cmp | ibias_amp | ibias_att | ibias_flt | Farthest from design | Own current |
|---|---|---|---|---|---|---|
| tt | 19.65 | 24.57 | 24.47 | 24.48 | -2.1 % | 19.5 |
| ss_hot | 20.88 | 26.12 | 25.47 | 25.47 | +4.5 % | 20.8 |
| ff_cold | 20.99 | 26.26 | 26.71 | 26.71 | +6.8 % | 20.8 |

All currents are in uA. The own current is the supply less the four outputs, that is, the two
core branches and the start-up latch. Its stretch row (at most 50 uA, the plan's budget) and the
output row (every output within +-15 % of its consumer's current) are met at the three corners.
The comparator's bias runs from -1.8 % to +4.9 % against the 20 uA it was characterised with.

On the schematic the outputs are 1.7 % higher at tt (19.98 uA on ibias_cmp). At DC the only
difference is the resistance of the extracted wiring, which the trim on the schematic does not
see.

The spread follows from the pairing of the corners. I goes as 1/(mu R^2) in strong inversion and as
n UT/R in weak inversion, and the core sits between the two. At ss_hot the slow hot mobility and
the high wcs resistance pull in opposite directions, and so do the fast cold mobility and the low
bcs resistance at ff_cold. The sizing's table figures give +8.9 % (ss_hot) and +8.7 % (ff_cold)
on ibias_cmp against tt. The schematic's op gives +6.1 % and +7.0 %. `tests/test_bias.py` holds
every output's ratio to tt within 4 points of the table's.

## Effect on the consumers

The comparator and ZCD benches, run on the extracted cells with the bias currents of the table
above in place of their ideal 20 and 25 uA (`signoff sim ... --at ibias=...`, or `--at iamp=...
--at icmp=... --at ifollower=...`):

| Bench, figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| comparator, delay spread (ps), ideal bias | 134.8 | 121.3 | 147.6 |
| comparator, delay spread (ps), cfd_bias currents | 131.7 | 125.4 | 147.7 |
| comparator, slow delay (ns), ideal bias | 4.009 | 4.472 | 3.718 |
| comparator, slow delay (ns), cfd_bias currents | 4.040 | 4.393 | 3.633 |
| comparator, supply (uA), ideal bias | 456 | 441 | 473 |
| comparator, supply (uA), cfd_bias currents | 449 | 460 | 495 |
| cfd_zcd, delay spread (ps), ideal bias | 122.5 | 114.8 | 138.1 |
| cfd_zcd, delay spread (ps), cfd_bias currents | 119.5 | 111.9 | 135.1 |
| cfd_zcd, systematic offset (mV), ideal bias | -0.0225 | -0.0215 | -0.0131 |
| cfd_zcd, systematic offset (mV), cfd_bias currents | -0.0216 | -0.0272 | -0.0218 |

The spreads move by at most 4 ps and the systematic offset by at most 0.009 mV, and every figure
stays inside its row (230 ps for the comparator, 280 ps for the ZCD, +-0.05 mV for the systematic
offset). The offset sigma over the 40 samples at each corner moved by 0.01 mV or less (1.22 to 1.25 mV
with ideal bias, 1.23 to 1.24 mV with the cfd_bias currents). The comparator's supply
follows its bias, up to 22 uA more at ff_cold. The CFD's own benches keep ideal bias sources
until the top cell joins the channel.

## Startup

The startup bench ramps vdd from 0 to the corner's supply in 1 us with `uic`, so every node starts
at zero. The working current comes from an `op` at the full supply, solved before the transient.
It must exceed 2 uA (a tenth of the design current), or the figure is the run's length. The figure
`settled_us` is the time from the start of the ramp to the first sample after which the current
in `ibias_cmp` stays within +-5 % of that working current, and the run's length, 20 us, when the
last sample is outside the band.

| Corner | Extracted (signoff run) | Schematic (`tests/test_bias.py`) | Dead reference, schematic |
|---|---|---|---|
| tt | 1.014 us | 0.567 us | 20 us (op finds 19.98 uA) |
| ss_hot | 1.014 us | 0.421 us | 20 us (op finds 21.20 uA) |
| ff_cold | 1.014 us | 1.000 us | 20 us (op finds 21.38 uA) |

The locked row asks at most 10 us, so the margin is 8.99 us at every corner. On the extracted cell
the current overshoots the band by up to 5 % while vdd is still rising, because the ramp's dV/dt
drives 1.65 uA into the 0.5 pF on vp, and it enters the band for good when the ramp stops.

The dead reference is `tests/cases/bias_dead_reference.patch`, applied by `tests/test_bias.py` to a
copy of `cells/cfd_bias.spice`. It removes the start-up latch and its two capacitors. The op still
finds the working point, but after the ramp the core stays at a few tens of pA, and the figure is
the run's length, which fails the row (finding 11 of the design review).

Outside CI the same bench ran on the schematic with other ramps and at the crossings the ranges
allow (`.venv/bin/python benches/startup_ramps.py`, each run as long as its ramp plus 20 us). The
core starts in every case. On the slow ramps the current follows vdd until it reaches about 2.4 V,
so the figure grows with the ramp.

| Case | Working current (uA) | 0.01 us | 0.1 us | 1 us | 10 us | 100 us |
|---|---|---|---|---|---|---|
| tt | 19.98 | 0.148 | 0.218 | 0.567 | 7.23 | 74.5 |
| ss_hot | 21.20 | 0.193 | 0.241 | 0.421 | 6.55 | 67.8 |
| ff_cold | 21.38 | 0.141 | 0.186 | 1 | 7.74 | 79.4 |
| ss, -20 C, 3.0 V, wcs | 15.66 | 0.199 | 0.229 | 1.01 | 7.41 | 76.5 |
| ff, 120 C, 3.0 V, bcs | 27.65 | 0.149 | 0.2 | 0.549 | 6.52 | 67 |
| sf, 27 C, 3.0 V, typ | 19.82 | 0.168 | 0.212 | 0.52 | 7.1 | 73 |
| fs, 27 C, 3.6 V, typ | 20.16 | 0.166 | 0.197 | 1 | 7.47 | 77 |
| ss, 120 C, 3.0 V, bcs | 28.47 | 0.148 | 0.197 | 0.566 | 6.58 | 67.5 |
| ff, -20 C, 3.6 V, wcs | 16.03 | 0.17 | 0.225 | 1.01 | 7.83 | 80.6 |

Settling times are in us. The crossings show what the pairing of corners hides: with cold devices
against slow passives the current falls to 15.7 uA, and with hot devices against fast passives it
rises to 28.5 uA, -22 % and +42 % against tt. These crossings belong to the corner study
(`epitas:study:corner_crossings`), which will run the consumers' benches there.

## Layout

![cfd_bias](cfd_bias.png)

From the bottom: the four capacitors, the rppd row (two units and a dummy at each end), the NMOS
copies of the two followers interleaved, the core row with the two M1 units at the centroid of
the eight M2 units, the start-up NMOS, the PMOS row with M3 and M4 interleaved at its centre and
the source copies spread around them, and the start-up PMOS. Every matched row ends in a dummy on
its rail. The cell is 9244.5 um^2 (signoff's figure) and clean in drc, lvs and pex (`signoff run`), with RC
extraction.

Two changes to the planner came with it. A plate on a rail (vdd or vss) no longer puts the rppd
units on that rail onto wide tracks, which had given the resistor's middle node a wide track. And a
tap strip above a row of rppd units keeps 0.6 um from the poly of the heads, because the second
via1 row of a head on a wide track carries metal1 0.365 um past the poly and had broken M1.b
against the strip. No other cell changed: their layout scripts are byte-identical.

## Bench and CPU

| Bench | Deck | Analysis | Runs in CI | CPU per run, extracted (s) | CPU per run, schematic (s) |
|---|---|---|---|---|---|
| startup | `benches/startup.sp` | op, then 20 us with `uic` at a 20 ns largest step | 3 | 2.27 / 2.17 / 1.81 | 1.59 / 1.57 / 1.65 |

CPU is the user time of ngspice alone at tt / ss_hot / ff_cold, on the decks as `signoff run`
writes them. The step was set from a reference at a 0.5 ns largest step on the extracted cell at
tt, which gave 1.0128 us against 1.014 us for the kept 20 ns step, within one kept step, for 63.7 s
of CPU. The plan's estimate was 10 s a run.
