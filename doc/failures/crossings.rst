Crossings of the specification's ranges
=======================================

Each block's shortest bench was run once at four crossings outside the sign-off corners
(``make crossings``, schematic, seed 1). The full table is in the note of the same title.
The figures below come from ``signoff sim crossings/panhold_crossings.toml BENCH --corner CROSSING``.

Bias start-up at ss, -40 C, 1.71 V
----------------------------------

At ``ss_cold`` the bias ends its 10 us run at 0.149 uA, with ``st`` at 1.57 V and ``nbias`` and
``pbias`` both at 0.60 V. The start-up transistor stays on and holds the two diodes in series across
the supply. At 1.75 V or at -30 C it starts (7.0 and 7.2 uA), so the margin is nil. Every bench that
includes the bias misses a row with it: the hold buffer settles in 19.7 ns and the averager takes 812 cycles.
Next step: a start-up that lets go at ss, -40 C and 1.71 V with margin, and a bias row at that point.
The bench's start-up figure (0.94 us) reads as met in this state, so the bias bench should also check
the final current before it times the rise.

Bias current against the resistor corner
----------------------------------------

The unit current is 16.9 uA at ``ss_rc_low``, 14.6 uA at ``ff_hot_low`` and 6.48 uA at
``ff_rc_high``, against 9 to 11.5 uA. At ss with high resistors it is 7.0 to 8.6 uA below 27 C once
started. The current follows the poly resistor, and only the sign-off corners' pairing of resistor
and temperature trends keeps it in range. The pump and every other mirror follow it, which the block
benches do not see because they are fed from ideal 10 uA references. Next step: a reference whose
current does not follow the resistor corner, or a pump and loop budget that hold over 6.5 to 17 uA.

Pump dead zone at ss, -40 C
---------------------------

The down dead zone is 1.22 ns at ``ss_cold`` against 1.3 ns, because the delay cells in the reset
path are faster cold (chain 1.98 ns against 2.42 ns at ss, 125 C). Next step: one more
``dlygate4sd3_1``, then rerun ``pfd_cp`` at every corner and crossing.

Averager stalled at ss with low passives
----------------------------------------

At ``ss_rc_low`` ``vavg`` stays at 0.855 V for 24 cycles while ``v1`` is 1.039 V, and the
``base_delay`` bench stops. The cause was not found. Next step: rerun this crossing once the
share-phase repair of the averager rows lands, and probe the share switch's gate drive if it still
stalls.

Sampler at ss, -40 C
--------------------

At ``ss_cold`` the hold node reaches at most 0.66 V at the closes of the ``sampler`` bench's coarse
sweep, and 0.89 V over the whole sweep, while the replica edge swings from -0.04 to 1.65 V
(``crossings/sampler_swing.sh``). The bench stops with no tracking figure. Neither device of the
transmission gate is likely to conduct well near mid-supply at ss, -40 C and 1.71 V, though the gate
overdrives were not probed. Next step: probe the switch's on-conductance across 0 to 1.71 V at this
crossing, then widen the devices or boost the gate. At ``ss_rc_low`` the lag is 39.0 ps against
25 ps, as at the sign-off ss corner.

Divider start-up at ff, 125 C, 1.71 V
-------------------------------------

Over an 85 ns window (``crossings/divider_window.sh``, the run's own deck lengthened), the N = 10
divider's second output period is 6 input periods, so the ratio error is 4.0 cycles. Every later
period is exact. The bench itself stops at ``ss_cold`` and ``ff_hot_low`` because its 55 ns window
holds only four rises of the N = 20 output. Next step: a longer bench window, and a look at the
first cycles after the supply ramp, since the divider has no reset.
