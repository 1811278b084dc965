# frost-drive

frost-drive is a three-stage CMOS unity-gain buffer for IHP SG13G2. It holds a reference or
common-mode voltage on 200 pF of on-chip decoupling for sigma-delta and pipeline converters, from
a 3.0 to 3.6 V supply over -40 to 105 C, with sg13_hv MOS devices only. The loop is compensated by
reversed nested Miller compensation with a voltage buffer and an outer nulling resistor
(RNM-VB-OR), after "Improved Reversed Nested Miller Frequency Compensation Technique With Voltage
Buffer and Resistor" (IEEE Transactions on Circuits and Systems II, 2007, Sections II and III).
Both zeros of the compensation network sit on the two intermediate poles above the unity
frequency, so the loop looks like one pole up to the parasitic poles.

This is the first cut: every block is hand-written SPICE on the kit's devices, every figure below
comes from the schematic with estimated wire loads, and the core is not drawn yet.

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
| frost_drive | the top: wiring and the estimated wire loads | |

Each device line in cells/ carries the reason for its size. The first-cut arithmetic and what
simulation changed are in doc/sizing.md.

## Results

All figures come from `signoff run signoff/frost_drive.toml` on the schematic netlist (cells/*.sp
with estimated wire loads), at the five corners of the specification: tt (3.3 V, 27 C), ss_hot and
ss_cold (3.0 V, 105 and -40 C, worst-case passives), ff_hot and ff_cold (3.6 V, best-case
passives). No figure comes from an extracted layout yet, and none from the model.

RESULTS_TABLE

The offset is the mean plus three sigma of 50 fixed-seed mismatch samples at tt. The supply
current is taken at 3.3 V and 27 C at each process corner, with the reference current included.

Design rows of our own, from the plan's review, run in the same sign-off:

DESIGN_TABLE

Further figures at tt, printed by `make` (one `signoff sim` of each bench at tt, schematic):

EXTRA_TABLE

The falling-edge undershoot and the power-up overshoot are open design problems, described in
doc/failures.md.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machines (it is not part
of this repository). It runs every bench at every corner of signoff/frost_drive.limits.toml, a
locked copy of the specification's limits, and holds each figure to its row. Only a run whose last
line is SIGNOFF PASS is signed off. Today the run ends SIGNOFF OPEN, because the items in
signoff/pending are not built or not met yet. CI prints that list after every run.

## Running

| Command | What it does |
|---|---|
| `make` | every bench once at tt, printing its figures |
| `make test` | the measurement tests (pytest), then the whole sign-off |
| `bash .ci/run` | installs what CI needs, runs `make test` and prints signoff/pending |

The measurement code in frostdrive/ reads the tables that the benches write with ngspice's
wrdata and prints the loop, step and supply figures. It needs numpy, and its tests need pytest
(requirements.txt). ngspice, the IHP SG13G2 kit under PDK_ROOT and signoff come with the machine.

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| benches/ | plain ngspice decks, one a bench |
| frostdrive/ | measurement code used by the benches' post scripts |
| tests/ | tests of the measurement code |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | sizing notes, design review table and design failures |
