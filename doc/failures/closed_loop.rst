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

Presets found by the bench on the first-cut delay line
------------------------------------------------------

The bench now finds its own lock state: the band by a four-step search with ``vint`` at the
bottom of its range, ``vint`` for 1.0 GHz with the hold node at ``vmid``, and the reference shift
at which sampler 2 holds ``vmid`` with the gain code at 0, which also gives ``v1`` at lock. On the
first-cut delay line at tt this found band 0, ``vint`` = 0.767 V and ``v1`` = 0.697 V, so
``v1 - v2`` = -203 mV. That base-delay error is twice the 0.1 V that keeps the law linear. Started
from these presets the loop did not settle. The error cycled with a period of about nine
reference cycles (-0.13, -0.12, +0.23, -0.06, +0.06 rad) while the schedule moved between codes 1
and 8, because each code change moved the lock point by about 0.1 rad and brought the sample out
of the window again. The earlier lock at tt had hand-set presets with ``v1`` 170 mV below ``v2``.
The fix is the second close's base delay through replica ring stages with a base trim, so that
``v1`` sits within 0.1 V of ``v2``.

The 35-cycle run (5 locked, 20 after the π/4 step, 10 after a π/2 step) took 27 minutes on one
thread at tt, and the seven short runs of the lock search about 40 s each.

Second-cut delay line at the three corners
------------------------------------------

The sign-off run of the loop bench on the second cut gave these results:

- tt: base trim at code 0, the end of its range, with ``v1`` 108 mV below ``v2``. The loop holds
  0.008 rad and settles from π/4 in 3 cycles.
- ss: base trim at code 2 and 22 mV apart. The loop holds 0.027 rad and settles in 8 cycles, with
  the schedule held at the acquisition code because the first sample stays outside the window.
- ff: base trim at code 0 and 187 mV apart (-41 ps), which is outside the law's linear range. The
  loop holds a two-cycle limit cycle of ±0.11 rad while the schedule alternates between codes 1 and
  3, and alpha near 1.9 makes the acquisition code overshoot.

At every corner the error before the step was larger than the lock search predicted (0.15 rad at
tt and 0.52 rad at ss). The short runs of the search stop after the first closes. In the full run
the next cycles still move, because the gain code, ``vavg`` and the follower's gate settle from
their presets. The fixes are a base trim whose range covers the chain's error at tt and ff, table
codes trimmed per corner, and a search that runs two locked cycles before it reads the holds.
