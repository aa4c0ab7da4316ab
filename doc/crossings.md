# Crossings of the specification's ranges

The sign-off corners pair slow transistors with a hot die and high resistors and capacitors, and fast
transistors with a cold die and low passives. The specification allows 1.71 to 1.89 V, −40 to 125 °C
and every process and passive corner, so other pairings can occur. We ran each block's
shortest bench once at four of them, on the schematic, outside CI. Each crossing is a corner of
crossings/panhold_crossings.toml, which includes signoff/panhold.toml, so the benches, cells and rows
are exactly those of the sign-off run.

| Crossing | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| `ss_cold` | ss | 1.71 V | −40 °C | high |
| `ff_hot_low` | ff | 1.71 V | 125 °C | low |
| `ss_rc_low` | ss | 1.71 V | 125 °C | low |
| `ff_rc_high` | ff | 1.89 V | −40 °C | high |

The first two keep the passives of their process corner. The last two keep the supply and temperature
of the sign-off corner and swap only the passives.

## Blocks and benches

| Block | Bench |
|---|---|
| bias | `bias` |
| ring_vco, out_buffer | `vco` |
| tspc23 | `divider` |
| pfd_cp | `pfd_cp` |
| strongarm | `comparator` (30 mismatch samples, as its row asks) |
| hold_buffer | `hold_buffer` (with the bias block) |
| sampler | `sampler` |
| delay_line | `base_delay` (with the bias, ring and sampler blocks) |
| every block, closed loop at 1.0 GHz | `loop` (late π/4 step), `loop_early` (early π/4 step) |

## Running them

`make crossings` runs crossings/run.sh. Every case is one run of one bench at one crossing, with one
ngspice thread and seed 1:

```
signoff sim crossings/panhold_crossings.toml BENCH --corner CROSSING -j 1 --out build/crossings/CROSSING/BENCH
```

The short benches run two at a time. `base_delay` runs alone, because its script keeps two ngspice
runs going at once. The script then lists the bias nodes and the sampler's swings, lengthens the
divider's window (see below), and prints every row line with each run's exit code. The target fails
while any run misses a row or gives no figure, so it fails today. The closed loop's three cases
(`loop`, `loop_early`, `loop_whole`) run last, two at a time, at 30 to 140 CPU-minutes each. The variables
`CROSSINGS`, `CROSSING_BENCHES`, `CROSSING_LONG_BENCHES` and `CROSSING_LOOP_BENCHES` narrow the set,
and the three listing scripts have their own tests in crossings/test_crossings.py, which the target
runs first. Without the closed loop the cases took 58 minutes on two cores, about 28 of them in
the comparator's mismatch samples. A second run of every
bench but the comparator printed the same row lines and divider listings.

## Results

All figures are from the schematic, made by the command above at the crossing named in the column.
A figure in bold misses its row. "Not measured" means the bench stopped and gave no figure.

| Bench | Row | Limit | `ss_cold` | `ff_hot_low` | `ss_rc_low` | `ff_rc_high` |
|---|---|---|---|---|---|---|
| `vco` | band_coverage (channels) | at most 0 | 0 | 0 | 0 | 0 |
| | band_overlap (%) | at least 3 | 5.86 | 12.1 | 12.2 | 3.93 |
| `divider` | divider_ratio (cycles) | at most 0.1 | 1.9e-5 | 1.5e-5 | 4.0e-5 | 7.1e-15 |
| `pfd_cp` | pfd_reset_delay (ps) | at least 150 | 302 | 198 | 309 | 160 |
| | pump_current (µA) | 16 to 24 | 21.0 | 22.3 | 21.8 | 22.3 |
| | pump_dead_zone (ns) | at least 1.3 | 1.50 | 2.66 | 1.94 | 1.86 |
| `bias` | bias_startup (µs) | at most 3 | 0.87 | 0.92 | 0.97 | 0.76 |
| | bias_current (µA) | 9 to 11.5 | **6.93** | **14.6** | **16.9** | **6.48** |
| `comparator` | monitor_offset (mV), worst of 30 | at most 10 | 5.04 | 6.67 | 6.30 | 4.83 |
| `hold_buffer` | hold_buffer_settling (ns) | at most 3 | 1.52 | 1.04 | 1.01 | 1.59 |
| | hold_buffer_gain | 0.75 to 0.92 | 0.859 | 0.878 | 0.856 | 0.877 |
| `sampler` | sampler_tracking (ps) | at most 25 | **75.4** | 23.5 | **38.4** | **27.3** |
| | sampler_linear_range (ps) | at least 143 | **50.3** | **50.2** | **58.4** | **67.8** |
| `base_delay` | base_delay (ps) | at most 30 | not measured | 9.84 | 12.7 | 10.4 |
| | averager_fast (cycles) | 6 to 10 | not measured | 7.24 | 7.30 | 7.16 |
| | averager_normal (cycles) | 80 to 125 | not measured | 103 | 101 | 95.0 |

The `divider`, `pfd_cp`, `bias` and `hold_buffer` rows come from the current circuits and benches,
with the bias start-up, the 90 ns divider window, the ninth dead-zone cell, the self-clearing divider
cell and the lvt isolation switch described below. The `sampler` and `base_delay` rows come from the
latched sampler and the faster averager share (`signoff sim crossings/panhold_crossings.toml BENCH
--corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high -j 4` on the circuits of commit c500c0e, schematic). At `ss_cold` the `base_delay` bench stops
with "a channel is still early at trim code 5", because its base runs end at trim code 5, so that
crossing has no base-delay or averager figure from the bench. The `comparator` row was made before
its input pairs became low Vt and was not rerun at the crossings.

The ring, the comparator, the PFD's reset, the bias start-up, the divider and the hold buffer work
at every crossing. The met rows closest to their limits are the sampler's lag at `ff_hot_low`
(24.4 ps), the reset delay at `ff_rc_high` (160 ps) and the band overlap at `ff_rc_high` (3.93%).

The bias_startup row times the last crossing of 90% of the final current, and a current that ends
under 4.5 µA (half the bias_current lower limit) gives no figure. Its figures above come from
`signoff sim crossings/panhold_crossings.toml bias --corner CROSSING -j 1`. The row
bias_startup_cold keeps the `ss_cold` case in the sign-off run, at −40 °C and 1.71 V at every corner
(0.97, 0.87 and 0.95 µs at tt, ss and ff).

The sign-off corners give these figures with the same circuits, from
`signoff sim signoff/panhold.toml BENCH --corner C`:

| Bench | Row | tt | ss | ff |
|---|---|---|---|---|
| `divider` | divider_ratio (cycles) | 1.0e-5 | 4.0e-5 | 7.1e-15 |
| `pfd_cp` | pfd_reset_delay (ps) | 215 | 309 | 160 |
| | pump_current (µA) | 22.3 | 21.8 | 22.3 |
| | pump_dead_zone (ns) | 2.76 | 1.94 | 1.86 |
| `bias` | bias_startup (µs) | 0.94 | 0.99 | 0.88 |
| | bias_current (µA) | 10.03 | 10.57 | 9.71 |
| `hold_buffer` | hold_buffer_settling (ns) | 1.24 | 1.56 | 1.00 |
| | hold_buffer_gain | 0.869 | 0.860 | 0.877 |

## Where blocks stop working

### Bias at ss, −40 °C

The first start-up did not release at `ss_cold`. After the 10 µs run the unit current was 0.149 µA,
the start-up node `st` was still at 1.57 V, and `nbias` and `pbias` sat together at 0.602 and 0.600 V.
The start-up nfet joined the two diodes in series across the supply, and the nfet that should have
pulled `st` low was below threshold at 0.60 V. The bench still read this as a start in 0.94 µs,
because it timed the rise to 90% of whatever current it ended with.

The start-up now takes `st` from a copy of the unit current. A unit pfet on `pbias` pulls `st`
against a weak pull-down of two long nfets, and a pfet from VDD into `nbias` kicks the multiplier
while `st` is low. Once biased, `st` sits 12 to 59 mV below VDD at every corner and crossing
(crossings/bias_nodes.sh), so the kick device is off. The unit current at tt, ss and ff is the
same as before to four digits. The bench now gives no start-up figure for a current that ends under
4.5 µA, so a stuck bias fails plainly.

The bias now starts at every point of the same crossing swept with `--at`:

| Point at ss, res and cap high | Unit current |
|---|---|
| −40 °C, 1.65 V | 6.82 µA |
| −40 °C, 1.71 V | 6.93 µA |
| −40 °C, 1.75 V | 7.00 µA |
| −40 °C, 1.80 V | 7.08 µA |
| −40 °C, 1.89 V | 7.21 µA |
| −30 °C, 1.71 V | 7.21 µA |
| 0 °C, 1.71 V | 7.98 µA |
| 27 °C, 1.71 V | 8.62 µA |

These come from `signoff sim crossings/panhold_crossings.toml bias --corner ss_cold -j 1 --at
vdd=1.65,1.71,1.75,1.8,1.89` and `--at temp=-40,-30,-20,-10,0,27`, on the schematic. A run at 1.62 V
gave 6.76 µA. Note that even where it starts, the bias at ss with high resistors gives 6.8 to 8.6 µA
below 27 °C, under the 9 µA row.

With the bias started, the `hold_buffer` bench at `ss_cold` still settled in 18.9 ns against 3 ns
(gain 0.859, 11.6 µW), so the slow settling there was not due to the stuck bias alone. It was 19.7 ns
with the bias stuck. The cause was the isolation switch (see below).

### Bias current and the resistor corner

The unit current follows the resistor corner. It is 16.9 µA at `ss_rc_low` and 14.6 µA at
`ff_hot_low` (both with low resistors) and 6.48 µA at `ff_rc_high`. At the sign-off corners the
resistor and temperature trends partly cancel, so the row is met there and nowhere else.

The `pfd_cp` bench feeds its pump from ideal 10 µA references, so its pump_current row does not see
this. Scaled in proportion to the bias current, which is an estimate and not a run, the pump would
carry about 37 µA at `ss_rc_low` and 14 µA at `ff_rc_high`, both outside 16 to 24 µA.

### Pump dead zone at ss, −40 °C

With eight cells in each dead-zone chain the down dead zone was 1.22 ns at `ss_cold` (up 1.34 ns),
because the kit's delay cells are fastest cold and the chain was 1.98 ns there. Each chain now has a
ninth `dlygate4sd3_1`, and the dead zone is 1.50 ns at `ss_cold` and 1.86 to 2.76 ns elsewhere. The
tt dead zone then came within 0.24 ns of the bench's first fit point, which read 27.7 µA of pump
current at tt. The bench now fits its line through the charges at 4 and 4.5 ns of phase error, and
pump_current is 21.0 to 22.3 µA everywhere.

### Averager at the crossings

With standard share switches the `base_delay` bench stopped at `ss_rc_low` with `vavg` held at
0.855 V for all 24 cycles while `v1` was at 1.039 V, and at the other crossings the averager was far
slower than its rows. With the low-Vt share switches and the faster share delay both rows are met at
`ff_hot_low`, `ss_rc_low` and `ff_rc_high` (table above), and the closed loop at `ss_cold` moves
`vavg` as the schedule needs.

### Sampler tracking

At `ss_rc_low` the track switch lags 39.0 ps at vmid, against 25 ps.

Before the latched start, the bench stopped at `ss_cold` with "the coarse sweep does not hold
vmid" and at `ff_rc_high` with "the ramp does not carry the hold node through 1.365 V before the
close". The ramp ran only while the replica was high, and at `ss_cold` its slope (about 1.9 V/ns)
brought it to only 0.89 V before the replica fell. With the latched start the ramp runs until the
window ends, and the bench measures at every crossing. At `ss_cold` the lag is 75.4 ps at vmid and
K_SSPD 0.223 V/rad, against 0.451 at ss, so the sampler is slow there though it no longer folds.

The swings come from crossings/sampler_swing.sh, which reruns the run's own deck with three more
measures over the coarse sweep.

### Divider start-up

The bench's window is now 90 ns, so it holds five rises of the N = 20 output at every corner and
crossing. With that window the cell as it was gave 4.0 cycles of ratio error at `ff_hot_low`. The
N = 10 output's first three rises were 2 and then 6 input periods apart, and every later period was
exact. The second and third cells came up with their modulus outputs high, and the divider has no
reset to clear them.

The divider's ports have no reset, so the cell now keeps its modulus output low wherever its own
cycle never has it high. The modulus flip-flop clears while `modin` is low, and the output gate
passes `modout` only while `q2` is high and `q1` low. A logic-level count of the cell equations from
each of the 4096 power-up states of the four cells (`python3 crossings/divider_states.py`) finds
every output period exact from the first rise at every N from 8 to 31. The plain cell
(`--cell plain`) had up to two irregular periods at N = 8 to 15 and up to three at N = 16 to 31.

A first repair, a one-shot modulus flip-flop (`--cell one-shot`), met the row everywhere but left
the first period irregular from some states. The 150 ns listings then showed first periods of 14
and 28 input periods at N = 10 and 20 at `ss_cold`, and 18 at N = 20 at `ss_rc_low`. The divider note
in the failure notes gives both repairs.

The bench now meets divider_ratio at tt, ss, ff and the four crossings (tables above). We also
listed every rise over 150 ns with `crossings/divider_window.sh RUN 150n` on each crossing's run.
Every period, the first included, is within 0.004 cycles of N, over 21 periods at N = 10, 14 at
N = 15 and 10 at N = 20.

### Hold buffer at ss, −40 °C

At `ss_cold` the hold node near 0.9 V left both halves of the isolation switch below threshold. With
the hold node at 0.85 V the NMOS had a threshold of 0.955 V against 0.86 V of gate drive, and the
PMOS 1.08 V against 0.85 V, so the follower's gate took 18.9 ns to settle. Both halves are now lvt
and 2 µm wide (the PMOS at its shortest length, 0.35 µm), and the follower is unchanged. Settling is
1.00 to 1.59 ns at tt, ss, ff and the four crossings, and A_SF and power are unchanged. The peak
disturbance on `vfine` in the bench's spur copy rises, to 8.85 mV at tt and 16.5 mV at `ff_hot_low`
(7.53 and 6.45 mV before). No row holds that figure, and the loop's reference spur was not rerun.

### Closed loop at ss, −40 °C

The loop bench runs at a crossing as `loop` (late π/4 step) and `loop_early` (early π/4 step) in
crossings/panhold_crossings.toml, from `make crossings` or `signoff sim
crossings/panhold_crossings.toml loop --corner ss_cold -j 1`. The figures below come from those runs
on commit c500c0e, on the schematic. A crossing has no parameter table, so the bench borrows gamma
per code from the ss table and measures alpha on its own ring and sampler (doc/loop.md). At
`ss_cold` it chose band 1, fine range ×0.71 and codes 0 and 25.

| Figure | Limit | late step | early step |
|---|---|---|---|
| Cycles until the error stays within 0.05 rad | at most 8 | 7 | 4 |
| Move of the first sample, the step's way | | +206 mV | +230 mV |
| Gain-code changes by the schedule | at least 1 | 4 | 4 |
| Largest error before the step, against the lock 10 cycles after it | at most 0.05 rad | **0.156 rad** | 0.020 rad |

On the circuits of commit 9e18fbb, before the sampler, comparator and averager changes below (the
same commands), the late step folded the first sample
(−503 mV), the schedule made no code change and the loop slipped a whole output cycle, and the early
step took 7 cycles with no code change. The transistor run after the late case still stops: its π/8
step gave −0.415, −0.029, +0.212 and +0.166 rad, which swing past zero instead of shrinking. Its
locked cycles gave 0.031 rad, 6.72 mW and −66.2 dBc. The closed-loop failure note gives the causes.

- The sampler's ramp ran only while the replica of p1 was high, and at `ss_cold` the lock point sat
  at the top of that phase, so a late close found the ramp reset. The ramp now starts on a replica
  rise that the window has armed and runs until the window ends.
- The schedule comparators' input pairs ran out of tail headroom with v1b 0.11 V below vmid, so the
  low comparator never tripped. They are now low Vt.
- The averager's share phase was 1.4 ns long and its switches barely conducted near 0.75 V, so
  vavg hardly moved. The share delay has twice the current and the switches are low Vt.

The whole transistor loop (`loop_whole`, row settle_pi4_whole, at most 8 cycles), on commit 14761de
(the circuits of cbb4096), at `ss_cold`, schematic: ×0.71, codes 0 and 25, held cycles within
0.001 rad of their lock point and v1 − vavg 17.5 mV after 26 fast averager cycles, settled in 7
cycles from the late π/4 step (errors −0.785, −0.508, −0.020, +0.416, +0.365, +0.178, +0.052 rad,
then within 0.025 rad), with 4 code changes and a first sample of +214 mV. It meets the row by one
cycle. The overshoot of 0.42 rad in the cycle after the acquisition code comes from a second close
that moves with the gain code and from the hold buffer's memory of the last sample; three attempts
at them worsened listed misses and are left out (closed-loop failure note). `loop_whole` was not run
at the other crossings.

## Not run

- The longer benches of each block (`sample_gain`), the model and the logic were not run at the
  crossings.
- Each case is one run at seed 1. Only the comparator has mismatch samples, because its row asks for
  them.
- The sf and fs process corners and the typical process at the ends of the range were not run.
- Every figure is from the schematic. No block is drawn.
- After the bias, divider, pump and hold buffer changes, only the `bias`, `divider`, `pfd_cp` and
  `hold_buffer` benches were rerun at the four crossings. The other bench that includes the bias
  (`base_delay`) was not, and `make crossings` was not run as a whole.
- The divider bench sees one power-up state at each corner and crossing. The claim for every
  power-up state comes from the logic-level count, not from transistors.
- The model and helper were not rerun with the new divider cell or the lvt switch. The closed loop
  ran only at `ss_cold`.
