# frost-drive

frost-drive is a three-stage CMOS unity-gain buffer for IHP SG13G2. It holds a reference or
common-mode voltage on 200 pF of on-chip decoupling for sigma-delta and pipeline converters, from
a 3.0 to 3.6 V supply over -40 to 105 C, with sg13_hv MOS devices only. The loop is compensated by
reversed nested Miller compensation with a voltage buffer and an outer nulling resistor
(RNM-VB-OR), after "Improved Reversed Nested Miller Frequency Compensation Technique With Voltage
Buffer and Resistor" (IEEE Transactions on Circuits and Systems II, 2007, Sections II and III).
Both zeros of the compensation network sit on the two intermediate poles above the unity
frequency, so the loop looks like one pole up to the parasitic poles.

Every block is hand-written SPICE on the kit's devices, and the whole amplifier is drawn by a
short klayout.db script (layout/frost_drive.py). The rows that the specification puts on
extracted transistors are signed off on the extracted core, and the offset and noise rows on the
schematic. The Python model of the loop is not built yet.

## Block diagram

```
                      ibias (10 uA in)
                          |
                       [bias] -- vbn, vbp --> every current source
                                                     CC1 5 pF       RC 2.15 kOhm
                          +-------------------------||-------------/\/\/------+
                          |                                                   |
  inp --+                 |      CC2 0.3 pF                                   |
        [M1/M2 pMOS pair]-n1-----||-----fol<--[M13 pMOS follower]<--+         |
  inn --+  M3/M4 mirror   |                                         |         |
                          +-->[M5 nMOS common source, M6 load]------n2        |
                          |                                         |         |
                          |                 [M7 + keeper] --> M8:M9 1:4 pull-up
                          +---------------> [M10 nMOS pull-down] ---------+--out
                                                                          |
                                                                   200 pF (outside)
```

n1 drives both M5 and the pull-down M10, which makes the output a pseudo class-AB push-pull
stage. The follower copies n2 onto CC2, so the inner Miller branch carries no feedforward current,
and RC in series with CC1 forms the outer branch from out to n1. In use, out is tied to inn.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | 0 V and substrate |
| ibias | input | 10 uA reference current into the pin |
| inp | input | non-inverting input, 1.0 to 1.5 V |
| inn | input | inverting input, tied to out for unity gain |
| out | output | drives 200 pF |

## Blocks

| Cell | Devices | Current at tt |
|---|---|---|
| frost_drive_bias | nMOS reference diode, nMOS to pMOS branch | 10 uA + 10 uA |
| frost_drive_input | M11 tail, M1/M2 pMOS pair with wells on the common source, M3/M4 mirror | 20 uA |
| frost_drive_gain | M5 nMOS common source, M6 pMOS source | 25 uA |
| frost_drive_output | M7, keeper, M8:M9 pMOS mirror 1:4, M10 pull-down on n1 | 25 + 100 uA |
| frost_drive_follower | M13 pMOS follower, M14 source | 10 uA |
| frost_drive_comp | CC1 and CC2 (cap_cmim), RC (rppd) | none |
| frost_drive | the top: the six blocks and their wiring, as drawn | |
| frost_drive_twin | the schematic twin of the top, with the estimated wire loads | |

Each device line in cells/ carries the reason for its size. The first-cut arithmetic and what
simulation changed are in doc/sizing.md. The drawn cell frost_drive holds no wire load, because LVS
refuses ideal elements, so the twin keeps the estimates for the benches that the specification
puts on the schematic (offset and noise) and for the operating bench, which reads devices by name.

## Layout

![frost_drive layout](doc/layout.png)

The core is 208 x 59 um (12,256 um2, the bounding box of the drawn cell), most of it the 5 pF of
CC1. layout/frost_drive.py places the kit's PCells (nmosHV, pmosHV, cmim, rppd, ptap1, ntap1) in
two rows around a routing channel and draws its own straight wires: Metal2 buses along each
block, Metal3 risers, and Metal4 tracks in the channel. The nMOS row sits on the vss rail with its
substrate ties, and the pMOS row hangs from the vdd rail. `make gds` writes
build/gds/frost_drive.gds, which is never committed. `make plots` redraws the picture above from
it with the datasheet plots, and `python3 layout/plot_layout.py` draws it alone.

| Matched group | Arrangement |
|---|---|
| M1/M2 input pair | two rows, D A B B A D over D B A A B D, in an n-well of its own on the common source (tail) |
| M3/M4 mirror | D A B B A D, two fingers a unit |
| M8:M9 output mirror | D B B A B B D, M8 in the centre |
| M5 and M10 | side by side, on the same 7 um finger |
| pMOS sources | MB3, M11, M14 on 5 um fingers in the vdd row |

D is a dummy with every terminal on the rail, which LVS drops. M6 sits over M5 and M13 beside M6,
in a well of its own on fol, so that n2 is two Metal2 buses joined by one riser. The capacitors
keep their bottom plates on the driven side (join for CC1, fol for CC2), and one TopMetal1 bridge
takes n1 to both top plates.

Wiring capacitance of the extracted core against the estimates that the schematic twin carries
(wiring bench, `signoff run signoff/frost_drive.toml`, extracted layout):

| Net | Estimate | Extracted |
|---|---|---|
| n1 | 30 fF | 119.5 fF |
| n2 | 15 fF | 14.2 fF |
| out | 60 fF | 49.7 fF |
| fol | 20 fF | 30.6 fF |

n1 carries the long Metal4 track to the capacitors and the TopMetal1 bridge, which is large
against the estimate but small beside CC1's 5 pF. The n2 figure is held to 15 fF by a row.

## Results

The extracted figures come from `signoff run signoff/frost_drive.toml` on the extracted core
(frost_drive from build/gds/frost_drive.gds, capacitance only), at the five corners of the
specification: tt (3.3 V, 27 C), ss_hot and ss_cold (3.0 V, 105 and -40 C, worst-case passives),
ff_hot and ff_cold (3.6 V, best-case passives). The schematic columns are the first cut's
`signoff run` on the schematic with estimated wire loads (commit 73684de), before M7 moved from two
to four fingers of the same total width. Offset and noise come from the schematic twin in both.
No figure comes from the model.

| Row of the specification | Limit | Extracted, tt | Extracted, worst | Schematic, tt | Schematic, worst | Status |
|---|---|---|---|---|---|---|
| Loop-gain unity frequency, 200 pF | at least 2.5 MHz | 5.64 MHz | 4.06 MHz, ss_hot | 5.66 MHz | 4.07 MHz, ss_hot | met |
| Phase margin, 200 pF | at least 55 deg | 85.2 deg | 79.2 deg, ff_hot | 84.5 deg | 78.8 deg, ff_hot | met |
| DC open-loop gain | at least 85 dB | 121.3 dB | 120.2 dB, ff_hot | 121.1 dB | 120.1 dB, ff_hot | met |
| Settling to 1%, rising 0.5 V step | at most 800 ns | 208 ns | 261 ns, ss_hot | 208 ns | 260 ns, ss_hot | met |
| Settling to 1%, falling 0.5 V step | at most 800 ns | 351 ns | 432 ns, ss_hot | 351 ns | 432 ns, ss_hot | met |
| Input offset, mean and 3 sigma | within 15 mV | | | 5.4 mV | tt only | met on the schematic |
| Supply current at 3.3 V, 27 C | at most 500 uA | 223 uA | 226 uA, ff | 223 uA | 226 uA, ff | met |
| Output error after power-up, typical (hold_tt) | at most 5 mV | 0.15 mV | tt only | 0.15 mV | tt only | met |
| Output error after power-up (hold) | at most 5 mV | 0.15 mV | 0.21 mV, ss_hot | 0.15 mV | 0.21 mV, ss_hot | met |
| Model unity frequency against the transistors | at most 15% | | | | | not built, pending |
| Input-referred noise at 100 kHz (stretch) | at most 40 nV/rtHz | | | 22.7 nV/rtHz | tt only | met on the schematic |
| PSRR at 10 kHz (stretch) | at least 40 dB | 106 dB | tt only | 103 dB | tt only | met |

The offset is the mean plus three sigma of 50 fixed-seed mismatch samples at tt. The supply
current is taken at 3.3 V and 27 C at each process corner, with the reference current included.

Design rows of our own, from the plan's reviews, run in the same sign-off. The stage3 and
operating benches simulate block schematics and the twin; the others the extracted core.

| Design row | Limit | tt | Worst, corner |
|---|---|---|---|
| Output mirror gate-node pole (stage3 bench, schematic) | at least 80 MHz | 222 MHz | 195 MHz, ss_hot |
| Gain margin (loop bench) | at least 10 dB | 19.3 dB | 17.1 dB, ff_cold |
| Capacitance on n2, wiring excluded (stage3 bench, schematic) | at most 100 fF | 92 fF | 94 fF, ff_cold |
| Wiring capacitance of n2 (wiring bench, extracted) | at most 15 fF | 14.2 fF | the same at every corner |
| Second-stage transconductance (stage3 bench, schematic) | at least 400 uA/V, tt | 432 uA/V | tt only |
| Least vds less vdsat of M11, M1, M2, M14 (operating bench, twin) | at least 0.1 V | 0.88 V | 0.52 V, ss_cold |
| Overshoot on a 10 mV step (smallstep bench) | at most 5% | 0% | 0% at every corner |
| Unity frequency, 160 and 240 pF (loop bench) | at least 2.5 MHz | | 4.02 MHz, ss_hot, 240 pF |
| Phase margin, 160 and 240 pF (loop bench) | at least 55 deg | | 75.1 deg, ff_hot, 240 pF |
| Gain margin, 160 and 240 pF (loop bench) | at least 10 dB | | 15.5 dB, ff_cold, 160 pF |
| Unity frequency, inputs of 1.0 and 1.5 V (loop bench) | at least 2.5 MHz | | 4.06 MHz, ss_hot, 1.5 V |
| Phase margin, inputs of 1.0 and 1.5 V (loop bench) | at least 55 deg | | 78.7 deg, ff_hot, 1.0 V |
| Gain margin, inputs of 1.0 and 1.5 V (loop bench) | at least 10 dB | | 17.0 dB, ff_cold, 1.5 V |

The core's own configuration adds three rows, all met: the unity frequency of the extracted core at
tt, ss_hot and ff_cold (4.06 MHz at worst), the largest distance from N+ Activ outside a well to a
substrate tie (13.1 um, LU.b allows 20 um) and the count of spaces beside wide metal below the
kit's rule (0), the last two from layout/check_rules.py on the built GDS.

Further figures of the same run on the extracted core:

| Figure | tt | Worst, corner | Bench |
|---|---|---|---|
| Phase reaches -180 deg at | 38.0 MHz | | loop |
| Overshoot, rising 0.5 V step | 0.0 mV | 0.0 mV | step |
| Undershoot, falling 0.5 V step | 72.0 mV | 88.9 mV, ff_hot | step |
| Time n2 spends below 0.1 V | 225 ns | 263 ns, ss_hot | step |
| Overshoot while the supply comes up | 246 mV | | hold |

The falling-edge undershoot is a property of this topology and stays as it is. When the output
slews down, M10 needs n1 about 0.17 V above rest to sink the slewing current, that rise drives M5
hard, n2 falls to ground and M9 turns off, and the loop runs as two integrators until n1 comes back
through CC1. The step bench prints the undershoot at every corner, and settling to 1% still holds
with at least 368 ns to spare. The power-up overshoot comes from the same mode. Both are described
in doc/failures.md.

The loads that the specification does not name are in doc/load_sweep.md (`make load-sweep`, on the
extracted core). At 50 pF the gain margin falls to 4.8 dB at ff_cold (6.7 dB at tt), under the
10 dB that the 200 pF row asks, while 500 pF keeps 56 degrees of phase margin. The crossings of
the specification's ranges that the locked corners do not pair are in doc/crossings.md
(`make crossings`); every row holds there.

## Plots

`make plots` (frostdrive/plots.py) draws the datasheet plots into doc/plots/, and the layout
picture, from the run folders of the last `signoff run signoff/frost_drive.toml`. Every plot names
that command, the commit and the netlist in its footnote, and its PNG comment names the generator.
The generator refuses a run whose recorded inputs (benches, cells and the GDS) differ from the
checkout, a missing corner or sample, and a table that is cut short or garbled. It also checks the
noise and supply-rejection curves against the figures that their benches print, and the offset
samples against the 3 sigma figure that signoff judged.

| Plot | What it shows | Netlist |
|---|---|---|
| doc/plots/loop_gain.png | loop gain, magnitude and phase, at the five corners | extracted |
| doc/plots/step.png | output after the rising and the falling 0.5 V edge, at the five corners | extracted |
| doc/plots/offset.png | offsets of the 50 mismatch samples at tt, with the mean and mean +/- 3 sigma | schematic twin |
| doc/plots/noise.png | input-referred noise from 10 Hz to 100 MHz at tt | schematic twin |
| doc/plots/psrr.png | supply rejection from 100 Hz to 10 MHz at tt | extracted |
| doc/layout.png | the drawn core | GDS |

The loop-gain plot stops at 100 MHz, where the loop gain is below -39 dB, although the sweep runs
to 10 GHz. The noise bench keeps its one-point analysis at 100 kHz for vn_100k_nv and runs the
spectrum after it (noise.txt), and the psrr bench writes its sweep to psrr.txt.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machines (it is not part
of this repository). Only a run whose last line is SIGNOFF PASS is signed off. There are two
configurations:

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/frost_drive_core.toml | analog | DRC, LVS and extraction of the drawn frost_drive, with the six blocks listed without layout so that LVS finds their subcircuits; the core's loop at tt and two extremes; the rule figures; the layout fault |
| signoff/frost_drive.toml | models | every row of signoff/frost_drive.limits.toml, a locked copy of the specification's limits, and the project's design rows, at the five corners; the circuit fault |

The core configuration ends SIGNOFF PASS. The models configuration ends SIGNOFF OPEN, because the
items in signoff/pending (the model and what comes with it) are not built yet. CI prints that list
after every run.

Two planted faults show that the checks see a slip. Each is a patch under tests/faults/ that
signoff applies to a copy of the project:

| Fault | Caught by |
|---|---|
| M7 at twice its width in the output cell | the n2 capacitance row, 123 to 131 fF against 100 fF |
| the input pair drawn in the well of M11, on vdd | LVS, which finds tail shorted to vdd |

## Running

| Command | What it does |
|---|---|
| `make` | every bench once at tt, printing its figures |
| `make gds` | the drawn core, build/gds/frost_drive.gds, from layout/frost_drive.py |
| `make test` | the tests (pytest), then both sign-off configurations |
| `bash .ci/run` | installs what CI needs, runs `make test` and prints signoff/pending |
| `make load-sweep` | loop and step benches from 50 to 500 pF at four corners, written to doc/load_sweep.md (not in CI) |
| `make crossings` | the shortest bench of each block at five crossings of the ranges, written to doc/crossings.md (not in CI) |
| `make budgets` | the offset budget from the kit's mismatch constants and the noise of each device, on the schematic twin at tt, written to doc/budgets.md (not in CI) |
| `make plots` | the datasheet plots in doc/plots/ and doc/layout.png, from build/signoff/frost_drive (not in CI) |

The measurement code in frostdrive/ reads the tables that the benches write with ngspice's
wrdata and prints the loop, step and supply figures, and the wiring bench sums the capacitors of
the extracted netlist. It needs numpy, the layout scripts need the klayout Python package, the
plots need matplotlib, and the tests need pytest (requirements.txt). ngspice, KLayout, Magic and netgen, the IHP SG13G2 kit under
PDK_ROOT and signoff come with the machine. A whole `bash .ci/run` took 81 s in a fresh clone on an 8-core
machine, most of it the two sign-off runs.

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, the top cell and its schematic twin |
| layout/ | the layout script, the rule figures (check_rules.py) and the picture's generator |
| benches/ | plain ngspice decks, one a bench, and crossings.toml, the corners of `make crossings` |
| frostdrive/ | measurement code used by the benches' post scripts, and the generators of the load sweep, crossings and plots |
| tests/ | tests of the measurement code, the wiring sums, the rule figures and the plot readers; small inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations, locked limits and the pending list |
| doc/ | sizing notes, design review table, design failures, the generated load sweep and crossings, the layout picture and the datasheet plots (plots/) |
