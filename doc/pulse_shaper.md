# Pulse shaper

`cfd_pulse_shaper` turns the rising edge of the comparator's output into one pulse of about
10 ns. The comparator's reset latch holds its output low while the channel is idle, raises it once
at the crossing and drops it hundreds of ns later at the reset (*Epitas architecture*, section
*The CFD channel*). The shaper passes `in` through a chain of five inverters, whose end is a
delayed inverse of `in`, and ANDs `in` with it in a NAND followed by an inverter. The output thus
rises one gate delay after `in` and falls when the inverse arrives at the end of the chain. The
falling edge of `in` at the reset gives no pulse, because the inverse is then low.

| Pin | Direction | Meaning |
|---|---|---|
| in | input | the comparator's output, low at rest, one rising edge per event |
| out | output | one 3.3 V pulse per rising edge of `in`, into up to 50 fF |
| vdd | supply | 3.3 V (3.0 to 3.6 V) |
| vss | supply | ground and substrate |

The cell is static CMOS with the 3.3 V devices only. It has no bias pin and draws only leakage at
rest.

| Devices | Connection | W / L (um) |
|---|---|---|
| mn1 to mn5, mp1 to mp5 | inverter chain, `in` to d1 to d5 | 2 / 2 NMOS, 4 / 2 PMOS |
| ml1 to ml5 | NMOS gate on each chain node, drain and source on vss | 8 / 3.21, two fingers |
| mna, mnb, mpa, mpb | NAND of `in` and d5 into nb, `in` on the device next to nb | 4 / 0.5 |
| mno, mpo | output inverter, nb to out | 4 / 0.5 NMOS, 8 / 0.5 PMOS |

## Delay chain

Each chain node carries a long-L NMOS gate as its load, beside the gates of the next inverter. We
chose a gate over a cap_cmim plate for two reasons. The MIM capacitance moves by 10 % with the cap
corner (bcs at ff_cold, wcs at ss_hot), in the same direction as the transistors, while the gate
capacitance moves a little the other way (16.0, 16.8 and 17.5 fF for a 2 / 2 um NMOS in strong
inversion at ss_hot, tt and ff_cold, from the tables). In a schematic prototype of five stages (not
kept), a 15 x 15 um cap_cmim load gave 22.4 ns at tt and 14.5 ns at ff_cold, a ratio of 1.54, where
a gate load gave 20.4 ns and 15.1 ns, a ratio of 1.35. The gate also holds about 4 fF/um^2 against
1.5 fF/um^2 for the MIM. Its capacitance is small below threshold, so a node that rises sees less
load than one that falls, and the sizing takes that into account (below).

The window of the width row is narrow for a delay set by transistors. The limits ask 5 to 20 ns
at every corner, and we keep 1.5 ns inside each end, so the design must stay within 6.5 to
18.5 ns, a ratio of 2.85. The drawn chain spreads by 2.1 from ff_cold to ss_hot, so the width at
tt has to sit near the middle of the window. The most room at both ends would come at about
10.9 ns. We aimed at 9.5 ns, within the 9 to 10 ns we wanted at tt, which leaves ff_cold 0.59 ns
above its margin and ss_hot 3.58 ns below its own.

## Sizing

Epitas sizes the shaper from the `cfd_pulse_shaper` section of the specification. The stage
count must be odd, because an even chain gives a delayed copy of `in` and the pulse never ends.
The inverter, NAND and output sizes are set there, and the sizing solves only the load length.

The width is estimated from the gm/ID tables. Each stage takes the gate charge that moves its
node from a rail to vdd/2, the integral of cgg over that swing for every gate on the node,
divided by the mean drain current of the device that drives it (the current at VGS = vdd and
VDS = vdd, and at VDS = vdd/2). Odd stages fall and even ones rise. At ff_cold the supply is
above the tables' 3.3 V, so the current is carried on from the edge of the table along gm and
gds. The sum of the stages leaves out the drain junctions and the wiring, so it is scaled by a
factor of 2.07 (`estimate_scale`), fitted once to the extracted width at tt. The load length is
then found by bisection for the target width at tt, on the 10 nm grid, and the sizing stops
unless every corner's predicted width lies 1.5 ns inside the locked pulse_width row.

| Corner | Predicted (ns) | Schematic (ns) | Extracted (ns) | Predicted against extracted |
|---|---|---|---|---|
| tt | 9.494 | 9.145 | 9.610 | -1.2 % |
| ss_hot | 14.580 | 14.185 | 14.923 | -2.3 % |
| ff_cold | 7.175 | 6.755 | 7.087 | +1.2 % |

The predictions are those of `epitas size` in build/sizing/cfd.json, and the simulated widths
come from `signoff sim signoff/cfd.toml shaper --corner CORNER`, with and without `--schematic`,
on the cell as committed. Extraction adds about 5 % to the schematic width. The delay from `in`
to `out` is 0.195, 0.287 and 0.150 ns extracted at tt, ss_hot and ff_cold.

The width hardly depends on the edge of `in`. On the extracted cell at tt, edges of 100 ps,
500 ps and 1 ns gave 9.610, 9.645 and 9.728 ns. `in` loads its driver with the gates of mn1, mp1,
mna and mpa, about 68 fF from the tables at tt.

## Layout

![cfd_pulse_shaper](cfd_pulse_shaper.png)

The layout planner draws the loads in a row of their own at the bottom, the logic NMOS above them
and the PMOS in the n-well on top. The cell is 1178 um^2, as `signoff run` reports it. It has no
matched devices, so our layout rules ask no pair or guard ring of it. DRC, LVS and PEX pass under
`signoff run signoff/cfd.toml --only drc,lvs,pex,rebuilt`.

## Bench

The shaper bench (`benches/shaper.sp`) raises `in` at 1 ns with a 100 ps edge and holds it high to
the end of the 41 ns run, as the latch would. `out` drives 50 fF. The bench prints pulse_width_ns
from the 50 % points of `out` and delay_ns from `in` to `out`. An edge that never comes is forced in
at the end of the run, so a chain that never ends the pulse reads about 40 ns and a dead output
reads 0 ns. Its stretch row shaper_pulse_width holds the width to 5 to 20 ns on the extracted cell
at every corner. A run takes 0.5, 0.8 and 0.7 s of CPU extracted at tt, ss_hot and ff_cold, and 0.6
s on the schematic at tt. The 50 ps step keeps both figures within 2 ps of a 2 ps reference.

## Operating point

No device of the shaper carries a designed current, so none is an analog device of the
operating-point test. With `in` low, every device that is on has no VDS, and each load gate has
its drain and source on vss. These fall below the tables' first VDS point and are listed misses:
ml1 to ml5, mn2, mn4, mnb, mno, mp1, mp3, mp5, mpa and mpb. The devices that are off (mn1, mn3,
mn5, mna, mp2, mp4 and mpo) are predicted within the test's 15 %.

## Fault

The fault delay_chain_two_stages sizes the chain for five stages and draws two. The end of the
chain then follows `in`, and `out` stays high until the reset. On a patched copy (`make cells
gds`), the extracted shaper bench read 36.9, 35.1 and 37.7 ns at tt, ss_hot and ff_cold, where
`out` rose 3.0, 4.8 and 2.2 ns after `in` and was still high at the end of the run.

## Not run

Mismatch samples were not run. The shaper was not simulated inside the channel, so the walk
bench's pulse_width figure is still to come. At ff_cold the 3.6 V supply exceeds the 3.0 V that
the model cards give for VGS and VDS of every device here, as for the other logic of the channel.
