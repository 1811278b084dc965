# Sizing of the first cut

We sized the compensation from the cancellation conditions of the RNM-VB-OR paper ("Improved
Reversed Nested Miller Frequency Compensation Technique With Voltage Buffer and Resistor",
Section II, equations (2), (4) and (5)) with CL = 200 pF, then moved the sizes by simulation at
tt. This note gives both sets of numbers so that the next person can see where simulation pulled
the design away from the hand figures.

## Hand figures

The plan starts from gm1 = 160 uA/V, gm3 = 1.5 mA/V, CC1 = 5 pF and CC2 = 0.3 pF.

| Quantity | Equation | Value |
|---|---|---|
| Unity frequency | gm1 / (2 pi CC1) | 5.1 MHz |
| Follower resistance | rv = (CL / CC1) / gm3 | 26.7 kOhm |
| Nulling resistor | RC = (CC2 / CC1)(1 + CL / CC1) / gm3 | 1.64 kOhm |
| Least CC1 | (gm1 / 2 gm3) CC2 (1 + sqrt(1 + 8 (gm3 / gm1)(CL / CC2))) | 3.6 pF |

CC1 and CC2 are square cap_cmim plates at 1.5 fF/um2 (57.7 um and 14.1 um on a side). RC is an
rppd strip 1 um wide, where the kit's 260 Ohm/sq and its two end resistances give about 2.14 kOhm
for the 8 um that we use.

## Simulated values

The operating bench (`signoff sim signoff/frost_drive.toml operating --corner tt`, schematic)
gives gm1 = 165 uA/V and rv = 1/gm13 = 20.2 kOhm. The stage3 bench, which holds out and drives n2,
gives gm2 = 432 uA/V, gm3 = 1.47 mA/V and C(n2) = 94 fF without the 15 fF wire estimate. With
these values:

| Quantity | Hand rule at the simulated gm | Used |
|---|---|---|
| rv | 27.3 kOhm | 20.2 kOhm |
| RC | 1.68 kOhm | 2.14 kOhm |
| Least CC1 | 3.7 pF | 5 pF |
| Condition (4) | 9.5 MHz, above the 5.7 MHz unity frequency | |
| Zeros 1/(2 pi RC CC1) and 1/(2 pi rv CC2) | 14.9 and 26.3 MHz | |
| n2 pole, gm2 RC / (2 pi C(n2)(rv + RC)) | 60 MHz with the wire estimate | |

We run rv about 25% below the cancellation value and RC about 25% above it. Both raise the n2
pole, which sets the gain margin, and the doublets stay above the unity frequency. The first sizes
sat on the cancellation with rv at 62 kOhm and a heavy n2, and the loop peaked near 19 MHz with a
negative gain margin (doc/failures.md). rv and 1/gm3 track over the corners, since both come from
transistors biased from the same reference: gm3 rv is 29.7 at tt, 28.9 at ss_hot and 30.0 at
ff_cold (stage3 and operating benches at each corner, signoff run).

The loop bench then reads a unity frequency of 5.66 MHz at tt, 7% above equation (1), because
C(n1), C(n2) and the mirror pole are not in that equation. The model will solve the whole
network instead.

## Currents

The pMOS unit is W/L = 10/1 um at 10 uA, with an overdrive near 0.22 V. Every pMOS source is a
whole or half number of units (M11 two, M6 two and a half, M14 one). M10 has the length of M5
and four times its width, so its current is four times that of M6 and tracks it. The operating
bench reads 21 uA in the tail, 27 uA in M5, 25 uA in M7 with the keeper, 116 uA in M9 and 11 uA
in M14 at tt, and the supply bench 223 uA in all with the reference current.

## Changes for the layout

M7 keeps its 18/0.5 um but moved from two fingers to four, so that its gate bus in the drawn core
lies at the height of M5's drain bus and n2 needs no track. The stage3 bench now reads C(n2) =
92 fF at tt and 94 fF at ff_cold without wiring (signoff run, block schematics), and the wiring
bench reads 14.2 fF of drawn wiring on n2 from the extracted core, against the 15 fF estimate
that the rows were first met with.

## Power-down devices

The switches were sized from their resistance and the charge that they move, then checked with
the switch, pd and wake benches (`signoff sim`, schematic, every corner).

| Device | Size | Reason |
|---|---|---|
| XMS10, M10's source switch | 112/0.45 um, 16 fingers | 2 mA, twice the slewing current into 200 pF, drops 25 mV at tt and 37 mV at ss_hot, under the 50 mV budget. It sits below M10, so n1 sees none of it |
| XMS7, M7's source switch | 20/0.45 um | about 20 Ohm against 1/gm7 of 2.7 kOhm, so gm3 loses under 1% |
| XMC3, g8 clamp | 4/0.45 um pMOS | holds g8 at vdd against the keeper while the bias returns, about 5 fF on g8 |
| XMC1, vbn clamp | 2/0.45 um | sinks the 10 uA reference with vbn a few mV above vss |
| XMD1 and XMD3, release delay | 2.5 uA into 100 um2 of gate | run rises 272 to 318 ns after pd falls (extracted, every corner). The follower needs about 100 ns to recover on M14's 10 uA, and n1 follows it |

The release delay comes from the bias current and a gate capacitance, so it moves little over the
corners: the wake bench reads 272 to 318 ns from pd falling to run (`signoff run`, extracted),
which includes the detector's own settling as the bias returns.

## Defined-start devices

The bound, the supply-ready detector and the tail switch were sized by hand and then tuned with
the wake, wake_long, wake_moved, hold, powerup and powerup_slow benches (`signoff sim`, schematic
first, then the extracted core, every corner).

| Device | Size | Reason |
|---|---|---|
| XMB3, bound reference source | 10/1 um pMOS on vbp | one pMOS unit, 10 uA. At 5 uA the follower lifted n1 too slowly after a 20 ms sleep at ff_hot, where n1 has leaked to 20 mV, and the level at release varied from -3 to +24 mV between benches |
| XMB5, bound replica | 25/1 um, two fingers | 10 uA at 1.12 times M5's current density, so ref sits about 10 mV above n1's rest (M5 carries 25 uA in 70 um) |
| XMB4 and XMB6, level shift and follower | 8/1 um each | a matched pair, so the follower's source sits at ref when it carries the replica's current |
| XMB7, bound pull-down | 25/1 um, two fingers | a copy of XMB5, made a diode while run is low, so n1 settles at ref from above as well as from below. Its gate adds about 0.12 pF to n1 in use, against CC1's 5 pF |
| XMB1, XMB2, XMB8 to XMB11, bound switches | 1/0.45 um | the reference's switches sit on the drain side of XMB3, so their drop leaves its current as it is. XMB8 and XMB9 open XMB7's diode once run rises or pd is high, and XMB10 and XMB11 pull the follower's gate to vss |
| XMT, tail switch | 10/0.45 um pMOS, two fingers | cuts the tail until run, so the bound carries only n1's leakage instead of 20 uA. It sits on M11's drain side, where its 10 mV at 20 uA costs M11 headroom and not current |
| XMV1, detector source | 2.5/1 um pMOS on vbp | a tenth of M11's current at M11's density, so it leaves triode at the supply where M11 does |
| XMV2, detector copy of a pair device | 1/0.7 um pMOS, well on its source | twelve times the pair's current density on inp, so it needs about 0.2 V more headroom than the pair, and ready means the pair has its margin |
| XMV3 and XMV4, detector sinks | 1/2 um on vbn | 1 uA each. XMV4 adds its current only while not ready (XMV5), so the supply must fall about 0.15 to 0.2 V below the release point to drop ready again |
| XMS1 to XMS4, two inverters | 1/0.45 um | square the slow ramp of the delay node, so that runb opens the tail and the bound's pull-down within a few ns of run rising. With one inverter the tail drove n1 for 20 ns before run rose, and n1 was 57 mV above its rest at release (wake_moved, ff_hot, schematic) |

The detector holds run low until the supply reaches 2.44 to 2.68 V on a 100 us ramp and lets it
fall again 0.14 to 0.20 V lower (powerup_slow, schematic); the extracted figures are in the
datasheet.


## 500 pF range devices

The sections copy M9 and M10, so their sizes follow from those devices. The switches were sized
for the slewing current and then checked with the switch bench, and XCR with the range bench
(`signoff sim`, schematic first, then the extracted core, every corner).

| Device | Size | Reason |
|---|---|---|
| M9b | 80/0.5 um pMOS, eight fingers, gate on g8 | a copy of M9, so pull-up and pull-down double together and n1 and n2 keep their rest levels. Its gate is on g8 in both ranges and lowers the mirror pole from about 190 to 130 MHz at ss_hot |
| M10b | 280/1 um nMOS, 40 fingers, gate on n1 | a copy of M10. Its gate adds about 1.4 pF to n1 in both ranges |
| XMS9B | 160/0.45 um pMOS, 16 fingers | 43 mV at ss_hot with 2 mA drawn from out, shared with M9, which has no switch. At 120 um it gave 54.5 mV against the design row of 50 mV |
| XMS10B | 112/0.45 um nMOS, 16 fingers | M10's switch again, 18.5 mV at ss_hot with 2 mA shared with M10 |
| XCR | 3.1 x 3.1 um cap_cmim, 15 fF, from range_on to n1 | gives back the 70 fC that M10b's channel takes from n1 when XMS10B closes, 15 fF times the supply. 15 fF left 3.9 mV at tt, where 25 and 35 fF overcorrected to 13 and 27 mV (range bench, schematic) |
| XMR1 to XMR4, range gate | 4/0.45 um | NAND of run and load_range, so the sections are off in power-down. Its output range_onb drives XMS9B's 0.3 pF of gate within a few ns |
| XMR5 and XMR6, inverter | 8/0.45 um pMOS, 4/0.45 um nMOS | range_on for XMS10B and XCR. The layout draws the pMOS as two 4 um fingers in parallel, which LVS merges, to keep its gate bus under the inp line |
