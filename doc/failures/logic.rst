Control logic on the loop model
===============================

Cold start at tt past its cycle limit
-------------------------------------

After the model tables were made again on the repaired blocks, the cold start case of the logic bench
(calibration of N = 20 at tt) was still trimming when its limit of 600 000 cycles ran out. The run was
``LOGIC_BENCH_ONLY=cold_start python3 benches/logic.py`` on the committed tt table (model), which stopped
in state 9 (trim) after 515 s. The other eight cases passed.

A trace of the same calibration showed where the cycles went:

- Every code took the full 7 decisions of 512 steps, 28 672 cycles.
- The tracking code at N = 20 now lies near code 24 in band 2 and 25 in band 3, where the earlier tables
  had code 14. Both bands walked from the reset entry of 11 in steps of two codes, seven or eight
  codes a band.
- The two-code delay step is 77 ps at tt in the new table (34 ps before), so the second sample after
  the step rails at the top of the threshold range from code 19 upwards. Each of those codes was
  measured a second time on the third and fourth samples.

Counting the codes of both walks, we estimate that the calibration needed about 750 000 cycles. The
table is not at fault for the walk, because a lower gamma per code only moves the tracking code. The
logic spent its time on passes that gave no new information.

The fix is in the trim:

- The second, third and fourth samples are decided together from the same steps, so a railed second
  sample costs no second pass.
- Each decision ends as soon as one side holds the majority of 512, which gives the result of the full
  count. A code now takes about 24 500 cycles at tt.
- A trim starts from the codes that the last successful trim found. Band 3 then started at code 24 and
  needed four codes instead of nine.

The same run then locked after 353 013 cycles in 305 s, with step ratios of 0.57 (band 2, code 24)
and 0.64 (band 3, code 25) in the model's noise-free step response.

Delay-code step in the tables
-----------------------------

The delay codes that trim and the relock test use are not monotonic in the committed tables. Against
code 8, code 7 is +56 ps, code 9 +59 ps and code 10 +77 ps at tt, and at ff code 9 is −12 ps and
code 10 +6 ps. The block bench measures each code in a single cycle right after the sweep, and we
have not checked whether the delay line or the measurement sets these figures. At ff the relock test
therefore moves the loop by 0.04 rad, and its count of 0 against 0 shows nothing. A trim at ff would
measure samples near its own noise. The logic bench cannot mend this, and the ff figures stay
listed here until the delay line's code step is measured again.

The Loop model failure notes (section "Delay codes and base trims probed on the curve sweep") trace
these figures to the block bench. The first close moves about 55 ps with the held v1 of the cycle
before, and the sweep drives v1 from rail to rail. The bench now probes the codes near vmid. The
committed tables keep the old figures until they are made again. Probed near vmid, the base trims
rise with their code except from 0 to 1, but codes 6 and 7 still close later than code 8 (tt −3.1
and +23.6 ps, codes 9 and 10 +27.5 and +42.6 ps), which lies with the delay line's top bit.

Cold start at tt with the new reset entries
-------------------------------------------

With the reset entries at 13 and 14, the cold start at tt failed (``signoff sim
signoff/panhold.toml logic`` at commit cbba518, model tables). Trim walked band 2 from code 14
through 16, 18 and so on to 30, read each as below the accepted range, and flagged the band once
the next step passed 31. Band 3 took code 29.

With the tracking entry at 15 it failed the same way (``signoff sim signoff/panhold.toml logic`` at
commit 6d6344c, model tables). Band 2 went through 15, 17 and so on to 31, every code read below
the range, and band 3 took code 28 after 27. From the old entries 8 and 11, the full calibration
over N = 10 to 20 on the same tables gave bands 2 to 8 codes 30 and 31 with step ratios of 0.61 to
0.70, so codes 29 and 31 in band 2 now read lower than they did. In the model's noise-free step
response at N = 20 in band 2, the ratio of the third error to the second at code 31 is 0.60 at base
trim 1 and 0.56 at every other base trim, so the base trim that the cold start settles on moves
band 2 across the edge of the range. The cold start sets the base trim with the loop running at
the reset tracking code, and a slower loop (code 15 against 11) may leave vavg nearer its last trim
step when the 64-cycle vote is taken. We have not confirmed this, because the bench does not yet
print the base trim the cold start chose. Next step: print that code in cold_start, then either
wait longer after each base-trim step or trim each band at its middle channel, as "Control logic" (Results)
suggest.

Cold start at tt: band 2 above the reach of the gain table
----------------------------------------------------------

The cold start now prints each base-trim step and the two samples that trim read at every code.
``signoff sim signoff/panhold.toml logic --corner tt`` at commit db477cb (model tables, 397 s on one
core) still fails the case. Band 2 at N = 20 ends at codes 11/30 with a step ratio of 0.51 and band 3
at codes 9/29 with 0.58. The base trim moved once, from its reset code 4 to 5 at cycle 576 with vavg
62 mV above vmid, and stayed at 5.

The base trim is not the cause:

- Code 5 is the base trim of the committed tt table, which the check's step response also uses. The
  model puts vavg 32 mV below vmid there, inside the 50 mV.
- With the wait after each base-trim step doubled to 128 cycles (``LOGIC_BENCH_ONLY=cold_start python3
  benches/logic.py`` on a copy of the tree with BASE_WAIT = 128, model tables, 277 s), the trim again
  moved to 5, at cycle 640 with vavg 63 mV high. Band 2 again ended at codes 11/30 with 0.51, and
  band 3 took 9/30 with 0.60.

Band 2 at N = 20 needs more γ than the table gives. Its α is 1.79 in the tt table, and the largest code
has γ = 0.778. ``python3 benches/trim_steps.py tt 2 20 29 30 31`` gives these ratios of the third to
the second sample at base trim 5 (model):

.. list-table::
   :header-rows: 1

   * - Code
     - Linear law
     - 2 ps step
     - Up step (the check)
     - Down step
     - Trim's period, both steps
     - Same with 7 ps jitter (one seed)
   * - 29
     - 0.589
     - 0.496
     - 0.477
     - 0.543
     - 0.535
     - 0.561
   * - 30
     - 0.612
     - 0.521
     - 0.507
     - 0.568
     - 0.562
     - 0.587
   * - 31
     - 0.636
     - 0.547
     - 0.538
     - 0.594
     - 0.590
     - 0.612

No code of band 2 reaches 0.55 in the check, and none in the small-signal response of the 2 ps step.
Trim still found code 30 inside the range. It read codes 29 and 30 at 0.57 in the sign-off run and at
0.54 and 0.62 in the run with the longer wait, in line with the last column. Three effects add up to
about 0.08 between the check and the trim's reading:

- One step from lock lets vavg follow the step, which lowers the ratio. In the trim's period vavg
  hardly moves, and the ratio is the one with vavg held. At code 30 the up step gives 0.507 from lock,
  0.534 with vavg held and 0.538 in the period (``--hold-vavg``). On the synthetic linear corner
  (``python3 tests/synthetic_corner.py build/synthetic``, then ``benches/trim_steps.py
  build/synthetic/tt.json 4 20 24``) the figures are 0.623 from lock, 0.649 with vavg held and 0.647 in
  the period, and the linear law gives 0.651. The check therefore reads about 0.027 below the linear
  law even on ideal blocks.
- The two-code step of the tt table moves v1 by about 157 mV from its rest 32 mV below vmid. The up
  step crosses segments of the first sampler's curve of 3.00, 2.91 and 3.64 V/ns, and the down step
  runs on 3.00 and 3.16 V/ns. The down step then reads 0.06 higher than the up step, and trim averages
  both.
- With the 7 ps jitter the average rises by a further 0.025.

Trimming at the middle channel cannot help here. Band 2 serves N = 18 to 20 at tt, and the ratio of
its largest code falls with N. The 2 ps step gives 0.512 at N = 18, 0.530 at N = 19 and 0.547 at
N = 20 (``python3 benches/trim_steps.py tt 2 N 31``, model). We trimmed band 2 at its middle channel
by calibrating from N = 19 (``LOGIC_CALIBRATE_FIRST=19 LOGIC_BENCH_ONLY=cold_start python3
benches/logic.py`` at commit db477cb, model tables, 316 s). Trim read code 31 at 0.59 and kept it,
and the check gives 0.52 at N = 19 and 0.54 at N = 20. Band 3 took code 31 with 0.61 and 0.62, and
the base trim again went to 5.

The full calibration over N = 10 to 20 showed the same gap in other bands and one fault in trim
(``LOGIC_CALIBRATE_FIRST=10 LOGIC_BENCH_ONLY=cold_start python3 benches/logic.py`` at commit db477cb,
model tables, 570 s). It ended in lock with band 3 flagged. Band 3 started from code 30, the code that
band 4 had just found, read it at 0.49 and failed at once, because the next two-code step passed the
end of the table. Code 31 was never measured. Trim now stops such a step on code 31 (or 0), and fails
a band at once when two neighbouring codes lie on either side of the range. The unit tests of trim
cover both ends and the neighbours.

After this fix the same run (commit 4bf9aad, 401 s) measured code 31 in band 3 at 0.54 and flagged
the band. Band 2 then started from code 30, read 0.54 and 0.53 at codes 30 and 31, and was flagged as
well, so no lock was claimed at N = 20. Bands 4 to 8 took codes 30, 31, 30, 27 and 27. The check's
step ratio of these codes (``step_ratio`` of the logic bench at tt, model) lies between 0.51 and 0.62
over the 13 pairs of band and channel, and three pairs are below 0.55 (band 4 at N = 14 with
0.534, band 7 at N = 10 with 0.514 and at N = 11 with 0.547). In band 7 trim stopped at code 27,
which it read at 0.59, although codes up to 31 were left. The gap between the trim's reading and the
check therefore costs range in bands that the table can still reach.

The cold start at N = 20 alone gives the same codes with the fix as before it (sign-off run at
commit 4bf9aad, model tables, 326 s), because band 2 walks from its reset entry and reads code 29
inside the range.

The logic is otherwise unchanged, and the case stays open. The cold start at tt cannot pass on the
current tt table, because no code of band 2 reaches 0.55 in the check at N = 20. The table misses the
architecture's bound that the largest code gives z ≥ 0.70 at the largest α (0.636 in the linear law
at α = 1.79). Next steps:

- Raise the reach of γ at tt in the sampling path, then make the tables again and rerun the case.
- Settle which measure the accepted range refers to. The check takes one up step from lock with vavg
  following it, and trim reads the period of both steps under jitter, 0.08 higher at band 2. We have
  changed neither the check nor the range, and the trim writes code 30 where the check gives 0.51.
- Step v1 by less than 157 mV in trim, so that the up and down steps stay on one slope of the sampler
  and read alike.

Calibration that cannot succeed, with fine ranges
-------------------------------------------------

In the first sign-off run with fine ranges the case ``calibration_cannot_succeed`` failed at tt with
no trim failure in STATUS. The case builds a gain DAC with a gap from alpha at x1, so that no code
puts the pole within 0.55 to 0.70. Cold start now keeps x0.71 or x0.5 for the bands at N = 20, where
the same gap leaves codes below it at a pole near 0.5 to 0.65, so trim found a code. The gap is now
placed at the range that cold start keeps, which it chooses at gain code 0 where the broken DAC
changes nothing. The case alone then passed (``LOGIC_BENCH_ONLY=calibration_cannot_succeed signoff
sim signoff/panhold.toml logic``): bands 2 and 3 flagged, reset entries kept, no lock claimed.

Fine range at ff and ss on the committed tables
-----------------------------------------------

In the sign-off run of commit 546aa0a the model bench gave alpha_max 1.520 at ff and alpha_min 0.696
at ss at the ranges that cold start chose. Cold start kept x0.5 in bands 6, 7, 10, 12 and 14 at ff,
where the model's own rule keeps x0.35, and x0.5 in bands 0, 2 and 3 at ss, where the rule keeps
x0.71. We had suspected that cold start measures α at the trim channel and does not scale it to the
band's other channels. The probes (noise-free runs of the model's loop with the one-code step at gain
code 0) showed that this was not the cause. A calibration from CAL_FIRST upward trims every band at
its lowest calibrated channel, and at ff the noise-free measurement at that channel would have kept
x0.35 in every band. The causes were two:

- The form (1 − r1) + (r1² − r2) is exact for the second close, but the monitor sees the first, where
  it reads α − α²·(1 − s)·s1 with s1 = 1/N. At ff it read 0.97 to 1.01 for α of 0.99 to 1.05 at
  x0.35, against a limit of 0.977 for x0.5. At x1 and N = 10 the reading is 11% low.
- The ranges of the committed tables are not the nominal steps. x0.5 is 1.46 to 1.54 times x0.35 at
  ff and 1.11 to 1.41 times at ss, against 1.43, so a choice scaled from x0.35 misses both ways.

Cold start now measures each range from x0.35 upward at gain code 0 and compares the reading with
limits that are the first close's reading of 0.85, 1.06 and 1.4 at the channel's own N (Control logic,
section Fine range). On the committed tables (``python3 benches/model.py --table CORNER``, model with
the RTL) the chosen ranges match the model's rule in every band at tt, ss and ff:

.. list-table::
   :header-rows: 1

   * - Corner
     - alpha_min
     - alpha_max
     - tracking_bw_min_mhz
     - tracking_bw_max_mhz
     - channel_change_us
   * - tt
     - 0.976
     - 1.140
     - 2.90
     - 5.07
     - 8.84
   * - ss
     - 0.917
     - 1.257
     - 3.25
     - 4.66
     - 8.88 over the channels that locked, N = 14 not locked within 12 µs
   * - ff
     - 0.954
     - 1.047
     - 3.10
     - 3.68
     - 8.82

tracking_bw_low at ff rose from 2.46 to 3.10 MHz, because the bands that had kept x0.5 now run at
x0.35. The model bench's trim-only runs of seeds 2 and 3 calibrated only the channel they trim. At ss
band 0 then kept x1 at N = 20 (α 1.32), which reaches 1.47 at N = 18, and its trim gave
tracking_bw_max 5.06 MHz. Those runs now calibrate from the lowest channel of the band, as a cold
start does, and give 4.66 MHz at ss.

Two rows still miss on these runs:

- tracking_bw_max at tt is 5.07 MHz. Band 7 at N = 10 (x0.5) was trimmed to code 21 by seeds 1 and
  3, which trim read inside 0.55 to 0.70, while the linear law gives |z| = 0.538. Seed 2 took code 25
  (|z| 0.597). The same run on the logic of commit 9dedec8 kept the same ranges and took code 25 in
  seed 1 (tracking_bw_max 4.18 MHz, tracking_bw_min 2.60). Seed 3 starts from seed 1's entry, so the
  code that seed 1 finds carries over. Noise-free, the trim's period of steps reads code 21 at 0.52
  and code 25 at 0.59 (model, x0.5), below the linear law, so the in-loop noise at 3.5 ps and the
  threshold codes decide whether code 21 lands inside 0.55 to 0.70. This is the gap between the
  trim's reading and the linear law recorded above for band 2 at tt, here at the lower edge of the
  range, and we have not changed the trim's measure.
- channel_change at ss is not met at N = 14, as recorded next.

Channel change to a channel at a band's bottom
----------------------------------------------

With the ranges fixed, the model bench at ss still gave no lock within the 12 µs record after the
changes to N = 14, 15, 16 and then 10 (``python3 benches/model.py --table ss``, model with the RTL).
A trace (``MODEL_TRACE=1``) showed the cause. N = 14 (700 MHz) lies 0.1% above the bottom of band 1
(699 MHz at ss). The search picks band 1, the helper leaves vint within 10 mV of the bottom of its
range, where vint_low is set, and the sequencer searches again, which returns band 1 every time. The
later changes started from that loop.

The first repair moved a search that returns the band whose helper had just railed to the neighbour
on the side of the rail. The sequence then needs two searches and two helpers, about 900 cycles, so
N = 14 still did not lock within the record, and neither did 16, 15 and 10.

The second repair, now in the sequencer, runs the helper once more on the neighbour as soon as a
helper rails, and searches only if the neighbour rails too. At ss every change now locks except the
one to N = 14 (band 2), which needs one search, two helpers, the hand-over and the acquisition, about
650 cycles or 13 µs, against the 10 µs of the specification and the 12 µs record. The other changes
give 8.88 µs at most. A search that prefers the slower band when the count lies within one count of
the window would take about 470 cycles, but it would move the band edges that the band-edge cases and
the model's own band rule assume, so we have not built it. Next we would end the helper early when
vint is still inside the rail window at mid-helper, or take the neighbour in the search itself from
its count, and rerun the band-edge cases at every corner.

Trim reading near the bounds of the range
-----------------------------------------

On the earlier tables, band 7 at N = 10 at tt (x0.5) was trimmed to code 21 in two of three seeds,
whose linear-law |z| is 0.542, and the logic bench cases range_choice (ss) and short_top_code kept
codes whose step ratio lay below 0.55. On the tables that read K_fine over whole cycles the same logic
kept code 25 there and met tracking_bw_max at tt (4.18 MHz), and we did not run the logic bench on it.
We emulated the trim's measurement in Python on the model (settling, offset search, repeated steps at a
majority of 64 and 3.5 ps, the mirrored down step and the integer samples of the logic), 30 seeds a
code, at tt band 7, N = 10, x0.5:

.. list-table::
   :header-rows: 1

   * - Code
     - Linear law |z|
     - Mean reading
     - Spread (sd)
     - Read inside 0.55 to 0.70
   * - 19
     - 0.527
     - 0.504
     - 0.024
     - 1 of 30
   * - 21
     - 0.542
     - 0.522
     - 0.024
     - 3 of 30
   * - 23
     - 0.563
     - 0.528
     - 0.027
     - 8 of 30
   * - 25
     - 0.597
     - 0.576
     - 0.023
     - 25 of 30
   * - 27
     - 0.642
     - 0.634
     - 0.017
     - 30 of 30

The reading's own bias is downward (0.01 to 0.035 below the linear law), so it does not explain a low
code read inside. The cause is the spread. The third sample after the step is about 24 threshold codes
there, and the noise left by 64 votes moves it by about one code, which is 0.024 in the ratio. The
majority count is not at fault, since 64 votes at 3.5 ps give each decision the error probability of
256 votes at 7 ps. The walk takes codes two at a time and stops at the first code read inside, so a
band crosses several codes near 0.55 and one of them reads inside often enough. The old refinement then
compared that code with one neighbour only.

The trim now climbs from the first code read inside towards 0.62 one code at a time, until a code reads
on the far side of 0.62, and keeps the nearer of the last two. A first form of the climb stopped as
soon as a code read farther from 0.62 than the one before. In short_top_code it read code 25 at 0.57
and code 26 at 0.55, so it kept code 25, whose step ratio is 0.51 (linear law 0.56), and the case
failed. A neighbour that reads below the range while the trim climbs (or above it while it descends)
contradicts the code found, because |z| rises with the code, and the walk then goes on from the
neighbour, once a band. The kept code reads near 0.62, which is about 0.64 on the linear law and about
0.60 as the logic bench's noise-free step ratio, in the middle of what both measures accept. The target
stays at 0.62 for that reason.

Figures on the committed tables (``python3 benches/model.py --table CORNER``, model with the RTL), with
seeds 2 and 3 included. The rows marked before ran the trim of commit 9898a49 on the same tables:

.. list-table::
   :header-rows: 1

   * - Corner
     - tracking_bw_min_mhz
     - tracking_bw_max_mhz
     - channel_change_us
     - linear-law |z| of the kept codes, each at the channel it was trimmed at
   * - tt, before
     - 2.64
     - 4.18
     - 8.76
     -
   * - tt, now
     - 2.64
     - 3.56
     - 8.76
     - 0.627 to 0.693
   * - ss, before
     - 3.34
     - 4.74
     - 8.96 over the channels that locked, N = 14 not locked
     -
   * - ss, now
     - 3.18
     - 4.39
     - 8.86 over the channels that locked, N = 14 not locked
     - 0.583 to 0.666
   * - ff, now
     - 3.24
     - 4.06
     - 8.84
     - 0.606 to 0.668

On the logic bench (``make logic-bench``, model with the RTL, the product majority of 256 at 7 ps
except where a case says otherwise) every case now passes. The kept codes give these noise-free step
ratios:

- cold_start (tt, N = 20): band 2 code 29 at 0.58 and band 3 code 28 at 0.59 (linear law 0.63).
- range_choice: ss band 0 code 17 at 0.56 (0.60), ff band 4 code 15 at 0.60 (0.64).
- short_top_code (tt, majority 64 at 3.5 ps): code 28 at x0.71 with 0.57.

The ss margin of range_choice is small, because the step ratio lies about 0.04 below the linear law and
the kept code at ss sits near the top of the gain DAC.

Because the kept codes lie at 0.63 to 0.69 on the linear law at tt at the channel each is trimmed at, a
band trimmed at its lowest channel reaches |z| above 0.70 at its top channels (band 3 at tt, trimmed at
N = 15, gives 0.76 at N = 20). That spread over a band's channels is the schedule's and is covered by
the bandwidth rows, not by the trim's range.

Early end of a helper at the low rail
-------------------------------------

To bring the change to N = 14 at ss within 10 µs, we ended a helper after 16 cycles when vint_low was
still set, since the rising vint overshoots its final value and a vint still at the rail by then stays
there in every isolated helper of the model. The change to N = 14 then took 8.9 µs at ss (model bench,
ss), and every other change 8.9 µs at most. The band-edge case at N = 14 failed, however. With band 1's
bottom 3% below the channel, the search returned band 1 and the helper moved to band 2 after 16 cycles.
A trace of the bench held vint at the rail for more than 15 cycles there, and eight emulated searches
before the same helper held it for 4 to 33 cycles (model, ss). The phase left by the search can ask for
down pulses for up to one beat period of the 3% frequency error. That period grows as 1/(frequency
error), so any fixed early check moves the channels that lie within a few percent of a band's bottom to
the slower band, which moves the band edges. We have reverted the change. A narrower trigger, the
early end only when the search's last count lies one below its window of 64, would still reach the
band-edge case, because a bottom 3% below the channel gives a count of 62.1 on average and the ring's
phase moves the count by one, so by our estimate about one search in ten reads 63 there. An early end would need the
sign of the pump's net charge over the first cycles rather than the rail comparator, and we have not
built it. N = 14 at ss stays a listed miss, not locked within the 12 µs record (about 13 µs by the
count of cycles above).
