Crossings of the specification's ranges
=======================================

Each block's shortest bench was run once at four crossings outside the sign-off corners
(``make crossings``, schematic, seed 1). The full table is in the note of the same title.
The figures below come from ``signoff sim crossings/panhold_crossings.toml BENCH --corner CROSSING``.

Bias start-up at ss, -40 C, 1.71 V
----------------------------------

At ``ss_cold`` the bias ended its 10 us run at 0.149 uA, with ``st`` at 1.57 V and ``nbias`` and
``pbias`` both at 0.60 V, and the bench still read a start in 0.94 us. The start-up now takes ``st``
from a copy of the unit current and kicks ``nbias`` from VDD while ``st`` is low (see the bias note).
It starts at every corner and crossing, and at ``ss_cold`` from 1.62 to 1.89 V and -40 to 27 C, with
6.76 to 8.62 uA. The bench prints no start-up figure for a current that ends under 4.5 uA.
With the bias started, the hold buffer at ``ss_cold`` still settled in 18.9 ns against 3 ns, so that
miss had another cause (see below). The averager rows at ``ss_cold`` were not rerun.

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

The down dead zone was 1.22 ns at ``ss_cold`` against 1.3 ns, because the delay cells in the dead-zone
chain are faster cold (chain 1.98 ns). A ninth ``dlygate4sd3_1`` in each chain gives 1.50 ns there
(chain 2.22 ns), and pfd_reset_delay and pump_current stay met at tt, ss, ff and every crossing. The
bench now fits the pump current at 4 and 4.5 ns, because the tt dead zone of 2.76 ns made the old
3 ns point read 27.7 uA.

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

The bench window is now 90 ns and holds five N = 20 rises everywhere. At ``ff_hot_low`` the N = 10
divider's second output period is 6 input periods, so the ratio error is 4.0 cycles
(``signoff sim crossings/panhold_crossings.toml divider --corner ff_hot_low -j 1``). Over 200 ns
(``crossings/divider_window.sh RUN 200n``) every later period is exact, so this is the power-up state
of a divider without reset and not a repeating miscount. The cell now keeps its modulus output low
wherever its own cycle never has it high (see the divider note). The row is met at tt, ss, ff and
every crossing, with 1.5e-5 cycles at ``ff_hot_low``, and a logic-level count from every
power-up state finds each period exact from the first output rise at N = 8 to 31.

Hold buffer at ss, -40 C
------------------------

At ``ss_cold`` both halves of the standard isolation switch were below threshold with the hold node
near 0.9 V, and the follower's gate settled in 18.9 ns. An lvt switch with 2 um halves settles in
1.52 ns there and 1.00 to 1.59 ns at tt, ss, ff and the other crossings, with A_SF unchanged (see the
hold buffer note). The peak disturbance on ``vfine`` in the spur copy rises to 16.5 mV at
``ff_hot_low``.
