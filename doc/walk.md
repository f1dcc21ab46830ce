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
| xarm*k* | cfd_arming | in*k* against vref, drives rst*k* | `iarm`, 10 uA from vdd into the pin for now |
| xsh*k* | cfd_pulse_shaper | so*k* to out*k*, loaded by 50 fF | |

The bias values are `.param` lines at the top of the deck. The direction and size of the arming's
bias are not settled yet, and a negative `iarm` draws the current out of the pin instead. The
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

- an `out` that never rises is timed at the end of the run (40 ns, a delay of 37 ns) and given a
  width of 0;
- an `out` that never falls is wide until the end of the run;
- a second pulse stretches the width to its own fall and shows in extra_pulses;
- a pulse that the latch sets at the release, not at the crossing, comes early and widens the
  walk;
- an `out` that is high from t = 0 rises at t = 0, a delay of -3 ns;
- a crossing of d that never comes is timed at the end of the run.

The run is 40 ns long at a 15 ps step. The latest edge at the three corners came 8.7 ns after its
pulse started (ss_hot), so a 20 ns pulse ends by 32 ns, and a pulse still high at 40 ns is wider
than the row allows. The step was chosen against a 2 ps reference, within 2 ps on each delay and 1 ps
on each walk, and costs 47.6 s of CPU a run on the schematic cells (the table and the other steps
are in `benches/README.md`).

## Stand-ins

`cfd_arming` and `cfd_pulse_shaper` are not drawn yet, and `cfd_comparator` has no idle hold yet,
so the runs below use behavioural stand-ins that are never part of the bench.

| Stand-in | File | Behaviour |
|---|---|---|
| cfd_arming | `tests/cases/walk_standins.spice` | arms when in - vref rises past 5 mV and disarms below 3.5 mV (in effect near 4.8 and 3.7 mV), with a pure delay of 3 ns and a 0.1 ns edge on rst; on a 100 mV pulse at tt rst falls 3.06 ns after in passes vref + 5 mV |
| cfd_pulse_shaper | `tests/cases/walk_standins.spice` | `in` AND NOT `in` delayed by 9.5 ns, so one 9.5 ns pulse per rising edge |
| idle hold | `tests/cases/walk_hold.spice` | 50 uA drawn out of x*k*.xcmp.pb to ground while rst*k* is high |

The 3 ns arming delay is the most the plan allows the arming discriminator, and the 40 ns run
never reaches a disarm. The width is the stand-in's own 9.5 ns, so the pulse_width figures below
show only that the measurement works. `benches/walk_corners.py` builds these decks, and pytest
runs the bench with them at tt (`tests/test_walk.py`), once as it stands and once with a shaper
whose pulse never ends, which prints widths of about 29.7 ns.

## Results

The schematic figures come from `benches/walk_corners.py` at the commit that brought this
document, on the schematic cells with the stand-ins above. The margin to each row is in
parentheses. No extracted run exists yet, because the bench needs the drawn arming and pulse
shaper. The last column is the probe of the plan (*Epitas architecture*, section *Idle state and
release*), which ran the extracted network, followers and ZCD with an ideal arming at 6.5 mV plus
3 ns and an ideal 50 uA hold at `pb`, with the pulses at vref only.

| Case | vref (V) | amplitude_walk_ps, schematic | walk at vref / +0.5 mV / -0.5 mV (ps) | risetime_walk_ps, schematic | pulse_width_ns, worst | amplitude_walk_ps, extracted | Probe at vref, extracted (ps) |
|---|---|---|---|---|---|---|---|
| tt | 0.5 | 192.1 (308) | 101.1 / 8.4 / 192.1 | 56.6 (93) | 9.5 (4.5) | not run | 135 |
| ss_hot | 0.6 | 239.6 (260) | 150.1 / 59.7 / 239.6 | 75.0 (75) | 9.5 (4.5) | not run | 179 |
| ff_cold | 0.4 | 194.1 (306) | 101.3 / 6.7 / 194.1 | 41.2 (109) | 9.5 (4.5) | not run | 130 |
| ss, -20 C, 3.0 V, wcs | 0.6 | 182.1 (318) | 92.7 / 2.5 / 182.1 | 83.2 (67) | 9.5 (4.5) | not run | 143 |
| ff, 120 C, 3.0 V, bcs | 0.4 | 385.2 (115) | 294.6 / 202.3 / 385.2 | 38.4 (112) | 9.5 (4.5) | not run | 291 |
| ss, 120 C, 3.0 V, bcs | 0.6 | 434.5 (66) | 344.4 / 252.8 / 434.5 | 38.6 (111) | 9.5 (4.5) | not run | 339 |
| ff, -20 C, 3.6 V, wcs | 0.4 | 201.7 (298) | 111.4 / 20.6 / 201.7 | 81.7 (68) | 9.5 (4.5) | not run | 140 |

The four crossings take vref at 0.6 V with ss transistors and at 0.4 V with ff, as the corners do.
The first two keep the passives that go with their transistors (wcs with ss, bcs with ff), and no
run put out a second pulse.

At tt the 100 mV pulse is the latest at every baseline. Its ZCD input crosses 98 ps later with the
baseline 0.5 mV low than at vref (4.290 against 4.192 ns), which is the baseline line of the walk
budget, and the 1 V pulse moves by 10 ps. The rise-time walk of 57 ps at tt holds 35 ps of
crossing at the ZCD input, the bend of the CR-RC pulse itself. At the three corners the
schematic walk at vref lies 29 to 34 ps below the probe's extracted figure. Wherever the passives
are wcs, or bcs at -20 C, the amplitude walk stays at or below 240 ps.

The two crossings at 120 C with bcs passives come closest to the row. There the ZCD's own delay
from the crossing to `out` spreads by 380 ps between 100 mV and 1 V (3.55 against 3.17 ns at ss,
120 C), against 149 ps at tt. It is not the release: at ss, 120 C with bcs, an arming delay of 1,
2 and 3 ns gave 337, 336 and 344 ps of walk at vref, and the same run without the hold gave
324 ps. At these two crossings the schematic walk at vref is 4 and 5 ps above the probe's
extracted one, not below it. The probe's 339 ps plus the 90 ps that the low baseline adds here
would come to about 430 ps, inside the row by about 70 ps, but only the extracted run with the
drawn arming and shaper can say. The runs with other arming delays and without the hold were made
by hand on the stand-in decks and are not part of the study script.

Between rshunt of 1e15 and 1e16 ohm no printed delay changed (they are printed to 0.01 ps), at tt
and at ff_cold, on the schematic with the stand-ins and the ideal hold (a run by hand). On the extracted
comparator the same change moves the comparator bench's fast delay by 2 to 10 ps
(`tests/test_shunt.py`), so the walk bench must be checked again on the extracted cells against
the plan's 1 ps.
