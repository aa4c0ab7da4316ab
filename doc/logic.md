# Control logic

The control logic is synthesisable SystemVerilog under rtl/, one module a file, clocked by the rising edge of REF_IN. Only the band counter runs on the divided clock. Its count crosses to the reference domain as Gray code through two flip-flops, so a sample taken during a change reads either the old or the new count. Every flip-flop has the asynchronous active-low reset, and synthesis must find no latch.

| Module | Function |
|---|---|
| panhold_logic | top level, output multiplexing of the delay code and the monitor threshold |
| sequencer | power-up, bias wait, band search, helper, hand-over, base trim, lock, calibration, EN and relock |
| band_search | 4-step binary search over 64-cycle counts of the divided clock |
| schedule | per-band table of acquisition and tracking codes, three-cycle ramp |
| trim | per-band choice of the fine range and trim of both table ends, both from repeated delay steps |
| monitor | lock, loss of lock, largest excursion, relock test, re-centring |
| regs | register block, see the register map |

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | REF_IN, 50 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| en | in | 1 | runs the synthesiser; low parks the sequencer |
| div_clk | in | 1 | divided ring clock, band counter only |
| sched_high, sched_low | in | 1 | schedule comparator pair |
| mon_high, mon_low | in | 1 | monitor comparator pair against ±mon_threshold |
| avg_high, avg_low | in | 1 | vavg beyond vmid ± 50 mV |
| vint_high, vint_low | in | 1 | vint railed |
| reg_addr, reg_wdata, reg_we | in | 4, 8, 1 | register bus |
| reg_rdata | out | 8 | register read data |
| lock, lol | out | 1 | lock and sticky loss of lock |
| ring_en | out | 1 | ring, helper and output run |
| band | out | 4 | ring band code |
| fine_range | out | 2 | fine range of the ring and the six replica stages, 0 to 3 for x0.35, x0.5, x0.71 and x1 of K_fine |
| divide_n | out | 5 | divider modulus |
| vint_preset, hold_preset | out | 1 | presets of vint and of the hold nodes |
| pump_en, sample_en, average_fast | out | 1 | helper pump, sampling path, fast averager |
| gain_code | out | 5 | delay-line gain code |
| delay_code | out | 4 | coarse delay code, 8 at rest, 9 while the range measurement steps and 10 while trim or the relock test steps |
| base_trim | out | 3 | base-delay trim |
| mon_threshold | out | 7 | signed monitor threshold, 2 mV a code |
| recentre_up, recentre_down | out | 1 | one-cycle re-centring pulses |

## Sequence

A start powers the ring with vint and the hold nodes preset and waits 32 cycles for the bias. The band search then tries four bands. Each try waits 4 cycles and counts divided edges over 64 reference cycles with vint at the bottom of its range. A count below 64 means the band's bottom lies below the target, and the search keeps the fastest band that meets it. The helper runs for 150 cycles with the pump on, and the hand-over runs 30 cycles at the acquisition code with the sampler on, the pump off and the fast averager. The schedule then runs until the monitor sees 8 window samples inside. A channel change takes about 470 cycles (9.4 µs) in this way.

The helper ends in a new search when vint is railed, and so does the acquisition when lock has not come within 250 cycles. EN low parks every state. EN high restarts at the power-up and goes straight to the helper with the stored band unless N has changed.

The base trim is stepped while locked, with the fast averager on. After every 64 cycles it moves one code up when avg_high was set in more than a quarter of the last 32 cycles, or down for avg_low, at most 7 steps. A high vavg means the second close comes early, so the trim adds delay. The hand-over then runs again and lock is found anew, because a lock carried across the steps let a transient of the last step through as loss of lock at ss.

## Trim

Trim measures the pole of the band in use with the schedule frozen at the code under test. It first finds the monitor threshold at lock, t0, by successive approximation with one sample a cycle. It then repeats a period of 16 cycles in which the delay code rises by two codes for 8 cycles and falls back for 8. The second, third and fourth samples after each step are decided together, each against its own threshold, and a down step is read against 2·t0 − T with the vote inverted, so both steps of a period count. The ratio is taken from the second and third samples, or from the third and fourth when the second rails at the top of the threshold range.

Each threshold decision is the majority of a number of votes that the TRIM register sets, 64 to 512 in steps of 64. The product value is 256, and the model bench trims at 64. An up step and a down step each give one vote, so 256 votes take 128 periods. A decision ends as soon as one side holds that majority, because the remaining votes could not change it, so the result is the one the full count gives. Bits far from the sample then take about half the votes, while the last three or four bits sit within the in-loop noise and take nearly all of them.

The majority was 512 while the two-code step measured 34 ps at tt and left the third sample near 19 threshold codes, where 256 votes scattered the ratio by about 0.04 at the jitter budget. The current tables give a two-code step of 77 ps at tt and 50 ps at ss, which puts the third sample near 40 codes at the tracking code.

A trim starts from the codes that the last successful trim found, or from the band's own entries when no trim has succeeded since reset. The next band of a calibration is adjacent to the last one and has a similar α, so it usually needs two or three codes rather than a walk from the reset entry.

A code whose loop does not settle is abandoned early. The sample just before each step is compared with ±(|t0| + 48 mV) on both monitor comparators, and when more than half of the 64 checks in a block of 32 periods fail, the code counts as a pole too high. Noise at the jitter budget fails about 2% of the checks.

The tracking end moves from its start code two codes at a time towards z = 0.62 until z lies between 0.55 and 0.70, which is compared as 11·s2 ≤ 20·s3 ≤ 14·s2. If a step crosses the range, the code between is tried once. A step that would pass code 31 or 0 stops on that code, so a band fails only after its end code has been measured, and two neighbouring codes on either side of the range fail the band at once. The first code inside is then compared with its neighbour on the side of z = 0.62, and the nearer of the two is kept, compared as |100·s3 − 62·s2| over s2. The acquisition end then moves two codes at a time until the sign of z changes, and keeps the nearer of the last two codes. Both entries are written only when the tracking end succeeds.

## Fine range

Each trim begins with the choice of the band's fine range. The band runs at x0.35 with the schedule frozen at gain code 0, where pair B carries no gain and γ is zero at every corner. Trim waits 512 cycles, because the lock point moves with the code and the range and vavg follows it with a time constant of about 100 cycles, and a t0 taken at once read −82 mV at ss. It then finds t0 as above, then repeats the period of 16 cycles with a step of one code (30 ps) and decides the first three samples after the step, e0, e1 and e2, less t0. The split update leaves α = (1 − r1) + (r1² − r2) exact, with r1 = e1/e0 and r2 = e2/e0. The ratio of two samples would not do, because at γ = 0 the late share gives a second pole of similar size and the ratio is unbounded near α = N/(N − 1).

The logic never divides. It tests each limit as the sign of

    128·(e0² − e0·(e1 + e2) + e1²) − L·e0²

with L an integer, so the limits are α at x0.35 in steps of 1/128 (0.022 of α at x1). One adder forms the three products and the four limit products bit by bit over about 80 cycles. This costs about 770 cells in the synthesis below, against about 1 900 for two combinational multipliers. One threshold code of a sample moves α by about 0.02 at x0.35 when e0 is near 50 codes, so the samples rather than the limits set the resolution.

| L | α at x0.35 | Kept range when α is at or below L/128 |
|---|---|---|
| 38 | 0.297 | x1, and the band is flagged (α below 0.85 at x1) |
| 62 | 0.484 | x1 (α at most 1.38) |
| 88 | 0.688 | x0.71 (α at most 1.39) |
| 125 | 0.977 | x0.5 (α at most 1.40) |
| above 125 | | x0.35 |

The limits are rounded down from 1.4 × 0.35 over the range's ratio, so the kept range never exceeds 1.4 by the limits' own rounding. A first sample below 8 codes, or railed at the top of the threshold range, leaves the band at x0.35, where every reset entry is stable. The trim then waits again and measures t0 at the kept range and the start code.

If the tracking end then ends at code 31 with z below 0.55, the range steps down once and the tracking trim runs again from the wait and t0. A second shortfall fails the band as before. A band flagged for a low α is still trimmed, so its entries are usable, but it claims no lock.

## Verification

| Test | Command | What it shows |
|---|---|---|
| synthesis | make logic-synth | Yosys read_slang of every module, check -assert, no latch cell |
| reset | make logic-reset | outputs known after reset with X on every data input |
| unit tests | make test-logic | each module against a scripted stimulus, the harness against a stand-in plant |
| logic bench | make logic-bench | the cases below, closed around the loop model |

The logic bench runs the reset test and then these cases in one Icarus run:

| Case | Corner | Pass condition |
|---|---|---|
| register_access | tt | reset values, read-back, every refused write flagged and changing nothing, TRIM included |
| channel_changes | ss | each change locks within 10 µs in an allowed band |
| band_edge_counts | ff | a bottom 0.8 counts above the target picks the slower band, 1.6 counts below picks the band itself |
| enable_gap_with_temperature | tt | a plain EN gap restarts without a search, a gap that moves the band's bottom above the target searches and locks one band slower |
| ratcheted_window | tt | with the excursion ratcheted above the window, every π/4 step still settles within 8 cycles |
| jitter_and_slip | tt | 20 000 locked cycles at the 7 ps jitter budget without loss of lock, then loss of lock after a 3% frequency slip |
| relock_count | tt, ss, ff | the relock count within one cycle of the count from the model's phase error |
| calibration_cannot_succeed | tt | with a gain DAC that skips over the range, both bands flagged, reset entries kept, no lock claimed |
| cold_start | tt | calibration of N = 20 at the product majority ends in lock, vavg within 50 mV of vmid, each band's range is the one its α calls for, and each trimmed tracking code gives a ratio of the third to the second sample between 0.55 and 0.70 in the model's noise-free step response at the band's range |
| range_choice | ss, ff | the same checks on one band a corner at the product majority, N = 20 |
| range_near_split_pole | tt | at a majority of 64 and 3.5 ps of jitter, a band with α = N/(N − 1) at x0.35 keeps x0.35 unflagged and locks, and its slower neighbour with α = 0.7 at x1 keeps x1 and is flagged in FAIL and TRIM |
| short_top_code | tt | at a majority of 64 and 3.5 ps of jitter, with a gain DAC that reaches γ = 0.6 and α = 1.22 at x1, the band chooses x1, misses 0.55 at code 31, steps down to x0.71 and trims to a step ratio between 0.55 and 0.70 |

The bench loads the model tables from panhold/params. The cold start calibrates one channel, N = 20, to keep the bench short. A range is accepted when α lies within 10% of a limit, because the measurement read α at x0.35 within about 5% of the model's own in noise-free runs, and the threshold codes of the three samples and the in-loop noise add about 4%. The ss and ff cases of range_choice and short_top_code lower the top of the slower band's curve to 95% of the channel, so that the calibration trims one band. The other cases scale K_fine of one band, which leaves every other figure of the corner's table as it is. With LOGIC_CALIBRATE_FIRST set, the same case calibrates from that channel up to N = 20 and checks the step ratio of every band at every channel it serves. The failing gain DAC of calibration_cannot_succeed has its gap between codes 16 and 17, just above the reset tracking entry, so trim crosses it after codes 15, 17 and 16 in each band.

## Results

We ran the bench on the committed model tables (`make logic-bench`) and on the synthetic corners (`make logic-bench-synthetic`), whose blocks are ideal: a linear gain DAC, α near 1.3 and band bottoms 7% apart. Both runs are of the model, on one core of a shared machine with a load average near 9.

| Case | Model tables | Synthetic corners |
|---|---|---|
| register_access | pass | pass |
| channel_changes | pass, 9.38 µs worst at ss | pass, 9.48 µs worst |
| band_edge_counts | pass, band 8 at −21 K and band 7 at +4 K (N = 15, ff) | pass |
| enable_gap_with_temperature | pass, N = 12, −42 K moved band 5 to 6 | pass |
| ratcheted_window | pass, 3 cycles, excursion 44 against a window of 37 | pass, 3 cycles, excursion 37 against 32 |
| jitter_and_slip | pass, no re-centring pulse | pass |
| relock_count | pass, 2 against 2 at tt and ss, 0 against 0 at ff | pass, 1 against 1 at every corner |
| calibration_cannot_succeed | pass, bands 2 and 3 flagged | pass, bands 4 and 5 flagged |
| cold_start | pass, 353 013 cycles, vavg −22 mV, codes 8/24 and 6/25, step ratios 0.57 and 0.64 | pass, 356 013 cycles, vavg −23 mV, step ratios 0.59 and 0.61 |
| failures | 0 | 0 |
| reset_unknown_outputs | 0 | 0 |
| run time | 295 s | 333 s |

With the reset entries at 13 and 15, `signoff sim signoff/panhold.toml logic --out build/logic_run2` (commit 6d6344c, model tables, 342 s on one core) gives 1 failure and 0 unknown outputs after reset. Every case passes except cold_start, where band 2 reads below the accepted range at every code from 15 to 31 and is flagged. calibration_cannot_succeed flags bands 2 and 3 and keeps their entries, and relock_count gives 2 against 2 at tt, 0 against 1 at ss and 1 against 1 at ff. The table above is from the earlier entries 8 and 11, and "Control logic on the loop model" records the cold start under "Cold start at tt with the new reset entries".

On the current tables, `signoff sim signoff/panhold.toml logic --corner tt` at commit 4bf9aad (model tables, 326 s on one core) gives 3 failures and 0 unknown outputs after reset. channel_changes and the ss part of relock_count fail, because the reset entries do not lock on the current ss table. relock_count gives 1 against 1 at tt and ff, and calibration_cannot_succeed flags bands 2 and 3 and keeps their entries. The cold start ends in lock with base trim 5, band 2 at codes 11/30 and band 3 at 9/29, but band 2 gives a step ratio of 0.51, and no code of band 2 reaches 0.55 on the current tt table ("Control logic on the loop model", section "Cold start at tt: band 2 above the reach of the gain table"). The same command with `--corner ff` runs the same cases, because the bench loads each corner's table itself, and gives the same results in 337 s.

`benches/trim_steps.py` prints the model's step ratios at one band and channel for the check's single step, a 2 ps reference step, the down step and the trim's own period of both steps, with and without jitter. It is a probe of the model and gates nothing.

We ran the full calibration once outside the bench, as `LOGIC_CALIBRATE_FIRST=10 LOGIC_BENCH_ONLY=cold_start make logic-bench` on the tt table (model). It ended in lock after 952 013 cycles (635 s) with no failure flag and vavg 25 mV below vmid. Bands 2 to 8 took tracking codes 30 and 31, and the step ratios lay between 0.61 and 0.70 over the 22 pairs of band and channel. A band is trimmed at the first channel that uses it, and its ratio rises with N across the channels it serves, so band 3 reaches 0.70 at N = 20 after its trim at N = 15, where the same code gives 0.61. Trimming each band at its middle channel would leave more margin, and we have not built that. On the current tables the same run (commit 4bf9aad, 401 s) flags bands 2 and 3 after measuring code 31 in each, so it claims no lock at N = 20, and three of the other 13 pairs of band and channel give step ratios below 0.55 (0.514 to 0.547).

The count of 0 against 0 at ff shows nothing, because the two-code delay step is 6 ps in the ff table. The delay codes of the tables are not monotonic at any corner, as "Control logic on the loop model" records under "Delay-code step in the tables".

On the tables of the current delay line and with the reset entries at 16 and 17, `signoff sim
signoff/panhold.toml logic --corner tt` (model tables) passes all 9 cases, and
the reset test gives 0 unknown outputs.
