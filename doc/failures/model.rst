Loop model
==========

Ring sweep with whole samplers on p1
------------------------------------

The first band sweep loaded p1 with two whole ``sampler`` cells. One 14 ns transient took about
2.2 s, so the 112 runs of the sweep would have taken about 4 minutes of the 5-minute budget at each
corner. p1 only sees each sampler's replica stage, so the deck now copies that stage with its load,
and a run takes about 0.7 s (``model`` at tt, schematic).

Delay-code step read from codes 6 and 10
----------------------------------------

The first cut took the delay-code step as the difference of codes 6 and 10 over four codes and got
4.0 ps a code at tt, which the bench refused as implausible. The code is not binary-weighted around
code 8: at tt, codes 6, 7, 9 and 10 close 16.4, 39.5, 21.8 and 33.9 ps later than code 8, so code 8
is the earliest of them. The model now takes a measured table of codes 6 to 10, which covers the
steps of two codes that trim and the relock test make, and the printed step is half the delay from
code 8 to code 10 (17 ps at tt, against 30 ps in the plan).

Split update against the plan's recursion
-----------------------------------------

With the split update as ``x[k+1] = x[k] - c ((1 - s) x[k] + s x[k-1])`` the third sample after a
0.1 rad step differed from the edge-by-edge model by 0.004 rad (``tests/test_model.py``, synthetic
corner). The second close samples the ring one output period after the first, after that period has
run on the previous vfine, so the second sample already carries part of the previous correction.
The linear law in the model now has the second sample as its own state, ``u[k] = (1 - gamma) x[k] -
alpha s1 u[k-1]``, and the bandwidth and the pole of a table entry come from it. With gamma = 0 the
first period drops out and only the follower's settling lands late.

Sample gain above code 17
-------------------------

At tt the measured sample gain falls through zero between codes 17 and 18 and is negative above,
so gamma exceeds 1 and every code from 18 up gives a pole outside the unit circle (largest |z| of
2.99 over every code at every channel). A gain table must keep to codes 0 to 17 at this corner.

Base delay of the second close
------------------------------

The second close comes 887 ps after the first at tt, a fixed delay rather than one output period, so
eps is -113 ps at 1 GHz and grows to about -1.1 ns at 0.5 GHz. The model follows the plan, with the
second close one output period plus the eps measured at 1 GHz after the first at every N. Channels
below 1 GHz are therefore modelled as the replica-stage delay line of the plan would run them, not
as the present circuit runs them.

Trip law on the second close's slope
------------------------------------

The first trip law moved the second close by ``-(gamma / S) (v1 - vavg)`` with S the second
sampler's slope. v1 has its own slope, 2.6 V/ns against 3.6 V/ns at tt, so every code acted with
0.70 of its measured gamma. Codes 18 to 20, whose measured gamma exceeds 1, then looked stable, and
trim in the logic run picked them as tracking codes for bands 0 to 8 at tt. gamma comes from the
measured sample gain, which already holds v1's slope, so the trip now divides by v1's slope. The
model's step ratios then match the linear law within 0.03 at codes 12 and 16 for a 0.02 rad step.

Relock count missing on a band whose trim failed
------------------------------------------------

In the first full run at tt (seed 1) trim failed in bands 0 and 3 (no code within 0.55 to 0.70),
and the LOCK pin stays low on such a band. The relock test at N = 20 (band 0) waited for the pin and
gave no count, so ``relock_count_error_cycles`` was not printed. The bench now waits for the
sequencer's LOCKED state, and prints the number of bands whose trim failed. The trim failures
themselves come from gamma steps of about 0.075 a code near the tracking codes (0.02 in the plan),
which move z by about 0.13 a code at alpha = 1.8.

Missed second closes at ss
--------------------------

At ss (1.71 V, 125 °C) the first sampler holds about 0.55 V at the centre of its curve, near the
bottom of pair B's range. In the sample-gain run, clk2 never fell in the cycle shifted 30 ps early
for code 15 and for codes 17 to 31, and one cycle of the curve sweep also missed it. The bench first
stopped on the missing crossing. It now leaves such a cycle out of the curve sweep (at least 15 of
20 must remain), marks the code as having no close, and prints ``missed_closes`` and
``codes_without_close`` (17 and 16 at ss). The model refuses to apply such a code, and the stability
bound over every code is not printed at that corner.

Gain table at ss
----------------

The measured gamma at ss is 0.75 at code 11, then 2.0, 1.87 and 1.86 at codes 12 to 14 and 0.95 at
code 16. The reset table's ramp from code 10 to 16 passes code 12, so ``schedule_max_abs_z`` is 2.58,
and trim kept code 16 as the tracking code in every band, where the bandwidth is 0.55 to 0.71 MHz
(``model`` at ss, seeds 1 and 2). Both follow from the sampling path at ss, not from the model.

No lock at ff
-------------

At ff (1.89 V, -40 °C) the measured sample gain rises with the gain code, so gamma is negative
(-0.58 at code 10 and -1.0 at code 16), and alpha is 2.8 at 1 GHz. Every code then has a pole
outside the unit circle (3.1 to 4.3 at N = 10, 15 and 20), and the second close comes 261 ps early
(eps). In the first full run at ff, calibration at N = 10 had not locked after 700 000 cycles and
would have run into the 4 million cycle limit, about 40 minutes for each seed. The limit is now
1.2 million cycles (2 to 3 times a calibration at tt), and a seed whose calibration fails ends the
logic runs, so the bench at ff finishes and prints its block figures with the reason for the rest.

Base trim bits on the second-cut delay line
-------------------------------------------

At tt the base delay at trim codes 0 to 7 was 985.3, 979.8, 987.9, 989.9, 1005.2, 1000.9, 1009.4 and
1013.0 ps (``model`` at tt, curve run). A fit to the three bits gives -1 ps for bit 0, 7 ps for bit
1 and 21 ps for bit 2, so bit 0 adds nothing and the code is not monotonic. The bench first refused
such a trim. It now keeps the measured delay of every code in the table, takes the step as the slope
of a line through all eight codes, and prints the codes that add no delay
(``base_trim_steps_down``).

Band edge within one search count
---------------------------------

The first band-edge case moved the band bottom 1% either side of N = 13, and the search returned
band 4 both times where the model expected 4 and 3 (seed 1, parameter table of the first-cut ring).
The search counts divided edges over 64 reference cycles, so it resolves 1.6%. The case now moves the
bottom 3% either side.

Second calibration from LOCKED
------------------------------

The first trim-only run calibrated N = 10 and then wrote a second calibration for N = 20 while the
sequencer was LOCKED. That second calibration ended after 468 cycles with tracking code 16 in band 0,
where a cold start at N = 20 took 119 528 cycles and left code 14. We did not find the cause. Each
trim-only run is now a cold start of its own at one channel.

Averager time constants against v1b
-----------------------------------

The first averager run took ``v1b`` as the level that ``vavg`` relaxes towards, and gave 96 and 33
cycles at tt. ``v1b`` is the native follower's copy and sits about 80 mV below ``v1``, while the
averager reads ``v1a``, the OTA copy. The run now takes ``v1a`` as the target. The ratio of the
per-cycle steps of ``vavg`` does not depend on the target, and it is only 2.3 between fast and normal
mode at tt, against 12.5 for the plan's 100 and 8 cycles.

Scatter at 20 ps pacing
-----------------------

The sample gain at tt falls from code 10 to code 12 (gamma 0.41, 0.35, 0.34), and two base-trim codes
close earlier than the code below. The sampling-path notes find that 20 ps pacing scatters a close by
a few picoseconds, and the curve and gain runs pace at about 20 ps. Part of both may therefore be
numerical rather than the circuit's. We have not yet rerun them at a tighter tolerance.

Bench time on the second-cut delay line
---------------------------------------

With a load of 8 to 10 on the machine the block measurements took 19 to 25 minutes a corner, against
5 to 10 minutes on the first-cut blocks, and the gain run alone took 11 minutes at tt. The seed-1
calibration then needed more than 600 000 cycles at tt and ff, so the bench ran into its 30-minute
limit at all three corners (``model`` at tt, ss and ff). Only ss finished its seed-1 run, and the
bench stays over its 12-minute aim.

Averager rerun outside signoff
------------------------------

The tt and ss runs measured the averager before its target moved to ``v1a``, and ff measured it
after. The averager deck alone was then rerun on the tt and ss run folders' header and netlist, with
the kit's ngspice init file in the working folder (without its ``hsa`` mode ngspice stops in the
BSIM4 parameter check at ss). The tables hold these reruns:

======  ===============  =============
Corner  Normal (cycles)  Fast (cycles)
======  ===============  =============
tt      151              56
ss      253              60
ff      115              28
======  ===============  =============

The logic runs at tt and ss used the constants measured against ``v1b`` (96 and 33 cycles at tt).

Block measurements against their 5-minute budget
------------------------------------------------

The loop bench repeats the block measurements within its own 30 minutes, so they must take at most
5 minutes a corner on one thread. Each cycle of the sampling-path decks costs 5 to 10 s (about 370
time points of 20 ps or less and 5 Newton iterations a point), and each deck costs about 12 s to
read the kit. Attempts so far, all at tt on the schematic:

1. The bench as it stood, with ``MODEL_BLOCKS_ONLY=1`` (``signoff sim signoff/panhold.toml model
   --corner tt``, load about 8). The ring took 2.0 min and the curve run of 38 cycles 6.0 min, and
   the gain run of 74 cycles had not finished when the 15-minute limit stopped the bench.
2. One stepped ring run a band, a curve sweep of 16 cycles that also carries the base trims and the
   delay codes, the averager read from that sweep, and the sample gain at 8 codes (outside signoff on
   the header and netlist of the first attempt's run folder, load about 9). The ring took 74 s and
   the two sampling-path runs 367 s.
3. A curve sweep of 12 cycles, the gain at 6 codes and the averager on the gain run (same set-up).
   The ring took 74 s and the sampling path 277 s, about 6 minutes with the hold buffer.

4. The third attempt's set-up inside the bench (``signoff sim signoff/panhold.toml model --corner
   C``, load 9 to 10): 229 s at tt and 232 s at ss, but 410 s at ff, where the curve run took 167 s
   and the gain run 162 s (12 s a cycle).
5. A sweep of 10 cycles and three fast-mode cycles instead of four (commit 6c1e8b2, load 9 to 10):
   273 s at tt, 346 s at ss and 309 s at ff, so the budget holds at tt only.

Next step: the second path run still reads the kit again (12 s), and the gain pairs dominate. One
ngspice session for both path runs, driven through its pipe mode, would save the second read and
one warm-up cycle.

Averager measured over the whole sweep
--------------------------------------

The second attempt above read the averager from the curve sweep, with vavg running free and a
target per share. The normal-mode time constant then ranged from 78 to 152 cycles with the level of
v1a, and fast mode gave 12 cycles where v1 sat below 0.4 V and the OTA copy v1a stopped at about
0.48 V. The loop only sees vavg near v1's centre, so the averager is now read on the gain run, where
v1 steps 30 ps either side of the centre (121 and 33 cycles at tt in the third attempt).

Unpaced warm-up cycles close late
---------------------------------

In the first attempt the six unpaced warm-up cycles closed clk1 at 1734 ps after the reference edge
and the paced sweep cycles at 1678 to 1682 ps. The time step alone moves the first close by about
55 ps, so warm-up cycles serve only to settle the circuit and are never read. The first cycle after
power-up was 15 ps earlier than the rest and the second already within 2 ps of the later ones. With
one warm-up cycle at ss, though, the replica ring edge of the first gain cycle still lay 5 ps off its
later position, and the bench stopped on "a shifted pair did not sample the same replica edge"
(``signoff sim signoff/panhold.toml model --corner ss``). Two warm-up cycles are kept.

Stepped ring run stops at ss
----------------------------

At ss (1.71 V, 125 °C) the stepped runs of the high bands stopped with too small a time step at the
band switch source (``vb3#branch``) within 2 ns of a vint step, with the hold node stepped at the same
time and also without it (bands 12 to 15 on the ss run folder's header and netlist, outside
signoff). Slower control edges (0.3 ns) did not help. Such a band is now run again one case a
transient at fixed controls, which is how the sweep ran before, and the bench prints the count as
``ring_case_bands`` (bands 9, 13 and 15 in ``signoff sim signoff/panhold.toml model --corner ss``).

ngspice errors on stderr
------------------------

The bench read only the standard output of ngspice for errors, and ngspice writes its time-step
failures to the standard error. A transient that stopped early therefore left a short data file and
no error. Both streams are now read, and a stepped ring run may stop only because the bench then
runs that band again.

clk2 stuck low with vavg set by .ic
-----------------------------------

The third attempt let vavg run free in the gain run from an ``.ic`` at v1's centre value. At ss and
in one run at tt that worked, but a second tt run (``signoff sim signoff/panhold.toml model --corner
tt``, vavg 4 mV lower and vint 0.1 mV higher) left clk2 low through all 16 cycles, and the bench
stopped on "code 0 gave no second close". The operating point had settled in a state where the
second ramp never trips. The curve run, with vavg on a source, never showed it. vavg now starts on a
source through 1 GOhm, which gives the same operating point as the curve run and pulls vavg by 0.04%
of the averager's own rate.

Reset table unstable at ss
--------------------------

At ss the reset table (acquisition code 8, tracking code 11, and the ramp codes 9 and 10) has poles
outside the unit circle: |z| = 1.11 at the acquisition code at N = 15, and 1.38 at the acquisition
code and 1.05 at the tracking code at N = 18 (``signoff sim signoff/panhold.toml model --corner ss``,
model from the schematic blocks). alpha at 1 GHz is 3.04 at ss against 1.85 at tt, because K_fine in
band 0 at ss is 58 MHz/V against 29 MHz/V in band 2 at tt. The schedule's comment sizes the reset
codes for alpha up to 2.5, and the design review asks for |z| < 0.9 up to alpha 3.3. The bench
prints ``schedule_max_abs_z`` = 1.38 from the reset table and does not run the logic on a table with
an unstable code, so the bandwidth, channel-change and relock rows stay unmeasured at ss. The fix
lies in the reset codes of the schedule or in the fine gain of the ring at ss.

clk2 stuck low with vavg set by .ic
-----------------------------------

The third attempt let vavg run free in the gain run from an ``.ic`` at v1's centre value. At ss and
in one run at tt that worked, but a second tt run (``signoff sim signoff/panhold.toml model --corner
tt``, vavg 4 mV lower and vint 0.1 mV higher) left clk2 low through all 16 cycles, and the bench
stopped on "code 0 gave no second close". The operating point had settled in a state where the
second ramp never trips. The curve run, with vavg on a source, never showed it. vavg now starts on a
source through 1 GOhm, which gives the same operating point as the curve run and pulls vavg by 0.04%
of the averager's own rate.

Reset table unstable at ss
--------------------------

At ss the reset table (acquisition code 8, tracking code 11) has poles outside the unit circle from
N = 15 up: |z| = 1.04 at the tracking code at N = 15 and 1.44 over the table's codes at N = 18
(``signoff sim signoff/panhold.toml model --corner ss``, model from the schematic blocks). alpha at
1 GHz is 3.11 at ss against 1.81 at tt, because K_fine in band 0 at ss is 58 MHz/V against 29 MHz/V
in band 2 at tt. The schedule's comment sizes the reset codes for alpha up to 2.5, and the design
review asks for |z| < 0.9 up to alpha 3.3. The cold start at N = 15 cannot lock on such a table, so
the bench prints ``schedule_max_abs_z`` from the reset table and does not run the logic at ss, and
the bandwidth, channel-change and relock rows stay unmeasured there. The fix lies in the reset codes
of the schedule or in the fine gain of the ring at ss.

Base trim at ff
---------------

At ff the base delay barely follows the trim code. The line through the eight codes rises 0.77 ps a
code, code 7 closes 3.8 ps earlier than code 0, and five of the seven steps go down
(``signoff sim signoff/panhold.toml model --corner ff``, schematic). The scatter of a single close at
20 ps pacing is of the same size, so the cold start's choice of trim code at ff rests on noise. The
bench refuses a trim whose line falls, and at ff it is 0.77 ps a code from doing so. The trim
capacitors on r3 need a larger step at ff, which lies with the delay line.

Reset table at codes 13 and 15
------------------------------

The two notes above on the reset table at ss end with the fix in the schedule's reset codes. Over
alpha from 0.5 to 3.3 and N = 10 to 20, with the split update and the committed tables, every code
from 0 to 12 has a pole at or beyond |z| = 0.96 at some corner, and codes 20 and up reach 0.90 at
ss. Codes 13 to 19 keep every pole below 0.9 at tt, ss and ff (``pytest -s tests/test_schedule.py
-k reset_table``, model tables).

The first choice was 13 (acquisition) and 14 (tracking), whose worst pole is the smallest (0.83 at
ss). With it the logic bench's cold start at tt failed (``signoff sim signoff/panhold.toml logic``,
model tables): trim walked band 2 from code 14 through the even codes to 30, read each as below
the accepted range, and flagged the band once the next step passed 31. The model puts that band's
pole at N = 20 at 0.54 at code 28 and 0.58 at code 30, so only codes 29 to 31 lie in range and 30 is
near its edge. From the old entry 11 the walk reached 29. The tracking entry is now 15, which gives
0.86, 0.87 and 0.81 at tt, ss and ff over that range of alpha, and 0.59, 0.70 and 0.46 over the bands
and channels that the tables reach, where alpha at ss goes up to 3.37. A trim that also tried code
31 after 30 would lift the parity constraint, which lies with the trim.

Delay codes and base trims probed on the curve sweep
----------------------------------------------------

The committed tables show the delay codes and base trims out of order. At tt code 7 closed later
than code 8 and code 9 more than one step later, and at ff five of the seven base-trim steps went
down. The bench, not the delay line, caused it. In the curve run at tt (model bench at tt,
schematic) the first close of a code-8 cycle comes 1677 to 1678 ps after the reference edge where
the previous cycle left v1 above 0.5 V, and 1727 to 1733 ps where it left v1 near ground, so the
first close moves about 55 ps with the previous held value. The sweep drives v1 from rail to rail,
and each delay code and base trim had one cycle of it, so the 30 ps steps were read against a 55 ps
error that changes from cycle to cycle. A locked loop keeps v1 near vmid, where this error does not
arise. The probes now end the gain run, at code 0 with v1 near vmid, and each is read against the
code-0 cycles before them. The committed tables were made with the old probes and keep their delay
and base-trim figures until they are made again. The dependence of the first close on the previous
v1 lies with the delay line and is recorded here only.

With the new probes (``signoff sim signoff/panhold.toml model --corner C`` at commit 6d6344c,
schematic) the base delay rises with the trim code except from code 0 to 1 (tt 989.1, 986.2, 990.4,
997.3, 1000.7, 1011.2, 1013.2, 1014.5 ps, ss 950.6, 937.4, 953.9, 961.8, 975.0, 1005.4, 1011.4,
1018.5 ps). The delay codes stay out of order. Against code 8, codes 6, 7, 9 and 10 close −3.1,
+23.6, +27.5 and +42.6 ps later at tt, and +6.0, +34.8, +22.3 and +38.7 ps later at ss. Code 8 is
the first code with the top bit alone, so the top bit adds less delay than the three bits below it
together, and a step down from code 8 makes the close later. This lies with the delay line. Trim and
the relock test step up from code 8 and see about 43 ps (tt) for two codes, against the plan's 60 ps.

Tracking bandwidth above 5 MHz at ss
------------------------------------

With the stable reset table the logic now runs at ss. ``tracking_bw_max_mhz`` is 5.35 MHz against
the specification's 5 MHz (``signoff sim signoff/panhold.toml model --corner ss`` at commit ddb30df,
schematic). Band 2 at N = 12 took tracking code 15 in seed 1 and seed 3, and code 16 (4.44 MHz) in
seed 2. Band 0 at N = 18 gives 5.11 MHz at its code 18. Trim accepts a code whose measured step
ratio lies in 0.55 to 0.70, and at these codes the model's bandwidth already lies above 5 MHz, so
the trim's ratio reads higher than the model's pole there. Next step: compare the trim's ratio with
the model's pole at band 2, N = 12, and move the accepted range or the trim's target if they differ.

Trim fails in bands 2 and 3 at tt
---------------------------------

The cold start at tt flags bands 2 and 3 (``signoff sim signoff/panhold.toml model --corner tt`` at
commit ddb30df, schematic, flags 0x000c), and both keep the reset entries, whose code 15 gives 9 to
15 MHz at the channels N = 16 to 20 that they serve. The model puts these bands in range only at
codes 25 to 31, and the logic bench's cold start fails the same way in band 2 ("Control logic on the
loop model", "Cold start at tt with the new reset entries").

Planted fault stops the block bench
-----------------------------------

On a copy at commit 6d6344c with ``ring_fine_mirror_wide`` applied (``signoff sim
signoff/panhold.toml model --corner tt``, schematic), clk2 never fell in the gain run, and the bench
stopped before the reset table was checked. The row schedule_stability failed as not measured, not
on its figure. Next step: find why the second ramp never trips on the faster ring (the note on clk2
stuck low with vavg set by .ic describes a similar state), so that the fault is caught by the pole.

Bench time past 15 minutes
--------------------------

The bench now runs every case at every corner, but takes 1596 s at tt, 986 s at ss and 1410 s at
ff (``signoff sim signoff/panhold.toml model --corner C`` at commit ddb30df, three corners at once on
a shared machine). The block measurements take 314 to 337 s. The cold start over N = 10 to 20 takes
388 s at tt, 307 s at ss and 656 s at ff at about 0.55 ms a cycle, most of it in cocotb's scheduler,
since the model alone steps a cycle in 0.12 ms. The four to six trim-only runs of seeds 2 and 3 take
the rest, at 100 000 to 300 000 cycles each even from seed 1's codes, because each trims two bands.
Next step: a harness with fewer simulator callbacks a cycle, or seeds 2 and 3 trimming only the band
that sets the bandwidth figure.

The harness now runs on a packed test top with one callback a cycle, the model's cycle runs in one
method, the trim takes a majority of 64 with the injected jitter scaled to match, and the trims of
seeds 2 and 3 share one simulator process. The logic part takes 113 s at tt, 98 s at ss and 92 s at
ff (``python3 benches/model.py --table C`` at commit 71f153f, committed tables, two corners at a
time on a shared machine), against 656 to 1280 s before. The block measurements, 7.5 to 8.5 minutes
a corner, still hold the bench above its 5-minute budget, and they lie with the measurement part of
the bench.

Speed of the logic on the model
-------------------------------

The plan asks for 5,000 reference cycles a second of the model, cocotb and Icarus together on one
thread. ``make model-speed`` gives medians of 4,218 to 5,498 cycles a CPU second on the code of
commit 0f3e453, against 1,488 before, with a load average of about 10 on the 8 cores of a shared
machine. The median therefore meets the rate only in the less loaded runs. A perf record of the
simulator process puts 78% of its time in Python, and the model itself takes about 30% of it. Next
step: fewer Python calls a cycle in the harness's path below cocotb's scheduler.

Averager time constant in fast mode
-----------------------------------

With the averager's new share phase the block measurements at ss (``MODEL_BLOCKS_ONLY=1 signoff sim
signoff/panhold.toml model --corner ss``, schematic) stopped with "only 1 shares of the curve run
measure the averager with fast = 1". The gain run ended with three fast-mode cycles, and with a fast
time constant of about 7 cycles, down from 33 to 60, vavg came within 30 mV of its target after one
share, so only one share counted. The run now ends with five fast-mode cycles, and the fast time
constant is read at every corner (7.10, 7.19 and 6.91 cycles in the tables of ``make params``).

Bias held at its own operating point
------------------------------------

The hold deck now runs an ``op`` before its sweeps, and the ring and sampling-path decks hold the
bias block's nodes with ``.ic`` at the voltages it prints, as the closed-loop bench does. Only gates
load the bias nodes, so these are the values of the bias alone. The bench also reads each ngspice
log for a transient operating point, a failed source stepping or an iteration limit, and counts the
analyses that started against those the deck runs. Any of these stops the bench with the deck and
the corner named, before a table is written.

With the hold, the ``curve`` and ``gain`` decks find their operating point by dynamic gmin stepping
at tt, ss and ff (``make params``, schematic). At ff the sample gain now falls with the code as it
does at tt and ss, gamma at the reset codes 16 and 17 is 0.65 and 0.67, and the cold start's trim
code is 3 with eps = -26 ps. The reset table keeps |z| at or below 0.84 over alpha 0.5 to 3.3 at
every corner, so the reset-table test no longer expects ff to fail. No entry of the tt and ss
tables moved by more than 0.4%, apart from the spread of the base delay at ss (1.2%).

We compared the ff table with the sample-gain bench at ff (``signoff sim signoff/panhold.toml
sample_gain --corner ff``, schematic, real ring edge), at the codes the model bench measures:

====  ========================  =========================  ============  =============
Code  Model bench G (V/rad)     Sample-gain bench (V/rad)  gamma, model  gamma, bench
====  ========================  =========================  ============  =============
0     0.839                     0.782                      0             0
7     0.498                     0.567                      0.41          0.28
12    0.380                     0.420                      0.55          0.46
16    0.295                     0.327                      0.65          0.58
23    0.165                     0.298                      0.80          0.62
31    0.136                     0.073                      0.84          0.91
====  ========================  =========================  ============  =============

Both fall with the code and neither gives a negative gain. Over codes 0 to 21 the table lies within
0.78 to 1.07 of the bench, and above code 21 it lies between 0.55 and 1.86 of it, where the bench's
own values are not monotonic (0.190 V/rad at code 21, 0.309 V/rad at code 22). The model bench drives
the samplers from a replica ring edge and the sample-gain bench from the ring itself, so part of the
gap may lie in the set-up. We have not resolved it.

Block measurement time with the bias held
-----------------------------------------

The gain run now paces each cycle only up to 0.3 ns past the curve run's latest second close and
its read, and ends after the last probe's paced window rather than one reference period later.
At tt this cuts the gain run from 9846 to 8741 time points, and no figure moves by more than 0.3%.
The curve run keeps its 3.5 ns windows, because no close is known before it. KLU and saving only the
written vectors in the ring deck made no difference side by side (6.9 s for the slowest band at ff
either way), so the ring deck keeps its solver.

CPU time of the old and new decks on the same tt run folder, run side by side on the shared
machine at a load of about 10:

=====  ==========  ==========
Deck   Old (s)     New (s)
=====  ==========  ==========
ring   72.6        71.8
gain   261.6       232.5
=====  ==========  ==========

The curve and hold decks are unchanged (4154 time points for the curve at tt). In ``make params``,
two corners at a time at a load of about 10, the block measurements took 504 s at tt, 497 s at ss
and 526 s at ff of wall time, against 523 s for the old bench at tt under the same load. They stay
well over the 5-minute budget. The sampling path runs 32 paced cycles of about 370 time points at
25 ms each, and the ring takes about 70 s of CPU at every corner, plus 62 s at ss where bands 9, 13
and 15 are run again case by case. The bench now prints ``block_measure_cpu_s``, which grows much
less with the load than the wall time does. It was 403 s at ff (``signoff sim signoff/panhold.toml
model --corner ff``, schematic), so the block measurements alone take 6.7 minutes of one thread.

K_fine at each fine range
-------------------------

The first ``make params`` on the ring with fine ranges stopped at tt and ss on the bench's own check
that K_fine grows with the range in every band. In bands 0 to 3 the x0.35 range read more than the
x0.5 range (36.1 against 21.0 MHz/V in band 0 at tt). The x0.35 case is the run's first window, at
4 ns, and its frequency there was about 4 MHz above the later windows at the same controls, because
the ring and the bias released from their hold had not settled. With the windows starting at 10 ns
tt passed and ss still failed. At ss the x0.35 step of the hold node by 0.1 V each way moves the
ring by about 2.5 MHz, near the resolution of a window of three to four periods, so the ranges read
out of order. The step is now 0.2 V each way, which keeps ``vfine`` within 0.17 V of its lock value,
inside the pair's linear range.

With both changes the three tables were written (``make params``, schematic). The oscillator bench
gives range ratios of 0.342 to 0.353 at x0.35. The model bench gives 0.33 to 0.37 at tt and ff, but
0.37 to 0.48 at ss, where the x0.35 step is still the smallest. At ss the model keeps x0.71, so
the x0.35 entries are used only in the reset-table and range-choice checks. Next step: windows sized
by cycles rather than by time for the fine steps.

K_fine from whole cycles at fixed controls
------------------------------------------

The stepped run's x0.35 ratios at ss came from its short windows after a control step. In the sign-off
run of the ring with fine ranges (``signoff sim signoff/panhold.toml model --corner ss``, schematic),
the ten stepped bands read 0.36 to 0.48, and the six bands run again case by case at fixed controls
read 0.352, as the oscillator bench does (0.353, ``signoff sim signoff/panhold.toml vco --corner
ss``). The ring deck now runs every case as its own transient from its own operating point, at a
time step of a fiftieth of a guessed period, with the guess taken from a faster case run before it.

The first trial of that deck (ring deck alone at ss, on the sign-off run's header and netlist) read
the frequency over all edges inside a fixed share of each run. Band 0's first case, at a guess of
3 GHz, held only two cycles, so every later guess stayed at 3 GHz. With that fixed, bands 0 to 4 and
8 to 15 read 0.348 to 0.355 at x0.35, but bands 5, 6 and 7 read 0.366, 0.339 and 0.342. From its
operating point the ring's period grows by about 3% over its first ten cycles (895 to 925 ps in band
0 at ss), and a window of fixed time held five cycles in one case of a pair and six in the other, so
the two averaged different shares of that drift. Both cases of a pair are now read over the same
edges counted from the start, which gives 0.348 to 0.355 in every band on the same records.

The drift comes from the bottom plates of the band capacitors whose switches are off. They sit at
0 V in the operating point and climb over the first cycles as the swing through the MIM capacitor
pulls them below ground (stage 2's plate in band 0 at ss from -0.29 V in the first nanosecond to
0.38 V at 12 ns, with every bias node still within 1 mV of its operating point). In a running loop
the plates have long settled, so the curve must be read late. The drift had put band 0's curve 2%
above the stepped run's, which started reading at 10 ns. A band-curve case now waits 8 ns, or two
guessed cycles where that is longer, and band 0 then lies within 0.3% of the stepped run. The
K_fine pairs need no such wait.

The tables from ``make params`` (schematic) give these ratios of K_fine to the x1 range over the 16
bands, against the oscillator bench's mean of four bands at the same corner
(``signoff sim signoff/panhold.toml vco``, run at ss for this change and taken from the sign-off run
of the same circuits at tt and ff):

======  ===================  ===================  ===================  ======================
Corner  x0.35                x0.5                 x0.71                Oscillator bench
======  ===================  ===================  ===================  ======================
tt      0.342 to 0.349       0.500 to 0.505       0.706 to 0.717       0.347, 0.502, 0.713
ss      0.349 to 0.356       0.496 to 0.501       0.704 to 0.712       0.353, 0.498, 0.708
ff      0.336 to 0.344       0.499 to 0.505       0.715 to 0.719       0.342, 0.503, 0.715
======  ===================  ===================  ===================  ======================

The ring now takes 3.5, 3.1 and 4.0 CPU-minutes at tt, ss and ff in ``make params`` (two corners
at a time on the shared machine), against 5 to 9 minutes for the stepped run with its re-runs. It
runs 208 transients of about 390 time points each at 2 to 3 ms a point, and the band-curve cases,
which wait 8 ns in the fast bands, take over half of them. The sampling path is unchanged at 6.8, 6.6
and 6.5 CPU-minutes, so the block measurements stay at 10.4, 9.7 and 10.5 minutes, twice the
budget, before the logic runs (1.4, 1.1 and 1.8 CPU-minutes on the committed tables with
``python3 benches/model.py --table``).

Where the block measurements spend their time
---------------------------------------------

We reran the sign-off decks of commit a521a23 at tt outside signoff, with ``rusage`` after each
transient, on the run folder's header and netlist. At tt such path runs give the sign-off run's
closes to every digit, although they lacked the ``hsa`` mode of the kit's init file:

=====  ===========  ========  ==========  ===========================================
Deck   Time points  Rejected  Iterations  Notes
=====  ===========  ========  ==========  ===========================================
curve  4158         1074      21 451      106 s of analysis, 17 s to expand the netlist
gain   8732         2167      45 119      151 CPU-seconds at a load of about 6
ring   82 938       1         327 430     208 transients, 3.9 iterations a point
=====  ===========  ========  ==========  ===========================================

A path cycle holds about 350 points: 180 in the paced window, 40 in the replica burst before the
reference edge, 55 around the reference's fall and the code changes, and about 60 in between. The two
unpaced warm-up cycles still take 250 to 300 points each, and the gain run's 24 cycles hold 8732
points. In the ring the five band-curve cases of each band take 58% of the points, and their 8 ns
wait beyond the two skipped cycles about 24%. The waits are set by the band capacitors' plates: the
period of band 0 settles with a time constant of about 2.6 cycles (609 to 625 ps at tt, 855 to 880 ps
at ss), band 8's within two cycles, and band 15 shows no drift.

Run-to-run noise of the tables
------------------------------

The bench is deterministic, so we took as its noise the change that a pure change of time grid
makes: the pacer at 7.6 GHz in place of 7.31 GHz (steps of about 19.2 ps in place of 20 ps) in the
curve and gain runs, with the rest of the sign-off table of a521a23 kept, and the logic run on the
result with ``python3 benches/model.py --table``:

=============================  =====  ===============  ===============  ===============
Figure                         Limit  tt               ss               ff
=============================  =====  ===============  ===============  ===============
largest change of gamma               0.086 (code 22)  0.053 (code 15)  0.067 (code 22)
largest change of sample gain         18%              18%              27%
delay codes, base trims               2.4 ps, 3.2 ps   1.6 ps, 3.5 ps   1.9 ps, 2.7 ps
alpha at 1 GHz                        1.870 to 1.877   1.318 to 1.348   3.043 to 2.786
base trim code                        3, unchanged     4, unchanged     4 to 3
tracking_bw_min_mhz            2.5    2.64 to 2.81     3.18 to 3.24     3.24 to 2.92
tracking_bw_max_mhz            5      3.56 to 3.65     4.39 to 4.11     4.06 to 3.70
alpha_min                      0.85   0.936 to 0.940   0.931 to 0.953   0.988 to 0.904
alpha_max                      1.4    1.113 to 1.117   1.260 to 1.288   1.087 to 1.358
schedule_max_abs_z             0.9    0.758 to 0.769   0.810 to 0.787   0.749 to 0.739
=============================  =====  ===============  ===============  ===============

The runs at ss and ff had the kit's init file with its ``hsa`` mode, as signoff gives it. The sampled
slopes move with the few picoseconds by which a close moves, and alpha follows the second sampler's
slope, so a change of time grid alone moves ``alpha_max`` at ff by 19% of its limit and
``tracking_bw_min_mhz`` by 13%. In the ring deck at tt, a guess margin of 8% in place of 5% (every
step about 3% finer) moved the band curves by up to 0.013% and K_fine by up to 1.4% (0.6% rms).

Shorter block measurements
--------------------------

Attempts on the schematic, each compared with the sign-off table of a521a23. Attempts 1 to 3 ran at
tt outside signoff, on the sign-off run's header and netlist:

1. The replica edge train as a B source, whose corners set no breakpoints. The curve run fell from
   4158 to 3352 time points and the gain run by 31%. The edge's corners then fall between time
   points and the replica edges move by up to about 1 ps, so the closes moved by 1 to 3 ps, the
   second sampler's slope rose 2.8% and alpha with it. Trim then kept smaller fine ranges, and the
   logic gave ``alpha_min`` 0.807 and ``tracking_bw_min_mhz`` 2.38, both past their limits. Undone.
2. The code bits as B sources as well. Without its breakpoints the fast bit switched within one long
   step, and clk2 stayed high through every later cycle, so the gain run lost its second closes.
   Undone.
3. The three fast-mode cycles after the code-0 pair carrying base trims 5, 6 and 7, tried together
   with attempt 1. Base trim 0 then moved by 22 ps and trim 5 by 11 ps, because the second close
   depends on the trim of the cycle before, and trim 0 now followed trim 7. With the trims in their
   old order (the fast-mode cycles at trims 0, 1 and 2, without attempt 1) they still moved by up to
   6.7 ps, twice the noise above, probably because those cycles run at delay code 8 with v1 0.1 V
   off centre. Undone.
4. The three fast-mode cycles dropped, and the averager's fast shares read on into the first three
   probes, each against its own v1. The gain run then holds 7636 time points instead of 8732, and
   run side by side with the old deck at tt it took 39 432 Newton iterations and 133 CPU-seconds
   against 45 119 and 151. The curves, the sample gain and alpha stayed the same to every digit at
   all three corners, and the logic at tt and ss gave the sign-off rows within 1.3% of their limits
   (``signoff sim signoff/panhold.toml model --corner C``, schematic). With only the code-0 pair as
   their reference, and each probe after a cycle 30 ps early rather than late, the delay codes moved
   by up to 3.2 ps at tt and 9.7 ps at ff (code 6, which the logic never applies) and the base trims
   by up to 2.9 ps. At ff trims 3 and 4 lie within 0.1 ps of the same distance from the lock eps, so
   the cold start's trim moved from 4 to 3 and eps from -17.5 to -26.8 ps. ``tracking_bw_min_mhz``
   at ff then rose from 3.24 to 3.34 MHz, 3.7% of its limit, and ``channel_change_us`` from 8.84 to
   8.96 us. Undone, although the finer pacer alone moved the same trim and the same row further.
5. Shorter ring waits, read offline from the sign-off run's ring records: a wait of 8 ns times the
   share of switched-off band units moves the band curves by 0.08, 0.13 and 0.03% at tt, ss and ff,
   against 0.013% of noise, and saves 7 to 20% of the band-curve points. Four counted cycles in place
   of five leave too few edges in some cases, and three counted K_fine cycles in place of four move
   K_fine by up to 2.1% for 8% of the ring's points. None was adopted.

The block measurements therefore keep their decks, and their CPU time, as they were. Every change
we found to the sampling path's cycles or time grid moves the tables by about their own noise, and
that noise alone moves the rows by up to 19% of their limits, so no such change can meet a bound of
2% of a limit. A shorter path run would have to leave the time grid of every measured cycle as it
is. One ngspice session for both path runs would save the second netlist expansion (17 s) and two
warm-up cycles, but its sources would have to change between the runs without a breakpoint or an
element that the separate decks do not have. The noise itself comes from closes read at 20 ps
steps, and a finer grid would cost more time, not less.

Path runs paced at 10 ps
------------------------

The gain bench's noise was traced to ramp 2's start, taken at 20 ps steps while the steering switch
turns on, and pacing its measuring cycles at about 10 ps converged it. We paced the model bench's
curve and gain runs in the same way: the pacer at 14.62 GHz in place of 7.31 GHz, over the same
windows (from 0.1 ns before each measured reference edge to past the last close and read-out), with
the rest of the bench as committed. ``make params`` ran the bench at all three corners
(schematic), and the logic ran on each table with ``python3 benches/model.py --table``. To test
convergence the path runs were repeated at tt and ff with the pacer 0.1% faster (14.635 GHz), on
the same ring tables. The ring tables of ``make params`` matched those of a521a23 bit for bit.

=====================  ==========  ==========  ==========  =========  =========  ==========  ====
Run                    bw_min MHz  bw_max MHz  alpha_min   alpha_max  max |z|    change us   trim
=====================  ==========  ==========  ==========  =========  =========  ==========  ====
limit                  2.5 min     5 max       0.85 min    1.4 max    0.9 max    10 max
tt, 20 ps (a521a23)    2.64        3.56        0.936       1.113      0.758      8.76        3
tt, 10 ps              2.26        3.68        0.797       1.129      0.767      8.78        3
tt, 10 ps, 0.1% fast   2.38        3.58        0.802       1.137      0.755      8.78        3
ss, 20 ps (a521a23)    3.18        4.39        0.931       1.260      0.810      8.86        4
ss, 10 ps              3.18        4.19        0.953       1.289      0.806      8.84        4
ff, 20 ps (a521a23)    3.24        4.06        0.988       1.087      0.749      8.84        4
ff, 10 ps              3.17        4.09        0.954       1.412      0.745      8.84        3
ff, 10 ps, 0.1% fast   3.23        3.81        0.953       1.473      0.735      8.82        3
=====================  ==========  ==========  ==========  =========  =========  ==========  ====

The change column is ``channel_change_us`` (``channel_change_reached_us`` at ss), and trim is the
cold start's base trim code. Between the two 10 ps pacers the largest change of gamma was 0.020 at
tt (codes 15 and 16) and 0.015 at ff (code 7), against 0.086 and 0.067 at 20 ps. The sample gain
moved by up to 5.2% and 3.7%, the delay codes and base trims by under 1 ps, and alpha at 1 GHz by
0.7% and 0.1%. Against the 20 ps tables of a521a23 the 10 ps tables moved gamma by up to 0.086
(tt, code 22), 0.026 (ss, code 26) and 0.063 (ff, code 11), and the ff trim from 4 to 3 (eps from
-17.5 to -27.2 ps).

The rows did not converge to 2% of their limits. ``tracking_bw_min_mhz`` moved by 4.9% of its
limit at tt and 2.5% at ff, ``tracking_bw_max_mhz`` by 2.0% and 5.6%, and ``alpha_max`` at ff by
4.3%. ``alpha_min`` (0.6% and 0.1%) and ``schedule_max_abs_z`` (1.3% and 1.2%) did. The gamma
tables themselves converged to about 0.015 to 0.020, which is what the gain bench reached at 10 ps,
and we suspect that the rows amplify what is left through the fine range and the codes that trim
keeps, which we did not trace. The tables
in the tree therefore stay those of the 20 ps bench, and the bench keeps its 20 ps pacer.

Note that both 10 ps pacers put two rows past their limits at tt: ``alpha_min`` at 0.797 and 0.802
(limit 0.85) and ``tracking_bw_min_mhz`` at 2.26 and 2.38 MHz (limit 2.5). At ff ``alpha_max``
lies at 1.41 and 1.47 (limit 1.4). The 20 ps tables pass all three, so the sign-off margins of
these rows rest on the coarser grid. The next step is a 5 ps run of the path at tt and ff against
the 10 ps tables, to find which of them the rows follow.

The path runs took 9.6 CPU-minutes at tt, 9.7 at ss and 8.3 at ff under ``make params`` (6.7, 6.5
and 7.6 in the sign-off run of a521a23), and 8.6 and 9.0 for the faster pacer at tt and ff, all at
a load of 4 to 6. The time points, which do not depend on load, rose from 4158 to 6059 in the curve
run and from 8732 to 12 393 in the gain run at tt, from 4068 to 5996 and 8693 to 12 895 at ss, and
from 4422 to 6208 and 8353 to 11 642 at ff.

Path runs paced at 5 ps
-----------------------

We repeated the curve and gain runs at tt and ff with the pacer at 29.24 GHz (about 5 ps), and again
at 29.269 GHz (0.1% faster), over the same windows and with the rest of the bench as committed. The
runs were made outside signoff on the header and netlist of the sign-off run of a521a23 (schematic),
one corner per process and two processes at a time. The ring and hold tables are the committed ones,
and only the path's figures were replaced. The logic ran on each table with
``python3 benches/model.py --table``.

=====================  ==========  ==========  ==========  =========  =========  ==========  ====
Run                    bw_min MHz  bw_max MHz  alpha_min   alpha_max  max |z|    change us   trim
=====================  ==========  ==========  ==========  =========  =========  ==========  ====
limit                  2.5 min     5 max       0.85 min    1.4 max    0.9 max    10 max
tt, 20 ps (a521a23)    2.64        3.56        0.936       1.113      0.758      8.76        3
tt, 5 ps               2.64        3.61        0.956       1.137      0.761      8.78        3
tt, 5 ps, 0.1% fast    2.57        3.43        0.958       1.139      0.760      8.78        3
ff, 20 ps (a521a23)    3.24        4.06        0.988       1.087      0.749      8.84        4
ff, 5 ps               3.29        3.75        0.958       1.055      0.737      8.82        3
ff, 5 ps, 0.1% fast    3.23        4.29        0.957       1.053      0.742      8.86        3
=====================  ==========  ==========  ==========  =========  =========  ==========  ====

The tables converge at 5 ps. Between the two 5 ps pacers the largest change of gamma was 0.0046 at
tt (code 6) and 0.0050 at ff (code 16), the sample gain moved by up to 1.0% and 2.3%, the delay
codes and base trims by under 0.2 ps, and alpha at 1 GHz by 0.2%. The 5 ps tables lie within 0.011
of gamma of the 10 ps table at tt (code 15) and within 0.031 at ff (code 6, below the measured code
7, which gave 0.328 at 10 ps against 0.358 at 5 ps). Against the committed 20 ps tables gamma moved
by up to 0.092 at tt (code 23) and 0.056 at ff (code 12), and the ff cold-start trim went from 4 to
3 as it did at 10 ps.

Every row is met at tt and ff on both 5 ps tables. The failures of the 10 ps tables do not come
back. ``alpha_min`` at tt is 0.956 and 0.958 against 0.797 and 0.802 at 10 ps, and equals the
model's own range rule (``alpha_rule_min``). ``alpha_max`` at ff is 1.055 and 1.053 against 1.41 and
1.47. The 10 ps trim at tt had set acquisition code 2 in bands 6 and 8, where both 5 ps runs set
code 4 or 6 in every trimmed band (2 to 8). ``alpha_min``, ``alpha_max`` and ``schedule_max_abs_z``
agree between the two 5 ps runs within 0.5% of their limits. The fine ranges did not move in any
run.

The bandwidth rows still move between two converged tables. The trimmed tracking codes differ by up
to 3 codes in a band (tt band 8 went from 23 to 20, band 6 from 22 to 25), and at ff band 7's
acquisition code went from 2 to 4. ``tracking_bw_min_mhz`` moved by 2.8% of its limit at tt and 2.6%
at ff, and ``tracking_bw_max_mhz`` by 3.7% at tt and 10.8% at ff. We suspect that the logic's trim
decides between neighbouring codes on votes that a change of 1% in the sample gain tips, which we
did not trace. The closest margin is ``tracking_bw_min_mhz`` at tt, 2.57 MHz against 2.5.

The path runs took 10.7 and 8.5 CPU-minutes at tt and 10.6 and 8.9 at ff (first the 29.24 GHz pacer,
then the faster one) on a shared machine whose load was not held constant, against 6.7 and 7.6 in
the sign-off run of a521a23. Each logic run took 1.1 to 1.3 CPU-minutes. The time points rose from
4158 to 9978 in the curve run and from 8732 to 20 013 in the gain run at tt, and from 4422 to 10 116
and 8353 to 18 894 at ff, so a bench paced at 5 ps would need about 2.3 times the path's time
points. The bench keeps its 20 ps pacer and the tables stay as committed. No run was made at ss.
