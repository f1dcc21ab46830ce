# Benches

Every bench is an ngspice deck that `signoff run signoff/cfd.toml` simulates on the RC-extracted
cell at each corner. All of them run under `.option klu` (set once in `[spice]` of
`signoff/cfd.toml`), because KLU suits the many small nodes of an extracted RC network. Each
bench takes its step and length from a reference run at tt with a 2 ps step (or, for a DC
transfer, a 0.05 uV step), and the table keeps the measured CPU of one run beside the figures it
prints.

CI is held to 100 minutes of summed CPU and 10 minutes of serial path (*Epitas architecture*,
section *Simulation budget*), and the extracted benches take most of it. A bench that would break
that envelope is redesigned before it lands.

| Bench | Deck | Cell | Analysis | Runs in CI | CPU per run, extracted (s) | CPU per run, schematic (s) | Prints |
|---|---|---|---|---|---|---|---|
| comparator | `comparator.sp` | cfd_comparator | two copies, 20 ns at a 20 ps step | 3 | 4.1 / 4.2 / 4.2 | 1.6 | delay_slow_ns, delay_fast_ns, delay_spread_ps, supply_ua |
| comparator_threshold | `comparator_threshold.sp` | cfd_comparator | DC transfer, -1 to +1 mV at 10 uV | 3 | 0.7 / 0.8 / 1.2 | 0.4 | set_threshold_mv |
| comparator_idle | `comparator_idle.sp` | cfd_comparator | two held copies under seeded noise (0.5 ns step), 200 ns at a 0.5 ns step | 3 | 10.7 / 9.1 / 9.6 | 4.7 | noise_mv, s and out peaks of each copy, idle_peak_frac |
| network | `network.sp` | cfd_attenuator, cfd_filter, two cfd_follower | four ramps, 9 ns at a 50 ps step | 3 | 2.4 / 2.1 / 3.7 | 0.8 | crossings at the follower inputs and outputs; `epitas network` adds in_error_pct, out_error_pct, in_spread_pct |
| offset | `offset.sp` | cfd_zcd, cfd_follower | two DC sweeps, 0.25 mV over +-20 mV, then 5 uV from one coarse step above the bracket (CPU from before that step was added) | 3 + 3 x 40 | 3.6 / 3.2 / 4.1, and 4.5 mean over the 123 runs | 1.1 | zcd_offset_mv |
| zcd | `zcd.sp` | cfd_zcd, cfd_follower | two copies, 20 ns at a 20 ps step | 3 | 14.3 / 13.5 / 14.4 | 2.1 | delay_slow_ns, delay_fast_ns, delay_spread_ps and the difference amplifier's part |
| zcd_bandwidth | `zcd_bandwidth.sp` | cfd_zcd, cfd_follower | AC, 40 points a decade, 1 MHz to 10 GHz | 3 | 1.7 / 1.7 / 1.8 | 0.4 | bandwidth_mhz, chain_bandwidth_mhz, diffamp_gain |
| startup | `startup.sp` | cfd_bias | op, then a 1 us supply ramp with `uic`, 20 us at a 20 ns largest step | 3 | 2.3 / 2.2 / 1.8 | 1.6 | settled_us, work_ua, the four output currents, own_ua, output_error_pct |
| shaper | `shaper.sp` | cfd_pulse_shaper | a 100 ps step on `in`, 41 ns at a 50 ps step | 3 | 0.5 / 0.8 / 0.7 | 0.6 | pulse_width_ns, delay_ns |
| walk | `walk.sp` | cfd_attenuator, cfd_filter, two cfd_follower, cfd_zcd, cfd_arming, cfd_pulse_shaper | ten channel copies, 36 ns at a 50 ps step | 3 + 3 at 3.3 V | about 200 at tt (below) | 47.6 at a 15 ps step, with stand-ins for cfd_arming and cfd_pulse_shaper | delay and crossing of each pulse, extra_pulses, walk at each baseline, amplitude_walk_ps, risetime_walk_ps, pulse_width_ns (ten, worst first) |

CPU is the user time of ngspice alone (one thread) at tt / ss_hot / ff_cold, from runs of the
decks as `signoff run` writes them, at the commit that split the comparator bench. signoff's own
work (extraction, LVS, the deck set-up) comes on top and is part of the CI figure in each closing
note.

## Choice of step and window

The comparator bench used to hold three copies for 120 ns at a 10 ps step, only so that a creep of
0.02 mV/ns could reach the set threshold. It took 219 s of CPU a corner on the extracted cell with
the default solver and 62 s with KLU. It is now two benches.

The delay copies are released at 2 ns and their ramps cross zero at 11.56 ns, so 20 ns leaves
twice the slowest delay after the crossing. On the extracted cell at tt (after the mirror copies
were resized):

| Step | delay_slow_ns | delay_fast_ns | delay_spread_ps | CPU (s) |
|---|---|---|---|---|
| 2 ps (reference) | 4.00869 | 3.87382 | 134.875 | 31.6 |
| 20 ps (kept) | 4.00910 | 3.87433 | 134.771 | 4.1 |

The tolerance was 2 ps on each delay and 3 ps on the spread. Before the resizing, on the same
window, 10 ps and 20 ps gave the delays within 0.1 and 0.4 ps of the reference, and 50 ps missed
by 3.1 ps. The new deck (20 ns, 20 ps) against the old one (120 ns, 10 ps), both under KLU, moved
the spread by 0.06, 0.07 and 0.09 ps at tt, ss_hot and ff_cold.

The set threshold comes from a DC transfer with the latch released, read where the inverter output
`s` crosses vdd/2. At tt a 10 uV step gives 0.0164 mV against 0.0168 mV with a 0.05 uV step, inside
the tolerance of 0.02 mV. A 50 uV step missed the reference by 0.014 mV and was not taken.

The old creep figure held the creep's lag. Three creeps from -0.1 mV on the extracted cell at tt,
before the resizing, gave 0.1815, 0.0618 and 0.0212 mV at 0.02, 0.005 and 0.00125 mV/ns. The lag
falls as the rate to the power 0.78, and a fit of that form puts the zero-rate threshold at
0.0003 mV, against 0.0043 mV from the DC transfer of the same netlist (0.0027 mV at a 0.05 uV
step). The 0.19 mV that the old bench printed was almost all lag.

The network bench's ramps start at 1 ns and cross about 4 ns later at tt (5 ns at ss_hot), and
the follower outputs 0.2 ns after that, so 9 ns leaves room at every corner. On the extracted
cells at tt:

| Step | in_t25_a100_ns | out_t25_a1000_ns | CPU (s) |
|---|---|---|---|
| 2 ps (reference) | 4.03213 | 4.25320 | 39.2 |
| 50 ps (kept) | 4.03218 | 4.25324 | 2.4 |

Every crossing lies within 0.06 ps of the reference. On the earlier filter layout, 20 and 100 ps
gave 0.01 and 0.2 ps. `epitas crossing`, which pytest runs on the schematic cells, holds twelve
copies of the network at each corner and took 2.5 s a corner at its 20 ps step, within 0.1 ps of a
2 ps step.

The ZCD's delay bench keeps the comparator bench's window and step. On the extracted ZCD at tt:

| Step | delay_slow_ns | delay_fast_ns | delay_spread_ps | CPU (s) |
|---|---|---|---|---|
| 2 ps (reference) | 4.55967 | 4.43730 | 122.371 | 131 |
| 10 ps | 4.55986 | 4.43736 | 122.500 | 39 |
| 20 ps (kept) | 4.56025 | 4.43776 | 122.489 | 14.3 |
| 50 ps | 4.56197 | 4.44073 | 121.244 | 13.9 |

20 ps keeps each delay within 0.6 ps and the spread within 0.12 ps. 50 ps moves the fast delay by
3.4 ps, over the 2 ps tolerance, and costs as much under the shared load of that run. The
bandwidth bench at 40 points a decade reads 366.95 MHz at tt against 366.86 MHz at 400 points.

## Offset search

The offset rows take 123 runs of the offset bench in CI, so its cost counts most. The plan asks at
most 5 s of CPU a run under KLU, the figure that the plan's simulation budget takes. Four forms were run over the same 123 extracted decks (four
runs at a time on the eight cores, which puts 10 to 30 % on each run's CPU against a run alone):

| Form | Reads to | CPU per run, mean / median / most (s) | What it changed |
|---|---|---|---|
| 1 mV, 20 uV and 0.4 uV, upwards | 0.4 uV | 5.0 at tt alone | three sweeps, three cold ops |
| 1 mV, then 20 uV over the bracket, upwards | 10 uV | 4.0 / 3.8 / 11.0 | one sweep less; some ff_cold samples fall into gmin stepping where a 1 mV step crosses the switching point |
| 0.25 mV, then 5 uV over the bracket, upwards | 0.5 uV | 4.5 / 4.3 / 11.7 | no gmin stepping inside the first sweep; a few tt and ss_hot samples slow where the released latch regenerates inside the fine sweep |
| 0.25 mV, then 5 uV over the bracket, downwards (kept) | 0.5 uV | 4.5 / 4.2 / 12.5 | the latch is set from the first point on and never regenerates; the slow runs left are ff_cold samples whose cold ops need gmin stepping at the comparator's stage-1 tail |

Run alone, the kept form takes 3.6, 3.2 and 4.1 s at tt, ss_hot and ff_cold. One run in five is
still over 5 s, and these are mismatch samples whose first op of a sweep reports a singular matrix
at the comparator's `t1` and goes through dynamic gmin stepping (1 to 2 s each). The default solver
converges them without it but takes about 60 s a run. The downward sweeps read the threshold with
the latch set, and at ff_cold sample 34 that differs from the upward reading by 11 uV. The 123 runs
take 9.3 CPU minutes, inside the plan's 10.

## KLU against the default solver

The old comparator bench (three copies, 120 ns, 10 ps step) on the extracted cell, before the
mirror copies were resized, run by `signoff sim` with and without `klu`:

| Corner | Solver | delay_slow_ns | delay_fast_ns | delay_spread_ps | set_threshold_mv | CPU (s) |
|---|---|---|---|---|---|---|
| tt | default | 3.86632 | 3.72546 | 140.854 | 0.187864 | |
| tt | KLU | 3.86629 | 3.72543 | 140.863 | 0.187864 | |
| ss_hot | default | 4.30851 | 4.18283 | 125.679 | 0.223919 | |
| ss_hot | KLU | 4.30849 | 4.18281 | 125.679 | 0.223919 | |
| ff_cold | default | 3.58574 | 3.44278 | 142.960 | 0.182735 | |
| ff_cold | KLU | 3.58568 | 3.44272 | 142.960 | 0.182735 | |
| all three | default | | | | | 656 |
| all three | KLU | | | | | 186 |

The CPU is the user time of the whole `signoff sim` command over the three corners, about 219 s
and 62 s a corner.

On the new delay bench at tt the default solver takes 12.7 s and KLU 4.1 s, with the spread
0.01 ps apart.

## Cost of what is to come

| Run | Schematic (s) | Extracted (s) | Factor |
|---|---|---|---|
| comparator bench as split, tt, KLU | 1.62 | 4.11 | 2.5 |
| old comparator bench (three copies, 120 ns), tt, KLU | 19.7 | 62 | 3.1 |
| 1.5 us, one comparator, quiet input, 1 ns step | 1.08 | 2.79 | 2.6 |
| 1.5 us, one comparator, seeded trrandom of 0.7 mV at a 1 ns step through a 250 MHz pole | 6.64 | 16.9 | 2.5 |

The noisy run costs about six times the quiet one, so noise belongs only in the windows that
decide. The last two rows ran the comparator with its latch released and a differential input of
`trrandom(2 1n 0 0.7m)` behind a 637 ohm and 1 pF pole, at tt under KLU, before the mirror copies
were resized. The plan's estimates used a factor of 2.9 from extraction and 7.9 s for the noisy
schematic run; these runs give 2.5 to 3.1 and 6.6 s.

The startup bench times a settling of about 1 us in a 20 us run, so its step is set against a
reference at a 0.5 ns largest step rather than 2 ps. On the extracted cfd_bias at tt:

| Largest step | settled_us | CPU (s) |
|---|---|---|
| 0.5 ns (reference) | 1.01275 | 63.7 |
| 20 ns (kept) | 1.01400 | 2.3 |

The tolerance is one kept step, 20 ns, against the 10 us row. The run's length is twice the row,
so that a reference that never settles prints a figure that fails it.

The shaper bench raises `in` at 1 ns and holds it to the end, as the comparator's reset latch
does. Its 41 ns leave twice the 20 ns width row after the edge, so a chain that never ends the
pulse reads about 40 ns and fails the row. On the extracted cell at tt:

| Step | pulse_width_ns | delay_ns | CPU (s) |
|---|---|---|---|
| 2 ps (reference) | 9.61170 | 0.19444 | 7.0 |
| 20 ps | 9.61111 | 0.19487 | 1.0 |
| 50 ps (kept) | 9.61010 | 0.19524 | 0.8 |
| 100 ps | 9.60668 | 0.19567 | 0.4 |

The tolerance was 2 ps on both figures. 50 ps keeps the width within 1.6 ps and the delay within
0.8 ps, and 100 ps misses the width by 5.0 ps. Most of a run's CPU is the loading of the models.

The walk bench's pulses start at 3 ns. On the extracted cells at tt the outputs rise 9.4 to
9.7 ns after their pulse starts, and at ss_hot up to 11.5 ns, so a pulse of the row's full 20 ns
has ended by 34.5 ns. The run stops at 36 ns, so a pulse that is still high then is at least
21.5 ns wide and fails the row, and an edge that never comes is timed at 36 ns.

The step was set on the extracted cells at tt, with the drawn pulse shaper and comparator and the
behavioural arming of `tests/cases/walk_standins.spice` (3 ns of delay), which costs the same as a
small cell. The runs were made by hand from the deck that `benches/walk_corners.py` builds, with
the extracted netlists of `signoff extract`. CPU is one thread.

| Step (max step), length | Largest delay error (ps) | amplitude_walk_ps | risetime_walk_ps | CPU (s) |
|---|---|---|---|---|
| 2 ps, 40 ns (reference) | | 235.663 | 65.964 | 2250 (wall, two threads) |
| 15 ps, 40 ns | 0.6 | 235.912 | 65.919 | 528 (wall, three runs at once) |
| 15 ps (50 ps), 34 ns | 4.7 | 236.111 | 66.476 | 184 (wall, two threads) |
| 30 ps, 34 ns | 1.6 | 235.789 | 65.837 | 240 |
| 50 ps, 34 ns (kept, run to 36 ns) | 5.0 | 233.990 | 67.429 | 192 |
| 15 ps (100 ps), 34 ns | 12.3 | 232.025 | 62.914 | 151 |
| 100 ps, 34 ns | 15.0 | 231.556 | 58.964 | 118 |

The tolerance was 2 ps on each walk, the figures that the rows judge. At 50 ps every delay comes
2.9 to 5.0 ps late, so most of the error is common to all pulses and leaves the walks within
1.7 ps. A maximum step of 100 ps misses the rise-time walk by 7 ps. `.option trtol=20` saved only
2 % at 50 ps, because the maximum step and not the truncation error sets the step count. The
operating point alone takes about 26 s. On the schematic cells with the stand-ins of that time, the
same comparison had kept 15 ps (47.6 s a run), within 2 ps on each delay and 1 ps on each walk.

The walk bench prints no supply figure. Its bias currents come from ideal sources, while the
supply_current row is meant for the top cell with cfd_bias in it, so the three runs at 3.3 V that
signoff adds for that row print nothing for it until then.
