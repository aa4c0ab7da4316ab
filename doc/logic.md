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

The acquisition ends in a new search when lock has not come within 250 cycles or vint is railed. A channel within about 1% of a band's bottom leaves vint inside the rail window of vint_low after the helper, and a search then returns the same band each time. A railed helper therefore runs once more on the neighbour on the side of the rail (the slower band for vint_low), and only a second rail starts a search. At ss (model) N = 14 lies 0.1% above band 1's bottom, and a change to it takes about 650 cycles (13 µs) in this way. EN low parks every state. EN high restarts at the power-up and goes straight to the helper with the stored band unless N has changed.

The base trim is stepped while locked, with the fast averager on. After every 64 cycles it moves one code up when avg_high was set in more than a quarter of the last 32 cycles, or down for avg_low, at most 7 steps. A high vavg means the second close comes early, so the trim adds delay. The hand-over then runs again and lock is found anew, because a lock carried across the steps let a transient of the last step through as loss of lock at ss.

## Trim

Trim measures the pole of the band in use with the schedule frozen at the code under test. It first finds the monitor threshold at lock, t0, by successive approximation with one sample a cycle. It then repeats a period of 16 cycles in which the delay code rises by two codes for 8 cycles and falls back for 8. The second, third and fourth samples after each step are decided together, each against its own threshold, and a down step is read against 2·t0 − T with the vote inverted, so both steps of a period count. The ratio is taken from the second and third samples, or from the third and fourth when the second rails at the top of the threshold range.

Each threshold decision is the majority of a number of votes that the TRIM register sets, 64 to 512 in steps of 64. The product value is 256, and the model bench trims at 64. An up step and a down step each give one vote, so 256 votes take 128 periods. A decision ends as soon as one side holds that majority, because the remaining votes could not change it, so the result is the one the full count gives. Bits far from the sample then take about half the votes, while the last three or four bits sit within the in-loop noise and take nearly all of them.

The majority was 512 while the two-code step measured 34 ps at tt and left the third sample near 19 threshold codes, where 256 votes scattered the ratio by about 0.04 at the jitter budget. The current parameter tables give a two-code step of 46.5 ps at tt, 47.0 ps at ss and 39.0 ps at ff. In the model's noise-free step response at each channel's band and range, at the code whose z lies nearest 0.62, the third sample then sits at 30 to 32 threshold codes at tt, 20 to 24 at ss and 35 to 37 at ff.

A trim starts from the codes that the last successful trim found, or from the band's own entries when no trim has succeeded since reset. The next band of a calibration is adjacent to the last one and has a similar α, so it usually needs two or three codes rather than a walk from the reset entry.

A code whose loop does not settle is abandoned early. The sample just before each step is compared with ±(|t0| + 48 mV) on both monitor comparators, and when more than half of the 64 checks in a block of 32 periods fail, the code counts as a pole too high. Noise at the jitter budget fails about 2% of the checks.

The tracking end moves from its start code two codes at a time towards z = 0.62 until z lies between 0.55 and 0.70, which is compared as 11·s2 ≤ 20·s3 ≤ 14·s2. If a step crosses the range, the code between is tried once. A step that would pass code 31 or 0 stops on that code, so a band fails only after its end code has been measured, and two neighbouring codes on either side of the range fail the band at once. From the first code inside, the trim climbs one code at a time towards z = 0.62 until a code reads on the far side of 0.62, and keeps the nearer of the last two, compared as |100·s3 − 62·s2| over s2. A reading spreads by about 0.025 at the product majority (model, tt), so a code near 0.55 can read inside once in ten, and the climb keeps the code near the middle of the range instead. A neighbour that reads below the range while the trim climbs, or above it while it descends, contradicts the code found, because |z| rises with the code, and the walk then goes on from the neighbour as if the code found had read outside. This happens at most once a band. The acquisition end then moves two codes at a time until the sign of z changes, and keeps the nearer of the last two codes. Both entries are written only when the tracking end succeeds.

## Fine range

Each trim begins with the choice of the band's fine range. The band runs with the schedule frozen at gain code 0, where pair B carries no gain and γ is zero at every corner. Trim first waits 512 cycles, because vavg is still settling when lock is declared and follows any move of the lock point with a time constant of about 100 cycles. Without the wait, t0 read −82 mV at ss in the logic bench (model). Trim then finds t0 as above, repeats the period of 16 cycles with a step of one code (21 ps at ff, 26 ps at tt and 33 ps at ss in the parameter tables) and decides the first three samples after the step, e0, e1 and e2, less t0. It forms α = (1 − r1) + (r1² − r2), with r1 = e1/e0 and r2 = e2/e0. The ratio of two samples would not do, because at γ = 0 the late share gives a second pole of similar size and the ratio is unbounded near α = N/(N − 1).

The measurement starts at x0.35 and walks up one range at a time:

- A range whose α lies above 1.4 is left, and the band keeps the range below it, or x0.35 when the walk is still there.
- A range at or below 1.4 whose α is also at or below 1.5/√2 (1.06) is kept for now, and the next range is measured, because it may still fit.
- Any other range at or below 1.4 is kept, and so is x1.

Each range that may fit is measured rather than scaled from x0.35, because the ranges' ratios in the model tables are not the nominal √2 steps. Over the bands, x0.5 gives 1.46 to 1.54 times x0.35 at ff and 1.11 to 1.41 times at ss, against 1.43. A band at α = 1.0 at x0.35 at ff therefore reaches 1.47 to 1.55 at x0.5, not 1.43. A walk costs one to four measurements a band, about 2 000 cycles each at a majority of 64 on the ss table (model).

The form is exact for the second close's samples, but the monitor comparators see the first close. With the late share s1 = 1/N of the split update, the first-close samples read α − α²·(1 − s)·s1, with s = s1 + 0.015 for the hold buffer's settling. vavg also follows the steps, which adds (1 + α·(1 − s))/94. Each limit is therefore the reading of its α at the channel's own N. In noise-free runs of the model with the one-code step, the form read within 0.01 above this at ss, 0.02 to 0.03 above it at ff and 0.03 to 0.16 above it at tt, where the larger first sample meets the curvature of the first sampler. Each of these errors keeps a smaller range rather than a larger one. Without the correction the form reads up to 11% below the model's α at N = 10, which is how cold start kept x0.5 at ff in five bands with α 1.47 to 1.55 there.

The logic never divides. It tests each limit as the sign of

    128·(e0² − e0·(e1 + e2) + e1²) − L·e0²

with L an integer, so the limits are readings in steps of 1/128. One adder forms the three products and the three limit products bit by bit over about 80 cycles. One threshold code of a sample moves the reading by about 0.02 when e0 is near 50 codes, so the samples rather than the limits set the resolution. Each L is rounded down.

| N | L for 0.85 (flag at x1) | L for 1.06 (next range) | L for 1.4 (kept) |
|---|---|---|---|
| 10 | 103 | 125 | 160 |
| 12 | 104 | 127 | 163 |
| 14 | 105 | 129 | 165 |
| 16 | 105 | 130 | 167 |
| 18 | 106 | 131 | 169 |
| 20 | 106 | 131 | 170 |

Channels 11, 13, 15, 17 and 19 take their own values between these, and a modulus outside 10 to 20 takes the N = 10 row. A first sample below 8 codes, railed at the top of the threshold range, or from a loop abandoned as unsettled counts as above 1.4. A band at x1 whose reading is at or below the 0.85 limit keeps x1 and is flagged. After the walk the trim waits again and measures t0 at the kept range and the start code.

The range is measured at the channel where the band is trimmed, and α within a band grows as 1/N. A calibration from CAL_FIRST upward trims each band first at the lowest channel that picks it, where α is largest, so the kept range holds over the band's other channels. A calibration that starts above a band's lowest channel can keep a range whose α exceeds 1.4 lower in the band. On the ss table (model) band 0 keeps x1 at N = 20 alone (α 1.32) but reaches 1.47 at N = 18. The model bench's trim-only runs therefore calibrate from the lowest channel of the band they trim.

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
| enable_gap_with_temperature | tt | a plain EN gap restarts without a search, and a gap that moves the band's bottom above the target locks one band slower |
| ratcheted_window | tt | with the excursion ratcheted above the window, every π/4 step still settles within 8 cycles |
| jitter_and_slip | tt | 20 000 locked cycles at the 7 ps jitter budget without loss of lock, then loss of lock after a 3% frequency slip |
| relock_count | tt, ss, ff | the relock count within one cycle of the count from the model's phase error |
| calibration_cannot_succeed | tt | with a gain DAC that skips over the range, both bands flagged, reset entries kept, no lock claimed |
| cold_start | tt | calibration of N = 20 at the product majority ends in lock, vavg within 50 mV of vmid, each band's range is the one its α calls for, and each trimmed tracking code gives a ratio of the third to the second sample between 0.55 and 0.70 in the model's noise-free step response at the band's range |
| range_choice | ss, ff | the same checks on one band a corner at the product majority, at the highest channel that lies 2% or more above its band's bottom (N = 20 on the committed tables) |
| range_at_lowest_channel | ss | at a majority of 64 and 3.5 ps of jitter, a band that serves several channels and would fit a larger range at its top channel, calibrated over all of them, keeps the range that its lowest channel calls for (band 1 over N = 14 to 17 on the committed table) |
| range_near_split_pole | tt | at a majority of 64 and 3.5 ps of jitter, a band with α = N/(N − 1) at x0.35 keeps x0.35 unflagged and locks, and its slower neighbour with α = 0.7 at x1 keeps x1 and is flagged in FAIL and TRIM |
| short_top_code | tt | at a majority of 64 and 3.5 ps of jitter, with a gain DAC that reaches γ = 0.6 and α = 1.22 at x1, the band chooses x1, misses 0.55 at code 31, steps down to x0.71 and trims to a step ratio between 0.55 and 0.70 |

The bench loads the model tables from panhold/params and runs panhold_logic inside the harness's packed test top, which reads the controls as one word a cycle and runs about three times faster. The cold start calibrates one channel, N = 20, to keep the bench short. A range is accepted when α lies within 10% of a limit, because the measurement, with its limits for the first close, read α within 3% of the model's own at ss and ff and up to 10% high at tt above 1.4 in noise-free runs, and the threshold codes of the three samples and the in-loop noise add about 4%. The ss and ff cases of range_choice and short_top_code lower the top of the slower band's curve to 95% of the channel, so that the calibration trims one band. The other cases scale K_fine of one band, which leaves every other figure of the corner's table as it is. With LOGIC_CALIBRATE_FIRST set, the same case calibrates from that channel up to N = 20 and checks the step ratio of every band at every channel it serves. The failing gain DAC of calibration_cannot_succeed has its gap between codes 16 and 17, just above the reset tracking entry, so trim crosses it after codes 15, 17 and 16 in each band.

## Results

We ran `make logic-bench` on the committed model tables with the range walk and the rail move in (commit 4cc5690, one core of a shared machine with a load average near 6). It took 289 s and gave 2 failures and 0 unknown outputs after reset. Every range choice matched the model's rule at its channel. Both failures are the gap between the trim's reading and the bench's step-ratio check, which is recorded in the failure notes. `signoff sim signoff/panhold.toml logic --corner tt` at commit d448dc3 gave the same two failures in 259 s.

| Case | Result |
|---|---|
| register_access | pass, 13 refused writes flagged |
| channel_changes | pass, 9.58 µs worst at ss |
| band_edge_counts | pass, N = 15 at ff, band 8 at −24.6 K and band 7 at +1.0 K |
| enable_gap_with_temperature | pass, N = 12, −47 K moved band 5 to 6 in 376 cycles without a search |
| ratcheted_window | pass, 3 or 4 cycles, excursion 47 against a window of 39 |
| jitter_and_slip | pass, no re-centring pulse |
| relock_count | pass, 2 against 2 at tt, 3 against 3 at ss, 2 against 2 at ff |
| calibration_cannot_succeed | pass, bands 2 and 3 flagged |
| cold_start | pass, 322 013 cycles at 256 votes, vavg +21 mV, bands 2 and 3 both at x0.71 (α 1.36 and 1.20), codes 10/29 and 6/29, step ratios 0.59 and 0.64 |
| range_choice | fail at ss, band 0 keeps x1 (α 1.32 at N = 20) as the rule calls for, but trim reads code 22 at 0.56 where the check gives 0.43 (linear law 0.48); ff band 4 keeps x0.35 (α 0.99) and passes with a step ratio of 0.64 |
| range_at_lowest_channel | pass, ss band 1 over N = 14 to 17 keeps x0.71 (α 1.17 at N = 14), where x1 would fit N = 17 (1.38) |
| range_near_split_pole | pass, band 2 at α 1.05 keeps x0.35, band 3 at α 0.70 keeps x1 and is flagged |
| short_top_code | fail, x1 chosen, code 31 short at 0.53, range stepped down to x0.71 as it should, but code 26 gives a step ratio of 0.54 against the trim's 0.56 |

The logic synthesises to 8 425 cells in `make logic-synth` (Yosys generic cells, no latch). It was 7 086 before the fine range, 8 254 with the choice from x0.35 alone and 8 375 before the trim's climb to 0.62. The range arithmetic takes about 770 cells, and the range and low-α storage most of the rest of the fine range's share.

The range walk adds one to three measurements a band. At a majority of 64 the model bench's cold start over the reachable channels took 161 136 cycles at ss (129 264 before) and 238 976 at ff (243 120 before, where fewer codes were walked at x0.35).

The model bench and `make model-speed` run the harness with search_edges_only, which places divided edges only while vint_preset is high. Only the band counter runs on div_clk, and only the band search reads it, so the logic sees the same counts. The model bench at ff and ss then gave the same figures and cycle counts as with every edge placed, in 80 and 72 s against 122 and 125 s (`python3 benches/model.py --table ff` and `ss`, model). `make model-speed` gave medians of 6 228 reference cycles a CPU second (runs of 6 128 to 6 641) at a load average near 5, against 3 959 (3 748 to 4 535) at a load average near 6 with every edge placed. The logic bench still places every edge.

Before the fine range, we ran the full calibration once outside the bench, as `LOGIC_CALIBRATE_FIRST=10 LOGIC_BENCH_ONLY=cold_start make logic-bench` on the tt table (model, 512 votes). It ended in lock after 952 013 cycles (635 s) with no failure flag. A band is trimmed at the first channel that uses it, and its ratio rises with N across the channels it serves, so band 3 reached 0.70 at N = 20 after its trim at N = 15, where the same code gave 0.61. Trimming each band at its middle channel would leave more margin, and we have not built that.
