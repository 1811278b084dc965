Design review
=============

The plan was reviewed before any circuit work by reading and hand calculation (R1 to R9), the
first cut was reviewed from its netlists and waveforms (F1 to F3), and the layout plan was
reviewed before the core was drawn (L1 to L6). Each finding below gives the failing case, its
severity, the fix, and the test or run that covers it now. Figures are from ``signoff run``
of both configurations on the extracted core, or on the schematic or from the model where the
entry says so. Every finding has a cover, and ``signoff/pending`` is empty; where a cover is
partial, the entry says what is left out.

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
     - Covered. The model (frostdrive/model/) solves the six-node network by nodal analysis with
       values from block simulations of the leaf cells (schematic) and the extracted wiring. The
       model bench runs the extracted transistors' loop beside it, and model_ugf is met at every
       corner: the model's unity frequency is 0.02 to 0.28% from the transistors' (``signoff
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
       prints overshoot_mv, undershoot_mv and n2_low_ns at every corner (72 mV and 225 ns at
       tt, 89 mV at ff_hot, 92 mV at the crossing of slow hot transistors with best-case
       passives in doc/crossings.md), and the hold bench prints powerup_overshoot_mv (246 mV).
       The fix did not remove the undershoot, whose cause is in doc/failures.md (see F1).
       Settling still holds at every corner and crossing. The datasheet names the undershoot and
       the power-up overshoot for the user.
   * - R4
     - The n2 pole falls to three or four times the unity frequency at ff_hot and at slow hot
       transistors with best-case passives, where the phase margin nears 55 degrees.
     - Serious
     - C(n2) at most 100 fF, gm2 at least 400 uA/V at tt, loop judged by gain margin and the
       -180 degree frequency.
     - Covered. The stage3 bench prints cn2_ff (90 to 94 fF on the schematic, row of at most
       100 fF at every corner) and gm2_ua_v (432 uA/V at tt, row at tt, 355 uA/V at ss_hot), and
       the wiring bench holds the extracted wiring of n2 to 15 fF (14.2 fF, see L1). On the
       extracted core the loop holds 79.2 degrees and 17.1 dB at the worst locked corners, and
       at the crossing of slow hot transistors with best-case passives 79.0 degrees and
       19.3 dB, and at fast transistors, 3.0 V and 105 C 79.1 degrees and 19.0 dB, recorded in
       doc/crossings.md (``make crossings``). Every row holds at the crossings, so none is kept
       as a corner of CI.
   * - R5
     - The mirror adds more offset than budgeted, 3 sigma of 5.1 to 5.3 mV.
     - Minor
     - 80 um2 mirror devices, budget of 6 mV for mean plus 3 sigma.
     - Covered. M3 and M4 are 82 um2, and the 50-sample offset bench gives 5.4 mV for mean plus
       3 sigma (schematic). The model's offset budget (``make budgets``, doc/budgets.md) splits
       the sigma device by device from the kit's mismatch constants: the pair gives 53% of the
       variance and the mirror 47%, and the budget's 1.62 mV sigma is 6% under the samples'
       1.72 mV. No run turns mismatch off in one block, since no cell carries such a switch;
       the budget stands in for split runs.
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
     - Covered. The loop bench prints gain_margin_db and f180_mhz at every corner (gain margin
       17.1 to 21.0 dB at 200 pF, 15.5 dB at worst at 160 and 240 pF). The model bench prints the network's poles and zeros at every corner
       beside the transistors' gain margin and f180: at tt the intermediate poles are a pair at
       17.6 MHz and the compensation zeros sit at 14.8 and 22.9 MHz. At every corner the zeros
       lie within 0.7 to 1.4 times the intermediate pair, and the lower zero at 1.96 (ss_cold)
       to 3.5 times the unity frequency. The model's gain margin is 0.7 to 1.2 dB above the
       transistors'.
   * - R9
     - The falling-edge budget left out n1's step and the follower's recovery.
     - Minor
     - Separate budgets for each edge, with the n1 step and the follower in the model's slewing.
     - Covered. The step bench reports each edge at every corner (falling edge 287 to 432 ns).
       The model's settling slews each edge on its own and adds, ahead of the falling edge, the
       rise of n1 that M10 needs (155 to 228 mV) and the follower's drop, 54 to 78 ns in all. It
       prints each edge beside the transistors' at every corner: the rising edge within 8%, the
       falling edge 75 to 109 ns short, because it does not follow the undershoot of F1.
       ``make spread`` records both over the corners and 30 mismatch samples (doc/spread.md).
   * - F1
     - A 0.5 V falling step undershoots 72 mV at tt and up to 90 mV at ss_hot and ff_hot, and n2
       stays near ground for 225 ns, because n1 must rise for M10 to sink the slewing current.
     - Serious
     - None in the plain topology without cost to a row. The undershoot is printed and named in
       the README and the datasheet.
     - Covered as a printed figure. The step bench prints undershoot_mv and n2_low_ns at every
       corner on the extracted core (72.0 mV at tt, 88.9 mV at ff_hot).
   * - F2
     - At 50 pF the gain margin falls to 3.7 dB at ff_cold on the schematic, so a missing or small
       decoupling capacitor would ring.
     - Serious
     - Loop rows at 160 and 240 pF at every corner, and a recorded load sweep from 50 to 500 pF.
     - Covered. The rows ugf_load, phase_margin_load and gain_margin_load hold at every corner on
       the extracted core (15.5 dB at worst). doc/load_sweep.md records 4.8 dB at ff_cold and
       50 pF on the extracted core, under the 10 dB of the 200 pF row, as it is. It gates nothing,
       since the specification names 200 pF.
   * - F3
     - The loop was judged at one input level.
     - Minor
     - The loop rows run at inputs of 1.0 and 1.5 V too.
     - Covered. The rows ugf_input, phase_margin_input and gain_margin_input hold at every corner
       on the extracted core (78.7 degrees and 17.0 dB at worst).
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
       n2 capacitance row of the stage3 bench reads 123 to 131 fF against 100 fF.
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
     - A schematic twin, frost_drive_twin, with the six instances and the wire loads.
     - Covered. The offset, noise and operating benches instantiate the twin.
   * - L6
     - A core configuration that lists only frost_drive has no subcircuits for its instances.
     - Minor
     - signoff/frost_drive_core.toml lists the six blocks with no layout and gives frost_drive its
       GDS.
     - Covered. LVS of the core matches, and the configuration ends SIGNOFF PASS.
