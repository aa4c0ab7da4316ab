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

## Running them

`make crossings` runs crossings/run.sh. Every case is one run of one bench at one crossing, with one
ngspice thread and seed 1:

```
signoff sim crossings/panhold_crossings.toml BENCH --corner CROSSING -j 1 --out build/crossings/CROSSING/BENCH
```

The short benches run two at a time. `base_delay` runs alone, because its script keeps two ngspice
runs going at once. The script then lists the bias nodes and the sampler's swings, lengthens the
divider's window (see below), and prints every row line with each run's exit code. The target fails
while any run misses a row or gives no figure, so it fails today. The variables `CROSSINGS`,
`CROSSING_BENCHES` and `CROSSING_LONG_BENCHES` narrow the set, and the three listing scripts have
their own tests in crossings/test_crossings.py, which the target runs first. The cases took 58
minutes on two cores, about 28 of them in the comparator's mismatch samples. A second run of every
bench but the comparator printed the same row lines and divider listings.

## Results

All figures are from the schematic, made by the command above at the crossing named in the column.
A figure in bold misses its row. "Not measured" means the bench stopped and gave no figure.

| Bench | Row | Limit | `ss_cold` | `ff_hot_low` | `ss_rc_low` | `ff_rc_high` |
|---|---|---|---|---|---|---|
| `vco` | band_coverage (channels) | at most 0 | 0 | 0 | 0 | 0 |
| | band_overlap (%) | at least 3 | 5.86 | 12.1 | 12.2 | 3.93 |
| `divider` | divider_ratio (cycles) | at most 0.1 | not measured | not measured | 1.5e-5 | 1.5e-5 |
| `pfd_cp` | pfd_reset_delay (ps) | at least 150 | 299 | 198 | 309 | 158 |
| | pump_current (µA) | 16 to 24 | 21.2 | 22.8 | 21.8 | 22.1 |
| | pump_dead_zone (ns) | at least 1.3 | **1.22** | 2.35 | 1.64 | 1.59 |
| `bias` | bias_startup (µs) | at most 3 | 0.94 | 1.23 | 1.29 | 1.29 |
| | bias_current (µA) | 9 to 11.5 | **0.149** | **14.6** | **16.9** | **6.48** |
| `comparator` | monitor_offset (mV), worst of 30 | at most 10 | 5.04 | 6.67 | 6.30 | 4.83 |
| `hold_buffer` | hold_buffer_settling (ns) | at most 3 | **19.7** | 1.01 | 2.07 | 1.40 |
| | hold_buffer_gain | 0.75 to 0.92 | 0.861 | 0.878 | 0.856 | 0.877 |
| `sampler` | sampler_tracking (ps) | at most 25 | not measured | 24.4 | **39.0** | not measured |
| `base_delay` | base_delay (ps) | at most 30 | 13.2 | 24.7 | not measured | 7.47 |
| | averager_fast (cycles) | 6 to 10 | **315** | **85.8** | not measured | **25.2** |
| | averager_normal (cycles) | 80 to 125 | **812** | **277** | not measured | 87.0 |

The ring, the comparator and the PFD's reset work at every crossing. The met rows closest to their
limits are the sampler's lag at `ff_hot_low` (24.4 ps), the reset delay at `ff_rc_high` (158 ps) and
the band overlap at `ff_rc_high` (3.93%).

## Where blocks stop working

### Bias at ss, −40 °C

At `ss_cold` the bias does not start. After the 10 µs run the unit current is 0.149 µA, the
start-up node `st` is still at 1.57 V, and `nbias` and `pbias` sit together at 0.602 and 0.600 V
with 4.7 mV across the resistor. The start-up transistor does not release, and it holds the two diodes
in series across the supply, where they pass almost nothing. The bias_startup row still reads as
met (0.94 µs), because the bench times the rise to 90% of whatever current it ends with. That
figure should not be taken as a start.

The failure sits at the very corner of the range. The same crossing swept with `--at` gives:

| Point at ss, res and cap high | Unit current |
|---|---|
| −40 °C, 1.71 V | 0.149 µA |
| −40 °C, 1.75 V | 7.00 µA |
| −40 °C, 1.80 V | 7.08 µA |
| −40 °C, 1.89 V | 7.21 µA |
| −30 °C, 1.71 V | 7.21 µA |
| 0 °C, 1.71 V | 7.98 µA |
| 27 °C, 1.71 V | 8.62 µA |

These come from `signoff sim crossings/panhold_crossings.toml bias --corner ss_cold -j 1 --at
vdd=1.71,1.75,1.8,1.89` and `--at temp=-40,-30,-20,-10,0,27`, on the schematic. The node voltages
come from crossings/bias_nodes.sh, which reruns the run's own deck with four more measures.

Every bench that includes the bias block misses a row at `ss_cold`. The hold buffer draws 0.8 µW
and settles in 19.7 ns, and the averager's time constants are 812 and 315 cycles. Note that even
where it starts, the bias at ss with high resistors gives 7.0 to 8.6 µA below 27 °C, under the
9 µA row.

### Bias current and the resistor corner

The unit current follows the resistor corner. It is 16.9 µA at `ss_rc_low` and 14.6 µA at
`ff_hot_low` (both with low resistors) and 6.48 µA at `ff_rc_high`. At the sign-off corners the
resistor and temperature trends partly cancel, so the row is met there and nowhere else.

The `pfd_cp` bench feeds its pump from ideal 10 µA references, so its pump_current row does not see
this. Scaled in proportion to the bias current, which is an estimate and not a run, the pump would
carry about 37 µA at `ss_rc_low` and 14 µA at `ff_rc_high`, both outside 16 to 24 µA.

### Pump dead zone at ss, −40 °C

The down dead zone is 1.22 ns at `ss_cold` (up 1.34 ns). The reset delay chain is 1.98 ns there
against 2.42 ns at `ss_rc_low`, because the kit's delay cells are faster cold, and the dead zone
shrinks with the chain.

### Averager at ss with low passives

At `ss_rc_low` the `base_delay` bench stops with "vavg does not relax towards v1 in every cycle".
Its own data show `vavg` held at 0.855 V for all 24 cycles while `v1` is at 1.039 V, so the
averager moves no charge at all there. The bench measures the base delay in the same run, so that
row is lost too. At the other crossings the averager is far slower than its rows, as it is at the
sign-off corners.

### Sampler tracking

At `ss_rc_low` the track switch lags 39.0 ps at vmid, against 25 ps.

At `ss_cold` the bench stops with "the coarse sweep does not hold vmid". In its eight windows the
hold node reaches at most 0.66 V at the close, and 0.89 V over the whole sweep, while the replica
edge `p1` swings fully from −0.04 to 1.65 V. So the sampler does not carry the hold node through
mid-supply there, and the block stops working. The likely cause is that neither device of the
transmission gate conducts well near 0.9 V at ss, −40 °C and 1.71 V. We did not probe the gate
overdrives to confirm it.

At `ff_rc_high` it stops with "the ramp does not carry the hold node through 1.365 V before the
close". The edge swings from −0.06 to 1.97 V and the hold node reaches 1.51 V over the sweep, but
not 1.365 V within the bench's window. We did not find whether the switch or the window is short.

The swings come from crossings/sampler_swing.sh, which reruns the run's own deck with three more
measures over the coarse sweep.

### Divider start-up

The `divider` bench stops at `ss_cold` and `ff_hot_low` because its 55 ns window holds only four
rises of the N = 20 output, where it needs five. crossings/divider_window.sh reruns the run's own
deck over 85 ns and lists every rise:

| Crossing | ratio_error over 85 ns (cycles) | Note |
|---|---|---|
| `ss_cold` | 7.5e-5 | every counted period exact |
| `ff_hot_low` | **4.0** | the N = 10 output's second period is 6 input periods; every later period is 10 |
| `ss_rc_low` | 1.5e-5 | as in the bench |
| `ff_rc_high` | 1.5e-5 | as in the bench |

So at `ff_hot_low` the divider, which starts without a reset, needs one more output cycle to settle
than the row allows. These figures come from the lengthened deck, not from the bench.

## Not run

- The longer benches of each block (`sample_gain`), the model, the closed loop and the logic were not
  run at the crossings.
- Each case is one run at seed 1. Only the comparator has mismatch samples, because its row asks for
  them.
- The sf and fs process corners and the typical process at the ends of the range were not run.
- Every figure is from the schematic. No block is drawn.
