# Epitas

Epitas sizes, draws and signs off timing front ends on IHP SG13G2 with the 3.3 V devices only
(sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim). A YAML specification goes in, and sized SPICE
netlists, Magic Tcl layout scripts and GDS come out. The first block is the non-delay-line constant
fraction discriminator (CFD) of "Design and Characterization of a Monolithic Non-delay Line Constant
Fraction Discriminator for In-house Nuclear Physics Experiments with CPDA at VECC" (section "Design
of Monolithic CFD Circuit"). The cells drawn so far are the comparator, `cfd_comparator`
(`doc/comparator.md`), the attenuator, filter and source follower in front of the zero-crossing
detector, `cfd_attenuator`, `cfd_filter` and `cfd_follower` (`doc/network.md`), and the
zero-crossing detector itself, `cfd_zcd`, which holds the difference amplifier `cfd_diffamp` and the
comparator (`doc/zcd.md`), the constant-gm bias reference with its start-up latch, `cfd_bias`,
which feeds the bias pins of all of them (`doc/bias.md`), and the pulse shaper,
`cfd_pulse_shaper`, which turns the comparator's rising edge into one pulse of about 10 ns
(`doc/pulse_shaper.md`).

## Use

On a fresh machine two commands do all the set-up:

    make          # virtual environment, gm/ID tables, sizing, netlists, layout and GDS for spec/cfd.yaml
    make check    # the test command: the build above, pytest, make check-layout and signoff run signoff/cfd.toml

`make cells` copies freshly built netlists into `cells/`, which is committed, and is the only step
that writes there. `make characterise`
runs the comparator's own benches (delays, and the set threshold from a DC transfer) at the three
corners on the extracted cell, with the per-node spread and the hand calculation; `signoff run`
judges the same benches as two stretch rows. The startup bench ramps the supply of the extracted
`cfd_bias` from zero and times its settling against the working point that an op solves apart,
for the locked `startup` row. The comparator's idle bench keeps `rst` high under seeded noise. The
walk bench runs ten copies of the channel, one for each CR-RC pulse, for the locked walk and
pulse-width rows (`doc/walk.md`). Until `cfd_arming` is drawn in main, signoff cannot run it, and
`benches/walk_corners.py` runs it with a behavioural arming at the corners and crossings.
`make crossing` times the crossing of a linear ramp on
the sized network at every corner against tau/(1-f), which pytest also runs. It sizes the network
afresh for f = 0.65, 0.75 and 0.85 and for the spec's own fraction, and ramps it over both ends of
the spec's `rise_ns` and `amplitude_v` ranges. Its window follows the latest predicted crossing. `benches/README.md`
gives each bench's step, window and CPU. `make picture` renders each cell's GDS to
`doc/<cell>.png` with KLayout in the kit's layer colours.

`make check-layout` runs our own layout rules on the built GDS, as `rules/cfd.toml` lists them for
each cell. The p+ guard ring of the comparator and of the difference amplifier must be closed
around every gate (the comparator's tap strip across the middle may be cut, the outer ring not).
The gates of each input pair, inp and inn, must share one centroid within the tolerance set
there, in x and in y, with a dummy gate on vss or vdd at each end of their row. The rules find
the cells inside `cfd_zcd` too. Every cell that `make gds` builds must be listed there, with no
checks if none apply.

| Step | Command | Output |
|---|---|---|
| gm/ID tables | `epitas gmid` | `build/gmid/{nmos,pmos}_<corner>.npz` |
| sizing | `epitas size` | `build/sizing/cfd.json` |
| netlists | `epitas netlist` | one `.spice` a cell in `build/cells` (`--out` for another folder) |
| layout | `epitas layout` | `build/layout/<cell>.tcl` (Magic); a cell of cells such as `cfd_zcd` places the GDS of its cells and wires them in a channel at their side |
| GDS | `make gds` (Magic, then `layout/extblock.py` adds the EXTBlock that Magic leaves off rppd) | `build/gds/<cell>.gds`; make stops on any error in the Magic log, and the old GDS is removed first |
| layout rules | `make check-layout` (`rules/layout_rules.py rules/cfd.toml` on every GDS) | a line for each check, and exit 1 on a failure |
| comparator benches | `epitas characterise [--schematic]` | a table of figures at the three corners |
| crossing test | `epitas crossing` | the linear-ramp crossings against tau/(1-f), for f = 0.65, 0.75, 0.85 and the spec's own |
| network figures | `epitas network` | run by `signoff` after the network bench: crossing errors at the run's corner |
| pair balance | `epitas balance [--netlist FILE] [--json]` | a table of both halves of every differential pair, from `signoff extract` |

The design inputs are in `spec/cfd.yaml`. The limits are never retyped there: they are read from the
locked `signoff/cfd.limits.toml`. That file also sets each corner's `vref`, which every bench and the
sizing take, and the spec's `vref_range_v` must hold all of them. A key that no step reads is
refused.

### Another specification

Every step takes `--spec` and `--build`, before or after the command, and `make` takes `SPEC`:

    make gds SPEC=tests/cases/cfd_f80.yaml
    .venv/bin/python -m epitas.cli size --spec tests/cases/cfd_f80.yaml --build build-f80

The sizing in `build/sizing/cfd.json` records the path and content hash of the spec it came from.
`make` sizes again whenever `SPEC` names another file or its content has changed, whatever the
files' dates. `epitas netlist`, `layout`, `characterise`, `network` and `balance` stop with an error
when the sizing came from another spec, so run `epitas size` first when calling them by hand.
`epitas crossing` sizes its own network from the spec each time. The committed `cells/` and the
sign-off belong to `spec/cfd.yaml`, so `make cells` and `make check` are run with it.

### Cores

`make JOBS=2` sets the number of ngspice runs that `epitas gmid` and `epitas characterise` start at
once (their `--jobs`). Left empty, gmid starts one a core and characterise one a corner. Every
ngspice run is single-threaded.

## Tools

The flow needs ngspice, Magic, netgen and KLayout, the IHP SG13G2 kit under `PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from
`signoff run signoff/cfd.toml` counts as signed off. Rows that are not met yet, and cells, faults
and tests not built yet, are listed in `signoff/pending`, which CI prints.
