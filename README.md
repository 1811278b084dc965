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
schematic. A Python model of the loop (frostdrive/model/), built from block simulations at each
corner, gives the loop gain, its poles and zeros, the settling of each edge and the offset and
noise budgets, and is held to the extracted transistors at every corner. The datasheet,
doc/datasheet.md, gathers the figures. The IP has no logic, so there is no logic bench, digital
flow or logic fault.

## Block diagram

```
                      ibias (10 uA in)
                          |
                       [bias] -- vbn, vbp --> every current source
                                                     CC1 5 pF       RC 2.14 kOhm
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

The datasheet, doc/datasheet.md, holds the table of every row: least, typical and greatest over
the corners, with the netlist that each comes from, the design rows, the characteristics of each
edge and of power-up, the offset and noise budgets, and the model against the transistors. It is
generated by `make datasheet` from the last `signoff run` of both configurations and the run of
`make budgets`, and names them. The rows of the specification, worst over the five corners of the
same run (`signoff run signoff/frost_drive.toml`):

| Row of the specification | Limit | Worst, corner | Netlist | Status |
|---|---|---|---|---|
| Loop-gain unity frequency, 200 pF | at least 2.5 MHz | 4.06 MHz, ss_hot | extracted | met |
| Phase margin, 200 pF | at least 55 deg | 79.2 deg, ff_hot | extracted | met |
| DC open-loop gain | at least 85 dB | 120.2 dB, ff_hot | extracted | met |
| Settling to 1%, rising 0.5 V step | at most 800 ns | 261 ns, ss_hot | extracted | met |
| Settling to 1%, falling 0.5 V step | at most 800 ns | 432 ns, ss_hot | extracted | met |
| Input offset, mean and 3 sigma, 50 samples at tt | within 15 mV | 5.4 mV | schematic | met |
| Supply current at 3.3 V, 27 C | at most 500 uA | 226 uA, ff | extracted | met |
| Output error after power-up, typical (hold_tt) | at most 5 mV | 0.15 mV | extracted | met |
| Output error after power-up (hold) | at most 5 mV | 0.21 mV, ss_hot | extracted | met |
| Model unity frequency against the transistors | at most 15% | 0.28%, ss_hot | model against extracted | met |
| Input-referred noise at 100 kHz (stretch) | at most 40 nV/rtHz | 22.7 nV/rtHz, tt | schematic | met |
| PSRR at 10 kHz (stretch) | at least 40 dB | 106 dB, tt | extracted | met |

The falling edge undershoots by 61 to 89 mV, a property of this topology that stays as it is.
When the output slews down, M10 needs n1 about 0.18 V above rest to sink the slewing current,
that rise drives M5 hard, n2 falls to ground and M9 turns off, and the loop runs as two
integrators until n1 comes back through CC1. Settling to 1% still holds with at least 368 ns to
spare, and the power-up overshoot comes from the same mode. Both are described in
doc/failures.md and named in the datasheet.

The loads that the specification does not name are in doc/load_sweep.md (`make load-sweep`, on the
extracted core). At 50 pF the gain margin falls to 4.8 dB at ff_cold (6.7 dB at tt), under the
10 dB that the 200 pF row asks, while 500 pF keeps 56 degrees of phase margin. The crossings of
the specification's ranges that the locked corners do not pair are in doc/crossings.md
(`make crossings`); every row holds there.

## Model

frostdrive/model/ solves the small-signal network of the block diagram (n1, n2, fol, the joint
of RC and CC1, the mirror gate node and out) by nodal analysis, one conductance or capacitance a
term, for the loop gain, its margins, poles and zeros. It takes a plain mapping of small-signal
values, given in the datasheet, and reduces to equation (1) of the paper when C(n1), C(n2) and
the mirror pole go to zero. The model bench of `signoff run signoff/frost_drive.toml` takes the
values from block simulations of the leaf cells at each corner (schematic) and the wiring of the
extracted core, runs the extracted transistors' loop and step itself, and prints ugf_error_pct
for the model_ugf row with the settling of each edge beside the transistors'. The offset budget
from the kit's mismatch constants and the noise split by device are written by `make budgets` to
doc/budgets.md, and the settling spread over the corners and 30 mismatch samples by
`make spread` to doc/spread.md. tests/test_model.py holds the solver to ngspice's .ac of the same
network of ideal elements (tests/cases/model/).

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
| doc/plots/spread.png | settling of each edge over 30 mismatch samples at tt, model and transistors (`make spread`) | model, and extracted |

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
| signoff/frost_drive.toml | models | every row of signoff/frost_drive.limits.toml, a locked copy of the specification's limits, and the project's design rows, at the five corners, with the model bench; the two circuit faults |

Both configurations end SIGNOFF PASS, and signoff/pending is empty: every row of the
specification is built and met. CI prints that list after every run.

Three planted faults show that the checks see a slip. Each is a patch under tests/faults/ that
signoff applies to a copy of the project:

| Fault | Caught by |
|---|---|
| M7 at twice its width in the output cell (m7_double_width) | the n2 capacitance row, 123 to 131 fF against 100 fF |
| CC1 at half its area in the comp cell (cc1_half_area) | model_ugf: the model takes CC1 from the comp cell and the transistors from the drawn core |
| the input pair drawn in the well of M11, on vdd (pair_well_on_vdd) | LVS, which finds tail shorted to vdd |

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
| `make spread` | settling of each edge from the model and the transistors' step bench over the corners and mismatch at tt, written to doc/spread.md and doc/plots/spread.png (not in CI) |
| `make datasheet` | doc/datasheet.md from doc/datasheet.md.in, the last `make signoff` and `make budgets` (not in CI) |

The measurement code in frostdrive/ reads the tables that the benches write with ngspice's
wrdata and prints the loop, step and supply figures, and the wiring bench sums the capacitors of
the extracted netlist. It needs numpy, the layout scripts need the klayout Python package, the
plots need matplotlib, and the tests need pytest (requirements.txt). ngspice, KLayout, Magic and netgen, the IHP SG13G2 kit under
PDK_ROOT and signoff come with the machine. A whole `bash .ci/run` took 68 s in a fresh clone on an 8-core
machine, most of it the two sign-off runs.

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, the top cell and its schematic twin |
| layout/ | the layout script, the rule figures (check_rules.py) and the picture's generator |
| benches/ | plain ngspice decks, one a bench, crossings.toml (the corners of `make crossings`), budgets.toml and spread.toml (the runs of `make budgets` and `make spread`) |
| frostdrive/ | measurement code used by the benches' post scripts, the loop model with its bench and budgets (model/), and the generators of the load sweep, crossings, settling spread, plots and datasheet |
| tests/ | tests of the measurement code, the wiring sums, the rule figures, the loop model, the budgets, and the readers of the plots and the datasheet; small inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations, locked limits and the pending list |
| doc/ | the generated datasheet (datasheet.md) and its template, sizing notes, design review table, design failures, the generated load sweep, crossings, budgets and settling spread, the layout picture and the datasheet plots (plots/) |
