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

| Row of the specification | Limit | tt | Worst, corner | Status |
|---|---|---|---|---|
| Loop-gain unity frequency, 200 pF | at least 2.5 MHz | 5.66 MHz | 4.07 MHz, ss_hot | met on the schematic |
| Phase margin, 200 pF | at least 55 deg | 84.5 deg | 78.8 deg, ff_hot | met on the schematic |
| DC open-loop gain | at least 85 dB | 121.1 dB | 120.1 dB, ff_hot | met on the schematic |
| Settling to 1%, rising 0.5 V step | at most 800 ns | 208 ns | 260 ns, ss_hot | met on the schematic |
| Settling to 1%, falling 0.5 V step | at most 800 ns | 351 ns | 432 ns, ss_hot | met on the schematic |
| Input offset, mean and 3 sigma | within 15 mV | 5.4 mV | tt only | met on the schematic |
| Supply current at 3.3 V, 27 C | at most 500 uA | 223 uA | 226 uA, ff | met on the schematic |
| Output error after power-up, typical (hold_tt) | at most 5 mV | 0.15 mV | tt only | met on the schematic |
| Output error after power-up (hold) | at most 5 mV | 0.15 mV | 0.21 mV, ss_hot | met on the schematic |
| Model unity frequency against the transistors | at most 15% | | | not built, pending |
| Input-referred noise at 100 kHz (stretch) | at most 40 nV/rtHz | 22.7 nV/rtHz | tt only | met on the schematic |
| PSRR at 10 kHz (stretch) | at least 40 dB | 103 dB | tt only | met on the schematic |

The offset is the mean plus three sigma of 50 fixed-seed mismatch samples at tt. The supply
current is taken at 3.3 V and 27 C at each process corner, with the reference current included.

Design rows of our own, from the plan's review, run in the same sign-off:

| Design row | Limit | tt | Worst, corner |
|---|---|---|---|
| Output mirror gate-node pole (stage3 bench) | at least 80 MHz | 221 MHz | 195 MHz, ss_hot |
| Gain margin (loop bench) | at least 10 dB | 17.7 dB | 15.5 dB, ff_cold |
| Capacitance on n2, wire estimate excluded (stage3 bench) | at most 100 fF | 94 fF | 96 fF, ff_cold |
| Second-stage transconductance (stage3 bench) | at least 400 uA/V, tt | 432 uA/V | tt only |
| Least vds less vdsat of M11, M1, M2, M14 (operating bench) | at least 0.1 V | 0.88 V | 0.52 V, ss_cold |
| Overshoot on a 10 mV step (smallstep bench) | at most 5% | 0% | 0% at every corner |
| Unity frequency, 160 and 240 pF (loop bench) | at least 2.5 MHz | 5.59 MHz | 4.03 MHz, ss_hot, 240 pF |
| Phase margin, 160 and 240 pF (loop bench) | at least 55 deg | 80.3 deg | 74.7 deg, ff_hot, 240 pF |
| Gain margin, 160 and 240 pF (loop bench) | at least 10 dB | 16.1 dB | 14.0 dB, ff_cold, 160 pF |
| Unity frequency, inputs of 1.0 and 1.5 V (loop bench) | at least 2.5 MHz | 5.66 MHz | 4.07 MHz, ss_hot, 1.5 V |
| Phase margin, inputs of 1.0 and 1.5 V (loop bench) | at least 55 deg | 83.9 deg | 78.4 deg, ff_hot, 1.0 V |
| Gain margin, inputs of 1.0 and 1.5 V (loop bench) | at least 10 dB | 17.6 dB | 15.4 dB, ff_cold, 1.5 V |

Further figures at tt, printed by `make` (one `signoff sim` of each bench at tt, schematic):

| Figure | tt | Bench |
|---|---|---|
| Phase reaches -180 deg at | 33.1 MHz | loop |
| Overshoot, rising 0.5 V step | 0.0 mV | step |
| Undershoot, falling 0.5 V step | 71.8 mV | step |
| Time n2 spends below 0.1 V | 225 ns | step |
| Overshoot while the supply comes up | 245 mV | hold |
| gm1 | 165 uA/V | operating |
| gm2, gm3 | 432 uA/V, 1.47 mA/V | stage3 |
| rv = 1/gm13 | 20.2 kOhm | operating |
| Rest levels of n1, n2 and the follower | 0.67, 0.69 and 1.74 V | operating |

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
| `make load-sweep` | loop and step benches from 50 to 500 pF at four corners, written to doc/load_sweep.md (not in CI) |
| `make crossings` | the shortest bench of each block at five crossings of the ranges, written to doc/crossings.md (not in CI) |

The measurement code in frostdrive/ reads the tables that the benches write with ngspice's
wrdata and prints the loop, step and supply figures. It needs numpy, and its tests need pytest
(requirements.txt). ngspice, the IHP SG13G2 kit under PDK_ROOT and signoff come with the machine.

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| benches/ | plain ngspice decks, one a bench, and crossings.toml, the corners of `make crossings` |
| frostdrive/ | measurement code used by the benches' post scripts, and the generators of the load sweep and crossings |
| tests/ | tests of the measurement code |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | sizing notes, design review table, design failures, and the generated load sweep and crossings |
