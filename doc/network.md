# Attenuator, filter and followers

The channel takes two passive paths from `in`. The attenuator is a divider of equal rppd units
from `in` to `vref`, tapped at `att`, so that `att - vref` is the fraction f = 0.75 of
`in - vref`. The filter is one rppd unit from `in` to `flt` and a cap_cmim from `flt` to `vref`,
a first-order low pass of tau = 1 ns. Each path drives a PMOS source follower whose body sits on
its own source in an n-well of its own, so the two followers have no body effect and the same
gain. The difference amplifier, still to be drawn, takes the two follower outputs.

For a linear ramp the attenuated path is f A t / tr and the filtered path
A (t - tau (1 - exp(-t/tau))) / tr, so they cross where (1 - f) x = 1 - exp(-x) with x = t / tau.
A ramp much longer than tau crosses at tau / (1 - f), 4 ns here, and the exact root is 3.92 ns.
The crossing depends on neither A nor tr, which is the point of the constant fraction
discriminator ("Design and Characterization of a Monolithic Non-delay Line Constant Fraction
Discriminator", section "Design of Monolithic CFD Circuit").

| Cell | Pin | Direction | Meaning |
|---|---|---|---|
| cfd_attenuator | in, vref | input | pulse and its baseline |
| | att | output | vref + f (in - vref), Thevenin resistance f (1 - f) R |
| | vss | supply | substrate and p+ ring |
| cfd_filter | in, vref | input | pulse and its baseline, the capacitor's bottom plate on vref |
| | flt | output | in through the low pass, the capacitor's top plate |
| | vss | supply | substrate and p+ ring |
| cfd_follower | in | input | att or flt |
| | out | output | in + VSG, about 1.26 V at rest at tt |
| | ibias | input | 25 uA drawn out of the pin, into the current source's diode |
| | vdd, vss | supply | 3.0 to 3.6 V, ground |

## Sizing

Epitas sizes the three cells from `spec/cfd.yaml`. The attenuator takes the least number of equal
units, up to 20, whose ratio is exactly f: one above `att` and three below for 0.75, 7 and 13 for
0.65, 3 and 17 for 0.85. The fraction therefore rests on matching and not on the sheet
resistance. The units are placed in one row, the upper ones spread among the lower ones, with a
dummy at each end. The total of 5 kohm follows from the noise budget.

The filter capacitor is 2 pF, set by kT/C, as two square cap_cmim units, because the kit's
generator draws at most 30 um a side. The follower's gate loads the attenuator's Thevenin
resistance and gives the attenuated path a delay tau_a of its own. To first order the crossing is
then (tau_f - f tau_a) / (1 - f), so Epitas sets tau_f = tau + f tau_a and sizes the filter
resistor from it.

The follower's input capacitance is the gate-drain overlap, which loads the input whole, plus
(1 - gain) of the intrinsic gate capacitance, because the source and body follow the gate. The
overlap is a quantity of its own in the gm/ID tables (PSP keeps it apart from cgg). An AC run of
the sized follower at tt gives 32.06 fF against the 32.02 fF that the sizing takes
(`tests/test_follower.py`). Taking cgg alone would have given 1.4 fF.

| Quantity at tt | Value |
|---|---|
| attenuator unit | rppd 2 x 9.4 um, 1250 ohm |
| attenuator | 5001 ohm, f = 0.75, Thevenin 938 ohm |
| follower input capacitance | 32.0 fF |
| tau_a | 30 ps |
| tau_f | 1.0225 ns |
| filter resistor | rppd 2 x 3.62 um, 503 ohm |
| filter capacitor | 2 x cap_cmim 25.77 x 25.77 um, 2.0005 pF |

The follower is sized for a gm/ID of 10 at L = 0.5 um, 176 um in 22 fingers of 8 um (88 um^2 of
gate). Its current source is a 1:6 PMOS mirror of 45 um units at a gm/ID of 12, which keeps the
source in saturation with the input at vref + 1 V at vdd = 3.0 V. The copies sit at a larger VSD
than their diode, so they carry 160 uA rather than 150 uA. Epitas sizes the follower for the
current they give and checks both devices in saturation at rest and the source at the pulse
peak, at every corner with that corner's vref.

| Corner | vref (V) | out at rest (V) | Current (uA) | gm (mS) | Gain | Input capacitance (fF) | Source headroom at rest (V) | At vref + 1 V (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.5 | 1.261 | 159.9 | 1.61 | 0.9915 | 32.0 | 1.89 | 0.90 |
| ss_hot | 0.6 | 1.329 | 156.6 | 1.32 | 0.9912 | 30.8 | 1.49 | 0.50 |
| ff_cold | 0.4 | 1.138 | 164.3 | 1.82 | 0.9916 | 33.4 | 2.33 | 1.34 |

The headroom is VSD less vdss of the current source, from the tables (`epitas size`, design
record in `build/sizing/cfd.json`). An ngspice op of the cell at ss_hot gives 1.495 V at rest and
0.505 V at vref + 1 V (`tests/test_follower.py`). Each follower draws 185 uA with its diode. The operating-point
test holds the tables' gm, gds and sid of every follower device to 15 % of ngspice `op`.

## Crossing time

`epitas crossing` (and `tests/test_crossing.py`) sizes the network for f = 0.65, 0.75 and 0.85
and for the spec's own fraction, applies linear ramps at both ends of the spec's amplitude and
rise ranges (0.1 and 1 V, 25 and 35 ns) to the schematic cells with both
followers and 100 fF on each follower output, and times the zero crossing of `flt - att` and of
the two follower outputs from the ramp's start. The prediction is tau / (1 - f) with tau and f of
the sized network at the corner's rppd sheet, cap_cmim area capacitance and temperature. Each
crossing must lie within 10 % of it, and the input crossings of one corner and fraction must
spread by less than 2 % over A and tr. The ranges below are over the four ramps.

| Corner | f | tau (ns) | tau/(1-f) (ns) | Exact root (ns) | Inputs (ns) | Error | Outputs (ns) | Error |
|---|---|---|---|---|---|---|---|---|
| tt | 0.65 | 0.9988 | 2.854 | 2.653 | 2.624 to 2.625 | -8.0 % | 2.759 to 2.763 | -3.3 % |
| tt | 0.75 | 0.9999 | 4.000 | 3.920 | 3.912 to 3.913 | -2.2 % | 4.094 to 4.102 | +2.5 % |
| tt | 0.85 | 0.9998 | 6.666 | 6.657 | 6.646 to 6.647 | -0.3 % | 6.900 to 6.915 | +3.7 % |
| ss_hot | 0.65 | 1.2200 | 3.486 | 3.241 | 3.205 to 3.205 | -8.1 % | 3.376 to 3.381 | -3.1 % |
| ss_hot | 0.75 | 1.2209 | 4.884 | 4.787 | 4.766 to 4.766 | -2.4 % | 4.994 to 5.004 | +2.5 % |
| ss_hot | 0.85 | 1.2202 | 8.135 | 8.124 | 8.093 to 8.093 | -0.5 % | 8.404 to 8.423 | +3.5 % |
| ff_cold | 0.65 | 0.8083 | 2.310 | 2.147 | 2.127 to 2.127 | -7.9 % | 2.236 to 2.239 | -3.2 % |
| ff_cold | 0.75 | 0.8097 | 3.239 | 3.175 | 3.181 to 3.181 | -1.8 % | 3.330 to 3.336 | +3.0 % |
| ff_cold | 0.85 | 0.8101 | 5.401 | 5.394 | 5.408 to 5.409 | +0.2 % | 5.625 to 5.637 | +4.4 % |

Every case passes. The inputs follow the exact root within 1.1 %, and most of the -8 % at
f = 0.65 is the gap between the root and the asymptote, which is why the design keeps f at 0.65
or more. The outputs come 0.13 to 0.27 ns after the inputs. Both followers delay their paths
alike, so d(t) as a whole moves later and keeps its shape. A test also recomputes tau at ss_hot
by hand from the unit sizes, the corner's 286 ohm/sq and 1.65 fF/um^2 and 120 C (1.2209 ns).

The transient runs to 1.5 times the latest prediction at the corner, so an output at the 10 %
limit with the follower delay on top still falls inside it, and each measure opens at a quarter
of its own prediction. A case with no crossing in that window is reported with its corner,
fraction, ramp and prediction, and fails. The swapped formula tau / f puts the prediction at
1.33 ns for f = 0.75, every case then reads as no crossing, and the `crossing_formula_swap` fault
in `signoff run` shows that `make crossing` fails.

Two other specifications run the same test in pytest: fraction 0.7 with tau 1.5 ns
(`tests/cases/cfd_f70_tau15.yaml`) and fraction 0.8 (`tests/cases/cfd_f80.yaml`). At tt their
own fraction crosses at 4.792 to 4.793 ns at the inputs and 4.988 to 4.997 ns at the outputs for
the first, against a prediction of 5.003 ns, and at 4.957 to 4.958 ns and 5.172 to 5.183 ns for the
second, against 4.997 ns. A separate calculation of the same networks gave 4.79 and 4.99 ns, and
4.96 and 5.17 ns, and the test holds each ramp to 2 % of those.

## After extraction

The `network` bench of `signoff/cfd.toml` drives the drawn and RC-extracted attenuator, filter
and two followers with the four ramps at f = 0.75, and `epitas network` compares its crossings
with the same prediction at the run's corner. The three rows are our own stretch rows.

| Corner | tau/(1-f) (ns) | Inputs (ns) | Error | Outputs (ns) | Error | Input spread |
|---|---|---|---|---|---|---|
| tt | 3.9996 | 4.032 to 4.033 | +0.8 % | 4.243 to 4.253 | +6.3 % | 0.010 % |
| ss_hot | 4.8835 | 4.900 to 4.901 | +0.4 % | 5.164 to 5.177 | +6.0 % | 0.010 % |
| ff_cold | 3.2387 | 3.289 to 3.289 | +1.6 % | 3.467 to 3.475 | +7.3 % | 0.011 % |

The rows allow 10 % either way and a spread of 2 %, so all three are met (`signoff run
signoff/cfd.toml` at the merge of the filter's wide leads). Extraction moves the input crossing
by 0.12 ns at tt, and the filter's rppd heads give most of it. The filter was first drawn with
single cuts on its plate leads and 0.3 um tracks. That added 14 to 26 ohm in front of each plate
and head and put the crossing 0.19 ns late with the filter alone extracted (the outputs then
missed the row at ff_cold by 11.1 %). A series resistance to a plate leaves the delay at `flt`
almost unchanged, but one in the rppd path adds about 8 ps per ohm. The leads now have arrays of
cuts and the tracks of `in`, `flt` and `vref` are 1.5 um wide, which leaves 4.3 and 4.9 ohm at the
two heads, most of it inside the generator's head (one row of six poly contacts). With the filter
alone extracted the crossing is 3.971 ns against 3.912 ns on the schematic.

## Layout

Each cell sits inside a p+ ring tied to vss. The attenuator's units stand in one row (dummy, b,
b, a, b, dummy), and the series links run on metal3 tracks above and below the row. The filter
places its rppd unit and dummies in a row under the two capacitors. Each plate leaves from the
side nearest the cell's axis through a wide lead with arrays of cuts (3 x 2 TopVia1, 7 x 3 Via4
and Via3) onto 1.5 um tracks in the channel between the rows, so `flt` stays short. The follower has two n-wells: the current
source's, tied to vdd, holds the six copies nested around the diode with a dummy at each end, and
the follower's own, tied to `out`, holds mf between two dummies. A p+ strip tied to vss runs
between the wells, which lie 1.84 um apart (NW.b1 asks 1.8 um).

| Cell | Area (um^2) | Wiring (fF) |
|---|---|---|
| cfd_attenuator | 370.3 | 25.7 |
| cfd_filter | 2558.0 | 35.6 |
| cfd_follower | 1668.1 | 154.7 |

![cfd_attenuator](cfd_attenuator.png)

![cfd_filter](cfd_filter.png)

![cfd_follower](cfd_follower.png)

## Open points

The n-well of the follower spans the cell's width like the vdd well, so its junction to the
substrate loads `out` more than mf needs. A well fitted to mf's row would about halve it, and
its ring ties would then sit under the stub columns of the wider mirror row.

The drc of `signoff` reported no violation for a probe of the follower drawn from a copy of the
planner with its two n-wells 0.96 um apart and no p+ strip between them, although NW.b1 asks
1.8 um between wells on different nets. The spacing is therefore held only by the planner and its
tests (`tests/test_layout.py`), and the pending row `epitas:tool:nwell_spacing` keeps it open.
