# Walk bench

The walk bench times the whole channel, from the input pulse to the output pulse, over the
amplitudes and rise times of the specification. It holds one copy of the channel for each pulse, all
in one transient, and gives the locked rows amplitude_walk, risetime_walk and pulse_width their
figures. Each copy has its own input, so a copy that fires at the wrong time or not at all cannot
disturb another.

## Channel copy

Every copy is the channel as the top cell will wire it, with ideal bias currents in place of
`cfd_bias`. The cells are instantiated by name, so `signoff` puts the schematic or the extracted
netlist in.

| Instance | Cell | Connections | Bias |
|---|---|---|---|
| xatt*k* | cfd_attenuator | in*k* to the corner's vref, output att*k* | |
| xflt*k* | cfd_filter | in*k* to vref, output flt*k* | |
| xfa*k*, xff*k* | cfd_follower | att*k* to oa*k*, flt*k* to of*k* | 25 uA drawn out of each ibias pin |
| x*k* | cfd_zcd | inp = of*k*, inn = oa*k*, so d(t) = v_filter - v_att; rst*k*, output so*k* | 25 uA into ibias_amp and 20 uA into ibias_cmp, from vdd |
| xarm*k* | cfd_arming | in*k* against vref, drives rst*k* | `iarm`, 10 uA drawn out of the pin |
| xsh*k* | cfd_pulse_shaper | so*k* to out*k*, loaded by 50 fF | |

The bias values are `.param` lines at the top of the deck. `iarm` is written as a current from vdd
into the pin, so its negative value draws the arming's 10 uA out of it. The
supply_current row belongs to the top cell, where `cfd_bias` feeds the channel, so this bench
prints no supply figure.

## Stimulus

Each input rests at its baseline from t = 0 and carries one CR-RC pulse from 3 ns on,

    v(t) = base + A (t'/tp) exp(1 - t'/tp),  t' = t - 3 ns,  tp = rise / 0.571

where rise is the 10 to 90 % time, so a 25 ns rise gives tp = 43.8 ns. The arming therefore starts
idle from the operating point, and the comparator starts held.

| Copy | A (V) | Rise (ns) | Baseline | Name in the figures |
|---|---|---|---|---|
| 1 to 4 | 0.1, 0.2, 0.5, 1 | 25 | vref | t25_a100, t25_a200, t25_a500, t25_a1000 |
| 5, 6 | 1 | 30, 35 | vref | t30_a1000, t35_a1000 |
| 7, 8 | 0.1, 1 | 25 | vref + 0.5 mV | t25_a100_high, t25_a1000_high |
| 9, 10 | 0.1, 1 | 25 | vref - 0.5 mV | t25_a100_low, t25_a1000_low |

The two ends of the baseline tolerance act as a ZCD offset of +-0.125 mV (*Epitas architecture*,
section *The CFD channel*), so they are timed as well as the pulses at vref.

## Figures

A pulse's delay runs from its start to `out` rising through vdd/2. The control block of the deck
reads every sample of `out`, so it also sees what a `.meas` would miss.

| Figure | Printed | Meaning |
|---|---|---|
| delay_*name*_ns | once per copy | pulse start to the first rise of `out` |
| crossing_*name*_ns | once per copy | pulse start to the first rising zero crossing of of - oa later than 1 ns into the pulse (d at the ZCD input) |
| extra_pulses | once per copy | rising edges of `out` less one: 0 for a good copy, -1 for a dead one |
| walk_vref_ps, walk_high_ps, walk_low_ps | once each | latest less earliest delay among the 25 ns pulses at that baseline |
| amplitude_walk_ps | once | the largest of the three, judged by amplitude_walk (at most 500 ps) |
| risetime_walk_ps | once | latest less earliest delay of the 1 V pulses at 25, 30 and 35 ns, judged by risetime_walk (at most 150 ps) |
| pulse_width_ns | ten times | first rise to last fall of `out`, judged by pulse_width (5 to 20 ns); the value farthest outside the window, or nearest its edge, comes first |

A run always prints a finite value for each figure, so a faulty channel fails a row instead of
voiding the run:

- an `out` that never rises is timed at the end of the run (36 ns, a delay of 33 ns) and given a
  width of 0;
- an `out` that is still high when the run ends is taken as wide as the whole run (36 ns), because
  a pulse that rose late could otherwise read below 20 ns although it never ends;
- a second pulse stretches the width to its own fall and shows in extra_pulses;
- a pulse that the latch sets at the release, not at the crossing, comes early and widens the
  walk;
- an `out` that is high from t = 0 rises at t = 0, a delay of -3 ns;
- a crossing of d that never comes is timed at the end of the run.

The run is 36 ns long at a 50 ps step. On the extracted cells the latest rising edge came 11.5 ns
after its pulse started (ss_hot, 100 mV with the baseline 0.5 mV low), so every pulse within the
row has ended by 34.5 ns, and a pulse still high at 36 ns is at least 21.5 ns wide. The step was chosen on the extracted cells
at tt against a 2 ps reference, within 2 ps on each walk, and costs about 140 to 190 s of CPU a run
(the table and the other steps are in `benches/README.md`).

## Arming stand-in

The channel's cells are all drawn except `cfd_arming`, so signoff cannot run the bench yet (its
rows report no value), and the runs below take a behavioural stand-in for the arming alone. The
pulse shaper and the comparator, with its own idle hold and bleeds, are the drawn cells.

| Stand-in | File | Behaviour |
|---|---|---|
| cfd_arming | `tests/cases/walk_standins.spice` | arms when in - vref rises past 5 mV and disarms below 3.5 mV (in effect near 4.8 and 3.7 mV), with a pure delay of 3 ns and a 0.1 ns edge on rst; on a 100 mV pulse at tt rst falls 3.06 ns after in passes vref + 5 mV |

The 3 ns delay is the most that the plan allows the arming discriminator, and the run never reaches
a disarm. `benches/walk_corners.py` builds these decks on the schematic cells, and pytest runs the
bench with them at tt (`tests/test_walk.py`), once as it stands and once with a copy of the shaper
whose NAND takes an even chain node (`tests/cases/shaper_even_chain.patch`), so that its pulse never
ends. That copy prints a worst width of 36 ns, the whole run, which fails the row. With the
width taken up to the end of the run instead, it had read 17.9 ns and passed.

## Results

The extracted columns come from runs by hand of the bench at its 50 ps step, on the netlists that
`signoff extract` gives for the attenuator, filter, follower, ZCD and pulse shaper, with the arming
stand-in. The schematic figures come from the same decks on the schematic cells, at the earlier 15 ps step. The
margin to each row is in parentheses. The last column is the probe of the plan (*Epitas
architecture*, section *Idle state and release*), which ran the extracted network, followers and
ZCD with an ideal arming at 6.5 mV plus 3 ns and an ideal 50 uA hold, with the pulses at vref only.

| Case | vref (V) | amplitude_walk_ps, extracted | walk at vref / +0.5 mV / -0.5 mV, extracted (ps) | risetime_walk_ps, extracted | pulse_width_ns, worst, extracted | amplitude_walk_ps, schematic | Probe at vref, extracted (ps) |
|---|---|---|---|---|---|---|---|
| tt | 0.5 | 234.0 (266) | 140.9 / 45.2 / 234.0 | 67.4 (83) | 9.95 (4.95) | 181.9 | 135 |
| ss_hot | 0.6 | 272.1 (228) | 179.6 / 85.4 / 272.1 | 89.6 (60) | 15.43 (4.57) | 233.5 | 179 |
| ff_cold | 0.4 | 240.0 (260) | 141.6 / 41.4 / 240.0 | 45.9 (104) | 7.34 (2.34) | 191.9 | 130 |
| ss, -20 C, 3.0 V, wcs | 0.6 | 238.0 (262) | 148.1 / 55.4 / 238.0 | 93.9 (56) | 10.11 (4.89) | | 143 |
| ff, 120 C, 3.0 V, bcs | 0.4 | 377.3 (123) | 280.4 / 181.1 / 377.3 | 46.0 (104) | 13.72 (6.28) | | 291 |
| ss, 120 C, 3.0 V, bcs | 0.6 | 408.9 (91) | 309.2 / 203.9 / 408.9 | 43.2 (107) | 15.43 (4.57) | | 339 |
| ff, -20 C, 3.6 V, wcs | 0.4 | 231.5 (269) | 142.3 / 51.0 / 231.5 | 87.5 (63) | 7.34 (2.34) | | 140 |

Every figure here is without mismatch. With mismatch, the walk of a single sample at tt goes far past
500 ps, because each 0.1 mV of offset at the ZCD input moves a 100 mV pulse by about 70 ps
(`doc/zcd.md`), and the followers' mismatch adds to the ZCD's own.

The four crossings take vref at 0.6 V with ss transistors and at 0.4 V with ff, as the corners do.
The first two keep the passives that go with their transistors. No run put out a second pulse or a
pulse at the release. A run took 135 to 144 s of CPU with four runs on the machine at once.

The 100 mV pulse is the latest at every baseline, and the baseline 0.5 mV low adds about 90 ps to
it, as the walk budget has it. At vref the extracted walk lies within 6 ps of the plan's probe at
the three corners (141, 180 and 142 against 135, 179 and 130 ps), with the drawn hold in place of
the ideal one. The two crossings at 120 C with bcs passives come closest to the row. There the
ZCD's own delay from the crossing to `out` spreads most, as the schematic runs with the earlier
stand-ins had shown, and the low baseline brings the walk to 377 and 409 ps.

With the cfd_arming of the branch that this issue built (not merged, schematic, bias drawn out of
its pin at 10 uA), the same bench on the schematic cells gave 706, 672 and 1056 ps of amplitude
walk at tt, ss_hot and ff_cold. Its `rst` falls 5.3 ns after a 100 mV pulse at 25 ns rise passes
vref + 5 mV (4.0 ns on a 1 V pulse), so the hold is still on when the crossing reaches the pair.
The arming's delay, not the rest of the channel, is what the walk rows wait for.

Between rshunt of 1e15 and 1e16 ohm no delay moves by 1 ps on the schematic cells at tt
(`tests/test_shunt.py`, the walk case). On the extracted comparator bench the same comparison moves
nothing either, now that the bleeds hold `pa` and `pb`. On the extracted cells with the arming
stand-in at tt (a run by hand of the deck above), every delay moved by 0.01 ps or less.
