Closed loop
===========

Tracking code above gamma = 1
-----------------------------

The first transistor loop used the planned table codes (5 and 14). The measured DAC gives about 0.073
of gamma a code, so code 14 has gamma near 1.2 and ``z = 1 - alpha (1 - gamma)`` above 1. The run was
stopped and the codes are now taken from the measured gain table.

Reference edge before the ring runs
-----------------------------------

The ring starts about 4 ns into the run, after the first reference edge, so the first phase error had
no ring edge within half a period and the analysis stopped. The bench now skips the first two
reference edges, which lie well before the 12 locked cycles that precede the step.

Lock with sampler 1 at the foot of its ramp
-------------------------------------------

With delay code 8 the loop locked with ``v1`` near 0.05 V, at the foot of sampler 1's ramp, while
``v2`` sat near 1.0 V (``loop`` at tt, schematic). With the samplers' clock loads, the second close
came about 180 ps more than one output period after the first, so ``v1`` had to sit about 0.55 V below
``v2``. Pair B saturates below ``v1`` of about 0.5 V, which gave a second stable lock point with the
second close at its largest delay and the gain code without effect. ``vavg`` then fell towards ``v1``
through the run, the window comparators saw ``v1`` far below their common-mode range, and the late
code changes moved the lock point, so the lock error over the last 10 cycles was 0.23 rad.

Delay codes 13 to 15 raised ``v1`` by only about 50 mV a code. The fix shortens the second close's
base delay (the ramp start and the clk2 rise) so that ``v1`` and ``v2`` sit together at lock, and
presets the hold nodes and ``vavg`` to the lock value.

Simulation time
---------------

The whole loop (about 900 transistors, half of them in kit cells) took more than 31 minutes for 640 ns
with the default sparse solver. KLU brings it to about 26 minutes on one thread at tt.
