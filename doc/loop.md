# Closed-loop bench

The loop bench (`signoff sim signoff/panhold.toml loop --corner CORNER`) runs the closed loop at
1.0 GHz (N = 20, band from its own search) in the two runs that the specification accepts in place
of one settling run on transistors. The whole transistor loop took 56 to 60 minutes a corner on one
thread for about 37 reference cycles, against the 30 minutes allowed. Both runs start from one lock
state that the bench finds at the corner, and every figure is printed under the name of its run.

| Run | Ring and divider | Other blocks | Gain code | Cycles | Figures |
|---|---|---|---|---|---|
| settling | ring model fitted at the corner, counter with the divider's delay | transistors | schedule logic in d_cosim | 3 held, π/4 step, 12 after | settle_cycles_pi4, prestep_error_rad, schedule_changes, model_step_error_pct |
| transistor | transistors | transistors | held at the tracking code by resistors | 6 locked, π/8 step, 4 after | lock_error_rad, ref_spur_dbc, power_mw |

Both runs are plain ngspice decks, `benches/loop_settle.sp` and `benches/loop_transistor.sp`. Each
includes a presets file that the bench writes into the run folder (`loop_settle.presets.sp`,
`loop_transistor.presets.sp`) with the corner's includes, the ring model's fit, the reference, the
codes, the ring and delay-line instances and the starting node voltages. The bench copies each deck
next to its presets, so a run can be repeated with `ngspice loop_settle.sp` in the run folder, where
the bench also compiles `schedule_cosim.vvp`.

## Ring model

The ring model (`benches/loop_ring_model.sp`) is a phase integrator on B-sources. Its frequency is

    f = f0 + K_coarse (vint - vint0) + K_coarse2 (vint - vint0)² + K_fine (vfine - vfine0) + K_fine2 (vfine - vfine0)²

and p1 and p2 are rail-to-rail trapezoids in the phase, p2 two thirds of a period behind p1. p3
drives only the ring's own first stage and is left out. The ring's own fine bias and starving gates,
sized as in ring_vco, load vint and vfine. The samplers, the output buffer and the delay line's six
replica stages are the same transistors as in the transistor run. The model's nodes are driven by
sources, so the samplers' kickback into the ring is not in the settling run, and the spur is taken
from the transistor run.

The bench fits the model at each corner from its own transistor ring runs, with the ring at its loop
loads (both samplers and the output buffer) and timed over 10 periods from 15 ns on:

- f0 and vfine0 at the lock vint with the hold node at vmid, K_coarse and K_coarse2 from a parabola
  through the lock vint and 20 mV either side.
- K_fine and K_fine2 from a parabola through the hold node at vmid and vmid ± 0.15 V, in the vfine
  that the hold buffer gives.
- The 20% to 80% rise and fall times of p1 and its duty cycle at the lock point. A linear ramp
  spends 0.6 of its rail-to-rail time between 20% and 80%.

The model is then run alone at three other points, the hold node at vmid ± 0.08 V and vint 10 mV
above the lock, against the transistor ring at the same points. The bench stops with the reason when
any of these misses:

| Check | Limit |
|---|---|
| Frequency at each point | within 1 MHz (0.13 rad of drift a reference cycle) |
| Fine gain between the two hold points | within 10% |
| Rise and fall time of p1 at the first point | within 20% each |

In the bench's run at tt the model came within 23 kHz of the transistor ring at all three points.
Its edge times came within 1% in development runs on the same band. A first fit with a linear
K_coarse from one point 20 mV away missed by 1.4 MHz at ff, which the check caught.

The divider in the settling run is an XSPICE counter (d_fdiv) with the delay that the bench measures
on the transistor divider alone at a 1 GHz clock, and 10 fF on clk_div for the first TSPC input. The
helper pump is disabled in both runs, so the divided clock only loads the PFD.

## Lock state

- The band search and the vint secant run on the transistor ring alone.
- The fine range and alpha come from the corner's own circuits, as cold start measures them: the
  transistor ring's fine gain at each range through the hold buffer, and the second sample's slope
  at gain code 0 about the lock point, from two short runs after the lock search. The bench keeps
  the largest range with alpha at or below 1.4, and steps it down where no code reaches a pole of
  0.55. The acquisition and tracking codes follow from that alpha and the gamma per code of the
  corner's parameter table (panhold/params, written by `make params`), as trim picks them. Where the
  range or codes differ from those that the lock search ran with, the search runs again. The table's
  own alpha, printed as alpha_table, takes K_fine at vint = 0.9 V and reads low at ss.
- The bias block's operating point is found alone and held by `.ic` in every run that starts from
  the presets.
- The lock search (reference shift, base trim, hold presets) and the seven locked cycles before the
  runs (3 at the acquisition code, then 2 and 2 at the tracking code, with vint and vavg moved in
  between) run on the settling deck with the gain code held by resistors.
- Each run carries on from the node voltages of the last (`wrnodev`), with the model ring's phase
  carried over the restart of simulated time.
- A move of vint shifts vint, the helper's integral capacitor and the node inside the 20 kΩ resistor
  between them by the same step. The pump's switches leak and kick vint, so in the loop vint sits
  about 0.3 mV from the capacitor, and a vint set onto the capacitor falls back within about 40 ns.
- The lock state is handed over at the loop's own equilibrium. The bench takes the mean frequency of
  the model ring over the last locked cycle from its vint and vfine, with the rest of the cycle after
  the stop taken from the cycle before. It moves vint to cancel that offset and moves the model ring's
  phase as if vint had been there since the last close, so the next close repeats the last one. The
  hold nodes and vavg stay where the tracking cycles put them, because a move of either would shift
  the lock point through a gamma that the table gives only roughly.

## Settling run

The run holds 3 cycles at the lock state, steps the reference late by π/4 (125 ps) and runs 10
cycles after the step with the schedule logic acting from reset. The phase error is the timing of
the p1 edge nearest each reference edge, against its mean over the last 2 cycles. The loop has
settled when the error stays within ±0.05 rad from that cycle to the end, at least 2 cycles. A
record that ends outside prints 11 cycles, which the row's limit of 8 fails.

prestep_error_rad is the largest error over the 3 held cycles. model_step_error_pct is the largest
difference over the 10 cycles after the step between the run and `step_response` of the loop model,
run from the same band, base trim and held values with the gain codes that the run recorded, as a
share of the step. The model's errors are taken against their own mean over the last 2 of 10 cycles.
The model takes its parameters from the corner's committed table, not from block runs of the same
bench.

## Transistor run

The ring's node voltages come from the transistor ring alone at the lock vint and hold, stopped at
the phase that the model ring had at the lock state. The divider's nodes come from the transistor
divider alone with clk_div and div held at the lock state's values, which reaches the same operating
point as the whole loop did, so that the run's own operating point needs no gmin stepping. Every other
node comes from the lock state.
The gain code is held at the tracking code, as trim holds it (at the acquisition code the residual
after one cycle is a few milliradians and changes sign with a 5% error of alpha).

The first 6 cycles give lock_error_rad (largest error from its mean over those cycles), power_mw and
ref_spur_dbc (over the same 120 ns). The reference then steps late by π/8, and the bench fails with
the reason unless:

- every whole divided period after the step holds exactly 20 rising edges of p1, and
- the first sample after the step has the model's sign and each of the next three corrections moves
  the error the way that the model moves it.

Each of the next three samples, as a share of the first, must also lie within a factor of 1.5 of
the model's share. The bench prints the largest factor as transistor_step_size_factor and notes a
miss, but does not stop on it, so that the lock, spur and power figures of the same run still count.

## Steps of either sign and crossings

`--step pi4_early` (or LOOP_STEP=pi4_early) steps the reference early by π/4 instead, and stops after
the settling run. Every settling run prints first_sample_mv, the move of the first sample at the
step from its mean over the held cycles, signed so that a positive figure moves the way the step
needs.

crossings/panhold_crossings.toml runs the bench at the crossings of the specification's ranges as
`loop` (late step) and `loop_early` (early step, own row settle_pi4_early). A crossing has no
parameter table, so the bench takes gamma per code from its process corner's table and skips the
model comparison, and the transistor run checks only that the three samples after the step shrink
from the step's sign. `make crossings` runs both at every crossing.

On commit c500c0e (`signoff sim crossings/panhold_crossings.toml loop_early --corner tt,ss,ff`,
schematic) the early step settled in 2, 3 and 3 cycles at tt, ss and ff, with first samples of +439,
+396 and +555 mV and 4 code changes each. Its held cycles lay 0.006, 0.061 and 0.006 rad from the
later lock point.

## Whole run

`--whole` (the `loop_whole` case of crossings/panhold_crossings.toml, row settle_pi4_whole, at most
8 cycles) runs every block on transistors, the ring included, with the schedule logic acting in
d_cosim, after the same lock search. The ring and divider start as in the transistor run. The run
holds 30 cycles, steps the reference late by π/4 and runs 14 more. The averager runs fast over the
first 26 held cycles, as the logic runs it after a hand-over, so that vavg reaches its own offset
from v1 before the step. The same run without the step starts from the same state, and the error is
the difference of the two edge by edge, so the start's own drift cancels. The bench prints the
error and the gain code at each cycle after the step, first_sample_mv and v1 − vavg at the last
held cycle, and stops if a divided period after the step holds other than N ring edges. The two
runs take about 110 CPU-minutes at `ss_cold`, so the case runs only in `make crossings`.

## Stretch step

`make loop-pi2` runs the settling run at tt with a π/2 step in place of π/4 and prints
settle_cycles_pi2 without the transistor run. Its figure is recorded by hand, because the stretch
row gates nothing.

At tt (`make loop-pi2` on commit 061ee7f, schematic, with the fine ranges) the settling run settled
from π/2 in 4 cycles against the stretch row's 3, with the error at −1.611, −0.660, +0.045, +0.095
and +0.009 rad after the step and 0.066 rad before it. The first sample lies beyond the sampler's
linear range (±0.9 rad), so the acquisition code removes only part of it in the first cycle, and the
tracking codes then overshoot by 0.095 rad. The model differed from the run by 8.1% of the step. The
lock search and the settling run took 13.6 and 13.2 CPU minutes on a machine loaded to about 6.

## Results

From the clean-clone sign-off run of commit c500c0e (`.ci/run`), on the schematic, on an 8-core
AMD EPYC host.

| Figure | Run | tt | ss | ff |
|---|---|---|---|---|
| fine range, acquisition and tracking codes | search | ×0.5, 2, 17 | ×0.5, 0, 26 | ×0.35, 2, 15 |
| alpha_measured | search | 1.209 | 0.971 | 1.135 |
| settle_cycles_pi4 | settling | 4 | 3 | 4 |
| prestep_error_rad | settling | 0.0265 rad | 0.0578 rad | 0.0398 rad |
| overshoot after acquisition | settling | +0.061 rad | +0.028 rad | +0.072 rad |
| first_sample_mv | settling | +391 mV | +374 mV | +462 mV |
| model_step_error_pct | settling | 10.6% | 15.5% | 10.8% |
| lock_error_rad | transistor | 0.0316 rad | 0.117 rad | 0.0391 rad |
| ref_spur_dbc | transistor | −57.1 dBc | −57.3 dBc | −62.6 dBc |
| power_mw | transistor | 9.16 mW | 8.65 mW | 9.85 mW |
| transistor_step_size_factor | transistor | 1.40 | 1.96 | third sample past zero |

The overshoot is the largest error of the wrong sign after the π/4 step, taken against the mean of
the last 2 cycles. It comes in the cycles after the acquisition code hands over, and the model,
which carries no W0 spread over the codes, shows none.

At ss the loop settles in 3 cycles, but 10 cycles after the step it is still returning to the held
cycles' lock point (+0.028 to −0.004 rad over cycles 5 to 9), so prestep_lock is missed there. vavg
rose 5 mV over the acquisition cycles and v1 sat 24 mV lower at lock, which needs a gamma near 0.83
at code 26 against the table's 0.61. The transistor run at ss hardly corrects after the π/8 step
(−0.58, −0.57, −0.55, −0.55 rad), and its locked cycles reach 0.117 rad, with the ring's own speed-up
after its forced start on top. At ff the third sample after the π/8 step crossed zero (+0.006 rad
against the model's −0.064 rad), because the transistor loop corrects faster than the model there.

| Part, CPU minutes (AMD EPYC) | tt | ss | ff |
|---|---|---|---|
| Lock search, alpha and locked cycles | 12.5 | 8.2 | 12.6 |
| Settling run, 13 cycles | 5.4 | 4.0 | 6.8 |
| Ring and divider start and transistor run, 10 cycles | 3.0 | 3.2 | 3.1 |

These minutes are not comparable with the plan's 28 a corner, which are minutes of the slower host
on which the whole sign-off took 375 CPU-minutes against 150 here. The settling run is held at
trtol 1, which ngspice sets for any deck that holds XSPICE devices.
