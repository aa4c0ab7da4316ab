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
