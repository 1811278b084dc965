Design review
=============

The plan was reviewed before any circuit work by reading and hand calculation (R1 to R9), the
first cut was reviewed from its netlists and waveforms (F1 to F3), and the layout plan was
reviewed before the core was drawn (L1 to L6). The plan of the two later modes, power-down and
the 500 pF range, was reviewed by reading and hand calculation before their circuits (M1 to M5).
The power-down as built was reviewed from its netlists and review runs on the extracted core (W1
to W5), and the plan of its defined start by reading and hand calculation (D1 to D5). The defined
start and the 500 pF range as built were reviewed from their netlists, waveforms and review runs
in decks of an integrator's kind (P1 to P7), and the plan of the drop-in work by reading (S3).
Each finding below gives the failing case, its severity, the fix, and the test or run that
covers it now. Figures are from ``signoff run`` of both configurations on the extracted core, or
on the schematic or from the model where the entry says so. Every finding on what is built has a
cover, and where a cover is partial, the entry says what is left out.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 22 41

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover and status
   * - R1
     - The gate node of M8 and M9 is a pole of its own. At L = 1 to 1.8 um it falls to two to six
       times the unity frequency, and the phase margin drops to 40 degrees at tt.
     - Serious
     - 1:4 mirror at L = 0.5 um, pole at least ten times the unity frequency. Stage 3 takes its
       gain from M10's length.
     - Covered. The stage3 bench holds out and prints mirror_pole_mhz (149 MHz at tt, 129 MHz at
       worst, with the g8 clamp of power-down and M9b's gate on the node, 107 MHz at worst with
       load_range high) against a project row of at least 80 MHz at every corner. The loop bench prints
       gain_margin_db (row of at least 10 dB) and f180_mhz at every corner. The smallstep bench
       prints the overshoot on a 10 mV step (row of at most 5%), which is 0% at every corner.
   * - R2
     - Equation (1) reads the unity frequency 7 to 23% away from the full network, so a model built
       on it fails model_ugf.
     - Serious
     - The model solves the whole small-signal network from block simulations.
     - Covered. The model (frostdrive/model/) solves the six-node network by nodal analysis with
       values from block simulations of the leaf cells (schematic) and the extracted wiring. The
       model bench runs the extracted transistors' loop beside it, and model_ugf is met at every
       corner: the model's unity frequency is 0.96 to 1.09% from the transistors' (``signoff
       run`` of the models configuration). tests/test_model.py holds the solver to ngspice .ac
       of the same network of ideal elements for five sets of values, one with a doublet under
       the unity frequency, within 1% and 1 degree, catches a doubled capacitance and a swapped
       transconductance, and shows the limit of equation (1). The fault cc1_half_area, CC1 at
       half its area in the comp cell, fails model_ugf.
   * - R3
     - On a falling step M9 cuts off and the output undershoots 70 to 90 mV. Power-up peaks too.
     - Serious
     - Keeper beside M7, M14 at 10 uA, falling edge budgeted on its own.
     - Partly covered. The step bench probes n1, n2 and the follower on the extracted core and
       prints overshoot_mv, undershoot_mv and n2_low_ns at every corner (81 mV and 239 ns at
       tt, 100 mV at ff_hot, 104.6 mV at the crossing of slow hot transistors with
       best-case passives in doc/crossings.md). The power-up overshoot that the same mode caused
       is gone since the supply-ready detector holds run until the pair has its headroom:
       powerup_overshoot is 0.37 to 0.59 mV (see W3), and 0.35 to 0.52 mV with pd held high
       while the supply ramps (powerup_pd_overshoot, see M2).
       The fix did not remove the undershoot, whose cause is in doc/failures.md (see F1).
       Settling still holds at every corner and crossing. The datasheet names the undershoot and
       the power-up overshoot for the user.
   * - R4
     - The n2 pole falls to three or four times the unity frequency at ff_hot and at slow hot
       transistors with best-case passives, where the phase margin nears 55 degrees.
     - Serious
     - C(n2) at most 100 fF, gm2 at least 400 uA/V at tt, loop judged by gain margin and the
       -180 degree frequency.
     - Covered. The stage3 bench prints cn2_ff (89 to 94 fF on the schematic, row of at most
       100 fF at every corner) and gm2_ua_v (432 uA/V at tt, row at tt, 354 uA/V at ss_hot), and
       the wiring bench holds the extracted wiring of n2 to 15 fF (14.2 fF, see L1). On the
       extracted core the loop holds 77.5 degrees and 15.3 dB at the worst locked corners, and
       at the crossing of slow hot transistors with best-case passives 77.2 degrees and
       17.8 dB, and at fast transistors, 3.0 V and 105 C 77.3 degrees and 17.4 dB, recorded in
       doc/crossings.md (``make crossings``). Every row judged at every corner holds at the
       crossings, so none is kept as a corner of CI.
   * - R5
     - The mirror adds more offset than budgeted, 3 sigma of 5.1 to 5.3 mV.
     - Minor
     - 80 um2 mirror devices, budget of 6 mV for mean plus 3 sigma.
     - Covered. M3 and M4 are 82 um2, and the 50-sample offset bench gives 5.44 mV for mean plus
       3 sigma (schematic). The model's offset budget (``make budgets``, doc/budgets.md) splits
       the sigma device by device from the kit's mismatch constants: the pair gives 53% of the
       variance and the mirror 47%, and the budget's 1.62 mV sigma is 5.1% under the samples'
       1.71 mV, within the 10% standard error of a sigma from 50 samples. No run turns mismatch off in one block, since no cell carries such a switch;
       the budget stands in for split runs.
   * - R6
     - At ss_cold with -40 C thresholds and the pair's well on vdd, the common-mode ceiling drops
       to 1.69 V.
     - Minor
     - Pair well tied to its common source, M11 overdrive at most 0.25 V.
     - Covered. The operating bench runs the buffer at inputs of 1.0 and 1.5 V at every corner and
       prints vds less vdsat of M11, M1, M2 and M14 (row of at least 0.1 V). The least margin is
       0.50 V, on M11 at ss_cold, and M11's overdrive is 0.21 to 0.25 V.
   * - R7
     - A delivering source reads a negative current, so the supply row would pass by its sign.
     - Minor
     - Print -i(vdd) and magnitudes.
     - Covered. The supply measurement averages -i(vdd), with tests on a negative supply trace,
       and the hold bench prints absolute errors.
   * - R8
     - The doublet row mixed condition (4) with the zeros, and the n2 rule tested the wrong thing.
     - Minor
     - Condition (4) and the zeros given apart, gain margin and f180 budgeted.
     - Covered. The loop bench prints gain_margin_db and f180_mhz at every corner (gain margin
       15.3 to 19.1 dB at 200 pF, 13.7 dB at worst at 160 and 240 pF). The model bench prints
       the network's poles and zeros at every corner
       beside the transistors' gain margin and f180: at tt the intermediate poles are a pair at
       18.0 MHz and the compensation zeros sit at 14.9 and 21.6 MHz. At every corner the zeros
       lie within 0.74 to 1.32 times the intermediate pair, and the lower zero at 1.98 (ss_cold)
       to 3.58 (ff_hot) times the unity frequency. The model's gain margin is 0.1 to 1.1 dB below
       the transistors'.
   * - R9
     - The falling-edge budget left out n1's step and the follower's recovery.
     - Minor
     - Separate budgets for each edge, with the n1 step and the follower in the model's slewing.
     - Covered. The step bench reports each edge at every corner (falling edge 302 to 455 ns).
       The model's settling slews each edge on its own and adds, ahead of the falling edge, the
       rise of n1 that M10 needs (166 to 246 mV) and the follower's drop, 60 to 88 ns in all. It
       prints each edge beside the transistors' at every corner: the rising edge within 9%, the
       falling edge 84 to 122 ns short, because it does not follow the undershoot of F1.
       ``make spread`` records both over the corners and 30 mismatch samples (doc/spread.md).
   * - F1
     - A 0.5 V falling step undershoots 76 mV at tt and up to 94 mV at ff_hot, and n2
       stays near ground for 231 ns, because n1 must rise for M10 to sink the slewing current.
     - Serious
     - None in the plain topology without cost to a row. The undershoot is printed and named in
       the README and the datasheet.
     - Covered as a printed figure. The step bench prints undershoot_mv and n2_low_ns at every
       corner on the extracted core (81.1 mV at tt, 100.3 mV at ff_hot).
   * - F2
     - At 50 pF the gain margin falls to 3.7 dB at ff_cold on the schematic, so a missing or small
       decoupling capacitor would ring.
     - Serious
     - Loop rows at 160 and 240 pF at every corner, and a recorded load sweep from 50 to 500 pF.
     - Covered. The rows ugf_load, phase_margin_load and gain_margin_load hold at every corner on
       the extracted core (13.7 dB at worst, 160 pF at ff_cold). doc/load_sweep.md records
       1.7 dB at ff_cold and 50 pF on the extracted core, under the 10 dB of the 200 pF row, as it is. It gates nothing,
       since the specification names 200 pF.
   * - F3
     - The loop was judged at one input level.
     - Minor
     - The loop rows run at inputs of 1.0 and 1.5 V too.
     - Covered. The rows ugf_input, phase_margin_input and gain_margin_input hold at every corner
       on the extracted core (77.1 degrees and 15.2 dB at worst).
   * - L1
     - The n2 budget was spent, and the stage3 bench, built from block schematics, could not see
       the drawn wiring of n2.
     - Serious
     - The wiring bench reads the capacitors on n2 from the extracted netlist, held to the 15 fF
       that the rows were met with, and the crossings run again on the extracted core.
     - Covered. The first drawn core gave 16.4 fF and missed. With M6 over M5, M13 beside M6 and
       n2 reduced to two Metal2 buses and one riser it gives 14.2 fF (row n2_wiring). The
       crossings in doc/crossings.md are on the extracted core.
   * - L2
     - The layout script draws from its own sizes, so a planted cell fault could not move a row
       of the drawn core.
     - Serious
     - The circuit fault is aimed at a bench of block schematics.
     - Covered. The fault m7_double_width sets M7 at twice its width in the output cell, and the
       n2 capacitance row of the stage3 bench reads 121 to 129 fF against 100 fF.
   * - L3
     - A lost tie strip fails nothing, since the ties on the other side still hold LU.b.
     - Serious
     - The layout fault is the pair's well on vdd instead of its common source.
     - Covered. The fault pair_well_on_vdd draws the pair in the well of M11, and LVS finds tail
       shorted to vdd.
   * - L4
     - The loop bench probed an inner net that is not labelled in the drawn top cell.
     - Minor
     - The loop bench probes only out and inn. n1, n2 and fol are labelled in the top cell for the
       step bench.
     - Covered. The loop bench no longer probes g8, and the stage3 bench prints the mirror pole.
   * - L5
     - Offset and noise are rows of the schematic, and the operating bench reads devices by name,
       but every bench that instantiates frost_drive moves to the extracted netlist.
     - Minor
     - A schematic twin, frost_drive_twin, with the seven instances and the wire loads.
     - Covered. The offset, noise and operating benches instantiate the twin.
   * - L6
     - A core configuration that lists only frost_drive has no subcircuits for its instances.
     - Minor
     - signoff/frost_drive_core.toml lists the seven blocks with no layout and gives frost_drive its
       GDS.
     - Covered. LVS of the core matches, and the configuration ends SIGNOFF PASS.
   * - M1
     - A clamp of n1 to ground in power-down dumps CC1's charge into the load, CC1 V(n1) / (CL +
       CC1) = 19.5 mV at tt and 24 mV at ss_cold, against an entry budget of 10 mV.
     - Serious
     - n1 is never clamped. The bias is clamped off, g8 is clamped to vdd, and M7 and M10 are cut
       by switches in series with their sources, so n1 and CC1 keep their charge.
     - Covered. The pd bench holds 1.25 V on 200 pF and gives pd_entry, 4.3 to 6.1 mV over the
       corners (row of at most 10 mV), and pd_droop, 0.34 to 0.54 mV in 100 us (row of at most
       2 mV). The wake bench prints the entry excursion of buffers holding 1.0, 1.25 and 1.5 V,
       6.2 mV at worst (ss_hot). The pd bench probes g8, which sits at vdd at every corner, and
       n1, which falls by 61 to 80 mV as pd rises. That fall is CC2 carrying the follower's drop,
       not a clamp, and the release delay of M2 takes it back. At the crossings the entry is
       6.0 mV at worst (doc/crossings.md).
   * - M2
     - Released from ground, n1 is owed 4.8 pC, and the output moves by about dV(n1) (CC1 + C(n1)
       + CC2) / CC1 when M9 and M10 return. fol falls through CC2 while M14 is off.
     - Serious
     - n1 must be within 40 mV of its rest when M9 and M10 return. The bias comes back first, and
       run, a delay of transistors fed from the bias, releases the g8 clamp, the source switches
       of M7 and M10 and the pair's tail about 180 ns later. The bound of W1 holds n1 in the
       delay.
     - Covered. The wake bench wakes buffers holding 1.0, 1.25 and 1.5 V after 100 us of
       power-down and probes n1 and run. n1 is 10.6 to 15.3 mV above its rest when run rises,
       wake_time is 471 to 557 ns (row of at most 2 us) and wake_excursion 31.4 to 39.8 mV (row
       of at most 50 mV) over the corners. Before the bound, the inner Miller loop brought n1 to
       within 2.1 mV of its rest and the excursion was 21.9 mV at worst; the bound's margin above
       the rest, which W1 and W2 need, costs the difference. The powerup bench ramps the supply
       with pd high and gives powerup_pd_overshoot, 0.35 to 0.52 mV (row of at most 20 mV). The
       releases that failed on the way are in doc/failures.md.
   * - M3
     - A switched source beside M6 for the 500 pF range moves n1's rest by about 45 mV and
       shares charge with vbp, an excursion near 57 mV at tt against 20 mV.
     - Serious
     - Sections M9b and M10b, switched in at their sources together, with their gates on g8 and
       n1 in both ranges.
     - Covered. n1 and n2 keep their rest levels in both ranges: after the switch-over settles,
       n1 has moved by 0.02 mV and n2 by 1.7 mV at tt (range bench, extracted). The range bench
       switches load_range both ways with 1.25 V held on 200 and on 500 pF, and the output moves
       by 5.4 to 17.8 mV over the corners (row range_switch_excursion, at most 20 mV, worst at
       ss_cold, from the operating point where s10b sits at its leakage level; see S3), back
       within 1 mV in 51 to 76 ns (range_switch_time, at most 2 us), and by up to 18.7 mV at the
       crossings (typical transistors at -40 C and 3.0 V; doc/crossings.md). Closing M10b's
       source switch still draws about 70 fC from n1, which gave about 30 mV before XCR, 15 fF
       from range_on to n1, gave it back (doc/failures.md). The fault range_gate_without_run, the range gate without
       run, is caught by range_wake_excursion (227 to 362 mV over the corners against 50 mV).
   * - M4
     - A switched copy of M6 on n2 takes C(n2) to 103 fF against the 100 fF row.
     - Serious
     - Nothing of either mode goes on n2.
     - Covered for power-down. Its switches sit on g8, the bias lines and the sources of M7 and
       M10, and the stage3 bench gives 89 to 94 fF on n2 (schematic, row of at most 100 fF) with
       14.2 fF of extracted wiring (row of at most 15 fF). Covered for the range too. M9b and
       M10b hang on g8 and n1, and the stage3 bench gives 89 to 94 fF on n2 with load_range high
       (row range_n2_capacitance, at most 100 fF), while the wiring of n2 stays 14.2 fF.
   * - M5
     - The vbn clamp sinks the 10 uA that still flows into ibias, so a reference fed from vdd
       reads 10 uA against the 1 uA power-down row.
     - Minor
     - The pd bench feeds the reference from its own source and prints its current beside the
       vdd current.
     - Covered. pd_supply is 0.00001 to 0.0052 uA over the corners (row of at most 1 uA), and
       pd_ibias_ua is 10.0 uA at every corner. The README and the datasheet say that this
       current goes to vss in power-down and that the user switches the reference off to save
       it.
   * - W1
     - After 10 ms of power-down n1 has leaked 90 to 425 mV below its rest. The pre-charge lifts it
       only to 0.45 V in the delay, n2 and fol sit at vdd when run rises, M7 pulls g8 down and
       the output jumps by up to 410 mV (ff_hot).
     - Serious
     - A bound on n1 while the bias is up and run is low, set about 10 mV above the rest by a
       replica of M5 at 1.12 times M5's density fed from vbp, with a follower that pulls n1 up and a
       copy of the replica that pulls it down. It replaces the pre-charge, is off in power-down
       and once run rises, and carries 10 uA only in the delay.
     - Covered. The wake_long bench wakes one buffer holding 1.25 V after 20 ms of power-down.
       wake_long_excursion is 28.1 to 43.3 mV (row of at most 50 mV) and wake_long_time 454 to
       638 ns (row of at most 2 us) over the corners. n1 has leaked 82 to 539 mV by then and
       stands 10.7 to 15.2 mV above its rest when run rises. The output's own drift over the
       sleep, the leakage of the output devices, is printed beside them (up to 71 mV at ff_hot, 61 mV before the drains of M9b and M10b came in)
       and is not part of the excursion, which counts how far the output moves beyond the span
       from where the sleep left it to its held value.
   * - W2
     - With the input moved by 0.5 V while asleep, the pair drives n1 with its whole tail through
       the delay. The output goes 80 to 214 mV below 1.0 V on a fall and 105 to 359 mV above 1.5 V
       on a rise.
     - Serious
     - The bound of W1, and a switch that cuts the pair's tail until run, so that the bound
       carries only n1's leakage.
     - Covered. The wake_moved bench moves the input of one buffer from 1.5 to 1.0 V and of a
       second from 1.0 to 1.5 V during 100 us of power-down, beside a third that takes a plain
       1.5 to 1.0 V step. wake_moved_fall is 1.8 to 4.7 mV (row of at most 20 mV),
       wake_moved_rise at most 0.02 mV (row of at most 20 mV) and wake_moved_time 639 to 737 ns
       (row of at most 2 us). n1 stands 10.7 to 15.3 mV above its rest when run rises.
   * - W3
     - With pd tied low, run follows the bias, which is up long before the pair and the follower
       have headroom, and the output overshoots by 179 to 282 mV on a 1 us supply ramp. No row
       held it.
     - Serious
     - A supply-ready detector of transistors holds run low, and the bound active, until the pair
       has its headroom. It is off while pd is high. Its static latch went with P1: its
       hysteresis is now in time, since every not-ready moment refills the release delay.
     - Covered. powerup_overshoot, on the hold bench's 1 us ramp, is 0.37 to 0.59 mV, and
       powerup_slow_overshoot, on a 100 us ramp, 0.002 to 0.016 mV (rows of at most 20 mV). run
       rises at 2.56 to 2.71 V of supply for the 1.5 V buffer (ready_threshold, row of at most
       2.95 V) and 2.06 to 2.20 V for the 1.0 V buffer, and falls again at least 38 to 49 mV
       lower on the falling ramp.
   * - W4
     - The datasheet and every plot named a commit "with local changes", so the named run could
       not be rebuilt.
     - Minor
     - The generators of the datasheet and the plots refuse a tree whose tracked files, other
       than their own outputs, differ from the commit that they name.
     - Covered. tests/test_checkout.py holds the refusal on a scratch repository (an edited,
       staged or deleted file raises, an output alone does not), and the datasheet and plots
       name a commit with no local changes.
   * - W5
     - The operating bench's point came from ngspice's transient fallback at four corners.
     - Minor
     - With the detector in, gmin and source stepping fail on every bench that starts at a live
       supply. Those benches now take their point from 10 us of transient from rest, and the
       loop bench injects its signal in series at inn so that its loop is closed at DC.
     - Covered. The note in doc/failures.md gives the cause, what was tried and the check of the
       new loop bench against the old one (0.04% in unity frequency at tt, schematic). Since P1
       and P2 the benches take their point from op again, with no optran, except powerup_slow,
       which starts from a dead supply; signoff notes the fallback only on the integration
       decks' pd-high points at ss_cold and ff_cold. The loop bench keeps its series injection.
   * - D1
     - A small output section that closes the loop first cannot be weak enough for a long sleep
       and stable at once.
     - Serious
     - No small section. The output stage returns at full strength when run rises, with n1
       already at the bound.
     - Covered. The wake_long rows above, and the loop rows, which see the same output stage as
       before: phase margin 77.5 degrees and gain margin 15.3 dB at worst.
   * - D2
     - Any current limit on the output stage winds n1 up on a moved load, and the window for a
       bound is one-sided: a level below the rest gives over 100 mV after a long sleep.
     - Serious
     - The bound sits above the rest, never below, and the tail is cut until run.
     - Covered. n1's distance above its rest when run rises is printed by every wake and power-up
       bench: 3.6 to 15.8 mV over the wake, wake_long, wake_moved, hold, powerup and
       powerup_slow benches at every corner. The tuning that brought it there is in
       doc/failures.md.
   * - D3
     - A slowly turning-on switch gives no defined limit and passes the loop through states of
       low phase margin.
     - Serious
     - No slow switch. Every switch of the output stage turns fully on with run, whose edge two
       more inverters square.
     - Covered. The wake rows at five corners, and kick_recovery, 126 to 197 ns (row of at most
       300 ns), which needs the switches at full strength.
   * - D4
     - The release was timed from the bias, not the supply, so a slow ramp released the output
       stage at the bias's own threshold.
     - Serious
     - The supply-ready detector of W3.
     - Covered. powerup_overshoot and powerup_slow_overshoot, and ready_threshold, as in W3.
   * - D5
     - A wake-up into a load above the input is at best a falling step, which undershoots 64 to
       94 mV, so a fixed target for the moved fall sat below the physics.
     - Serious
     - The row is the undershoot less that of a plain step of a second buffer in the same deck.
     - Covered. wake_moved_fall as in W2: the moved fall undershoots 70.4 to 106.9 mV against 68.6
       to 102.2 mV for the plain step.
   * - P1
     - An integrator's follower deck with the kit's options alone found its operating point only
       by ngspice's transient fallback at tt, and none at ff_cold.
     - Serious
     - The control cell was rebuilt so that every node that a large shunt starves reads as ready
       and done, and the static latch went. ``make crossings`` then found no point for the
       schematic at tt and -40 C, where s9b was held by leakage alone: XMT9B now feeds it about
       0.5 uA from vdd while the section is out, a copy of M8 gated by g8. The causes and the
       tries are in doc/failures.md.
     - Covered on the extracted core by the integration bench at the five corners:
       plain_op 0.11 to 0.20 mV in both ranges, every point by gmin stepping, and plain_ugf
       4.02 to 7.81 MHz, equal to the loop bench. With pd high the point falls back at ss_cold
       and ff_cold, so plain_op_pd stays open there (signoff/pending, three attempts in
       doc/failures.md). The fault refill_on_pd is caught by plain_op.
   * - P2
     - Plain transients stopped with "timestep too small" at the control cell's edges.
     - Serious
     - XMS3 gives done about 40 fF of its own. Every bench runs without optran and trtol, except
       powerup_slow, which keeps trtol=1 for the detector's slow crossing.
     - Covered. plain_tran 0.11 to 0.20 mV at the five corners on the extracted core: a 1 ms
       supply ramp, pd pulses of 1 us and 100 ns, a wake-up after 100 us and one from the
       operating point with pd high, and load_range changed awake and asleep.
   * - P3
     - CI took 33 to 39.5 minutes.
     - Serious
     - The mode benches step up to 1 us while nothing moves, the benches start from op instead
       of 10 us of transient, and the faults of the modes rerun the faster wake bench.
     - Covered. A whole .ci/run in a fresh clone with an empty HOME took 9 min 53 s on an
       8-core machine, as the README says.
   * - P4
     - The wake-up's dip rose with the bound, to 45 mV after 20 ms at ff_hot.
     - Minor
     - None kept. Three tries on the bound's level and on charge given back at run are in
       doc/failures.md; the best sat next to a cliff where n1 ends below its rest.
     - Open as goals of 20 mV in signoff/pending: wake_excursion 39.8 mV (ss_hot) and
       wake_long_excursion 43.3 mV (ff_hot) against rows of 50 mV, which are met.
   * - P5
     - The falling edge's undershoot is the floor of every large move.
     - Minor
     - Later work (the falling edge). F1 stands.
     - Not covered yet. The step bench prints the undershoot at every corner.
   * - P6
     - Project code recounted and cross-checked signoff's verdicts and figures.
     - Serious
     - The recounts left frostdrive/simlog.py, crossings.py, load_sweep.py, plots.py, datasheet.py
       and the budgets. The crossings and the load sweep quote signoff's verdicts as printed.
     - Covered. doc/crossings.md and doc/load_sweep.md regenerated from signoff's logs.
   * - P7
     - The documents set no edge time on pd and load_range, claimed every crossing, and left
       method=gear out of the plain-deck claim.
     - Serious
     - Each statement now names its condition.
     - Not covered. No bench runs these cases.
   * - S3
     - gmin and source stepping cannot cross the detector's fold, and a DC path on a cut source
       breaks the switch-over.
     - Serious
     - As P1. No path was added on any cut source, and the sources keep their floating level.
     - Covered as P1. The range bench now starts from the DC point, where s10b sits at its
       leakage level, and the switch-over moves the output 5.4 to 17.8 mV (row of 20 mV).

