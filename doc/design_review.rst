Design review
=============

The plan was reviewed before any circuit work by reading and hand calculation. Each finding
below gives the failing case, its severity, the fix taken into the plan, and the test or run that
covers it. Figures are from ``signoff run signoff/frost_drive.toml`` on the schematic unless the
entry says otherwise. Where a cover is still missing, the entry says so, and the gap is listed in
``signoff/pending``.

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
     - Covered. The stage3 bench holds out and prints mirror_pole_mhz (221 MHz at tt, 195 MHz at
       worst) against a project row of at least 80 MHz at every corner. The loop bench prints
       gain_margin_db (row of at least 10 dB) and f180_mhz at every corner. The smallstep bench
       prints the overshoot on a 10 mV step (row of at most 5%), which is 0% at every corner.
   * - R2
     - Equation (1) reads the unity frequency 7 to 23% away from the full network, so a model built
       on it fails model_ugf.
     - Serious
     - The model solves the whole small-signal network from block simulations.
     - Not covered yet. The model, its solver test against ngspice .ac and the model bench are
       pending.
   * - R3
     - On a falling step M9 cuts off and the output undershoots 70 to 90 mV. Power-up peaks too.
     - Serious
     - Keeper beside M7, M14 at 10 uA, falling edge budgeted on its own.
     - Partly covered. The step bench probes n1, n2 and the follower and prints overshoot_mv,
       undershoot_mv and n2_low_ns at every corner, and the hold bench prints
       powerup_overshoot_mv. The fix did not remove the undershoot (72 mV at tt), whose cause is
       in doc/failures.md. Settling still holds at every corner.
   * - R4
     - The n2 pole falls to three or four times the unity frequency at ff_hot and at slow hot
       transistors with best-case passives, where the phase margin nears 55 degrees.
     - Serious
     - C(n2) at most 100 fF, gm2 at least 400 uA/V at tt, loop judged by gain margin and the
       -180 degree frequency.
     - Covered at the locked corners. The stage3 bench prints cn2_ff (92 to 96 fF, row of at most
       100 fF at every corner) and gm2_ua_v (432 uA/V at tt, row at tt, 355 uA/V at ss_hot).
       At the crossing of slow hot transistors with best-case passives the phase margin is
       78.7 degrees and the gain margin 17.2 dB, recorded outside CI in doc/crossings.md
       (``make crossings``), not kept as a row.
   * - R5
     - The mirror adds more offset than budgeted, 3 sigma of 5.1 to 5.3 mV.
     - Minor
     - 80 um2 mirror devices, budget of 6 mV for mean plus 3 sigma.
     - Covered in part. M3 and M4 are 82 um2, and the 50-sample offset bench gives 5.4 mV for
       mean plus 3 sigma. The split runs with mismatch on the pair alone and on the mirror alone
       are not built yet.
   * - R6
     - At ss_cold with -40 C thresholds and the pair's well on vdd, the common-mode ceiling drops
       to 1.69 V.
     - Minor
     - Pair well tied to its common source, M11 overdrive at most 0.25 V.
     - Covered. The operating bench runs the buffer at inputs of 1.0 and 1.5 V at every corner and
       prints vds less vdsat of M11, M1, M2 and M14 (row of at least 0.1 V). The least margin is
       0.52 V, on M11 at ss_cold, and M11's overdrive is 0.21 to 0.24 V.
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
     - Covered at the bench. The loop bench prints gain_margin_db and f180_mhz at every corner
       (gain margin 15.5 to 19.4 dB). The comparison with the model's poles and zeros waits for
       the model.
   * - R9
     - The falling-edge budget left out n1's step and the follower's recovery.
     - Minor
     - Separate budgets for each edge, with the n1 step and the follower in the model's slewing.
     - Covered at the bench. The step bench reports each edge at every corner (falling edge 288
       to 432 ns). The model's slewing waits for the model.
