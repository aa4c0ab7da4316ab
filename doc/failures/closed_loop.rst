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

Lock state carried into the run
-------------------------------

The search's short runs stop after the first closes, so the error before the step kept what was
still settling in the full run: the gain code, ``vavg`` and the follower's gate. The bench now runs
locked cycles before the stepped run and hands their end state to it. Each run ends 12 ns after
its last reference edge, while the reference is low and no close is due, and writes every node
voltage with ngspice's ``wrnodev``. The next run starts from those voltages through ``.ic`` and
takes up the reference where the last one stopped. Device-internal nodes and the nodes of the
bench's own sources are left to the operating point, and the schedule logic starts from reset,
which applies the tracking code.

The locked cycles run in three parts, with the gain code held by resistors:

- 3 cycles at the acquisition code from the search's presets. They also give the ring's frequency
  in the loop (next section), and ``vint`` is moved to cancel it.
- 2 cycles at the tracking code, with ``vint`` moved (together with the helper's integral
  capacitor) and ``vavg`` and the averager's share capacitor moved to where the loop will hold the
  first sample.
- 2 more cycles at the tracking code, after ``vavg`` is moved once more from the loop's own first
  sample.

``vavg`` has to be preset because it moves over about 100 cycles. With ``vavg`` away from ``v1``
the loop holds ``v1`` at ``v1* + gamma (v1 - vavg)``, where ``v1*`` is the sample it holds with
``vavg`` on it, so ``v1*`` follows from the end of a run at a known code.

Ring frequency alone and in the loop
------------------------------------

The ``vint`` preset came from a run of the ring alone, timed over ten periods from its third rising
edge. The ring is released from a forced state and runs fast for about its first 10 ns, by up to
9 MHz at ss. At ss the ring alone gave 1004.4 MHz at ``vint`` = 0.7425 V over its first periods and
995.9 MHz from 15 ns on, and the fine path moves it by only −21.4 MHz/V of the hold node. In the
loop this offset pulled the hold node to 0.39 V and ``vfine`` to 0.05 V, near the follower's
cut-off, and the error still moved by 0.15 rad a cycle at the tracking code (``loop`` at ss,
schematic, stopped after its locked cycles, commit 3ed8ea8). The earlier ss runs held the schedule
at the acquisition code for the same reason.

The ring alone is now timed over ten periods from 15 ns on, and the bench also measures the fine
path's gain there. A second attempt took the offset from the drift over the first locked cycle
(−4.23 MHz at ss, commit e85f2e9). That cycle still carries the ring's start, and the hold node
ended at 0.63 V. The drift from the second to the third edge, less the fine path's share at the
second sample, is now used.

Table codes from the sample gain
--------------------------------

The codes 1 and 8 came from the first DAC. The DAC now steps about 0.04 of gamma a code for codes
0 to 15 and about 0.016 for codes 16 to 31. The bench takes alpha at 1.0 GHz on its band and gamma
per code from the corner's parameter table (``panhold/params``, written by ``make params`` from the
block benches on the second-cut delay line), and picks the codes as trim does: acquisition nearest
``z = 0`` and tracking nearest ``z = 0.62`` within 0.55 to 0.70. It compiles its own schedule with
those codes in its run folder.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - alpha
     - Acquisition code, z
     - Tracking code, z
   * - tt
     - 2
     - 1.19
     - 6, 0.006
     - 26, 0.627
   * - ss
     - 0
     - 0.87
     - 1, 0.127
     - 15, 0.584
   * - ff
     - 4
     - 1.88
     - 13, 0.038
     - 19, 0.579

Attempts on the way
-------------------

Every run below is ``signoff sim signoff/panhold.toml loop --corner CORNER --out build/run_CORNER``
on the schematic. The bench's commit is given because the method changed between them.

- tt, commit e85f2e9, delay line before the base-trim change: ``vint`` moved by the drift over the
  first locked cycle (−0.60 MHz) and ``vavg`` moved once, at the acquisition code. The error before
  the step was 0.114 rad, because ``v1`` still moved by 25 mV a cycle at the end of the locked
  cycles, and it decayed as 0.114, 0.047, 0.007 rad over the first three cycles. Lock 0.0077 rad,
  settling from π/4 in 7 cycles, π/2 in 7, spur −56.5 dBc and power 9.39 mW. The bench took 52
  minutes on one thread with the machine fully loaded (search and locked cycles 12, the stepped
  run 40).
- ss, commits 3ed8ea8 and e85f2e9: stopped after the locked cycles, as the previous section
  describes.
- ss, commits f852641 and 808a265: stopped after the locked cycles. With ``vint`` moved by the
  loop's own offset (+1.51 MHz) the hold node settled near 0.77 V, but at the tracking code the
  error still moved by 0.12 rad in the last cycle.
- ff, commit 1ec37ff, after the base-trim change: the lock search failed. Its secant steps for the
  hold node at vmid wandered between 0.924 and 0.951 V around 0.945 V, and the nearest ended 5.3 mV
  away against a tolerance of 5 mV. The search now keeps its nearest step when it is within 20 mV,
  because the locked cycles take up the rest.

The code change of the schedule moves the lock point. In the tt run above the error after the π/4
step went −0.81, −0.36, +0.105 and then +0.22 rad, and the last of these followed a cycle at code 6,
where the table gives ``z = 0.006``. Codes 1 and 8 settled the same step in 3 cycles, and codes 6
and 26 take 7, because the ramp through codes 12 and 19 brings the error back out before the
tracking pole (0.63) takes it in.

Runs on the base-trim change
----------------------------

These are the bench's runs on the delay line with the 3-unit base trim, all on the schematic, with
``signoff sim signoff/panhold.toml loop --corner CORNER --out build/run_CORNER``. tt and ss ran the
bench at commit 1ec37ff and ff at commit fff229e, which differs only in the lock search's fallback.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band, ``vint`` after the loop's offset, base trim code
     - 2, 0.7976 V, 3
     - 0, 0.7464 V, 5
     - see below
   * - Ring offset in the loop with the hold node at vmid
     - +0.92 MHz
     - +1.57 MHz
     - see below
   * - Largest error before the step (prestep_lock)
     - 0.139 rad
     - 0.138 rad
     - see below
   * - Largest error from its mean, last 10 cycles
     - 0.0062 rad
     - 0.153 rad
     - see below
   * - Cycles to settle from π/4
     - 6
     - 19
     - see below
   * - Cycles to settle from π/2 (stretch)
     - 5
     - not run
     - not run
   * - Reference spur
     - −56.1 dBc
     - −51.3 dBc
     - see below
   * - Power
     - 9.45 mW
     - 9.06 mW
     - see below
   * - Bench time on one thread, machine fully loaded
     - 48 min (search and locked cycles 13, stepped run 35)
     - 35 min (search and locked cycles 11, stepped run 24)
     - see below

At ss the schedule never settles. It cycles through codes 1, 1, 5, 10 and 15 with a period of 5
cycles, before and after the step. At code 15 the loop holds ``v1`` near 0.93 V while ``vavg`` sits
at 0.80 V, so the second close moves by gamma (``v1 - vavg``), about 70 mV of sample at gamma =
0.52, and the error reaches −0.13 to −0.15 rad, outside the schedule window. At code 1 ``v1`` and
``v2`` sit together near 0.85 V and the error comes back. The ``vavg`` preset (0.801 V) was wrong.
It came from the end of the first tracking cycles, where the loop was still moving after the
``vint`` change (by +0.1 rad in the last cycle), and the estimate assumes a settled loop. The
difference ``v1 - v2 - gamma (v1 - vavg)`` does not depend on the phase, so the next step is to
take ``v1*`` from it and the hold node's lock value instead. Over about 100 cycles ``vavg`` would
reach ``v1`` by itself and the cycle would stop, which the run is too short to show.

At tt the error before the step was 0.139 rad and fell as 0.139, 0.078, 0.038 and 0.022 rad over
the four cycles, so the loop was still settling at the tracking pole when the run started. ``v1``
rose from 0.88 to 0.98 V over those cycles while ``vavg`` stayed at its preset of 0.883 V. This is
the same wrong ``vavg`` estimate as at ss, and the same next step applies. The π/4 step then
settled in 6 cycles, with the ramp through codes 12 and 19 bringing the error back to +0.21 rad.

Runs on the phase-free ``vavg`` estimate
----------------------------------------

The ``vavg`` preset is now taken from ``v1 - v2 - gamma (v1a - vavg)``, where ``v1a`` is the delay
line's copy of ``v1``. This difference stays the same at every phase while the loop is still
moving, and at lock ``v2`` sits at ``vmid`` and ``vavg`` at ``v1a``, so ``v1*`` is ``vmid`` plus the
difference. The bench averages it over the last two cycles of the acquisition run (the first one
still carries the ring's start) and over both cycles of the first tracking run. The earlier
estimate left out ``v2``'s offset from ``vmid`` after the ``vint`` change, which put ``vavg``
60 mV low at ss.

These runs were made on a main that had since gained the new bias start-up and the ninth dead-zone
cell in the PFD, and whose parameter tables give other codes than the runs above (tt 11 and 31,
ss 14 and 27, ff 9 and 28). The bench is the one committed with these notes. Every figure is from
the schematic, with ``signoff sim signoff/panhold.toml loop --corner CORNER --out build/loop4_CORNER/run``,
and the lock transients of tt and ss in doc/plots come from these runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Acquisition and tracking codes, alpha from the table
     - 11 and 31, 1.81
     - 14 and 27, 3.04
   * - ``vavg`` preset
     - 0.9180 V
     - 0.8656 V
   * - Largest error before the step (prestep_lock)
     - 0.182 rad
     - 0.440 rad
   * - Largest error from its mean, last 10 cycles
     - 0.0203 rad
     - 0.0279 rad
   * - Cycles to settle from π/4
     - 7
     - 9
   * - Cycles to settle from π/2 (stretch)
     - 5
     - not run
   * - Reference spur
     - −55.7 dBc
     - −52.1 dBc
   * - Power
     - 9.45 mW
     - 9.08 mW
   * - Gain code changes after the step
     - 4
     - 4
   * - Bench time on one thread, machine fully loaded
     - 45 min (search and locked cycles 14, stepped run 31)
     - 28 min (search and locked cycles 8, stepped run 20)

At ss the schedule no longer cycles. It stays at code 27 before the step, steps through 14, 18 and
22 after it and returns to 27, so the lock is met. The π/4 step settles in 9 cycles against 8,
with the error at 0.051 rad in cycle 8. The loop was still moving when the run started. Before the
step ``v2`` sat at ``vmid`` (0.855 V) and ``v1`` at 0.76 to 0.79 V, and by the end of the run ``v2``
had risen to 0.90 V and ``v1`` to 0.94 V, with ``vfine`` from 0.394 to 0.433 V (about 0.8 MHz at
−21.4 MHz/V) and ``vint`` unchanged. The lock point at the end lies 0.44 rad from the one before
the step, which is both the prestep figure and the slow tail after the step (0.17 rad in cycle 3,
falling by about a quarter a cycle). At code 27 the table gives gamma = 0.878, so ``v1`` moves by
1 / (1 - gamma), about 8 times, any change of ``v2`` or ``vavg``. The estimate's rows scattered
by about 10 mV at ss, and a 10 mV error of ``vavg`` then moves ``v1`` by about 80 mV. What moved
``v2`` by 45 mV after the step was not isolated.

The ff runs stopped in the lock search. The first search run (``lock_0``) did not finish within
its 10 minutes, twice (``--out build/loop4_ff/run`` and ``build/loop4_ff2/run``). Its operating
point reports a singular matrix at ``xdl.d4b``, the node between the two halves of the delay
line's code-16 resistor, and with the project's ngspice settings both gmin stepping and source
stepping fail, so ngspice falls back to its transient operating point, which did not finish. At tt
the same warning appears and dynamic gmin stepping completes. The same deck without the project's
settings (``ngbehavior=hsa`` and the rest) finishes in about one minute. The earlier ff run (commit
fff229e) passed this step before the bias and PFD changes.

At tt the lock (0.0203 rad) and the π/4 settling (7 cycles) stay met, against 0.0062 rad and 6
cycles on the old estimate and codes. The error before the step was 0.182 rad and fell as 0.182,
0.156, 0.129 and 0.106 rad, more slowly than the tracking pole (0.557) would take it, so here too
the loop was still moving when the run started. The bench change is kept, because ss now locks and
tt stays met, but prestep_lock is worse at both corners than on the old estimate (0.182 against
0.139 rad at tt, 0.440 against 0.138 rad at ss).

Still open
----------

- prestep_lock is missed at tt (0.182 rad) and ss (0.440 rad) on the phase-free ``vavg`` estimate,
  and was 0.139 and 0.138 rad on the old one. This is the third recorded attempt. At the high
  tracking gamma of the current tables the lock point moves by 1 / (1 - gamma) of any change of
  ``v2`` or ``vavg``, so the locked cycles need a tighter estimate, or more cycles, before the run.
- settle_pi4 is missed at ss (9 cycles, 0.051 rad in cycle 8), on the same slow tail.
- prestep_lock is also missed at ff (0.0887 rad) with the bias held at its own operating point
  (section "No operating point at ff").
- The lock point moves with the gain code. A code ramp over 20 codes brings a settled error back out
  by 0.2 rad at tt, so codes trimmed to the planned poles settle π/4 more slowly than codes 1 and 8.
- The bench takes 28 to 45 minutes a corner on one thread on a fully loaded machine, against 30.
- model_step_error_pct is not printed. The model's block measurements took 19 to 25 minutes a
  corner in their last recorded runs, which does not fit beside the loop within 30 minutes, and
  the step comparison was not run here.

Sign-off run on the tables of the current circuits
--------------------------------------------------

``make params`` on the current circuits (new base trim, bias start-up, ninth dead-zone cell) gave
an ss table in which the gain pair hardly acts (gamma 0.23 at code 15, about 0.38 at code 31; see
the sampling-path notes). In the sign-off run of commit 0788dd6 the bench then stopped at ss with
"no code above 31 puts the pole within 0.55 to 0.7 at alpha 3.092". At ff the first lock search run
failed: its operating point was not found and the transient operating point diverged, with the bias
nodes far outside the rails (``nbias`` about 1.4e6 V), so ngspice stopped with "Transient solution
failed". The bias bench itself starts at ff from a supply ramp, so the loop deck, which starts with
the full supply, needs either a start from a supply ramp or node sets on the bias, which we have
not built yet. tt ran to its end in that run.
In that run (the bench before the phase-free ``vavg`` estimate) tt held 0.0045 rad, settled from
π/4 in 7 cycles, and had 0.148 rad before the step. The bench of this release on the same tables
(``signoff sim signoff/panhold.toml loop --corner tt``, 52 minutes on one thread) gave 0.0232 rad,
8 cycles, 0.193 rad before the step, −55.2 dBc and 9.46 mW, with codes 11 and 31.

No operating point at ff
------------------------

After the bias start-up change the first lock search run (``lock_0``) at ff (1.89 V, −40 C) found no
operating point. Dynamic gmin stepping, true gmin stepping and source stepping failed with a
singular matrix at ``xdl.d4b``, ``xdl.e3b`` or ``xdl.d0b``, the midpoints of the gain DAC's split
resistors, and the transient operating point stopped with "timestep too small". tt and ss found
theirs.

The bias block alone at ff finds its operating point directly (``nbias`` 0.7817 V, ``pbias`` 0.5743 V,
``st`` 1.847 V), so the bias does not diverge by itself. In the failed loop runs the last iterates
put ``nbias`` near 1e6 V and the two halves of each DAC resistor tens of kilovolts apart (``xdl.d0a``
at 8040 V, ``xdl.d0b`` at −58 348 V). The kit's xhigh_po model has a negative voltage coefficient
(``bp2`` = −0.1228), so its body resistance scales with 1.123 − 0.123 sqrt(1 + (1.304 Efac V)²). For
an L = 0.35 um half this reaches zero at about 10 V across it and is negative above. We take a Newton
step of that size across a DAC half as the start of the runaway, which fits the singular matrix at
the midpoints. At tt the same warning appears and dynamic gmin stepping recovers.

Every attempt below ran the failing ``lock_0`` deck at ff on the schematic, by hand on one thread,
with the project's ngspice settings:

- ``.nodeset`` on the eight bias nodes (``nbias``, ``pbias``, ``vmid``, ``vwp``, ``vwn`` and the bias
  block's ``st``, ``ns`` and ``sd``) from the operating point of the bias alone at ff. The operating
  point failed as before, and the transient operating point had not finished after 15 minutes.
- ``.nodeset`` on every node from the tt operating point of the same deck. It failed with the same
  last iterate.
- ``.nodeset`` on every node from the end of a 15 ns run from ``uic`` with the bias started at its own
  operating point. It failed with the same last iterate. A 10 ns supply ramp from 0 V instead left
  ``nbias`` at 0.25 V after 40 ns (80 s of run time), far from a started bias, so a start from a
  supply ramp would cost a large share of each short search run.
- The default sparse solver in place of KLU also failed.

A node set is released before the last Newton iterations, and those iterations still diverged. The
bench now holds the eight bias nodes by ``.ic`` at the operating point of the bias alone, which it
finds in its own short run (``bias_point.sp``) at the start of every corner. An ``.ic`` holds the node
through the whole operating point, and with the bias held true gmin stepping converges at ff
(dynamic gmin stepping still fails). Only the decks that start from the presets carry these lines.
The runs that carry on from an earlier run already hold every node. The bias's loads in the loop are
gates, so the values of the bias alone are the loop's own and releasing them at the first step moves
nothing. No circuit of the IP changed.

At tt the bias alone gives ``nbias`` 0.783876 V, ``pbias`` 0.54263 V and ``st`` 1.7738 V, exactly the
values that the loop found by itself in the sign-off run of commit 0788dd6. The first three search
runs at tt give the same holds as that run (``lock_0`` 1.41018 and 1.53133 V, ``lock_2`` 0.024648 and
0.551857 V against 0.024645 and 0.551855 V), from ``signoff sim signoff/panhold.toml loop --corner tt
--out build/runs/loop_tt``, schematic. That run was stopped after its third search run to leave the
core to ff, so the tt figures were not rerun.

With this change the whole bench ran to its end at ff (``signoff sim signoff/panhold.toml loop
--corner ff --out build/runs/loop_ff``, schematic, 57 minutes on one thread, the first 7 of them
beside the stopped tt run). The lock search took 11 runs and found band 4, base trim code 2 and
``v1`` 15.6 mV below ``v2``, with codes 12 and 26 from the table.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff
   * - Largest error from its mean, last 10 cycles (lock_error_rad)
     - 0.015917 rad
   * - Cycles to settle from π/4 (settle_cycles_pi4)
     - 7
   * - Largest error before the step (prestep_error_rad)
     - 0.088742 rad
   * - Reference spur (ref_spur_dbc)
     - −55.536 dBc
   * - Power (power_mw)
     - 10.114 mW
   * - Gain code changes after the step
     - 4

The bench runs the π/2 step at tt only, so ff gives no settle_cycles_pi2. prestep_lock is missed at
ff as at tt and ss, on the same slow settling of the lock point before the run.

Two runs on a fitted ring model
-------------------------------

The whole transistor loop took 56 to 60 minutes a corner, so the bench now makes the two runs that
the specification accepts in its place (see the closed-loop bench notes). Both start from one lock
state, which the lock search and the seven locked cycles now find on the settling deck, with the ring
model in place of the ring. All figures below are from the schematic, with
``signoff sim signoff/panhold.toml loop --corner CORNER --out build/runs/loop_CORNER1``, on a machine
loaded to about 9 on 8 cores.

At tt the ring model matched the transistor ring at its three check points within 5 to 23 kHz
(1001.745 against 1001.722 MHz, 998.129 against 998.142 MHz, 1006.645 against 1006.640 MHz), with
K_coarse 678 MHz/V, K_fine −25.8 MHz/V, rise 195 ps, fall 265 ps and a duty cycle of 0.517 on p1.
The counter takes the divider's measured 357 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - tt
     - ff
   * - Cycles to settle from π/4 (settle_cycles_pi4)
     - settling
     - 2
     - 13 (not settled)
   * - Largest error before the step (prestep_error_rad)
     - settling
     - 0.0443 rad
     - 0.111 rad
   * - Gain code changes after the step (schedule_changes)
     - settling
     - 4
     - 11
   * - Model against the run over 10 cycles (model_step_error_pct)
     - settling
     - 6.8%
     - 356%
   * - Largest error from its mean over 6 locked cycles (lock_error_rad)
     - transistor
     - 0.0175 rad
     - 0.121 rad
   * - Reference spur (ref_spur_dbc)
     - transistor
     - −58.4 dBc
     - −50.2 dBc
   * - Power (power_mw)
     - transistor
     - 9.14 mW
     - 9.83 mW
   * - Samples after the π/8 step, share of the first (model)
     - transistor
     - 0.657, 0.406, 0.339 (0.546, 0.299, 0.154)
     - −0.711, 0.006, 0.064 (−0.282, −0.167, −0.062)
   * - CPU minutes: lock search and locked cycles, settling run, transistor run
     - both
     - 13.7, 14.6, 10.1
     - 17.9, 17.3, 9.7

At tt the error went −0.812, −0.350 and −0.033 rad after the step, with the schedule at codes 13,
13, 19, 25 and back to 31, and the model gave −0.814, −0.353 and −0.029 rad on the same codes. The
largest difference (0.054 rad in cycle 3) comes from the ramp codes, which move the lock point by
about 0.05 rad in the run and by less in the model.

Every whole divided period after the π/8 step held 20 ring edges at both corners. At tt the third
sample after the step is 2.2 times the model's share, against the factor of 1.5 that the run
allows. The transistor loop was still drifting by about −0.01 rad a cycle at the end of its locked
cycles, and that drift over three more cycles accounts for most of the difference. The transistor
ring starts from a ring-alone run 25 ns after its forced start, and the next attempt is to take its
nodes later in that run, or to reference the samples to the drift of the locked cycles. Both runs at
these corners stopped on this check, because the bench then stopped on a size miss. It now prints
the factor (transistor_step_size_factor) and stops only on a wrong count or a wrong direction of
correction.

At ff the settling run holds a two-cycle limit cycle of ±0.27 rad, before and after the step, while
the schedule alternates between codes 0 and 1. The transistor run, with the code held at 3, also
alternates by ±0.11 rad over its locked cycles and overshoots the π/8 step, so the loop's pole at
that code lies near −1 on transistors where the table gives 0.57. The ff table puts alpha at 1.10 and the tracking code at
3, but its sample gain comes from the block run whose operating point failed (the pending list's
reset_table), and the model itself runs away on the same codes. The ff figures therefore wait for a
new ff table.

The bench took 38.4 CPU minutes at tt and 44.9 at ff on one thread each (49 and 56 minutes of wall
time), against the plan's 28, on a machine loaded to about 9 on 8 cores. The lock search's seven
short runs and the seven locked cycles take about a third of it.

At ss the bench stops after the band search, because the committed table gives alpha 3.17 on band 0
and no code reaches the tracking range (largest sampled gamma 0.65), so the acquisition code is
already the top code. The ss table is being remade with the fine range.

The π/2 step of the stretch row (``make loop-pi2``, settling run at tt, schematic) settled in 5 cycles
against 3, with −1.600, −0.531, +0.103 and +0.111 rad after the step. The first sample saturates the
sampler, and the run takes out 1.07 rad in the first cycle where the model takes out 1.69 rad, so
model_step_error_pct is 41% for this step.

Codes and model at the band's fine range
----------------------------------------

The first sign-off run with fine ranges (clean clone of commit 546aa0a) stopped the loop bench at tt
with "no code above 15 puts the pole within 0.55 to 0.7 at alpha 1.927" and at ss likewise at alpha
1.324. The bench took alpha for its code choice at the x1 range, while the ring ran at the range
that cold start keeps for the band (x0.5 at tt, where alpha is 0.976). The code choice now takes
alpha at the band's range, which gives codes 0 and 25 at tt and 0 and 14 at ff.

The next run (``signoff sim signoff/panhold.toml loop --corner tt,ss,ff``, commit acb1e65) then
reached both runs at tt and ff. Its model still ran at x1 in the step comparison, so the model's
samples after the transistor run's pi/8 step fell by 0.26 a cycle against the transistors' 0.71, a
factor of 33, and the settling run's comparison read 34.9% at tt and 97.8% at ff. The model now runs
at the band's range as well, where it predicts 0.63, 0.38 and 0.23 of the first sample at tt.

At ss the lock search of that run ended with the ring 50 MHz off its target (``loop_frequency_offset_mhz
= 50.3``), v1 at 0.04 V and vavg preset to 1.47 V, so the settling run never left gain code 0 and the
bench stopped. The search has not been probed at ss on the ring with fine ranges.

Lock search at ss
-----------------

The ss lock search of commit acb1e65 left the ring 50 MHz off because the loop at ss locks with its
ring edge about half an output period from the reference edge. In the three acquisition cycles the
nearest-edge errors were 3.034, 3.051 and −3.114 rad (``signoff sim signoff/panhold.toml loop
--corner ss``, schematic, run by hand on one thread). The nearest ring edge changed between the
second and third reference edges, so the raw difference read −6.165 rad, and the bench took it for
a ring 49.1 MHz fast. With the fine path's share it printed ``loop_frequency_offset_mhz = 50.3``,
moved vint by 75 mV to 0.6728 V and ran the ring at 947 MHz, where sampler 1 held −0.04 V. The bench
now takes the drift between two edges within ±π, which at ss gives 0.317 MHz and vint 0.7473 V.

The run with this change (``signoff sim signoff/panhold.toml loop --corner ss --out build/loop_ss1``,
commit eeb829b, schematic) reached both runs at ss:

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - ss
   * - Cycles to settle from π/4 (settle_cycles_pi4)
     - settling
     - 3
   * - Largest error before the step (prestep_error_rad)
     - settling
     - 0.0119 rad
   * - Gain code changes after the step (schedule_changes)
     - settling
     - 4
   * - Model against the run over 10 cycles (model_step_error_pct)
     - settling
     - 64.3%
   * - Largest error from its mean over 6 locked cycles (lock_error_rad)
     - transistor
     - 0.0911 rad
   * - Reference spur (ref_spur_dbc)
     - transistor
     - −55.6 dBc
   * - Power (power_mw)
     - transistor
     - 8.80 mW
   * - Samples after the π/8 step, share of the first (model)
     - transistor
     - 0.591, 0.304, 0.272 (0.636, 0.386, 0.229), factor 1.27
   * - CPU minutes: lock search and locked cycles, settling run, transistor run
     - both
     - 12.44, 12.48, 9.40

model_agreement is missed at ss because the second close did not follow the first after the step.
At the step edge the gain code was still the tracking code 21, sampler 1 held 1.189 V with ``v1a``
0.30 V above ``vavg``, and sampler 2 held 1.176 V, so the second close took out 4% of the first
sample where the table's gamma at code 21 is 0.58 (sample gain 0.216 against 0.520 V/rad at code
0). The run then corrected 99% of the error in one cycle and the model, which limits pair B at 0.45
V, corrected 37%. At tt the same step (``v1a`` 0.345 V above ``vavg``) gave an effective gamma of
0.46 against 0.61, and the model agreed within 5.9%. The delay line's second close therefore
saturates well inside the model's pair B range at ss. This is a circuit and table matter (the
pending list's sample_gain_law and gamma_reach), and the loop bench keeps its check.

The ss lock_error comes from the transistor ring's own start. A ring-alone run at the ss lock
point (vint 0.74769 V, hold 0.85022 V, run by hand, schematic) ran at 999.85 MHz from 20 to 30 ns,
1000.72 MHz at 140 ns and 1001.43 MHz at 380 ns, still 0.04 MHz faster every 20 ns. The transistor
run took its ring nodes 25 ns into such a run, so over its locked cycles the error fell by about
0.045 rad a cycle (0.046, 0.062, 0.038, −0.005, −0.049, −0.091 rad). At tt the same run drifted by
−0.017 rad a cycle at its end.

We tried taking the ring's nodes 300 ns into its own run, carrying on from them in a second short
run to the model ring's phase, and moving vint by the ring's offset from the model over K_coarse.
Each corner's transistor run was rerun alone from the lock state of its bench run (schematic, by
hand through the bench's own functions, with the sign-off's ngspice settings):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Ring alone at 300 ns against the model (MHz)
     - +0.651
     - +1.266
     - +0.266
   * - lock_error_rad, ring at 25 ns
     - 0.0256
     - 0.0911
     - 0.0255
   * - lock_error_rad, ring at 300 ns
     - 0.0622
     - 0.0488
     - 0.0362
   * - transistor_step_size_factor, ring at 25 ns
     - 1.55
     - 1.27
     - 3.07
   * - transistor_step_size_factor, ring at 300 ns
     - 1.08
     - 1.63
     - 4.55

The later start halved the drift at ss (0.029, 0.036, 0.019, −0.006, −0.029, −0.049 rad) and brought
the samples after the step at tt within 8% of the model's shares, but at tt the locked cycles then
began 0.06 rad below their later values and rose by 0.035 rad a cycle for two cycles (−0.062,
−0.027, 0.006, 0.019, 0.027, 0.037 rad), so lock_error was missed at tt. The cause of that start is
not known yet. The bench keeps the start at 25 ns, so ss misses lock_corners. The next attempt is to
find the tt start transient, for which the first candidates are the continuation run's restart from
``.ic`` and the vint move, each tried alone.

Minutes of the loop bench
-------------------------

The bench's CPU time is close to proportional to the time that its closed-loop decks simulate,
because every run sits near the floor of 50 steps an output cycle (70 to 90 accepted points a
nanosecond). The settling deck cost 2.4 CPU-seconds a nanosecond on a machine loaded to about 1
(ss, the first run above) and 3.3 at a load of 6 to 7 (tt below), so the same bench differs by
about 40% with the machine's load. These changes were made to cut its minutes:

- The settling run ends 10 cycles after the step instead of 12. Ten cycles still show any settling
  within the 8 that settle_pi4 allows, with the 2 cycles that must stay inside, and give the model
  comparison its 10 cycles.
- The lock search scans the first sample at 3 shifts a period instead of 4. Three points bracket
  the rising branch while the ring node stays above and below mid-swing for more than a third of a
  period each. The slope is taken to the nearest sampled point on the branch, with one more run only
  when that point lies more than 100 ps away.
- The lock search reads the holds 4 ns after the reference edge instead of 5 (the second hold lies
  within 1 mV of its 5 ns value at ss).
- The vint secant starts at the table's 1.0 GHz point of the band and 30 mV above it where the
  table reaches 1.0 GHz, the band search times each band once, and ring-alone points near 1.0 GHz
  end 2 periods of 0.7 GHz after their measured ones instead of at 45 ns.

With these changes the tt run (``signoff sim signoff/panhold.toml loop --corner tt --out
build/loop_tt1``, commit 3858e31, schematic, load 6 to 7) took 15.55 CPU-minutes of lock search,
13.85 of settling run and 11.18 of transistor run, 40.6 in all against 28. Its lock search spent
2.7 minutes on the ring-alone points, 5.1 on 8 lock runs of about 7.6 ns each and 7.9 on the seven
locked cycles. The 28 minutes are therefore not met. At the lighter load of the ss run the same
simulated time comes to about 30 minutes, and the rest must come from fewer locked cycles (each
costs about 0.8 CPU-minutes) or fewer lock runs.

Results with these changes at tt and ff
---------------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - tt
     - ff
   * - Cycles to settle from π/4 (settle_cycles_pi4)
     - settling
     - 3
     - 2
   * - Largest error before the step (prestep_error_rad)
     - settling
     - 0.0632 rad
     - 0.0615 rad
   * - Gain code changes after the step (schedule_changes)
     - settling
     - 4
     - 4
   * - Model against the run over 10 cycles (model_step_error_pct)
     - settling
     - 5.85%
     - 7.21%
   * - lock_error_rad
     - transistor
     - 0.0256 rad
     - 0.0255 rad
   * - ref_spur_dbc
     - transistor
     - −59.4 dBc
     - −61.5 dBc
   * - power_mw
     - transistor
     - 9.25 mW
     - 9.93 mW
   * - transistor_step_size_factor
     - transistor
     - 1.55
     - 3.07
   * - CPU minutes: lock search, settling run, transistor run
     - both
     - 15.55, 13.85, 11.18
     - 17.48, 17.32, 10.93

The tt figures come from ``signoff sim signoff/panhold.toml loop --corner tt --out build/loop_tt1``
(commit 3858e31). The ff lock search and settling run come from ``signoff sim
signoff/panhold.toml loop --corner ff --out build/loop_ff2`` (commit 97073d9, whose only difference
from the kept code is the ring start), and the ff transistor figures from its transistor run rerun
alone with the 25 ns start. Both ran on a machine loaded to 6 or 7. The ss lock search with three
scan points and the table's start for vint has not been run. prestep_lock is missed at tt and now at
ff as well. Both show the same pattern: over the three cycles before the step the error rises by
0.01 to 0.015 rad a cycle and sits about 0.05 rad below the lock point that the loop finds after
the step, where the fast averager has moved vavg. The sample sizes after the π/8 step at ff
(0.592, 0.259, 0.065 of the first against the model's 0.577, 0.336, 0.198) still differ by a
factor of 3.07.

CPU of the settling and transistor runs
---------------------------------------

We looked for the time of the two runs with ``rusage all`` on copies of the decks of the sign-off
run of commit a521a23, started from that run's own lock state and presets. Every figure below
comes from the schematic. Unless noted, the copies ran with the start-up file that signoff writes
(``ngbehavior=hsa``, no model check), and the unchanged settling deck reproduced the sign-off run's
errors to 4 µrad at tt, so the copies stand in for the bench.

.. list-table:: Where the time goes at tt (first 50 ns of each deck, before the start-up file was used)
   :header-rows: 1

   * - Deck
     - Accepted points a ns
     - Rejected points
     - Newton iterations a point tried
     - Operating point
   * - settling
     - 75.6
     - 1272
     - 3.65
     - 34 iterations
   * - settling without any XSPICE device
     - 51.1
     - 33
     - 3.83
     - 
   * - transistor
     - 51.2
     - 26
     - 4.26
     - 1911 iterations, dynamic gmin stepping, 138 s of 221 s

- The whole settling run at tt took 19212 accepted and 6535 rejected points, 93885 Newton iterations
  and 10.96 CPU-minutes on a machine loaded to 6 to 9. Device evaluation is 77% of it.
- ngspice drops trtol from 7 to 1 in any deck with an XSPICE device (the log says "Reducing trtol
  to 1 for xspice 'A' devices"). The divider's bridges and the schedule logic's bridges each do it
  alone, and a deck without either runs at the 20 ps cap like the transistor deck. The steps below
  the cap come from this tolerance and not from the model ring's corners.
- The transistor deck runs at the cap. A third of its first 50 ns went to the operating point,
  because the divider's 113 nodes are not in the lock state and the direct Newton solution fails.
  At ff the dynamic gmin stepping fails as well and true gmin stepping follows.

Attempts on the settling run, none kept:

- Corners of the ring model rounded by a parabola over 5% of the swing on each side: 3782 accepted
  and 1283 rejected points in the first 50 ns at tt against 3779 and 1272. No gain, undone.
- ``set xtrtol=7`` in the settling deck: 13031 accepted and 200 rejected points, 53382 iterations
  and 6.04 CPU-minutes at tt, but prestep_error_rad 0.0826 against 0.0616 and
  model_step_error_pct 4.09 against 5.78. The errors of the last cycles drift by 0.01 to 0.02 rad.
  Undone.
- ``xtrtol`` of 3 and of 2: prestep_error_rad 0.0684 and 0.0845, model_step_error_pct 5.27 and
  3.56, 6.3 and 7.3 CPU-minutes. Undone. The settled errors move by 0.01 to 0.02 rad with trtol and
  in no order, so the settling figures are not converged in the step control to the 0.003 rad
  that the comparison asks. A run at trtol 0.5 would show how far trtol 1 is from converged. It
  has not been run.
- Stopping the run 2 cycles after it settles, as the plan allows: the sign-off run's own errors,
  taken against their mean over the last 2 cycles of the shorter record, give prestep_error_rad
  0.085 (tt), 0.009 (ss) and 0.094 (ff) against 0.062, 0.004 and 0.060, and leave
  model_step_error_pct 4 or 5 cycles of its 10. The comparison needs all 10, because both the run's
  errors and the model's are taken against their mean over the last 2 of them. Not done.
- Fewer saved vectors: the run saves 16, and writing them is a few seconds of the run. Not done.

Attempts on the transistor run:

- ``uic`` with every node of the lock state: the operating point goes, but the divider's nodes
  start at 0 V. lock_error_rad 0.0238 against 0.0266 and ref_spur_dbc −59.60 against −58.70 dBc at
  tt (without the start-up file). Undone.
- The divider run on clk_div in the two ring-alone runs that place the ring, with its nodes
  carried into the transistor run: the operating point took 32 iterations in place of 1911, and the
  figures held at tt and ss (lock_error_rad 0.0267 and 0.0923 against 0.0266 and 0.0921,
  ref_spur_dbc −58.60 and −55.09 against −58.70 and −55.01, step samples within 0.0003 rad). At ff
  they moved: lock_error_rad 0.0127 against 0.0071, ref_spur_dbc −59.63 against −61.39, the size
  factor 4.95 against 2.18. The divider then counts from another phase against the reference, which
  at ff moves the figures by more than the comparison allows. Undone.

Kept on the transistor run:

- A deck of the transistor divider alone, with clk_div and div held by ``.ic`` at the lock state's
  values, takes the same route through gmin stepping as the whole loop (dynamic at tt and ss, true
  gmin stepping at ff) and ends at the same operating point. All 113 nodes agree with the sign-off
  run's initial transient solution to its printed digits (largest difference 20 µV at ff). The
  deck costs 2 to 2.5 CPU-seconds.
- With these nodes in the starting state the transistor run's operating point converges directly.

.. list-table:: Operating point of the transistor run, before and after (decks of the sign-off run, machine loaded to 6 to 7)
   :header-rows: 1

   * - Corner
     - Newton iterations before
     - after
     - CPU-minutes of a run stopped at 0.1 ns, before
     - after
   * - tt
     - 1986
     - 32
     - 5.17
     - 0.21
   * - ss
     - 756
     - 24
     - 1.82
     - 0.19
   * - ff
     - 1033
     - 36
     - 2.73
     - 0.23

.. list-table:: Transistor-run figures before (sign-off run of a521a23) and after
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - lock_error_rad
     - 0.02657
     - 0.02657
     - 0.09212
     - 0.09212
     - 0.00708
     - 0.00708
   * - ref_spur_dbc
     - −58.70
     - −58.70
     - −55.01
     - −55.01
     - −61.39
     - −61.39
   * - power_mw
     - 9.252
     - 9.252
     - 8.767
     - 8.767
     - 9.926
     - 9.926
   * - transistor_step_size_factor
     - 1.591
     - 1.591
     - 1.722
     - 1.722
     - 2.182
     - 2.171
   * - CPU-minutes of the transistor run
     - 12.87
     - 8.52
     - 9.89
     - 7.49 (deck alone)
     - 10.91
     - 9.14 (deck alone)

The tt figures after come from ``signoff sim signoff/panhold.toml loop --corner tt --out
build/loop_tt`` (commit 6617551, load 5 to 7), which also reproduced the lock state and every
settling figure of the sign-off run (prestep_error_rad 0.061644, model_step_error_pct 5.7776,
settle_cycles_pi4 3) and took 14.93, 13.38 and 8.52 CPU-minutes for the lock search, the settling
run and the transistor run, 36.8 against 28. The ss and ff figures after come from the sign-off
run's transistor decks with the divider's nodes added, run alone with the signoff start-up file.
Their step samples lie within 5 µrad (ss) and 0.2 mrad (ff) of the sign-off run's. The ss and ff
benches have not been run whole.

Still open: the settling run stays near 11 to 15 CPU-minutes and the transistor run near 7.5 to 9,
against 7 each. The settling run's steps are set by trtol 1, which its figures need as shown
above, and its 13 cycles are fixed by the figures that it gives. The next step is the convergence
check at trtol 0.5, which tells whether the settling figures can be taken at a looser trtol with a
known error.

Lock state off the loop's own frequency
---------------------------------------

In the sign-off run of commit a521a23 (schematic) the three held cycles of the settling run drifted
by +0.012, +0.008 and +0.006 rad a cycle at tt and by +0.011, +0.010 and +0.007 rad at ff. We took
the model ring's frequency along each run from its vint and vfine, and over every cycle of the lock
search and the settling run it gives the phase drift within 0.001 rad. The drift before the step is
therefore a frequency offset of the handed-over state, −0.099, −0.063 and −0.050 MHz at tt, and
not a slow sampler or averager. Two things left it there:

- vint falls back after each move. The search set vint and the helper's integral capacitor to the
  same value, but in the loop vint sits 0.29 mV (tt) and 0.34 mV (ff) below the capacitor through
  the 20 kΩ resistor. The pump's switches leak into vint, and every cycle kicks it by about 3.5 mV
  at the close and 2 mV at the reference's fall. At tt the move after the acquisition cycles set
  both nodes to 0.79791 V, and vint was back at 0.79767 V 28 ns into the next run, 0.17 MHz slow at
  707 MHz/V.
- The offset estimate of the acquisition cycles takes the ring frequency at the hold node's value.
  The kicks add about 0.1 MHz to a cycle's mean at tt (at the final lock the late part of each cycle
  ran 0.093 MHz slow and the whole cycle 0.005 MHz fast).

The loop therefore locked after the step with v2 at 0.8925 V, where the held cycles began at
0.8996 V, and the held cycles were still on their way there. vavg moved by only 0.3 mV over the
held cycles, so the lock state's vavg was not the cause of the drift.

The bench now moves vint, the capacitor and the node inside the resistor by the same step, and
after the last tracking cycles it takes the mean frequency of the last cycle from the model ring,
moves vint to cancel it and moves the model ring's phase to match (closed-loop bench notes, lock
state). A first form of this hand-over still set vint and the capacitor to one value, which lowered
the capacitor by 0.09 mV at tt. Its check ran without the sign-off's ngspice settings
(``ngbehavior=hsa``), so its figures are not counted.

The hand-over alone, rerun by hand on the ff lock state of that sign-off run with the sign-off's
ngspice settings, held the three cycles within 0.005 rad of each other (drift 0.002 to 0.004 rad a
cycle, −0.015 to −0.033 MHz). The error before the step was 0.0558 rad against the lock point after
it, and the settling took 4 cycles (0.054 rad in cycle 3). The rest of the prestep figure at ff
comes from vavg:

- The slow averager takes about 1% of v1 − vavg a cycle, and the two acquisition cycles after the
  step (v1 0.48 and 0.26 V above vavg) raised vavg by 5.2 mV. With v2 held by the frequency, v1 fell
  by 17 mV for it (an effective gamma of about 0.77 against the table's 0.64 at code 15), which moved
  the lock point by 0.05 rad.
- Before the step vavg sat 10 mV below v1a, because the search places vavg through the table's gamma.
  The averager's own fixed point (vavg on v1a) lies between the two lock points, about 0.025 rad
  from each.

A vavg placed on the averager's fixed point would need the loop's own gamma, which a fit of the
search's four tracking rows puts at 0.55 at ff, against 0.77 from the step, so we have not built it.
The step's own move of vavg stays in any case.

Bench runs with the hand-over at the loop's own frequency
---------------------------------------------------------

These figures come from ``signoff sim signoff/panhold.toml loop --corner CORNER --out
build/loop_CORNER`` on the schematic, tt on commit f3d9218, ss on 6756c08 (the same code) and ff
on 3c51845. The only change in 3c51845 is that the cycle's frequency is read up to the record's own
end, because the first ff run stopped in the acquisition cycles on a record that ended a rounding
step short of its stop. The machine was loaded to 6 or 7 on 8 cores. The a521a23 column is the
clean-clone sign-off run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - a521a23 (tt, ss, ff)
   * - Offset cancelled at the hand-over (MHz)
     - −0.091
     - −0.188
     - −0.109
     - none
   * - prestep_error_rad (settling)
     - 0.0345
     - 0.0034
     - 0.0437
     - 0.0616, 0.0042, 0.0599
   * - settle_cycles_pi4 (settling)
     - 4
     - 3
     - 4
     - 3, 2, 3
   * - model_step_error_pct (settling)
     - 8.68%
     - 72.2%
     - 8.17%
     - 5.78%, 57.3%, 7.60%
   * - lock_error_rad (transistor)
     - 0.0440
     - 0.0886
     - 0.0209
     - 0.0266, 0.0921, 0.0071
   * - ref_spur_dbc (transistor)
     - −58.7
     - −55.3
     - −62.0
     - −58.7, −55.0, −61.4
   * - power_mw (transistor)
     - 9.26
     - 8.78
     - 9.93
     - 9.25, 8.77, 9.93
   * - transistor_step_size_factor
     - 1.43
     - 1.49
     - 1.37
     - 1.59, 1.72, 2.18
   * - CPU minutes: lock search, settling run, transistor run
     - 10.9, 11.3, 11.0
     - 12.6, 10.8, 7.5
     - 17.6, 16.5, 11.2
     - 15.5, 14.8, 12.9; 13.6, 10.8, 9.9; 18.4, 17.8, 10.9

The held cycles now stay within 0.001 rad (tt), 0.003 rad (ss) and 0.0004 rad (ff) of each other,
where they rose by 0.01 to 0.015 rad a cycle before. prestep_lock is met at every corner. At tt and
ff the lock point after the step lies 0.034 and 0.044 rad above the held cycles, because the step's
two acquisition cycles raise vavg through the slow averager, as in the ff check above, so ff keeps
only 0.006 rad of margin. The settling took one cycle more at every corner (0.063 rad in cycle 3 at
tt, 0.089 rad in cycle 2 at ss, 0.053 rad in cycle 3 at ff), still within 8. The hand-over adds no simulated time. The lock search's CPU minutes fell at
tt and ss on the same runs (8 and 9 lock runs and seven locked cycles), so the fall is the
machine's load and not the change.

At ss model_agreement is missed by more than before (72.2% against 57.3%). At the step edge vavg
sat 4 mV above v1a, so vavg was on its own fixed point, and v1 and v2 both rose by 0.353 V: the
second close took out nothing of the first sample, against the table's gamma of 0.59 at code 24,
with v1a 0.335 V above vavg. In the a521a23 run, with vavg 24 mV above v1a, the same step gave an
effective gamma of 0.12 at 0.317 V, and at tt the step gives 0.42 at 0.34 V and at ff 0.38 at
0.43 V. The miss at ss is therefore the delay line's range at the ss lock level (v1 near 0.77 V,
0.09 V below vmid), where the second close stops acting for v1a − vavg near 0.3 V. The state at the
step is not the cause. This stays with sample_gain_law and gamma_reach.

The transistor run starts from the same state, so vint now carries the model ring's frequency
offset into it. lock_error rose from 0.0266 to 0.0440 rad at tt and from 0.0071 to 0.0209 rad at
ff, both still met, because the transistor ring runs faster than the model (at tt the locked cycles
fell by 0.027 rad in their last cycle, against 0.015 rad before). The ss figure stays missed on the ring's own speed-up (0.040, 0.060, 0.039,
−0.002, −0.049, −0.089 rad). A ring-alone run at ss by hand, the bench's ring_start deck carried
on to 380 ns with the sign-off's ngspice settings, ran at 1000.15 MHz over rising edges 20 to 30
and at 1001.66 MHz over edges 360 to 370. Between 25 and 380 ns the ring's fine bias node and its
segment gates fell by 5 to 7 mV, and the unclocked samplers' internal nodes moved by up to 0.28 V.
Which of these speeds the ring up was not isolated.

The step samples of the transistor run are errors against the mean of the six locked cycles, so
the last locked cycle's offset from that mean enters every sample. Taken against the last locked
cycle, the shares of the first sample become 0.654, 0.363 and 0.223 at tt in this run (model 0.611,
0.358, 0.210, a factor of 1.07), and 0.652, 0.345 and 0.263 at ss in the a521a23 run (model 0.634,
0.381, 0.228, a factor of 1.15). At ff the fourth sample taken that way is 0.09 (a521a23) and 0.10
(this run) of the first against the model's 0.20, a factor of 2.25 and 1.97, which is not explained
yet. Against the mean of the locked cycles, as the bench takes it, the ff factor of this run is
1.37.

π/4 step at ss, 1.71 V, −40 °C
------------------------------

The loop bench now runs at a crossing of the specification's ranges as a case of
crossings/panhold_crossings.toml: ``loop`` steps the reference late by π/4 and ``loop_early`` steps
it early. A crossing has no parameter table of its own, so the bench takes gamma per code from the
table of its process corner and alpha from its own ring and sampler (see the closed-loop bench note).
On the circuits of commit 9e18fbb (``signoff sim crossings/panhold_crossings.toml loop --corner
ss_cold``, schematic, fine range ×0.5, codes 1 and 30):

- Late step: the first sample fell by 503 mV where it must rise, the schedule made no code change,
  the loop slipped a whole output cycle and had not settled 10 cycles after the step.
- Early step (``loop_early``): the first sample kept its sign (225 mV), but the schedule again made
  no code change, and the loop took 7 cycles at the tracking code alone.

Three faults were found, each with its own cause.

- Sampler. The ramp ran only while the replica of p1 was high, and at ss, −40 °C its slope is about
  1.9 V/ns, so vmid was reached near the end of that phase and a close 125 ps late found the ramp
  reset. The ramp now starts on the first rise of the replica that the window has armed and runs
  until the window ends. The held value rises without a fold over 450 to 600 ps past the lock point
  at tt, ss, ff and the four crossings (sweeps of the close against p1 on the transistor ring, one
  run a point), and the sampler bench's sweep is monotonic over its whole ±304 ps.
- Schedule comparators. At ss, −40 °C the followers put v1b and vavgb about 0.11 V below vmid, and
  the input pairs' tail ran out of headroom when v1b fell: the low comparator never tripped for
  v1b up to 0.4 V below vavgb. Low-Vt input pairs trip at 0.10 to 0.14 V either way at tt, ss, ff
  and every crossing, with a worst offset of 7.35 mV in 30 mismatch samples at tt.
- Averager. ph2 started from a starved delay on the bias current, which at ss, −40 °C left it
  1.4 ns, and its standard switches hardly conduct near 0.75 V there. The fast time constant was 26
  cycles and the normal one 464 in a run with v1 held. The starved delay now has twice the current
  and the share switches are low Vt: 7.3 and 94.9 cycles at ss, −40 °C, and 92.6 to 102 cycles
  normally at tt, ss and ff.

With all three (same commands on the new circuits, fine range ×0.71, codes 0 and 25), the first
sample moved the right way for either sign (206 and 230 mV), the schedule made 4 code changes
after each step, and the loop settled in 7 cycles (late) and 4 cycles (early). Two figures still
miss at this crossing. The held cycles before the late step lie 0.156 rad from the lock point that
the loop reaches 10 cycles after it, and the transistor run's π/8 step gave −0.415, −0.029, +0.212
and +0.166 rad, a swing that the bench stops on. The transistor run at ss also departs from the
table's codes (next section).

Tables and codes at ss
----------------------

The new sampler moved the tables. At ss the model bench's second-sample slope fell from 3.15 to
2.88 V/ns (5 ps pacing gives 2.88 too), and the model's range rule then kept ×1 for band 0 with
alpha 1.20 and the top gain code 31. On that code the transistor run barely corrected (−0.53,
−0.45, −0.41, −0.42 rad) and failed its sign check, and the held cycles drifted by 0.12 rad. The
loop bench's own ring gave a fine gain of 28.8 MHz/V at ×1 where the table's alpha implies
20.8 MHz/V, because the table takes K_fine at vint = 0.9 V and the ring locks near 0.76 V. The loop
bench therefore takes alpha as cold start measures it: the ring's fine gain at each range and the
second sample's slope at gain code 0 from its own lock search. At ss that gives 1.95 at ×1 and 1.38
at ×0.71, where no code reaches z = 0.55, so the range steps down to ×0.5 (alpha 0.97, codes 0
and 26).

With these codes the loop bench at ss settled in 3 cycles and met model_agreement (15.5%), but the
held cycles lie 0.058 rad from the lock point 10 cycles after the step (prestep_lock, 0.0034 rad
before this change). In that run vavg rose 5 mV over the acquisition cycles and v1 then sat 24 mV
lower at lock, which needs gamma near 0.83 at code 26 against the table's 0.61, and the transistor
run hardly corrected (−0.58, −0.57, −0.55, −0.55 rad). The model bench on the new tables put
alpha_min at 0.848 at ss against 0.85 (0.931 before), because its cold start kept ×0.71 for a band
whose lowest channel read above 1.4 at ×1. Both stay on the pending list. The model bench's curve
of the second sample merges the curve run with the code-0 pairs of the gain run, and at ss the
pairs sit about 0.09 V below the curve run at the same offset, which sets the table's slope.

Overshoot after the acquisition code at ss, 1.71 V, −40 °C
----------------------------------------------------------

The ``loop_whole`` case of crossings/panhold_crossings.toml runs the whole transistor loop, the ring
included, with the schedule acting, once with a late π/4 step and once without, and takes the
error as their difference (closed-loop bench note). On the circuits of commit cbb4096 at ``ss_cold``
(×0.71, codes 0 and 25), schematic:

- With 6 held cycles and the averager normal, v1 − vavg was 44 mV at lock. Errors after the step
  −0.785, −0.502, +0.019, +0.461, +0.406, +0.219, +0.078 rad; settled in 7 cycles.
- With the averager fast over 10 of 14 held cycles, v1 − vavg was 20 mV. Errors −0.785, −0.492,
  +0.017, +0.399, +0.323, +0.156, +0.043 rad; settled in 6 cycles.
- With the averager fast over 26 of 30 held cycles (the committed case, commit 14761de), the held cycles lay within
  0.001 rad of their lock point and v1 − vavg was 17.5 mV. Errors −0.785, −0.508, −0.020, +0.416,
  +0.365, +0.178, +0.052, −0.022 rad at codes 25, 0, 0, 8, 16, 25; settled in 7 cycles, so the row
  settle_pi4_whole (at most 8) is met there by one cycle. A run with the same reference path and 26
  fast cycles gave 9 cycles, with 0.49 rad of overshoot and codes 0, 0, 16 and 25 after the step;
  that figure was not reproduced, the overshoot of about 0.4 rad in the cycle after the acquisition
  code is.

Why the second sample reads a large error where the first reads almost none, in the cycle at code 0
(the whole run repeated with the delay line's nodes saved, and runs of the sampling path alone at
``ss_cold`` with the reference stepped cycle by cycle):

- The second close moves with the gain code. At the tracking code th sits above th0 by the pair's
  gain times v1g − vavgg, and at lock the loop holds v1 a static offset above vavg. In the cycle at
  code 0, th − th0 at the trip fell from +22 mV to −3.6 mV and the second close came 27 ps later
  against the ring than at lock, with v1 − vavg 44 mV. With v1 at vavg the tracking code's second
  close still sat about 8 ps earlier than code 0's, because pair B's v1-side tail returns about
  0.4 ns after the first close (clk1b from an inv_1 rises in 0.3 ns) and gs1, following v1g without
  current, lifts th through the DAC in proportion to the code. The averager's own offset from v1 is
  13 mV at ``ss_cold``, 9.5 mV at tt and 6 mV at ss.
- The hold buffer keeps part of the last sample. Its switch closed on clk2 itself and joined the
  follower's gate, still at the last v2, to the hold node while sampler 2 still drove it. With the
  buffer attached, a cycle 70 ps late raised the sample by 0.30 V (0.13 V with the switch held open,
  as the block benches hold it) and the next sample kept 0.095 V of that, about 0.3; in the loop
  the cycle after the acquisition cycle carried about 0.1 V of the last v2. The loop's measured
  second-sample slope at code 0 (2.04 V/ns) exceeds the sampling-path bench's (1.41 V/ns) for the
  same reason.

Attempts, each on the circuits of commit cbb4096 with only its own change:

1. The v1-side tail of pair B steered from its own inv_2 pair on clk1, so that it returns within
   about 60 ps. The code-0 against tracking-code spread of the second close with v1 at vavg fell
   from 8 to 3 ps, but the first sample at the same phase rose 105 mV, the bench then chose ×1 and
   codes 3 and 31 (second-sample slope 1.78 V/ns), and ``loop_whole`` at ``ss_cold`` settled in 8
   cycles with 0.465 rad of overshoot. ``sample_gain`` at tt, ss and ff put gamma_reach at ss at
   0.530 (0.639 before) and sample_gain_law at ff at 549% (413%), so the change worsens two listed
   misses by over a tenth and is left out.
2. The hold buffer's switch closed two inverter delays after clk2 falls. In the path runs the late
   cycle's sample rose 0.125 V, as with the switch held open, and the next kept 0.11 of it, the
   gate's charge share. ``loop_whole`` at ``ss_cold`` (second-sample slope 1.49 V/ns, ×1, codes 0
   and 27, v1 − vavg 0.9 mV) gave −0.785, −0.247, +0.209, +0.194, +0.122, +0.081, +0.058, +0.042 rad:
   half the overshoot, but a slower tail, settled in 7 cycles. On parameter tables from ``make
   params`` (hold_tau 367 ps at tt, 282 before) the loop bench at ss put prestep_lock at 0.0774 rad
   (0.0578 before) and at tt stopped in its lock search (the second sample did not rise with a
   later reference at code 0). Left out.
3. The averager's follower with a low-Vt mirror of W 8 µm and L 1 µm (standard Vt, 4 by 0.3 µm
   before) and the same input pair, so that its two sides see about one drain voltage near v1. In
   DC sweeps over v1 = 0.8 to 1.05 V at tt, ss, ff and ``ss_cold``, v1 − v1a went from +1.8 to
   +17.2 mV to −7.2 to +5.4 mV, and the averager's equilibrium offset at ``ss_cold`` from 20.3 to
   8.2 mV at v1 = 1.055 V (tt 9.5 to 0.1 mV, ff 9.5 to −1.5 mV). A first version with a long input
   pair loaded v1 and moved the sampler's tables by up to 70 mV, so it was dropped. On tables from
   the model bench's block runs (codes 0 and 24), ``loop_whole`` at ``ss_cold`` on the bench of
   commit 14761de gave v1 − vavg 6.6 mV and errors −0.785, −0.486, +0.020, +0.350, +0.255, +0.110,
   +0.032 rad: settled in 6 cycles with 0.35 rad of overshoot, against 7 cycles and 0.42 rad. The
   loop bench at ss kept its figures (lock_corners 0.116, prestep_lock 0.0561 rad), and at tt
   prestep_lock rose from 0.026 to 0.039 rad, still met; ``base_delay`` at tt, ss and ff and the
   model bench at ss met or kept their rows (alpha_min 0.848 at ss). ``sample_gain`` at ff put
   sample_gain_law at 656% and gamma_monotonic at 10 codes, against 413% and 6 in a run of the
   committed circuits on the same machine, so the change worsens a listed miss by over a tenth.
   Left out.

Both causes stay open: the code dependence of the second close and the hold buffer's memory are
not in the model, whose block benches hold the hold buffer's switch open. The whole loop at
``ss_cold`` settles one cycle inside its limit, and the case stays on the pending list.

Bench faults met on the way
---------------------------

- At ``ss_cold`` the lock search's three scan points a period (0.458, 0.524 and −0.036 V) missed the
  rising branch, which folded within 150 ps of the lock. The scan now halves its spacing twice
  before it gives up.
- The model bench gives no table at ``ss_cold``: its gain run closes clk2 after the paced window at
  codes 17 to 21, on the circuits before and after this change. A crossing therefore borrows its
  process corner's table, and the model comparison, which needs the corner's band curves, is not
  run there. The first run on a borrowed table stopped at the model's band check (band 1 of the ss
  table does not reach 1.0 GHz).
- The transistor run's first check on a borrowed table took a late step's first sample as positive;
  a late reference reads as a negative error, and the check now expects that sign.
