# Design failures

Each entry is a failure met while building the design, with its cause and the fix. Figures of the
first cut come from ngspice on the schematic, and those of the layout from the kit's DRC deck, LVS
and the extracted netlist, as run by `signoff run signoff/frost_drive_core.toml`. "Exploratory runs" were ngspice runs of copies of the cells with
one size changed, made while sizing and not kept in the repository.

## Loop peaking from a high follower resistance and a heavy n2

The first sizes (M13 at W/L = 2/4 um, M5 at 120/1.7 um, M7 at 40/0.5 um) gave a loop gain that
crossed 0 dB at 5.3 MHz with 89 degrees, then rose again to +5 dB near 19 MHz, where the phase fell
through -180 degrees (exploratory runs at tt). The follower gave gm13 = 16 uA/V, so rv was 62 kOhm
against the (CL/CC1)/gm3 = 21 kOhm that the cancellation wants with gm3 near 1.9 mA/V, and C(n2)
was 181 fF. Both pull the n2 pole, gm2 RC / (C(n2)(rv + RC)), down to about 11 MHz.

Fix: M13 at W/L = 4/1 um (gm13 = 49 uA/V), M5 at 70/1 um with M10 at 280/1 um to keep the 1:4
current ratio, M7 at 18/0.5 um, M6 at 25/1 um with an even finger count, and RC raised to
2.15 kOhm. The stage3 bench now reads C(n2) = 94 fF and the loop bench a gain margin of 17.7 dB
at tt (signoff run, schematic).

## Keeper gate left floating

The bias cell had a vbn port that no device touched, because the reference diode sat on the ibias
net. In the top cell the keeper's gate was therefore a floating net. The stage3 bench showed it
first, with vbn at 0 V and no DC solution for n2.

Fix: the bias cell's reference diode is on its vbn port, and the top connects the ibias pin to that
port, so the reference current and the keeper share one net.

## Stage-3 bench settling on a false DC point

The first stage3 bench set the DC level of n2 with a high-gain servo through a 1 GH inductor. At
ss_cold and ff_cold the operating point converged with n2 near 1.2 kV and no mirror pole was found.

Fix: the bench sweeps n2 in DC, finds the level at which the held output takes no current, and
runs the AC analysis there.

## Loop bench reading the dominant pole as a sign error

A sweep that started at 1 Hz read the loop phase as -12.7 degrees at its first point, because the
dominant pole lies near 5 Hz with 121 dB of gain. The loop measurement refused it as a possible
sign error, as it should.

Fix: the sweep starts at 10 mHz.

## Falling-edge undershoot not removed by the keeper

A 0.5 V falling step undershoots by about 72 mV at tt (78 to 90 mV at ss_hot and ff_hot), and n2
stays below 0.1 V for about 225 ns (step bench, signoff run, schematic). M10 needs n1 about 0.17 V
above rest to sink the 0.8 mA slew current, and that same rise drives M5 hard, so n2 collapses to
ground, M7 and M9 turn off, and the loop is left as the two integrators gm1/sCC1 and gm10/sCL. The
keeper holds M9 at its floor, but keeper widths of 2.5, 5 and 10 um gave the same undershoot to
within 0.1 mV (exploratory runs at tt, ss_hot and ff_hot), so the floor is not what sets it.

We then tried the following in exploratory runs. Each undershoot figure is at tt, against 72 mV.

| Change | Undershoot | Why it was not kept |
|---|---|---|
| M10 and its current 1.5 and 2 times larger | 62 and 55 mV | 293 and 364 uA of supply; doubling M9 too lowers the gain margin to 7.8 dB |
| M10 at L = 0.5 um, same W/L, twice the current | 42 mV | 359 uA, and C(n2) reaches 100.1 fF at ff_cold |
| RC at 3 and 4 kOhm | 66 and 59 mV | at 4 kOhm the phase margin drops to 63 degrees |
| CC2 at 0.45 and 0.6 pF with RC rescaled | 68 and 65 mV | slower settling, less phase margin |
| Smaller gm1 (pair at 30/1.4 um) | 71 mV | unity frequency of 2.4 MHz at ss_hot |
| n2 clamped at 1.0 V (ideal source, test only) | 72 mV | n2 recovers only once n1 is back at rest |
| Pull-down boost from a copy of M5 on n1 | 11.6 mV (14 to 25 mV at the other corners) | a block outside the planned topology, worse on a 0.1 V step (47 mV against 38 mV), and at rest only about 10% below its threshold at ff_cold |

The boost is the only change that came near the aim, and it needs its own review before it goes
into the buffer. Note that the present design also undershoots about 38 mV on a 0.1 V falling
step, so n2 collapses on modest steps too.

Status: open. Settling to 1% still holds at every corner with at least 368 ns to spare.

## Power-up overshoot

When the supply ramps up in 1 us, the output of the buffer that holds 1.0 V peaks at 1.24 V before
it settles (hold bench, tt, schematic). This is the same mode as the falling-edge undershoot, and
the error after power-up is 0.15 mV.

Status: open, printed by the hold bench as powerup_overshoot_mv.

## Thick oxide broken between mirror units

The first drawn core placed the M3/M4 units 1 um apart. Each nmosHV PCell draws its ThickGateOx
only 0.27 um beyond the Activ, so seven gaps of 0.46 um were left, under the 0.86 um of TGO.e.
The pMOS units in the vdd row, 1.6 um apart with 0.62 um borders, gave two more.

Fix: every block draws one ThickGateOx box over all its units, and the pMOS blocks of the left
group sit 1 um apart, so that their borders overlap.

## Shapes off the drawing grid

Bus heights at thirds of a finger, and rows stacked from them, put shapes of Metal1 to Metal3,
Via1 and Via2 off the 5 nm grid, and the deck's offgrid rules gave 186 markers.

Fix: the script snaps every box to the 5 nm grid as it draws it. A via and its pads are drawn from
one centre with offsets on the grid, so they move together and keep their enclosures.

## TopMetal1 bridge short of the capacitor plates

The cmim PCell draws its TopMetal1 plate inside the MIM, by 0.12 um for CC2 and 0.5 um for CC1.
The n1 bridge was drawn to the MIM edge, which left notches of 0.02 and 0.4 um (TM1.b), and LVS
found both top plates cut off from n1.

Fix: the bridge reaches 2 um into each plate.

## Risers of one net too close

Two vbp risers 0.3 um apart (from MB2 and M6), and two output risers 0.49 um apart (from M10 and
M9), formed notches on Metal3 and Via3 spaces under the rule (M3.b, V3.b). The script's own check
of the risers skipped every pair of the same net.

Fix: the check covers every pair that is not at one x, and the risers moved.

## n2 wiring above its budget

The first drawn core carried 16.4 fF of wiring on n2 (sum of the extracted capacitors), against
the 15 fF that the rows were met with. A scratch extraction of M5 alone gave 5.4 fF from its own
drain strips and bus, and lengthening the pMOS row's risers by 5 um added 0.6 fF, so the routing
(four risers and a Metal4 track across the channel) carried most of the rest.

Fix: M6 sits over M5 and M13 beside M6, M7 has four 4.5 um fingers so that its gate bus lies at
the height of M5's drain bus, and M13's gate bus at the height of M6's drain bus. n2 is then two
Metal2 buses joined by one riser with no track, and reads 14.2 fF (wiring bench).

## False poles from the loop model

The model's first pole finder took the eigenvalues of G^-1 C. With the network at 80 dB a stage
and no capacitance on some nodes (the form that reduces to the paper's equation), G is so near
singular that rounding gave a pole at +2.3 GHz in the right half plane and moved the C(n2) pole
from 105 to 113 MHz. The tests of the model against equation (1) caught it. The design's own
values, with capacitance on every node, were not affected.

Fix: the finder shifts the pencil to 1 MHz, among the poles, and takes s = shift - 1/mu from the
eigenvalues mu of (G + shift C)^-1 C.

## Wake-up with the output stage released with the bias

The first power-down cut released every clamp and switch together when pd fell. After 100 us of
power-down the output jumped 81 mV up within 60 ns of the wake-up and settled 104 mV away at worst
(exploratory run of the wake bench, tt, schematic). In power-down the follower output had fallen
from 1.73 V to 0.33 V with M14 off, which CC2 coupled into n1, and d1 had decayed through M3, so
n1 was 89 mV under its rest. When the bias came back, M6 raised n2 before n1 had returned, M7
pulled g8 down and M9 drove the load.

Fix: a release delay in the control cell. The bias comes back first, and run rises about 180 ns
later, releasing the g8 clamp and M10's source switch.

## g8 clamp overpowered by M7 during the delay

With the release delay in place but M7 still live, n2 rose to 1.2 V as soon as M6 was back, and
M7 pulled g8 to 2.06 V through the 4 um clamp. M9 lifted the output by 37 mV in power-down's last
moment, the pair was then 40 mV out of balance, and n1 ran away. The wake-up excursion was 72 mV
(exploratory run, tt, schematic).

Fix: M7 is cut at its source by a switch on run, like M10. In the delay the inner Miller loop
(M5, the follower and CC2) then brings n1 back to within 0.5 mV of its rest, and the excursion fell
to 11 mV at tt.

## Overshoot at a first power-up with pd held high

With the supply ramped up under pd and pd released 10 us later, the buffer holding 1.0 V
overshot by 128 mV (powerup bench, tt, schematic). The load starts at 0 V, the saturated input
stage holds n1 at ground through the delay, and when run rises M9 drives the load with
milliamps until the output has lifted n1 through CC1, about 1.1 V later. The 1.25 V and 1.5 V
buffers did not overshoot, because their inputs lie above that point.

Fix: an n1 pre-charge in the control cell, active only while the bias is up and run is low. A
diode replica of M5 at a tenth of its current density, shifted by a diode, drives a small nMOS
whose source is n1, so that n1 is held no lower than about 0.2 V under its rest. At n1's rest the
pull-up passes tens of nA, so a wake-up from the charged load is not disturbed. The overshoot fell
to 0.17 mV at tt and 6.7 mV at ff_hot (schematic).

## Operating point of three buffers found only by the transient fallback

Since the power-down devices went in, ngspice no longer found the operating bench's point (three
twins holding 1.0, 1.25 and 1.5 V) by gmin or source stepping at tt, ss_hot, ss_cold and ff_cold,
and took it from its transient fallback. The stepping starts with run at 0 V, where the output
stage is off and out is held only by the load capacitor, which is open at DC, and it fails to
follow the inverters of the control cell as run rises. The supply-ready detector made this worse,
as the next entry describes, and the fix there replaced the fallback with a defined transient.

## Operating points lost once the supply-ready detector went in

With the detector in the control cell, gmin and source stepping failed on almost every bench that
starts at a live supply, and the transient fallback, which ngspice starts from the wreck of the
stepping, failed with "timestep too small" in 16 of the 50 offset samples at tt and at several
corners of the loop, noise and operating benches (schematic). The loop bench was worse, because
its fallback point is wrong. The 1 GH inductor that closed the loop at DC cannot settle in the
fallback's 10 us, so out sat at vdd and the post script read a loop gain of 90 degrees at 10 mHz.

The cause is the detector's hysteresis. Source stepping raises the supply through the release
point, where the not-ready branch ends in a fold and out jumps from a leakage-held level to the
input, and gmin stepping meets the same fold. With XMV5 tied off in a copy of the deck, gmin
stepping converged at ff_cold. Finer steps, more steps, a nodeset on run or on the detector's
output, rshunt and a 1 GOhm bleed from out to the input did not help.

Fix: every bench that starts at a live supply takes its operating point from ngspice's optran,
10 us of transient from rest with no stepping first, which is the power-up that a real supply
gives. Steps of 100 ns overflowed the models in the first moments at some corners, so optran
steps at most 1 ns. The loop bench closes the loop at DC and injects its AC signal in series at
inn, so that optran finds the real point. On a copy without the detector, where source stepping
still converges, the two loop benches agree to 0.04% in unity frequency (5.1464 and 5.1448 MHz),
0.02 degrees in phase margin and 0.01 dB in DC gain at tt (schematic). The operating bench now
reads the same point at every corner with no fallback.

## Transient steps lost on the detector's flip

With the operating points fixed, powerup_slow stopped at ss_cold and ff_cold with "timestep too
small" as the rising supply passed the release point, and wake_moved stopped at ff_cold as pd
rose (schematic, then the extracted core). The detector's latch and the inverters after it flip in
a few ps, and ngspice's default truncation-error factor let the step outrun the flip. Fix: the
benches that move pd or the supply run with trtol=1. method=trap and a 20 fF capacitor on the
detector's output also cured it; the option was taken because it changes no device.

## Tail switch on M11's source

The tail switch first sat between vdd and M11's source. Its 10 mV at 20 uA came off M11's gate
drive, whose overdrive is about 0.2 V, so the tail lost about 7% of its current: gm1 fell from
165 to 152 uA/V at tt (`make budgets`, schematic twin) and the unity frequency from 4.05 to
3.61 MHz at ss_hot (`signoff run`, extracted). Every row still held. Fix: the switch sits on M11's
drain side, between M11 and the pair's common source, where its drop costs M11 only headroom.

## Bound below n1's rest with its switches on the source side

The first bound had the run and pd switches between XMB3 and vdd. Their drop at 5 uA cut XMB3's
current, the replica ran below its planned density, and the bound sat below n1's rest at the cold
corners. The wake excursion reached 60 mV at ss_cold (wake, schematic). Fix: the switches sit on the drain side of XMB3,
between it and the level shift, so that their drop leaves the current as it is.

## Tail released before run

The tail switch and the bound's pull-down hang on runb. With one inverter after the delay node,
whose ramp is slow (2.5 uA into 0.45 pF), runb fell over about 20 ns, so the tail drove n1 with
the bound's pull-down already open before run rose. n1 stood 57 mV above its rest at release in
the moved-load wake-up at ff_hot (wake_moved, schematic). Fix: two more inverters square the ramp
before runb, and n1 stood 23 mV above its rest there.

## Bound too soft at 5 uA

With 5 uA in the bound, n1's distance above its rest at release spread from -3.3 mV (powerup,
ss_hot) to 24 mV (wake, ff_hot) on the extracted core, since the follower and the diode give only
about 0.1 mA/V against the charge that the follower's recovery moves through CC2, and after a 20 ms
sleep at ff_hot n1 starts 0.54 V low. The plan asks for 5 to 15 mV and never below the rest or
above 20 mV. With 10 uA and the replica at 1.12 times M5's density in place of 1.27, n1 stands
2.0 to 15.4 mV above its rest at release in every wake and power-up bench at every corner, and the
wake excursion fell from 41.5 to 38.7 mV at worst (extracted, `signoff sim` of the wake, wake_long,
wake_moved, hold and powerup benches).

## Ready edges read at half of run's peak

powerup_slow first read run's edges where run crossed half its largest value. run follows the
supply while high, so any threshold below half the plateau would read as half the plateau. The
tests' made-up records showed it (a release at 1.5 V read as 1.65 V). Fix: the edges are read
where run crosses half of the supply at the same moment.

## Source switch of M9b too narrow

XMS9B first had 120 um, sized like M10's switch for half the slewing current. With 2 mA drawn
out of out in the 500 pF range, M9 (which has no switch) takes more than its half, yet the drop
across XMS9B still read 54.5 mV at ss_hot against the 50 mV of the design row (switch bench,
schematic). Fix: XMS9B at 160 um with 16 fingers, 43.1 mV at ss_hot. XMS10B keeps M10's switch,
18.5 mV at ss_hot.

## Switch-over kick from M10b's channel

The first range switch-over moved the output by 27.9 to 34.1 mV on the rising edge of load_range
with 200 pF (range bench, schematic, five corners), against the 20 mV row, and 30.9 mV at tt on
the extracted core. Closing XMS10B pulls s10b down from the 0.36 V at which it floats, and M10b's
channel then takes about 70 fC from n1 within a nanosecond. RC keeps CC1 away from n1 for that
nanosecond, so the charge lands on the 2 to 3 pF of gates on n1 alone and n1 dips 26 to 39 mV.
M10 and M5 answer the dip, n2 and g8 swing by some hundreds of millivolts, and the output jumps.
Exploratory runs with XMS10B or XMS9B held open showed that M10b's switch gives most of the
jump. Fix: XCR, 15 fF of cap_cmim from range_on to n1. range_on rises in the same nanosecond and
gives the charge back, and on the falling edge it takes back what M10b's channel returns. The
switch-over now moves the output by 3.5 to 5.0 mV (extracted, five corners). 25 and 35 fF
overcorrected to 13 and 27 mV on the falling edge (schematic, tt).

## Slow power-up lost at ff_cold once the range was drawn

With the range's devices in the core, the powerup_slow bench stopped at ff_cold 257.6 us into the
run, with a time step of 6e-19 s at node ibias2, as the supply fell through the detector's fall
point. The extracted netlist had changed the steps that the solver took there, not the circuit's
behaviour. maxord=2 gave the same stop. Fix: steps held to 0.2 us in place of 0.5 us. The bench
now gives the same figures as before at the other corners and runs at ff_cold (`signoff sim` of
powerup_slow, extracted, five corners). The trapezoidal method also ran, but every other bench
uses gear.

## Two layout builds at once

The faults check builds the layout of the two faults that patch it side by side, and one build
stopped in the kit's PCell library with "No such file or directory: /tmp/via_stack_code_pre.py".
The library writes its preprocessed modules under fixed names in the temporary folder and
deletes each after loading it, so the second build lost the file that the first had just
deleted. Fix: layout/frost_drive.py gives each build a temporary folder of its own before it
loads the library.

## Budget decks without an operating point

With the range's devices in the twin, the budget_op deck's plain op fell back to a transient and
stopped with "timestep too small", because the supply-ready detector's hysteresis leaves gmin and
source stepping no path, as on every other bench. With the operating point from 10 us of
transient from rest (optran), as the other benches take it, the check that each copy of a
budgeted device carries its device's current then failed: the copy of M3 read 10.62 uA against
M3's 10.66 uA. The copies' currents were read from their drain sources, which at the end of that
transient still carry some charging current, while the copy itself carried M3's current to six
digits (the device's own ids). Fix: both budget decks take optran, and the copies' currents are
read from the devices.

## 500 pF range on a small load

The load sweep in both ranges (doc/load_sweep.md) shows that the 500 pF range must not drive a
small load. At 100 pF its gain margin is -14 dB at ff_cold, so the loop oscillates there, and at
50 pF the step bench finds the output not settled at four corners. This is the expected price of
twice the output stage's transconductance, and the datasheet and README say which range to pick
for which load. Nothing in the design was changed for it, since the range is specified from 400
to 600 pF.

## Crossings report cut short by the log

The range bench prints 38 figures, and signoff sim prints the first 30 of a run and counts the
rest ("and 8 more"), so the crossings generator stopped on the range runs. Fix: frostdrive/simlog.py
takes a run whose figures are cut short and reads the rest from the run's own logs. It refuses the
run if the count is wrong or a counted figure is missing there. The figures that the log prints
stand as printed.

## Plain operating point lost where run is low

An integrator's follower deck with the kit's options alone (no optran) found no point by gmin or
source stepping at any corner, and none at all at ff_cold (extracted core of the previous control
cell). The cause was not the detector's latch alone. ngspice's dynamic gmin stepping starts with a
large shunt on every node, internal nodes of the devices included, and the control's uA nodes
stay near 0 V until the shunt falls below about 1e-6 S. In the previous cell those starved levels
meant "not ready" and "delay not done", so the continuation passed through a state with run low
and the output stage off, and then had to jump to run high. With `set ngdebug` the stepping stopped
at 1.8e-7 S, just where the detector flipped to ready (schematic, tt).

Three tries did not cure it, each on a copy of the schematic at the five corners:

- The latch (XMV4, XMV5) tied off. The detector is then continuous, but run still jumps.
- The latch off, the delay's reset through a device on vbn, and a stronger pull-up beside the
  delay's source. run then stays high in a continuation with shunts on the external nodes only,
  but ngspice's stepping, which also loads the internal nodes, still found "not ready" and
  stopped at 2.3e-7 S.
- A 1 MOhm to 10 kOhm path from out to the input while run is low. out was not the problem.

A copy with run, or the delay node alone, driven by an ideal source converged at every corner,
which pointed at the control's own states. Fix: the control cell was rebuilt so that every
starved node reads as ready and done. The detector's flag short is pulled up by a 1 uA reference
and down by a mirror of the copy, so it is high only while the copy passes less than that, and the
delay node dlyn is held at vdd while pd is high or the supply is short and released low by a
mirror of the copy's 2.5 uA. A starved continuation now sees ready, done and run high from its
first steps. The static latch is gone. The delay restarts on every not-ready moment, so the
hysteresis is in time. On the schematic, the copy's well on its own source still starved vrt
through the well's internal nodes, and the stepping failed at most corners. With the well on vdd
and the copy 2.1 um long, so that it still releases about 0.2 V above the pair's need (2.54 to
2.70 V for a 1.5 V input, schematic), gmin stepping converges at the five corners with pd low in
both ranges. The extracted core converges with either well (exploratory runs of edited extracted
netlists). A mirror of the copy as the delay's sink, rather than a source on vbn, also keeps run
low at power-up below the pMOS bias, where the previous attempt let it follow vdd up to 0.86 V.

## Operating point with pd high at the cold corners

With pd high every current source is off, and at -40 C about twenty nodes of the core (out, n1, n2,
fol, the cut sources s7, s10, s9b and s10b, the pair's tail and the internal nodes of the bound
and the detector) are held only by leakage of the order of 1e-15 A. ngspice's dynamic gmin
stepping reaches its end at 1e-12 S, but the last solve without the shunt is singular, and the
point comes from the transient fallback at ss_cold and ff_cold (tt and both hot corners converge
by gmin). Three tries, with 1 TOhm resistors as stand-ins for any DC path:

- The rebuilt control cell of the previous entry alone: ss_cold and ff_cold still fall back.
- Paths on the internal nodes of the control and the input stage: ss_cold converges in both
  ranges, ff_cold does not.
- Paths on the cut sources as well: both cold corners converge, but a path from s10 or s10b to a
  rail turns M10 or M10b on, or swings its source by volts when its switch closes, and out and n1
  must keep their charge by leakage alone, as pd_droop and the wake rows need.

No path of the kit's devices gives a picoampere at -40 C without tens of nanoamperes at 105 C.
The row plain_op_pd therefore stays open at ss_cold and ff_cold, with its figure at the other
corners, and signoff/pending lists it.

## Plain transients stopped on the delay's flip

With the control rebuilt, a plain wake-up from the pd-high operating point stopped with "timestep
too small" at tt and ff_cold as the delay node crossed the threshold of the inverter after it
(schematic, the kit's options alone). The inverter's output flipped in picoseconds. Fix: XMS3, 16
um2 of nMOS gate (about 40 fF) on done, so that it switches in about a nanosecond. The integration
transient then runs at every corner on the schematic and on the extracted core, where the wiring
alone also carried it. The 100 us ramp of powerup_slow still stops at three corners without
trtol=1, because the ramp crosses the detector's threshold so slowly that its inverter sits in its
high-gain region, and a 40 fF capacitor on rdy did not help. That bench keeps trtol=1 and steps
of at most 0.2 us, and every other bench runs without optran or trtol.

## Wake-up dip at run

The 100 us wake-up dips about 33 mV at tt and the 20 ms wake-up about 45 mV at ff_hot (schematic),
against a goal of 20 mV. When run rises, the tail switch first lifts n1 by about 14 mV, M10's
source switch then takes its channel charge from n1 (about 64 mV down in a nanosecond), and the
inner loop brings n1 back about 20 mV above its rest, where M10 pulls the output down for about
60 ns. Three tries on the schematic at tt, ff_hot and ss_cold:

- The bound at 1.04 times M5's density instead of 1.12 (n1 about 8 mV above its rest at
  release instead of 13): 30.0 mV and 43.7 mV at worst.
- A capacitor from run to n1, to give back M10's charge as XCR does for M10b: 50 fF made it
  45 mV, so the net charge at run is the other way.
- A capacitor from runb to n1: 15 fF gave 27.5 mV, 50 fF 22.6 to 23.5 mV (the 20 ms wake-up still
  42.4 mV at ff_hot, which is the long sleep's own drift), and 100 fF overshot to 93 to 116 mV,
  with n1 below its rest.

None was kept. The best lies within a factor of two of a cliff where n1 ends below its rest, and
mismatch or the extraction would move it. Both goals stay in signoff/pending with the figures of
the sign-off run.


## Switch-over kick from a source at its leakage level

Once the range bench took its point from op instead of 10 us of transient from rest, the
switch-over moved the output 8.1 mV at tt and 17.7 mV at ss_cold (extracted core, row of 20 mV),
where it had read 3.5 to 5.0 mV. With the same bench and the new control cell, a start from
optran gave 3.7 and 4.0 mV again, so the difference is the state of s10b when the switch closes.
After 10 us of transient s10b is still near where the start left it, while the DC point puts it at
its leakage level, which a buffer left running with load_range low reaches in time. XCR was sized
for the first. Nothing was changed: the row holds at every corner, and a path on s10b would turn
M10b on or swing its source by volts. The range bench keeps the DC start, since it is the state
that the integrator meets.

## Operating point lost at tt and -40 C on the schematic

`make crossings` found no operating point at all for the operating bench at tt, -40 C and 3.0 V
(schematic twin): dynamic gmin stepping reached its end at 1e-12 S, the solve without the shunt
failed, and true gmin stepping, source stepping and the transient fallback failed after it. The
integration deck on the plain schematic failed the same way there, and fell back at tt and -40 C
with 3.3 V, while the five corners of the sign-off and the extracted core converged. With a 1 TOhm
stand-in from one node at a time to vss, only s9b cured it: with load_range low, s9b sits between
XMS9B, open, and M9b, which its level holds just below conduction, so at -40 C it is held by
about 1e-15 A and its conductance falls under the solver's pivot threshold.

First fix, not kept: XMK9B, a 4 um pMOS from s9b to g8 with its gate on range_on, to hold s9b at
g8 while the section is out. The point converged everywhere, but the switch hung s9b's
capacitance on g8 through a few kOhm, and the mirror pole fell from 130 to 98 MHz (ss_hot) and
the gain margin from 15.4 to 14.4 dB (ff_cold). In power-down it held s9b at vdd with g8, so
M9b leaked into the load with its source at vdd: the output drifted 118 mV in 20 ms at ff_hot
instead of 71 mV, and wake_long_excursion rose to 57.2 mV against its row of 50 mV (sign-off
run on the extracted core).

Fix: XMT9B, a 1 um by 1 um pMOS from vdd to s9b with its gate on g8, a copy of M8 at a fortieth of
its W/L. It feeds s9b about 0.5 uA while the section is out, which M9b passes to out, so s9b is held
by a conducting channel, at 2.81 V (tt, -40 C), where it had floated near 2.4 V (tt, -30 C). Its
gate adds about 3 fF on g8 (Cgg at tt, 27 C, schematic) and nothing hangs on g8 through it. In
power-down g8 is at vdd and XMT9B is off, so s9b floats as before, and once XMS9B closes it carries
nothing. With pd low, the schematic then converges by gmin stepping at tt, ss and ff, at -40, 27 and
105 C, with 3.0 and 3.6 V and either range (36 exploratory runs of the integration deck's operating
point, typical passives), and the operating bench converges at the crossing. With pd high the cold
points still fall back, as the entry on them says.
