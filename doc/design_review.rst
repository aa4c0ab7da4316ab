Design review
=============

The plan was reviewed three times by reviewers who had only the requirements and the
plan. Each finding below has its failing case, its severity, the fix that is now in the design, and
the run that covers it. A finding whose part is not built yet names its key in ``signoff/pending``.
No requirement was eased for any of them.

Change to the sampling path
---------------------------

The first plan closed the sampling window with a trip comparator that watched the tracking hold node
itself. A comparator delay ``td`` then puts the ring crossing at ``t_ref + W0 + (1 + beta) td``, so
every gain-code change moves the lock point (S1 below). We now sample each reference cycle twice:

- Sampler 1 closes at a fixed delay after the reference edge on ring edge ``m`` and stores
  ``v1 = V + K_SSPD theta``.
- Sampler 2 closes one output period later on ring edge ``m + 1``. The trip comparator compares a
  fixed-slope ramp with ``vmid + g (v1 - vavg)``, so the close moves by ``d = -(g / S_r)(v1 - vavg)``.
- ``vavg`` is a switched-capacitor average of ``v1``, not of the held voltage.

With ``gamma = g S / S_r`` the held sample is ``K_SSPD theta (1 - gamma)``, which is the law
``z = 1 - alpha / (1 + beta)`` with ``beta = gamma / (1 - gamma)``. The comparator delay is a fixed
part of the second close. Because the gain pair pivots on the average of ``v1``, a mismatch ``eps``
between the second close's base delay and one output period only offsets ``v1`` by ``S eps``.
Pivoting on the average of the held voltage instead would leave the lock point at
``eps (1 + beta)`` and bring S1 back. The behavioural loop deck (``make loop-behavioural``) checks the
law at three gains.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A last delay stage starved from the hold node integrates the hold voltage over its transit,
       giving ``z = 1 - alpha (1 - beta)``, above 1 for every ``beta > 1``.
     - blocks lock and settling
     - The second close is a threshold decision of a fixed-slope ramp against the stored first
       sample.
     - ``sample_gain`` bench (dv/dtheta per code with a real ring edge beside ``K_SSPD (1 - gamma)``
       from the DC delay gain), ``make loop-behavioural``, ``loop``
   * - R2
     - The gain DAC pivoted on a fixed ``V_mid``. A held offset of 47 mV moves the lock point by
       0.21 to 0.32 rad on a code change.
     - blocks ``settle_pi4`` at a corner
     - The gain pair pivots on ``vavg``, the average of the first sample.
     - ``sample_gain.w0_spread_ps`` at ``vavg`` of ``vmid`` +- 50 mV, ``loop`` with a residual
       frequency offset
   * - R3
     - A band search with ``V_int`` at mid-range ends on the wrong side of the target.
     - blocks ``channel_change``
     - Count with ``V_int`` at the bottom and pick the fastest band whose bottom lies below the
       target.
     - not built yet (``band_search``)
   * - R4
     - One 30 ps delay step gives a first sample inside the 30 mV window, so the relock count is 0
       and trim cannot place z.
     - blocks the bandwidth rows
     - Trim takes the ratio of the first two post-step samples by successive approximation over
       repeated steps. The relock test uses a larger step.
     - not built yet (``trim``, ``monitor``)
   * - R5
     - The schedule shared its window with the monitor's ratchet, so acquisition may never engage.
     - blocks ``settle_pi4``
     - A separate schedule comparator pair with a fixed 100 mV window from the bias ladder.
     - ``loop`` (two ``strongarm`` cells on the first sample)
   * - R6
     - ``alpha`` can reach 3.24 at ff, where the reset acquisition entry gives ``z = -1.49``. At
       0.5 GHz the largest code gives only ``beta = 2.0``.
     - breaks ``|z| < 1``
     - Every entry keeps ``1 + beta >= 0.6 alpha``, the reset table keeps ``|z| < 0.9`` for
       ``alpha`` up to 3.3, and the largest code reaches ``beta >= 1.2 (alpha / 0.45 - 1)``.
     - not built yet (``panhold:spec:schedule_stability``)
   * - R7
     - An NMOS switch near 0.9 V stops passing 0.21 V above ``V_mid`` and slews, losing 0.16 rad.
     - takes ``model_agreement`` to its limit
     - Transmission gate with complementary half-size dummies, tracking time constant at most
       25 ps over ``V_mid`` +- 0.42 V.
     - ``sampler`` bench (tt in this release; ss and ff through ``signoff run``)
   * - R8
     - Lock rows over the last 10 of 12 cycles overlap the settling.
     - blocks ``lock_typical``
     - Hold 20 cycles after the step; the lock window is the last 10.
     - ``loop``
   * - R9
     - Band reach read at tt loses N = 20 at ss and N = 10 at ff.
     - blocks ``band_coverage``
     - Fastest band at least 1.03 GHz at ss, slowest at most 0.485 GHz at ff.
     - ``vco`` bench at every corner
   * - R10
     - Two comparators on the hold node kick back about 80 mV, a -35 to -39 dBc spur.
     - takes ``ref_spur`` to its limit
     - Comparators read the first sample, never the node that drives ``vfine``. The monitor pair
       will read a buffered copy, strobed within 1 ns of the close.
     - ``loop.ref_spur_dbc``; monitor not built yet (``monitor``)
   * - R11
     - A re-centring pulse through the series resistor kicks the ring by 38 MHz and slips a cycle.
     - degrades lock hold
     - Re-centring steps ``V_int`` onto the integral capacitor alone, at most 0.2 MHz a step.
     - not built yet (``recentring``)
   * - R12
     - The sequencer ignored EN, so a burst gap sets loss of lock and searches a stopped ring.
     - breaks restart after a gap
     - EN low parks the sequencer with the monitor off.
     - not built yet (``sequencer``)
   * - S1
     - With a trip comparator on the tracking node, a 100 ps comparator delay moves the lock point
       210 ps (1.3 rad) between ``beta`` of 0.3 and 2.4, and leaves no room in the window at ss.
     - blocks settling
     - Two samples per cycle with the gain pair pivoting on the average of the first (above).
     - ``sample_gain.w0_spread_ps``, ``loop``
   * - S2
     - EN high after a temperature change reuses a band whose bottom now lies above the target,
       and no step selects the next slower band.
     - blocks relock after a gap
     - Run the band search whenever the helper or lock times out, or ``V_int`` reaches an end of
       its range, even with N unchanged. A logic case changes temperature while EN is low.
     - not built yet (``band_search``, ``logic_cases``)
   * - S3
     - Trim from single decisions: 7 ps of jitter gives 0.09 rms error in the measured z, so about
       a third of trims miss 0.545 to 0.73.
     - blocks the bandwidth rows
     - Each threshold decision is a majority over at least 64 repeated steps, and the model injects
       the estimated jitter while trim runs for the bandwidth rows.
     - not built yet (``trim``, ``model``)
   * - S4
     - A band 1% below the target counts 63 or 64 by phase, so a channel change can pick a band
       that cold start never trimmed (``z = 0.82``, 1.6 MHz).
     - blocks ``tracking_bw_low``
     - Cold start also trims the adjacent band that a one-count difference or drift could select,
       and the logic bench tests both count results.
     - not built yet (``trim``, ``logic_cases``)
   * - S5
     - The second close's base delay must equal one output period. A fixed delay tuned at 1 GHz is
       1 ns short at 0.5 GHz, far outside the sampler's linear range.
     - blocks every channel but 1.0 GHz
     - A per-channel coarse delay set with N, trimmed so that ``v1`` sits near ``vavg``.
     - not built yet (``channel_delay``)
   * - S6
     - The schedule comparators decide after sampler 1 holds, and the logic applies the code at the
       next reference edge, so the first cycle after a step runs at the old code.
     - one extra cycle of settling
     - Accepted. The model carries the one-cycle latency.
     - ``loop.settle_cycles_pi4``; ``model`` not built yet

Review of the two-sample sampling path
--------------------------------------

The change to two closes a cycle was reviewed again against the updated plan. The two-close law, its
jitter factors, sampler saturation on a π/4 step at ``alpha = 2.5`` and the power of the added
stages were worked by hand and found sound. The four findings below are fixed in the design.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With a base-delay error ``eps``, lock needs ``v1`` at ``S eps`` from ``v2``, but ``vavg``
       starts at ``vmid``. While ``vavg`` lags, the loop holds ``v1 - vavg`` at
       ``-S eps / (1 - gamma)``, outside the schedule window, and a channel change at ss takes
       10.4 us.
     - breaks ``channel_change`` at ss, and through the presets the loop rows
     - After every hand-over and EN restart the averager runs with a time constant of about 8
       cycles for 30 cycles at the acquisition code. The model and the loop bench's presets carry
       ``eps`` as measured on transistors.
     - ``model`` channel changes and EN restarts with ``eps``; ``loop`` started from the lock
       state that it finds on transistors
   * - T2
     - A 30 mV loss-of-lock window on ``v1`` is 1.5 sigma of the in-loop noise, so loss of lock is
       set within about 8 cycles and the relock repeats. A 0.2 MHz re-centring step leaves a static
       0.066 rad.
     - breaks the monitor and lock hold through a burst
     - Loss of lock after 8 consecutive samples outside three times the in-loop noise (about
       60 mV at tt, set per corner), relock step of two codes, re-centring steps of at most
       0.05 MHz.
     - ``logic`` long locked run with jitter (no loss of lock) and a frequency slip (loss of
       lock); ``model.relock_count_error_cycles``
   * - T3
     - About 1/N of each correction lands a cycle late, so the ratio of the first two post-step
       samples is ``1 - c (1 - 1/N)``, not the pole. At N = 10 the accepted range maps to 3.4 to
       6.1 MHz.
     - breaks ``tracking_bw_high`` at N = 10
     - Trim takes the ratio of the second and third post-step samples with the schedule frozen.
       The model carries the split update.
     - ``model`` bandwidth rows over N = 10 to 20 after trim
   * - T4
     - Majorities of 64 leave ``sigma_z`` near 0.034 at 20 mV of noise on ``v1``, so a bandwidth
       row passes or fails by seed.
     - makes a bandwidth row depend on the seed
     - Trim steps two codes (39 to 47 ps over the corners), decides by majorities of at least
       256, and the DAC's gamma steps near the tracking code are at most 0.02.
     - ``model`` bandwidth rows with trim under injected jitter over three fixed seeds;
       ``sample_gain`` gamma table

Review of the alpha range and the two-run loop bench
----------------------------------------------------

The third review read the sign-off run of the first corners, the ring and delay-line netlists, the
lock transient at tt and the parameter tables. alpha came out at 1.65 to 2.01 at tt, 2.27 to 3.53
at ss and 1.04 to 1.11 at ff, because the ring's fine current did not follow its own starving
current. The fine path is now a pair whose tail is a replica of a starved stage on ``vint``, split
into four ranges (x1, x0.71, x0.5, x0.35) that cold start chooses per band. The range ladder's steps
fit the 0.85 to 1.4 window, the replica stages of the delay line follow a range switch, and a
temperature drift after cold start leaves ``K_fine / f`` in place. The findings below are fixed in
the plan, and the table says where each fix stands in the design.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The range measurement took alpha from the ratio of two post-step samples at gain code 0.
       With ``gamma = 0`` the split update adds a second pole of similar size, so the ratio is
       unbounded near ``alpha = N / (N - 1)``. At ss, N = 20, alpha = 1.10 at x0.35 reads -0.18,
       and cold start keeps x1 with every reset entry beyond the unit circle.
     - breaks the schedule's stability, ``settle_pi4`` and both bandwidth rows
     - Cold start takes ``alpha = (1 - r1) + (r1^2 - r2)`` from the first three samples after a
       one-code step at gain code 0, each normalised to the first, which is exact under the split
       update (``rtl/trim.sv``).
     - ``logic`` cases ``range_near_split_pole`` and ``range_choice`` on the corner tables;
       ``model.alpha_min`` and ``model.alpha_max`` over N = 10 to 20
   * - U2
     - gamma does not depend on the fine range, and the DAC stopped at 0.65 at ss. At alpha = 1.35
       the top code gives z = 0.53, below trim's 0.55, so trim fails a healthy band.
     - breaks ``tracking_bw_high`` at ss
     - The DAC must reach gamma of at least 0.85 at every corner. A band whose tracking trim ends
       at the top code below z = 0.55 steps its range down once and is trimmed again.
     - ``sample_gain.gamma_top`` (row ``gamma_reach``, not met yet, see ``signoff/pending``);
       ``logic`` case ``short_top_code``
   * - U3
     - A pi/8 step in the ten-cycle transistor run falls outside the schedule window, so the
       acquisition code acts. Its residual after one cycle is a few milliradians and changes sign
       with a 5% error of alpha.
     - the sign check passes or fails by chance
     - The transistor run freezes the schedule at the band's tracking code, where the next samples
       are about 0.64, 0.39 and 0.24 of the step, and allows a factor of 1.5 in size.
     - ``loop`` transistor run at every corner
   * - U4
     - At 1.5 minutes a reference cycle, the ten-cycle transistor run takes 15 minutes, and a long
       settling run on the same blocks 16 more. The budget lines left out the flow, the layout
       checks and the build.
     - CI over its time on a machine of 2 cores
     - The settling run holds 3 cycles before and at most 12 after the pi/4 step on a behavioural
       ring and divider, the pi/2 stretch step runs from ``make loop-pi2``, and every line of the
       sign-off is counted against 200 CPU-minutes.
     - bench minutes from the sign-off report; benches over budget stand in ``signoff/pending``
   * - U5
     - A cold start with trim of every band takes 1.35 to 3.4 million reference cycles at
       majorities of 256, several minutes a seed, and several seeds are needed.
     - the model bench over its time, or too few seeds
     - The majority count is a register field (TRIM, 64 to 512). The model bench trims at 64 with
       the injected noise scaled by the square root of 64 over the product count, and the logic
       bench trims one band a corner at the product count.
     - ``model`` trim runs over three seeds; ``logic`` case ``cold_start`` at 256 votes

Faults found at the crossings
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - At ss, 1.71 V, −40 °C a late π/4 step folds the first sample to 0 V, the schedule
       comparators never trip low, and vavg hardly moves.
     - breaks ``settle_pi4`` at that crossing
     - Latched ramp start, low-Vt comparator pairs, faster share phase with low-Vt switches.
     - ``loop`` and ``loop_early`` at ``ss_cold`` (crossings)
   * - X2
     - At ss, 1.71 V, −40 °C the whole loop overshoots 0.42 rad after the acquisition code.
     - ``settle_pi4_whole`` one cycle inside
     - Open: the second close moves with the gain code, and the hold buffer keeps part of the last
       sample.
     - ``loop_whole`` at ``ss_cold`` (crossings)
