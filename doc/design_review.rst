Design review
=============

The CFD channel times each pulse with a bistable latch that an arming discriminator releases at
the start of the pulse and resets after it, and that sets at the zero crossing of d(t). The first
table lists the eight findings of *Design review of the CFD plan*, the second lists three cases
that a second review of the plan found by reading, with no simulation, and the third lists the
six findings of the review of the first comparator and of the revised plan. The fourth lists the
six findings of the third review, which covers the comparator as built, the release of the latch
and the simulation budget, and the fifth the five findings on the idle hold of the drawn channel.
Each row names the section of *Epitas architecture* that carries the
fix and the bench, test or run that covers it or will cover it.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 14 8 30 30 15 10

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - 1
     - Slope and lobe taken before the difference amplifier's pole
     - blocking
     - Behind a 60 MHz pole a 100 mV, 25 ns pulse reaches the latch at 0.86 mV/ns instead of
       1.3 mV/ns, which puts walk at 564 to 675 ps and jitter at 97 to 116 ps at tt. The jitter
       prediction missed by a factor of 1.7.
     - The stages from the subtraction to the latch give 250 MHz or more, every budget is taken at
       the latch input with a noise bandwidth of pi/2 times f3dB, and the noise density is held to
       7.1 nV/rtHz with a 5 kohm attenuator and more follower and pair gm (*Timing model*,
       *Budgets*).
     - walk and jitter benches, jitter prediction test
     - the zcd_bandwidth stretch row holds 334 to 426 MHz after extraction at the three corners
       (*Zero-crossing detector* in doc/zcd.md), but through the comparator's chain the extracted
       ZCD gives 140 to 181 MHz; the walk and jitter benches and the jitter prediction test are
       not built yet
   * - 2
     - Pulse shaper timed the wrong edge
     - blocking
     - A latch that rests high is pulled low by the lobe for 4.9 ns and set again at the crossing.
       The shaper then gives a 4.9 ns pulse that starts at the lobe, with 670 ps of walk.
     - The latch rests low and stays reset until the arming discriminator releases it, so the
       shaper sees one rising edge per event (*The CFD channel*).
     - walk bench (pulse_width of each pulse), rearm bench
     - not built yet
   * - 3
     - Re-arming depended on the offset
     - blocking
     - The lobe clears the hysteresis by only 0.31 to 0.80 mV against a ZCD sigma near 1.4 mV, so
       21 to 38 % of channels never fire again at 100 mV. A 100 mV pulse within 390 to 610 ns of a
       1 V pulse is lost.
     - An arming discriminator at vref + 5 mV resets and releases the latch. The rows rearm and
       rearm_mismatch judge it and the datasheet states the dead time (*The CFD channel*,
       *Specification and corners*).
     - rearm bench at three corners and 40 samples
     - not built yet
   * - 4
     - Planted faults crashed the walk bench instead of failing a row
     - serious
     - A half-width device on the side that lowers the threshold leaves the latch unset, and two
       delay stages leave the output high. A ``.measure`` then fails and the run is void, which
       catches nothing.
     - Every bench prints a finite figure and times a missing edge at the end of the run. The
       planted half-width device is the one that raises the set threshold (*Benches*,
       *Sign-off and CI*).
     - the six ``[[fault]]`` entries
     - four of the six faults are built and caught (crossing_formula_swap, cmim_terminal_open,
       guard_ring_gap, comparator_half_width_offset), and the offset bench reads a ZCD that never
       switches as the end of its range. The patches of comparator_half_width_walk and
       delay_chain_two_stages are written, and the walk bench prints a finite figure for a dead,
       stuck or endless output (``tests/test_walk.py``), but both faults wait for the walk bench
       in sign-off, which waits for the arming discriminator
   * - 5
     - Headroom window 0.1 V short and baseline range never simulated
     - serious
     - A 1 V pulse at vref = 0.6 V with \|Vgs\| = 1.1 V reaches 2.7 V, which leaves nothing for the
       follower source at vdd = 3.0 V. At vref = 0.4 V with a fast PMOS the rest common mode is
       1.2 V, below the difference amplifier's 1.4 V floor.
     - vref is a corner parameter, 0.6 V at ss_hot and 0.4 V at ff_cold. The difference
       amplifier's input range starts at 1.1 V or lower, and the crossing study includes sf at
       vref = 0.4 V (*Specification and corners*).
     - every row at the three corners, crossing study
     - every bench takes vref from its corner; the follower sizing checks the source headroom at
       the pulse peak and the difference amplifier sizing its range down to 1.1 V at the three
       corners (doc/network.md, doc/zcd.md); the crossing study is not run yet
   * - 6
     - Noise-driven rows changed from run to run
     - serious
     - With 30 pulses the jitter figure has 13 % one-sigma error, so a correct design fails a 25 %
       tolerance 5.7 % of the time, and a 4.4-sigma hysteresis gives 5 to 17 % false-trigger
       failures. ngspice 45 also ignores the seed for trnoise.
     - The gating benches use seeded Gaussian trrandom sources with 60 pulses in CI, the jitter
       prediction test uses 300 crossings, and the arming threshold sits at 35 times the rms noise
       (*Benches*, *Invariant tests*).
     - jitter and baseline benches, jitter prediction test
     - not built yet
   * - 7
     - CI time budget did not bound a 2-core run
     - minor
     - 100 CPU minutes and a 25 minute serial path come to 62.5 minutes on 2 cores, over the
       60 minute limit.
     - CI is held to 100 CPU minutes and 10 minutes of serial path, which come to 55 minutes on
       2 cores, and each issue reports both (*Sign-off and CI*). The review's first fix of 80 and
       15 minutes was replaced by these figures when the plan was revised.
     - CI timing
     - reported in each closing note
   * - 8
     - Wrong safe-operating claim for the hv devices
     - minor
     - The model cards limit VGS and VDS to 3.0 V and VDB and VSB to 1.6 V, with the check switched
       off. At vdd = 3.6 V every inverter is over the first limit.
     - The text is corrected. One run with the check switched on lists in the datasheet each
       device over the card limits (*Budgets*).
     - safe-operating run in the corner study
     - not built yet

In the comparator cell ``cfd_comparator``, the part of finding 2 built so far, the reset latch
rests low while rst is high and sets on the first rising decision, which gives one rising edge per
release.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 14 8 30 30 15 10

   * - No.
     - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - 1
     - Noise on the pulse tail re-arms the latch
     - serious
     - The tail of a 1 V, 25 ns pulse passes vref + 5 mV about 370 ns later at about 0.1 mV/ns, so
       0.14 mV rms noise can cross the arming threshold several times. Each crossing resets and
       releases the latch, which sets at once because d(t) is about +1.3 mV on the tail, and out
       pulses again.
     - The arming cell gets about 1.5 mV of hysteresis, arming at 5 mV and disarming near 3.5 mV.
       The rearm bench applies the seeded noise so that pulse_errors counts extra tail pulses
       (*The CFD channel*, *Benches*).
     - rearm bench with seeded noise
     - not built yet
   * - 2
     - A baseline error of a few mV locks the channel
     - blocking
     - If the CR-RC shaper in front of the channel rests 6 mV above vref, the arming discriminator
       stays armed and d(t) rests at +1.5 mV. The latch sets once and is never reset.
     - The pin table states a baseline tolerance of ``in`` against vref, for example +-1 mV, and
       the rearm run is made at both ends of it. The shaper output is referenced to vref and held
       within that tolerance with its offset (*The CFD channel*, *Second block: CSA and CR-RC
       shaper*).
     - rearm bench at both ends of the baseline tolerance
     - not built yet
   * - 3
     - The startup row can pass with a dead reference
     - serious
     - Measured against the reference's own final value, settled_us reads about 1 us when the beta
       multiplier stays off at zero current.
     - The startup bench measures settling into a stated band around the working bias current,
       taken from a separately solved operating point that is checked to be non-zero, and prints
       the end of the run when the band is never reached (*Benches*).
     - startup bench, dead-reference case in tests/test_bias.py
     - met: the extracted ``cfd_bias`` settles 1.01 us after the start of the ramp at the three
       corners (signoff run). With its start-up latch removed by a patch on a copy of the
       netlist, the op still finds 20.0 uA at tt, but the ramp leaves the core at zero current and
       the figure is the run's length, 20 us (doc/bias.md)

Review of the first comparator and of the revised plan
------------------------------------------------------

The first comparator was drawn and extracted, and its own delay spread turned out to be the
largest term of the walk. A probe on the schematic found the cure, the plan was revised, and one
reviewer read the revised plan against the requirements. The comparator figures below come from
``signoff run`` (the comparator bench on the RC-extracted cell) and ``make characterise`` at the
commit that closes the preamplifier-chain issue, as listed in *cfd_comparator*.

.. list-table::
   :header-rows: 1
   :widths: 3 14 8 30 30 15 10

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - 12
     - The walk budget left out the comparator's own delay spread
     - blocking
     - The paper's comparator, drawn and extracted, spread its delay by 1.59 ns at tt, 1.88 ns at
       ss_hot and 1.40 ns at ff_cold between 6.75 and 67.5 mV/ns, three times the whole 500 ps
       walk row. Its buffer node integrates a ramp, so the delay goes as the square root of
       1/slope. The budget held only 115 ps of latch regeneration.
     - Three rppd-loaded NMOS stages ahead of the PMOS-loaded pair, a decision ratio of 0.5 and a
       walk budget built around the comparator's spread, within 600 uA (*The CFD channel*,
       *Timing model*, *Budgets*).
     - comparator bench in ``signoff run`` at every corner (stretch rows comparator_delay_spread
       and comparator_set_threshold); walk bench
     - comparator rows met after extraction; walk bench not built yet
   * - 13
     - The extraction allowance assumed the old square-root law
     - serious
     - The chain's remaining spread is saturation recovery, which the plan put at about 13 ps per
       fF on each node. At the old extraction ratio the ss_hot spread would be 403 ps.
     - At most 5 fF of wiring on each chain node, the chain extracted as soon as it is drawn, and
       mirrored local routing (*Layout*).
     - comparator bench after RC extraction; chain wiring from ``signoff extract``
     - spread met after extraction with 12 to 16 fF on each node, because the spread grows far
       less than 13 ps per fF. The 5 fF wiring limit is withdrawn by finding 18
   * - 14
     - The level-sensitive latch sets at release, not at the crossing
     - serious
     - At idle d(t) is zero, so the decision is high at random. On a 1 V pulse the arming fires
       81 ps in, before the lobe has passed the comparator's delay, and a latch released at once
       sets several ns early.
     - The plan no longer waits for a release delay. A switched idle current holds the
       comparator low while the channel is idle and is removed at the arming (finding 22). Early
       pulses are counted by the rearm bench and held at zero by the rearm_early row (*The CFD
       channel*, *Idle state and release*).
     - rearm bench (rearm_early)
     - not built yet
   * - 15
     - The arming reset level can fall below the baseline
     - serious
     - With 1 mV of offset sigma a -3 sigma arming sample resets at 0.5 mV, and with ``in`` resting
       1 mV above vref it resets only on a rare noise dip, which loses the pulses after it.
     - Arming offset sigma of at most 0.5 mV; the pin table gives the 3.5 mV reset level
       (*Budgets*).
     - rearm_mismatch at both ends of the baseline tolerance
     - not built yet
   * - 16
     - The comparator bench overdrove its stages
     - minor
     - The ramps started at 3 ns times the slope, while the lobe of the CFD sits 1.56 ns ahead of
       the crossing, so the stages limited harder than in the channel.
     - The ramps start at 1.56 ns times the slope (*Timing model*).
     - ``benches/comparator.sp``
     - done
   * - 17
     - The decision stage no longer regenerates
     - minor
     - At a cross-coupled to diode ratio of 0.5 the loop gain is 0.5, so the paper's regenerative
       stage only adds gain.
     - Stated as a departure from the paper, with the NOR latch holding the decision. A loop gain
       just above 1 stays the alternative if its hysteresis at the ZCD input stays below 0.1 mV.
     - *cfd_comparator*, section *Decision stage*, with both variants run on the schematic
     - done

Third review of the comparator, the release and the simulation budget
----------------------------------------------------------------------

The comparator was signed off with its preamplifier chain at a delay spread of 126 to 143 ps after
RC extraction, and one figure of the previous review turned out wrong (finding 18). The plan was
then revised around the comparator's absolute delay and a simulation budget, and findings 19 to 23
come from a reading of the revised plan against the requirements.

.. list-table::
   :header-rows: 1
   :widths: 3 14 8 30 30 15 10

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - 18
     - The extraction allowance of finding 13 was wrong
     - minor
     - The chain's 81 fF of wiring added 47 ps to the spread at tt, under 1 ps per fF rather than
       13 ps per fF on each node. Five drawn layouts all stayed above 5 fF a node, and the spread
       met its row anyway.
     - The 5 fF limit is withdrawn and the spread itself is the target, with 230 ps of the walk
       as the comparator's share (*Timing model*).
     - comparator bench in ``signoff run`` at every corner (stretch row
       comparator_delay_spread)
     - done. The spread after RC extraction is 126 to 143 ps at the three corners, and
       comparator_delay_spread now allows at most 230 ps. The pending row of the comparator cell
       is dropped
   * - 19
     - The noisy benches did not fit in CI
     - blocking
     - On the schematic comparator a 1.5 us run with a 1 ns trrandom source took 7.9 s, and
       extraction multiplied the comparator bench's cost by 8.7 under the default solver. The
       rearm bench came to at least 98 CPU minutes over its 43 runs and the 20 us baseline to
       915 s a run, about 230 CPU minutes in all against a budget of 100.
     - Every bench runs under ``.option klu``, takes its step and length from a reference run and
       applies noise only in the windows that decide. The baseline row is counted on the arming
       discriminator and the latch, jitter is taken from copies, and each bench's measured CPU is
       held against the budget before it lands (*Benches*, *Simulation budget*).
     - the bench cost table, CI CPU in each closing note
     - in part. Under ``.option klu`` the extracted comparator bench gives the same delays to
       0.06 ps and the same set threshold to six digits at all three corners, for 62 s of CPU a
       corner against 219 s with the default solver. Split into a 20 ns delay window at a 20 ps
       step and a DC transfer for the set threshold, it takes about 5.5 s a corner at tt. The
       rearm, baseline and jitter benches are not built yet
   * - 20
     - rearm_early could not see an early release
     - serious
     - At ss_hot, with the baseline 1 mV high and a release delay of 3.5 ns, the latch sets on
       the idle decision at about 3.7 ns. That is only 0.6 ns ahead of the crossing at 4.34 ns,
       so a count of pulses more than 1 ns ahead of the crossing stays at 0 while the true edge
       is due at 8.5 ns.
     - A pulse counts as early when ``out`` rises less than the comparator's fastest delay less
       1 ns after the crossing, which is 2.44 ns with the comparator as built. The row's limit
       stays at 0 (*Budgets*, *Benches*).
     - rearm bench (rearm_early)
     - the locked row's text now carries this definition, and the rearm bench is not built yet
   * - 21
     - The baseline tolerance cost walk that no budget held
     - serious
     - At DC d = (1 - f)(in - vref), so a baseline 1 mV high acts as a 0.25 mV ZCD offset. A
       100 mV pulse then crosses 185 ps early and a 1 V pulse 19 ps early, which is 167 ps of
       walk, and the walk bench ran only at vref.
     - The tolerance is narrowed to +-0.5 mV, which costs 84 ps and has its own line in the walk
       budget. The walk bench runs the 0.1 and 1 V pulses at both ends of it (*The CFD channel*,
       *Timing model*, *Benches*).
     - walk bench
     - fix in the plan, walk bench not built yet
   * - 22
     - The release window was narrower than stated
     - serious
     - With each pulse paired with its own lobe and arming, a baseline 0.5 mV low and a +3 sigma
       arming sample, the release delay must lie between about 4.2 and 6.1 ns (+-13 %). At
       ff_cold a 100 mV pulse at 35 ns rise arms at 1.39 ns, and with a 6.3 ns delay it is
       released at 8.2 ns, after its true edge at 8.0 ns.
     - A switched current worth about 5 mV at the ZCD input holds the comparator low while idle
       and is removed at the arming (finding 24 moved it after the chain). The lobe then keeps the
       comparator low until the crossing, so no release delay is needed (*Idle state and
       release*). A schematic probe with an ideal CFD difference ahead of the comparator gave
       128 ps of comparator walk with the current and 132 ps without. With 140 uV rms of seeded
       noise on a 100 mV pulse the free comparator fired 2.84 ns ahead of the crossing, while the
       held one timed it as before.
     - walk and rearm benches (charge injection and kickback of the removal), rearm_early
     - the hold is built in cfd_comparator and the walk bench is written; run by hand on the
       extracted cells with a behavioural arming at 3 ns it gave 234 to 409 ps of amplitude walk
       over the corners and crossings (``doc/walk.md``). The rearm bench is not built yet
   * - 23
     - The dead time and the rearm run were misquoted
     - minor
     - The arming resets at 3.5 mV, not 5 mV, which is 387 ns after a 1 V pulse and up to 448 to
       627 ns in a -3 sigma sample at a raised baseline. The last 100 mV pulse of a 1.5 us run
       resets after the run ends, so its tail is never tested.
     - The dead times are restated for the +-0.5 mV tolerance (387 to 600 ns after a 1 V pulse).
       The rearm bench places pulses at 0, 500 and 1000 ns and runs to 1.36 us (*Idle state and
       release*, *Benches*).
     - rearm bench, datasheet
     - fix in the plan, rearm bench and datasheet not built yet

Fourth review: the idle hold on the drawn channel
-------------------------------------------------

An ideal arming and an ideal hold current were put on the RC-extracted attenuator, filter,
followers and ZCD and driven with CR-RC pulses of 0.1 to 1 V. The hold at the first chain stage
failed there, so the plan moved it after the chain (finding 24), and one sentence on the chain's
bandwidth had two readings (finding 25). A reading of the revised plan with the same drawn cells
gave findings 26 to 28.

.. list-table::
   :header-rows: 1
   :widths: 3 14 8 30 30 15 10

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - 24
     - The idle current at the first chain stage cost walk at a slow arming
     - serious
     - With 12 uA drawn out of ``c1b`` and ``rst`` falling 3 ns after the input passes the
       3 sigma arm level of 6.5 mV, the amplitude walk was 450, 354 and 677 ps at tt, ss_hot and
       ff_cold against the 500 ps row, and the removal kicked back into ``dp`` and ``dn`` by up
       to 150 ps. Without any hold two of four pulses at tt fired at the release.
     - The hold moves after the chain. About 50 uA, more than the 40 uA tail, is drawn out of
       ``pb`` of the PMOS-loaded pair, so it holds against any chain state, and the same case
       gave 135, 179 and 130 ps. A bleed of tens of nA keeps ``pa`` off leakage while the chain
       rests low (*Idle state and release*).
     - walk bench on the drawn cells, ``tests/test_shunt.py`` on the comparator and walk benches
     - the hold (50 uA, steered by ``rst``) and bleeds of about 0.3 uA on ``pa`` and ``pb`` are
       built in cfd_comparator and signed off with RC extraction. The shunt test passes on the
       comparator bench (extracted) and on the walk bench (schematic). The bleeds raised the
       comparator's spread to 179, 216 and 168 ps (``doc/comparator.md``). The walk bench cannot
       run in sign-off until the arming discriminator is merged
   * - 25
     - The chain's bandwidth was read against the 250 MHz of the plan
     - minor
     - The plan asked 250 MHz of the linear stages up to the latch input. Through the
       comparator's chain the extracted ZCD gives 140 to 181 MHz, which reads as a miss if the
       decision stage is taken as the latch input.
     - The 250 MHz belongs to the difference amplifier. Four poles that give 150 MHz together
       keep 1.29 mV/ns against 1.35 with one pole at 250 MHz in the ideal channel model, and the
       jitter bench judges the real slope (*Timing model*).
     - zcd_bandwidth row, jitter bench
     - zcd_bandwidth met at every corner after extraction (334 to 426 MHz, ``signoff run``);
       jitter bench not built yet
   * - 26
     - Early releases in mismatch samples start at a smaller offset
     - minor
     - Extracted, ff_cold, 100 mV at 25 ns, arming at 5 mV plus 1 ns: the drawn lobe is about
       1.6 mV deep. With +1.25 mV at the ZCD input ``out`` rises 2.28 ns after the crossing, an
       early pulse, and with +1.0 mV 3.18 ns against 3.55 ns, which rearm_early does not count.
       About a fifth of the samples are affected, not 8 %.
     - The rearm bench also counts pulses whose delay falls more than 0.2 ns below the corner's
       nominal delay. Both counts over the 40 samples go in the datasheet, and an offset trim of
       the ZCD is left to a later release (*Budgets*).
     - rearm bench, datasheet
     - fix in the plan, rearm bench and datasheet not built yet
   * - 27
     - The hold costs about 140 uA, not 50
     - minor
     - At ss_hot with the chain on the lobe side and the hold on, ``m4`` carries 87.8 uA, ``m6``
       copies 88.0 uA into ``xb`` (39.6 uA without the hold) and ``m11`` 75.0 uA (35.6 uA
       without).
     - The budget carries 140 uA for the hold, an idle total of about 1690 uA under 2 mA, and
       the walk bench takes its quiescent figure with the hold on (*Budgets*).
     - walk bench (supply_current)
     - the hold is built; held at zero input, the comparator draws 573, 562 and 583 uA at 3.3 V
       (tt, ss_hot, ff_cold, extracted idle bench) against 456 uA before the hold, so the hold
       costs about 117 uA at tt. The walk bench prints no supply figure until the top cell
       exists
   * - 28
     - The walk budget used the ideal slope
     - minor
     - At ff_cold the baseline at +0.5 and -0.5 mV moves the 100 mV crossing at ``dp`` and ``dn``
       by 225 ps and the 1 V crossing by 21 ps, so the drawn slope is 1.11 mV/ns, not 1.35. The
       baseline line of the budget becomes 101 ps, a 0.1 mV offset 81 ps, and the table 512 ps.
     - The budget lines use the drawn slope and the systematic offset of the ZCD is held to
       0.05 mV, which brings the table to 472 ps (*Timing model*).
     - our stretch row zcd_systematic_offset on the offset bench, walk bench at both baseline
       ends
     - zcd_systematic_offset met at every corner after extraction (the offset bench in
       ``signoff run``, -0.022 to -0.013 mV); walk bench not built yet
