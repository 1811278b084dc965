# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix. Figures come
from ngspice on the schematic. "Exploratory runs" were ngspice runs of copies of the cells with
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
