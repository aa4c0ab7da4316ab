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
bench now triples its window until it sees three edges.

Open at first cut
-----------------

At ss (1.71 V, 125 C) the fastest band reaches only 0.92 GHz, so N = 19 and 20 are unreachable
(``signoff sim signoff/panhold.toml vco --corner ss``, schematic). An L = 0.3 um ring with two
replica inputs on one node tops out near 1.3 GHz at tt whatever its widths, because it loads itself.
Scratch runs at ss gave 1.17 GHz at L = 0.25 um and 1.59 GHz at L = 0.2 um, which trades against
flicker noise. The row stays pending until that choice is made with the jitter estimate.
