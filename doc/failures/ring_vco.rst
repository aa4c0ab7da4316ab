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

Bench time
----------

The first-cut sweep ran nine vint points per band in a fixed 12 ns window at 15 ps steps and took 2
min 20 s of CPU at tt, close to the 3 minute limit. Each sweep run now lasts 0.5 ns and 6.5 periods
of a frequency guessed from the last result, at 60 steps a guessed period, over five vint points.
The vco bench takes 1 to 1.75 minutes of CPU a corner, depending on the load on the machine.
