# Loop model

The loop model (`panhold/model.py`) steps the analog loop one reference cycle at a time, with the
control logic as its only driver. It takes every figure it needs from block simulations at one
corner, so a change in a block shows up in the model at the next run of the `model` bench.

## Each cycle

At each reference edge the model takes the logic's outputs and runs the cycle in this order:

- Presets of vint, the hold nodes and vavg, and a ring start at a random phase when `ring_en` rises.
- The first close at the reference edge plus the clk1 delay and the delay code's own delay. The ring
  edge nearest the first sampler's centre is found from the ring phase, and v1 is read from the
  first sampler's measured transfer curve, which carries its saturation.
- The second close one output period plus eps later, moved by `-(gamma / S) (v1 - vavg)` with gamma
  of the applied gain code from the measured sample gain. v2 is read from the second sampler's curve
  on the next ring edge.
- vavg moves by `(v1 - vavg)` over the measured averager time constant in cycles, normal or fast
  with `average_fast`.
- The new vfine (v2 through the measured follower curve) lands at the second close and settles with
  the follower's measured settling delay. Before that the ring still runs on the previous vfine.
- The divider counts ring edges and returns the divided edges of the cycle. The PFD and the dead-zone
  pump act on those edges, and the pump charge goes onto the 1 pF ripple capacitor at the end of the
  cycle, so the helper acts one cycle late. The ripple and integral capacitors share their charge
  through 20 kOhm, vint droops by leakage, and each re-centring pulse steps the integral node.
- The comparators are decided from v1, vavg and vint and returned for the logic to sample at the
  next edge.

The ring frequency is the band curve at vint plus K_fine times the offset of vfine from the value it
had when the band curves were measured. K_fine is taken for the band and for the fine range that the
logic drives on `fine_range` (0 to 3 for x0.35, x0.5, x0.71 and x1). A caller that drives no
`fine_range` runs at x1. The phase within the cycle is integrated in closed form, so edge times are
exact to the model's own equations.

The whole cycle runs in `Loop.reference_edge` with its state in local variables, because the logic
runs against it for hundreds of thousands of cycles a corner. Edge times are found by Newton steps on
the closed-form phase, which take one or two steps an edge.

## Fine range

A parameter table gives `k_fine_hz_v` in one of two forms:

- four lists of 16 gains, indexed by fine range and then by band, from a ring with fine ranges;
- one list of 16 gains, which is the x1 range of the ring before it had ranges. The model then
  scales it by 0.35, 0.5, 0.71 and 1 for ranges 0 to 3, and every bench that loads such a table says
  so in its output (`model.fine_source`).

`alpha(params, band, frequency, fine_range=3)`, `coefficients(..., fine_range=3)` and
`schedule_max_abs_z(params, table, ranges=None)` take the range, and every caller that gives none
gets x1. `range_for` applies the cold start's rule to one band: the largest range whose alpha stays
at or below 1.4 at every channel that the band serves, x0.35 if none does. `channel_ranges` gives that
choice with the band of every reachable channel, and `alpha_spread` the smallest and largest alpha
over such a set.

`step_response` takes `fine_range` and `start`, a mapping of loop state (`phase`, `count`, `vint`,
`vz`, `v1`, `v2`, `vavg`, `vfine`) that replaces the preset lock state just before the step, for
example a lock state taken from another run. `Loop.state()` returns that mapping.

## Parameters

`measure_blocks(env, folder, codes=None)` in `benches/model.py` measures the blocks through the
signoff header and netlist at one corner and returns the parameter table. The model bench and the
loop bench both call it, because benches share no results. `make params` writes its tables under
`panhold/params/`. Four ngspice runs make the table:

| Run | Deck | Figures |
|---|---|---|
| hold | `benches/model_hold.sp` | follower transfer curve (A_SF), settling delay after the isolation switch closes |
| ring | `benches/model_ring.sp` | 16 band curves at vint of 0.5 to 1.3 V, K_fine per band at vint = 0.9 V, vfine at v2 = vmid |
| curve | `benches/model_path.sp` | both samplers' transfer curves over one output period at code 0, clk1 delay |
| gain | `benches/model_path.sp` | sample gain dv2/dtheta at gain codes 0, 7, 12, 16, 23 and 31 on a replica ring edge at 1 GHz, vavg time constants in normal and fast mode, delay codes 6 to 10, base delay at each of the 8 base-trim codes |

The ring runs every case of every band as its own transient from its own operating point: five
band-curve cases from vint = 1.3 V down, then both hold-node steps of each fine range at vint = 0.9 V.
Each case runs at a fiftieth of a guessed period, taken 5% above the frequency of a faster case run
before it. A band-curve case waits 8 ns before it counts, because the bottom plates of the switched-off
band capacitors start at 0 V and the ring's period grows by up to 3% over its first ten cycles while
they charge (band 0). Both cases of a fine range count the same edges from their start, so the drift
drops out of their difference.

The curve run sweeps the reference over one output period in 10 steps at code 0, where the second
close does not depend on vavg, with delay code 8 and base trim 4 throughout. The gain run places pairs of
cycles 30 ps either side of the second sampler's centre at each measured code. Codes between them
take the gain interpolated on the DAC's degeneration conductance (a monotone cubic), which is 2 unit
branches a code below code 16 and 1 above (code 15 has 30 units and code 16 has 31). A code next to
a measured code that missed its close stays without a gain, and the model refuses to apply it.

vavg runs nearly free in the gain run, held at v1's centre value only through 1 GOhm. Each share
after a reference edge reads the copy v1a that the previous cycle left, so the time constant is
taken share by share with that cycle's v1a as the target. The gain pairs give the normal-mode shares,
and the code-0 pair with one more code-0 cycle at the end gives the fast-mode shares. The code-0 pair
also adds its samples to both curves either side of the centre, which sets the sampled slopes.

Seven probe cycles at code 0 end the gain run. They take delay codes 6, 7, 9 and 10 with base trims
0 to 3, and then delay code 8 with base trims 5, 6 and 7. Each probe's reference edge moves by the
code's nominal 30 ps a code, so that its close stays on the ring edge and v1 stays near vmid. A
code's delay is its first close against the mean of the code-0 cycles before the probes, all at
delay code 8, and those cycles also give the base delay at trim 4. The probes sit there because
the first close moves about 55 ps later after a cycle that left v1 near ground (curve run at tt,
schematic), which a locked loop never does but the curve sweep does in half of its cycles.

The sampling path runs on a 1 GHz replica edge from the delay line's copies of ring stages 1 and 2
at the band and vint that give 1 GHz at that corner (band 0 at the top of vint where no band reaches
it). The delay line's own replica chain runs on the same vint, vfine and band code. K_SSPD at other
channels follows from the measured slope in V/s.

Every deck starts the reference high and lets it fall once before its first rising edge, because
the delay line's first cycle after power-up closes late otherwise. The curve and gain runs leave
their first two cycles out. These run without the 20 ps pacing, which moves the first close by
about 55 ps at tt, so they serve only to settle the circuit.

eps is the second close less the first, less the ring period at the replica's controls, at each
base-trim code. At lock v2 sits on vmid, and v1 sits there too when eps equals the offset of the
second sampler's centre from the first's. The bench takes the trim code nearest that offset, as the
cold start does, and prints eps at that code with the trim's mean step.

These figures are still design values of the plan, and each table lists them under
`design_values`: the pump's 20 uA, the 20 kOhm, 20 pF and 1 pF filter, the 1.3 ns dead zone, pair
B's linear range of 0.45 V, the schedule window of 0.1 rad on v1, a ring temperature coefficient of
-0.15%/K, vint leakage (20 pA above 85 °C, 2 pA below), and a re-centring step of 0.05 MHz at the
largest K_coarse.

## Jitter

Each close gets seeded random timing. A common part (ring and reference, 6.1 ps of the 6.4 ps root
sum of the budget's lines) moves both closes, and each close has its own part (2 ps of 6.4 ps). The
loop then multiplies the second close's own jitter by 1/(1 - gamma) and clk1's own by
gamma/(1 - gamma) by itself, because the trip law acts on v1. Until the jitter estimate exists the
injected total is the plan's 7 ps budget, and the bench prints `injected_jitter_ps` and says so.

## Linear law

The tracking loop with the split update is

    u[k]   = (1 - gamma) x[k] - alpha s1 u[k-1]
    x[k+1] = x[k] - alpha ((1 - s) u[k] + s u[k-1])

where x is the phase error at the first close, u the second sample in phase units, s1 the share of a
cycle from the first close to the second and s that share plus the follower's settling delay. With
s1 = s = 0 it is the plan's `z = 1 - alpha (1 - gamma)`. The bandwidth rows take the exact -3 dB
point of this loop's transfer at the tracking code that trim left for each channel's band, and
`schedule_max_abs_z` takes the largest pole magnitude over every code a band's schedule can apply
(both ends and the two ramp codes) at every channel the band serves.

## Step against the transistor loop

`step_error_pct(env, folder, transistor_errors, step_index, presets)` in `benches/model.py` serves
the loop bench. It measures the blocks at the loop's corner with the sample gain taken only at code 0
and the codes the schedule can apply (both ends and the two ramp codes), and runs `step_response` at
N = 20 from the loop's band, base trim, delay code, gain codes, held values and step. The model's
errors are taken against the mean of their last 10 cycles, as the loop bench takes its own, and the
result is the largest difference over the 10 cycles from `step_index` in percent of the step, with
the model's errors of those cycles. A missing or malformed preset or error list raises before any
simulation.

## Model bench

`signoff sim signoff/panhold.toml model --corner CORNER` measures the blocks, prints the loop figures
at 1 GHz, and then runs `panhold_logic` in Icarus through the cocotb harness (`benches/model_logic.py`)
with the model as its plant. `python3 benches/model.py --table CORNER` runs only the logic part,
against a committed table or any table file, and leaves its results under `build/model_logic/`.

Before the logic runs, the bench prints alpha over N = 10 to 20 under the model's own range rule
(`alpha_rule_min`, `alpha_rule_max`) and the largest |z| of the reset table in every band that serves
a channel (`reset_table_max_abs_z`). The reset entries run at x0.35 while cold start measures alpha,
and at the chosen range until trim replaces them, so the reset table is taken at both ranges, with
the model's rule standing in for the logic's choice. Where a pole lies on or outside the unit
circle, the reset table fails the stability row whatever trim does later, and the logic would only
run into its cycle limit on a loop that it cannot lock. The bench then prints that value as
`schedule_max_abs_z` and stops, and the other model rows stay unmeasured.

### Trim majority

The logic trims at a majority of 64 votes, written to the TRIM register before each run, where the
product resets to 256. While the logic calibrates, the injected jitter is scaled by the square root
of 64/256 (3.5 ps of the 7 ps budget), which keeps the error probability of each threshold decision
as it is at 256 votes. The bench prints `trim_majority` and `trim_jitter_ps` and says so on stderr.
The logic bench trims at the product count.

### Cases

Seed 1 runs every case in one simulator process:

1. Cold start with calibration over the channels that a band reaches. The reset and trimmed gain
   tables, the fine range of every band and its low-alpha flag are read back through INDEX, TABLE
   and TRIM. A channel that no band reaches would keep the sequencer searching, so it is left out,
   and the channel-change and alpha figures are then withheld.
2. Channel changes through the reachable channels of N = 10 to 20 in large steps, each timed from the
   register write until the error stays within 0.05 rad of its final value, over 600 cycles (12 µs)
   from the write. These run without injected jitter, because 0.05 rad is within three sigma of what
   the budget's jitter alone leaves on the error.
3. Band edges at every reachable channel. The band whose bottom lies nearest the channel is moved by
   temperature so that its bottom lies 3% above and then 3% below the channel, two counts of the
   band search's 64-cycle window. The search must return the slower neighbour the first time and the
   band itself the second. Every channel takes the first shift before any takes the second, so each
   write changes N and starts a search. Each entry is timed as a channel change and counts in
   `channel_change_us`.
4. EN restarts at the first band-edge channel and at N = 15. EN is low for 100 cycles at the same N,
   and the loop must lock again from the stored band with the measured eps on the second close, and
   settle within 0.05 rad.
5. Relock tests at the highest reachable N, at 15 and at 10, with the register count against the
   model's own count of outside samples after the delay step. The bench waits for the sequencer's
   LOCKED state rather than the LOCK pin, which stays low on a band whose trim failed.

Seeds 2 and 3 repeat only the trim, under their own injected jitter, at the channels where seed 1
left the lowest and the highest tracking bandwidth (and at the first channel whose band failed its
trim). Each trim is a cold start from reset that calibrates from the lowest channel that the band
search puts on the same band up to the channel itself, starting from seed 1's trimmed entries. A
cold start chooses a band's range at the first channel of the calibration that the band serves, so a
run that began at a higher channel could keep a range that only fits there. At ss band 0 then kept
x1 from N = 20, whose alpha reaches 1.47 at N = 18. Each calibrated channel chooses the range of its
band and the slower neighbour and trims both. All of these trims run one after the other in a second
simulator process. The bandwidth, alpha and
trim-failure figures are the worst over all three seeds.

A cold start may take at most 600 000 cycles to calibrate and lock, and a trim-only run 150 000.
These limits end a seed that cannot calibrate, so that it fails with its reason rather than on time,
and a seed-1 failure ends the runs.

### Figures

| Figure | Meaning |
|---|---|
| `tracking_bw_min_mhz`, `tracking_bw_max_mhz` | -3 dB bandwidth at each channel's trimmed tracking code and the band's chosen range, worst over channels and seeds |
| `alpha_min`, `alpha_max` | alpha at each channel's band and the range that the logic chose, read from TRIM, worst over channels and seeds |
| `alpha_rule_min`, `alpha_rule_max` | the same under the model's own range rule, before the logic runs |
| `channel_change_us` | longest channel change, band search included, band-edge entries included |
| `schedule_max_abs_z` | largest pole magnitude of any code in the reset table (at x0.35 and at the chosen range) or the trimmed table |
| `relock_count_error_cycles` | largest difference of the register count from the model's count |
| `every_code_max_abs_z` | largest pole magnitude over all 32 codes at x1, a bound on any table |
| `trim_failed_bands` | bands whose trim found no code in range, worst over seeds |
| `band_edge_wrong_bands` | band-edge entries whose band differs from the model's own band choice |
| `en_restart_us` | longest EN restart, from EN high until the error stays within 0.05 rad |
| `trim_majority`, `trim_jitter_ps` | votes a threshold decision in the model bench's trims, and the jitter injected while the logic calibrates |
| `eps_ps`, `base_trim_code`, `lock_eps_ps` | eps at the trim the cold start takes, that code, and the eps that puts v1 on v2 at lock |
| `base_trim_step_ps`, `base_trim_span_ps`, `base_trim_steps_down` | slope of the base delay over the trim codes, delay from code 0 to 7, codes that add no delay |
| `vavg_tau_cycles`, `vavg_tau_fast_cycles` | measured averager time constants |
| `reset_table_max_abs_z` | largest pole magnitude of the reset table, before any logic runs |
| `channel_change_reached_us` | longest change over the reachable channels, printed where some are not reachable |
| `block_measure_s`, `logic_run_s`, `logic_run_cycles` | run times of the block measurements and of the logic runs, and the reference cycles of the logic runs |
| `hold_cpu_min`, `ring_cpu_min`, `path_cpu_min`, `block_cpu_min`, `logic_cpu_min`, `model_cpu_min` | CPU minutes of each part, of all block measurements, of the logic runs and of the whole bench |

### Results

Logic part only, `python3 benches/model.py --table C` with the logic of commit 980e479 against the
tables of `make params` that read K_fine over whole cycles at fixed controls (model from the
schematic blocks), two corners at a time on a shared machine:

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| tracking_bw_min_mhz | at least 2.5 | 2.64 | 3.18 | 3.24 |
| tracking_bw_max_mhz | at most 5 | 3.56 | 4.39 | 4.06 |
| channel_change_us | at most 10 | 8.76 | not printed, 8.86 over the channels that locked, N = 14 not locked within the record | 8.84 |
| schedule_max_abs_z | at most 0.9 | 0.758 | 0.810 | 0.749 |
| relock_count_error_cycles | at most 1 | 0 | 0 | 0 |
| alpha_min | at least 0.85 | 0.936 | 0.931 | 0.988 |
| alpha_max | at most 1.4 | 1.113 | 1.260 | 1.087 |
| alpha_rule_min, alpha_rule_max | | 0.936, 1.135 | 0.931, 1.260 | 0.988, 1.087 |
| trim_failed_bands | | 0 | 0 | 0 |
| band_edge_wrong_bands | | 0 | 0 | 0 |
| en_restart_us | | 8.48 | 8.76 | 8.52 |

| Corner | Cold start | Trims of seeds 2 and 3 | All logic runs | logic_run_s |
|---|---|---|---|---|
| tt | 222 544 cycles | 4 runs at N = 11 and 17, 202 872 cycles | 451 246 cycles | 92 s |
| ss | 157 264 cycles | 4 runs at N = 10 and 20, 243 480 cycles | 426 574 cycles | 91 s |
| ff | 223 024 cycles | 4 runs at N = 14 and 15, 175 064 cycles | 423 950 cycles | 72 s |

The change to N = 14 at ss is recorded in the failure notes of the control logic. The earlier figures
follow.

Logic part only, `python3 benches/model.py --table C` at commit 71f153f against the committed tables of
`make params` (model from the schematic blocks, K_fine of the x1 range scaled by the range ratios),
two corners at a time on a shared machine:

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| tracking_bw_min_mhz | at least 2.5 | 2.79 | 2.96 | 0.05 |
| tracking_bw_max_mhz | at most 5 | 4.97 | 4.48 | 3.92 |
| channel_change_us | at most 10 | 8.86 | 8.76 | not printed, 10.62 over the channels that locked |
| schedule_max_abs_z | at most 0.9 | 0.807 | 0.788 | 0.995 |
| relock_count_error_cycles | at most 1 | 0 | 0 | not printed |
| alpha_min | at least 0.85 | 0.906 | 0.926 | 0.364 |
| alpha_max | at most 1.4 | 1.390 | 1.323 | 1.067 |
| alpha_rule_min, alpha_rule_max | | 0.906, 1.390 | 0.961, 1.323 | 1.040, 1.110 |
| trim_failed_bands | | 0 | 0 | 5 |
| band_edge_wrong_bands | | 0 | 0 | not printed |
| en_restart_us | | 8.48 | 8.42 | 16.2 |

| Corner | Cold start | Trims of seeds 2 and 3 | All logic runs | logic_run_s |
|---|---|---|---|---|
| tt | 162 848 cycles | 4 runs, 152 904 cycles | 341 582 cycles | 113 s |
| ss | 122 432 cycles | 4 runs, 119 400 cycles | 267 630 cycles | 98 s |
| ff | 161 296 cycles | 6 runs, 151 684 cycles | 345 430 cycles | 92 s |

The logic part now takes under 2 minutes a corner, where the cold start alone took 5 to 11 minutes
at a majority of 512.

The whole bench, `signoff sim signoff/panhold.toml model --corner C` at commit f711a96 (model from
the schematic blocks, two corners at a time on a shared machine), gave the same figures at tt and ss
as the table above, since its block measurements reproduce the committed tables. Its times were:

| Corner | Block measurements | Logic runs | Whole bench |
|---|---|---|---|
| tt | 518 s | 79 s | 10.0 min |
| ss | 538 s | 61 s | 10.1 min |

The bench therefore stays above its 5-minute budget, and the block measurements take nearly nine
tenths of it.

In seed 1 the logic chose the same range as the model's own rule in every band at tt and ss. At ss
the seed-3 trim at N = 12 chose x0.35 for band 2 where the rule gives x0.5, because alpha there
(1.32 at x0.5) lies near the limit and the measurement carries the injected noise, so `alpha_min`
reads 0.926 against 0.961 under the rule. The ff table comes from the block run
whose curve deck started from a wrong operating point (failure notes, "Sample gain at ff from a
wrong operating point"). Its sample gain at code 0 is negative, so alpha measured at code 0 and
every ff figure above are not to be taken as the design's.

## Speed

The logic runs against the model through a test top, `model_top`, which `panhold/harness.py` writes
from the port list of `panhold_logic`. It packs the controls into two integer words and the senses
into one, and places the divided clock's edges itself from times that the harness writes. The
harness then wakes once a cycle, 1 ps after the reference edge, reads two words, calls the model and
writes at most a few words without delay. The reference clock runs in the top, not in Python. The
logic bench still runs `panhold_logic` itself with a clock and a write per port, and the harness
serves both.

Only the band counter runs on the divided clock, and only the band search reads it, which runs with
`vint_preset` high. The model bench therefore builds its harness with `search_edges_only`, which
places divided edges only in cycles with `vint_preset` high and drops them in every other cycle. The
simulator is spared about half its work. The logic bench keeps every edge, so a change that makes
other logic read the divided clock shows there first.

`make model-speed` times a fixed stretch of 20 000 cycles of a cold start that calibrates N = 20 at
tt, three times, and prints the rate in reference cycles a CPU second of the one simulator process
(model, cocotb and Icarus together). It is a benchmark for these notes and gates nothing, because the
machine is shared and its load moves the figure by about a fifth. `--plain` runs the same stretch on
`panhold_logic` itself, as the logic bench does.

Figures of `make model-speed` on the model and harness of commit 0f3e453 (rates in cycles a CPU
second, best and median of three runs, load average about 10 on the 8 cores):

| Run | Best | Median |
|---|---|---|
| before, the model and harness of commit 9d31186 on `panhold_logic` (`--plain`) | 1683 | 1488 |
| now, on `model_top` | 5848 | 5498 |
| now, on `panhold_logic` (`--plain`), as the logic bench runs | 1900 | 1833 |

Earlier runs of the same target on the same code gave medians from 4218 to 4399, so the figure moves
with the load by about a fifth, and the 5,000 cycles a second of the plan are met only while the
machine is less loaded. A perf record of the simulator process at this rate puts 78% of its
time in Python and 11% in vvp itself. The model takes about 30% of the time, about 60 µs a cycle.
The harness, cocotb's scheduler and the register polls of the bench take most of the rest.

## Planted fault

The fault `ring_fine_mirror_wide` draws the ring's three fine starving devices 7 um wide, as wide as
the coarse ones, where the design has 2 um. K_fine in the band that serves 1 GHz rises from 28.7 to
74.5 MHz/V and alpha from 1.81 to 4.63 at tt, so the reset table's poles leave the unit circle and
`schedule_max_abs_z` reads 2.00 against the row's 0.9. The bench then skips the logic, so the fault
costs only the block measurements at each corner. This was run as `signoff sim
signoff/panhold.toml model --corner tt` in a copy of the project at commit 9072b2a with the patch
applied (model from the schematic blocks), and the row schedule_stability failed there.

With the reset entries at 13 and 15 the fault was run again in the same way, on a copy at commit
6d6344c with the patch applied (`signoff sim signoff/panhold.toml model --corner tt`, model from the
schematic blocks, 302 s). The block measurements stopped in the gain run, where clk2 never fell, so
the bench exited with an error and schedule_stability with every other model row was reported as
not measured rather than as a figure above 0.9. The row fails on this copy, but not by the pole it
is meant to show, and the clean row passes at tt (0.711). At alpha 4.63 codes 13 to 15 give
|z| = 0.93 to 1.52 over N = 10 to 20 in the model (committed tt table), so the row would read above
0.9 once the block bench gets through.
