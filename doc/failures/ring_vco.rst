Ring VCO
========

Starving both sides
-------------------

The first ring starved the pull-up and the pull-down, with a PMOS bias mirror. Band 0 ran only 0.39
to 0.69 GHz, because a series PMOS on the weak pull-up costs too much speed (the kit's pfet carries
about a quarter of the nfet's current per micron). We now starve only the pull-down and drive the fine
control through an NMOS mirror fed by a PMOS whose gate is ``vfine``.

Standard-Vt coarse device
-------------------------

With an ordinary nfet on ``vint`` the tuning curve was flat below 0.7 V and reached about 720 MHz/V
near 0.87 V. An lvt device (W = 7 um) with a smaller always-on device (W = 2 um) spreads the tuning
over 0.5 to 1.3 V.

Fine gain near threshold
------------------------

With an ordinary PMOS on ``vfine`` the fine gain fell by 60% between 0.65 and 0.8 V as the device
neared threshold. A long lvt PMOS keeps it between 15 and 35 MHz/V over 0.2 to 0.8 V at tt.

Bench window at ss
------------------

A fixed 12 ns window missed the slowest bands at ss and left zero frequencies in the table. The
bench now lengthens a run's window until it sees four rising edges, and a sweep run that still has
none fails the coverage and overlap figures.

Reach at ss
-----------

The first cut used standard-Vt inverters at L = 0.3 um. At ss (1.71 V, 125 C) its fastest band
reached only 0.92 GHz, so N = 19 and 20 were unreachable. An L = 0.3 um ring with two replica inputs
on one node tops out near 1.3 GHz at tt whatever its widths, because it loads itself. Scratch runs at
ss gave 1.17 GHz at L = 0.25 um and 1.59 GHz at L = 0.2 um, both shorter than we want for flicker.

We moved the inverters to low-Vt devices at L = 0.35 um, which is the shortest low-Vt PMOS in the
kit. With the first-cut bands this ring reached 1.31 GHz at ss. The kit's flicker coefficient for
the low-Vt PMOS is about a fifth of the standard PMOS's at this length, so the change helps noise as
well as speed.

Longer channel
--------------

With L = 0.4 um on both inverter devices (7 um pull-up, 14 fF band unit), band 0 reached 0.973 GHz
at ss in a scratch run, which misses the 1.03 GHz reach. The ring stays at L = 0.35 um, where band 0
reaches 1.186 GHz at ss.

Band range at ff
----------------

The faster ring left band 15 at 0.84 GHz at ff with the first cut's 5.6 fF unit, far above the
0.485 GHz that N = 10 needs there. A 14 fF unit took band 15 down to 0.432 GHz at ff. After the
pull-up was narrowed (below) the unit is 12 fF, and band 15 reaches 0.440 GHz at ff. The step from
band 0 to band 1 is about 20%, and the vint span of 25 to 27% overlaps it by 6.8 to 9.0%.

Band switch size
----------------

Doubling every band switch (R_on C from about 20 ps to 12 ps at tt) cost 10% of the top frequency at
ss (1.26 to 1.13 GHz) and moved the bottom by 1.4%. The switch's off-capacitance counts in every band
and its on-resistance hardly matters, so the smaller switches stay.

Pull-up width
-------------

With a 7 um pull-up the rise at 1 GHz at tt was 1.6 times as fast as the starved fall (6.1 and
3.8 V/ns), and the ring took 0.86 mW. A 5 um pull-up keeps band 0 at ss within 1%, because the ring
loads itself, and gives 0.74 mW and slopes of 5.7 and 4.4 V/ns. With the 14 fF unit kept, the
smaller node capacitance widened the step from band 0 to band 1 and the overlap fell to 4.5% at ss.
The 12 fF unit brings it back to 6.8%.

Output duty cycle
-----------------

With the new ring the first-cut buffer input (standard-Vt, 7 and 2 um at L = 0.3 um) put CLK_OUT at
41% duty at tt and 39% at ff, although p2 itself ran at 51%. The input stage is now a copy of the ring
stage's inverter, not starved, which crosses at the ring's own threshold. With the 5 um ring this
still left 46 to 49% over the channels, so the second stage has a stronger NMOS (2.5 um against a
4 um PMOS). Duty at 1 GHz is 50.3% at tt, 51.4% at ss and 48.5% at ff, and scratch runs at two
channels a corner (near 1.0 and 0.5 GHz) gave 47.5 to 51.9%.

Fine gain at low vint
---------------------

With the first cut's 2.8x fine mirror and the 7 um ring, K_fine at 1 GHz was 38 MHz/V in every band
that reaches 1 GHz at low vint (band 2 at 0.79 V at tt, band 0 at 0.72 V at ss, band 5 at 0.80 V at
ff), close to the 40 MHz/V limit. In the next band up, where 1 GHz needs high vint, it was only
16 MHz/V (band 3 at 1.10 V at tt). The starving stack's conductance saturates at high vint, so both
gains fall there, and K_fine tracks K_coarse within about 20%. A wider fine diode with the same ratio
(lower overdrive on the fine devices) raised both ends by 14 to 19% and did not flatten the gain.
A 2.4x mirror gave 31, 30 and 19 MHz/V at tt, ss and ff on the bench.

The band search picks the fastest band whose bottom lies below the target, so N = 20 can lock near
the bottom of a band, where the low-Vt coarse device is barely on and the fine current is the largest
share of the starving current. At ff that is band 4 at vint = 0.61 V, where a scratch run gave
44 MHz/V with the 2.4x mirror. The mirror is now 2x. K_fine at 1 GHz is 25.5 MHz/V at tt, 24.7 MHz/V
at ss and 15.3 MHz/V at ff on the bench, 36 MHz/V in band 4 at ff (scratch), and 11.3 MHz/V at ss
and -40 C, where the bench takes band 2 at vint = 1.01 V. The gain still varies about 4x with vint
along the S-shaped tuning curve. Band 3 at tt reaches 1 GHz only at 1.18 V and gives 9.1 MHz/V there
(scratch). The search never picks it for N = 20 because band 2's bottom lies at 0.87 GHz, but this
point is below the 10 MHz/V bound and stays open until the fine gain is flattened.

Fine path on the ring's own current
-----------------------------------

With the fine current taken from a PMOS on ``vfine`` into a diode, K_fine/f roughly doubled from ff
to ss, and the committed tables gave alpha of 1.65 to 2.01 at tt, 2.27 to 3.53 at ss and 1.04 to
1.11 at ff over N = 10 to 20. The fine bias is now a replica of a starved stage on ``vint`` (a tenth
of the pull-down and coarse device, and a third of that tenth of the always-on device) half of whose
current is the tail of a low-Vt PMOS pair. One gate is ``vfine`` and the other a reference made by a
copy of one hold-follower finger from VDD/2, so the pair balances where the hold buffer puts
``vfine`` at v2 = vmid. The ``vfine`` side feeds the fine diode, so higher ``vfine`` is still
slower. The reference sits at 0.403 V at tt, 0.405 V at ss and 0.449 V at ff (operating points of
scratch runs), against ``vfine_ref`` of 0.411, 0.393 and 0.458 V in the committed tables, so the
lock point of ``vfine`` does not move.

Each stage's fine device is split into four segments of 0.35, 0.15, 0.21 and 0.29 of 3 um, which
give the ranges x0.35, x0.5, x0.71 and x1. A segment outside the range keeps its gate on a diode
that carries half the pair's tail, which is what the fine diode carries at balance, so a range
switch moves the frequency only by the change of gain times the distance of ``vfine`` from the
reference. The six replica stages and the four shaping stages of the delay line share a copy of the
same bias.

The vco bench on the schematic gave the figures below. K_fine/f is taken at vint = 0.9 V in bands 0,
5, 10 and 15, and the range ratios are those of x0.35, x0.5 and x0.71 to x1.

====== ==================== =================== ========================== ===========
corner K_fine/f at x1 (1/V) range ratios        K_fine at the 1 GHz point  range shift
====== ==================== =================== ========================== ===========
tt     0.0265 to 0.0310     0.346, 0.501, 0.711 37.0 MHz/V, band 2, 0.80 V 0.63 MHz
ss     0.0240 to 0.0287     0.352, 0.497, 0.707 34.5 MHz/V, band 0, 0.74 V 0.57 MHz
ff     0.0272 to 0.0316     0.341, 0.502, 0.716 25.7 MHz/V, band 6, 0.97 V 0.03 MHz
====== ==================== =================== ========================== ===========

Over bands and corners K_fine/f at x1 lies within 0.0278 +-14%. The range shift is the spread of the
1 GHz point's frequency over the four ranges at ``vfine`` = 0.41 V. Band coverage (0 unreachable
channels) and overlap (9.5%, 7.7% and 9.7% at tt, ss and ff) are met, and the ring takes 0.80 mW at
1 GHz at tt.

With these gains and the committed K_SSPD and A_SF, alpha at N = 10 to 20 is 1.78 to 1.94 at x1 and
0.62 to 0.67 at x0.35 at tt, 1.30 to 1.44 and 0.46 to 0.51 at ss, 1.36 to 1.43 and 0.47 to 0.49 at
ff. The largest range with alpha at or below 1.4 then leaves alpha at 1.27 to 1.38 (x0.71) at tt,
1.02 to 1.40 (x0.71 and x1) at ss and 1.00 to 1.39 (x0.71 and x1) at ff. These figures take K_fine
in the band that the band search picks, interpolated over the four measured bands, as the model
takes it. alpha at x1 at tt is above the 1.6 of the plan because the committed sampled slope is 3.66
V/ns against about 3 V/ns planned.

The delay line's copy of the bias drives its replica stages at the ring's range. On the final sizing
the base_delay bench (schematic, base trim chosen by the bench, range x1) gave a worst second-close
error of 2.9 ps at tt (trim code 4), 23.2 ps at ss (code 4) and 8.4 ps at ff (code 3), and averager
time constants of 101 and 7.54 cycles at tt, 96.0 and 7.34 at ss and 106 and 7.66 at ff. At ss the
bench's ring ran more than 2% from the target at two of its three channels.

Settling of the fine bias
-------------------------

The first sizing had a 3 uA tail, a minimum diode and 9 um of segments in each stage. The model
bench's stepped ring run then read K_fine wrongly from windows that open 3 to 6 ns after a step (in
band 0 it fell from range 0 to range 3). With a 12 uA tail and 3 um segments, ``nfine`` still took
about 8 ns to settle to 1% after a 0.1 V step of ``vfine`` at tt in a scratch run. The tail is now
half the replica current (about 35 uA at ``vint`` = 0.9 V) and the diode 2.5 times wider, and
``nfine`` settles to 1% in about 5 ns (time constant near 1 ns). This is still slower than the 1% in
3 ns that the plan gives the control node, and the model does not carry this pole. The hold buffer's
settling measured by the model bench does not include it either.

K_fine/f along vint
-------------------

The pair's tail follows the stage current, but the ring's frequency follows its starving current
less and less as ``vint`` rises, because the fixed pull-up and the inverter's own resistance take a
growing share of the period. In scratch runs at tt in band 0 on the first sizing (below), K_fine/f
at x1 was 0.043, 0.041, 0.031, 0.022 and 0.017 per volt at ``vint`` = 0.5, 0.7, 0.9, 1.1 and 1.3 V.
With the full always-on share in the replica it ran from 0.052 to 0.015, and with none from 0.011
(the tail nearly off at 0.5 V) to 0.018, so the third is kept. The channels lock at ``vint`` of 0.5
to 0.9 V, where K_fine/f was up to 1.4 times the value at 0.9 V, so the alpha that cold start
measures can exceed the model's by that much. Cold start then picks a smaller range, which stays
within bounds (x0.35 would give at most about 0.95 at tt). The final sizing has not been swept along
``vint``. The model should take K_fine near each channel's own ``vint`` rather than at 0.9 V.
Flattening the gain along ``vint`` needs a tail that grows faster than the stage current, which we
have not tried.

Band-capacitor fault
--------------------

The fault that widened the fine mirror no longer applies to the segmented fine path. Its successor
draws the 8x band capacitors at 16 units. The vco bench on a patched copy at tt gave a band overlap
of -28.2% (a gap between bands 7 and 8), with no channel unreachable. That run used the first sizing
of the fine bias, and the band capacitors have not changed since.

Bench time
----------

The first-cut sweep ran nine vint points per band in a fixed 12 ns window at 15 ps steps and took 2
min 20 s of CPU at tt, close to the 3 minute limit. Each sweep run now lasts 0.5 ns and 6.5 periods
of a frequency guessed from the last result, at 60 steps a guessed period, over five vint points.
Before the fine ranges the vco bench took 1 to 1.75 minutes of CPU a corner.

The fine ranges add 32 runs of nine periods and four runs at the 1 GHz point, and the fine bias adds
about 40 devices to the ring. With poly resistors in the reference divider and kit standard cells in
the range decode, a ring transient ran 3.6 times slower than the old ring's in a scratch comparison,
with the same number of time points and iterations as a copy on an ideal fine bias. The resistor
model caused more than half of the excess. Both are now transistors, which leaves a ring transient
2.2 to 2.5 times slower than before. The bench took 3.7, 3.7 and 3.6 minutes of CPU at tt, ss and ff
on the final sizing, on a shared machine with a load of 5 to 10, which misses the 2 minutes we aim
for. Next we will time it on a quiet machine and, if it stays long, measure the middle ranges in one
band only.

Bench time with the fine ranges
-------------------------------

We timed the phases of the committed deck at tt with ``rusage`` between them, on a copy run by hand
on the shared machine. The band and vint sweep took 109 s (80 runs), the vint search and the gains
at 1 GHz 37 s (9 runs), the fine runs 63 s (32 runs), and the range shift and the power run 17 s, so
226 s in all. A run costs about 3 ms a time point on the ring and its loads, and every run keeps at
least 50 points a period.

Only the band edges feed ``band_coverage`` and ``band_overlap``, and the middle vints matter only
where a band holds 1.0 GHz, where the vint for 1.0 GHz is interpolated. Bands 0, 5, 10 and 15, whose
0.9 V frequency sets the length of the fine runs, are still swept at all five vints. Every other band
is now run at 0.5 and 1.3 V, and at all five vints only if it holds 1.0 GHz. The guess at 1.3 V is
the 0.5 V result times the rise from 0.5 to 1.1 V of the last fully swept band, so that its step
stays within a few percent of the full sweep's, and every other run keeps exactly the guess it had.
The Newton search for vint stops once a run lands within 20 kHz of 1.0 GHz. The sweep takes 50, 44
and 50 points at tt, ss and ff instead of 80, and the tuning plot shows only the two edge points
for most bands.

The first version left the index ramp of ngspice's ``vector()`` in the slots it did not run, which
gave a band overlap of 12.6% and a top frequency of 73 GHz at tt. The table is now cleared first.

Two further cuts moved the figures and were dropped. Counting the vint-search and gain runs over 3
to 12 ns instead of 3 to 24 ns put the power run at 0.99896 GHz, 1 MHz off, because the frequency
counted over the shorter span is 1e-3 higher. Fine runs of one period and 5 more instead of 8 cut
the deck to 158 s at tt but moved K_fine/f by up to 1.1% (band 0) and its spread over the bands from
10.6% to 11.4% at x0.35.

The committed change gives the following (``signoff sim signoff/panhold.toml vco``, schematic,
against the sign-off run of 546aa0a). Every K_fine/f, spread and ratio is unchanged to six digits at
every corner. ``kfine_mhz_v`` moved by 2e-4 at ff, and the range shift by 1.5 kHz at ff and 2.3 kHz
at tt.

.. list-table::
   :header-rows: 1

   * - figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - ``band_coverage``, channels out of reach
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``band_overlap`` (%)
     - 9.503
     - 9.500
     - 7.711
     - 7.706
     - 9.740
     - 9.739
   * - ``kfine_mhz_v`` at 1 GHz
     - 36.901
     - 36.901
     - 34.467
     - 34.467
     - 25.635
     - 25.640
   * - CPU minutes, whole deck, shared machine
     - 3.6 to 3.7
     - 3.70
     - 3.6 to 3.7
     - 3.34
     - 3.6 to 3.7
     - 3.94

The CPU time moves with the machine's load by more than the cut, so both decks were also run by hand
side by side at tt at a load of about 5. The committed deck took 4.34 CPU-minutes and the new one
3.17, 27% less, which would be about 2.7 minutes at the load of the sign-off run. That still misses
the 2 minutes we aim for. What is left is fixed by the figures: the fine runs need their eight
counted periods, the sweep keeps 50 points a period, and the range shift of under 1 MHz needs its
16 ns runs. The next step would be to size the fine runs from the band's 0.5 and 1.3 V results, so
that bands 0, 5, 10 and 15 need not be swept at the middle vints (12 runs, about 16 s), which moves
every fine run's step and has to be checked against the K_fine figures at the three corners.

Sweep at a looser tolerance
---------------------------

We reran the sign-off deck of commit a521a23 at tt by hand with ``rusage`` after each transient. Its
95 transients took 113 992 time points and 427 772 Newton iterations: 46 318 points in the 50 sweep
runs, about 18 300 in the vint search and the gains at 1 GHz, 38 800 in the 32 fine runs, 6900 in
the range shift and 2600 in the power run. At the deck's reltol of 1e-4 the truncation error, not
the 60 steps a guessed period, sets the step. A sweep run of 0.5 ns and 6.5 periods takes 500 to
1300 points, where the bound alone gives about 420. The runs by hand lacked the ``hsa`` mode of the
kit's init file, so each was compared only with a run of the old deck made the same way.

1. The whole deck at reltol 1e-3 took 59 196 points and 224 984 iterations, but K_fine/f moved by
   up to 1.7% (band 5 at x0.35), its spread at x0.35 from 10.60 to 10.16%, and the duty cycle from
   50.40 to 49.46%. Undone.
2. The sweep at 1e-3 and every later run at 3e-4 took 68 060 points, but K_fine/f moved by up to
   1.1%, the range shift by 0.8% and the duty cycle by 0.7 points. Undone.
3. The sweep at 1e-3 and every later run at 1e-4 took 89 420 points and 337 432 iterations, 21%
   fewer. ``band_overlap_min_pct`` moved from 9.500 to 9.543% at tt and from 7.706 to 7.705% at ss,
   but from 9.739 to 9.895% at ff, 5.2% of its limit (``signoff sim signoff/panhold.toml vco
   --corner C``, schematic). Undone.
4. Only the middle vints (0.7, 0.9 and 1.1 V) at 1e-3, with both band edges and every later run at
   1e-4. This is kept. The deck takes 105 811 points and 397 790 iterations, 7% fewer (tt, by hand),
   and side by side with the old deck at tt, with the kit's init file, 140 against 152 CPU-seconds.
   The middle vints give only the vint for 1.0 GHz, where the Newton search at 1e-4 takes over, and
   the lengths of the fine runs. The fine runs change only in their step and length, which follow
   the band's frequency at 0.9 V.

========================================  =========  ========  =========  ========  =========  ========
Figure (``signoff sim``, schematic)       tt before  tt after  ss before  ss after  ff before  ff after
========================================  =========  ========  =========  ========  =========  ========
``band_coverage``, channels out of reach  0          0         0          0         0          0
``band_overlap`` (%)                      9.4999     9.5010    7.7063     7.7063    9.7388     9.7385
``kfine_mhz_v`` at 1 GHz                  36.901     36.887    34.467     34.467    25.640     25.635
largest change of K_fine/f                           0.66%                0.57%                0.50%
========================================  =========  ========  =========  ========  =========  ========

The K_fine/f changes are the fine runs' own grid noise, since nothing but their step and length
moved. The deck keeps its other cost: the fine runs need their eight counted periods at 1e-4, and
every later run's guess, step and window follow the runs before it, so a change of one run moves
every later figure.
