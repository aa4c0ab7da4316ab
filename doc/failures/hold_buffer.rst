Hold buffer
===========

Slow isolation switch
---------------------

A minimum-size isolation switch with a 200 fF filter on ``vfine`` settled to 1% in 6.4 ns, because
the switch resistance with the follower's gate was too slow. A W = 1.5 um switch and a 50 fF filter
settle in 2.35 ns at tt, at the cost of a 4.5 mV disturbance on ``vfine`` (1.5 mV before).

Settling at ss
--------------

At ss the first cut settled to 1% in 3.42 ns. The slow part is the follower's output, its output
resistance at 5 uA against the filter and the source junctions on ``vfine``. The gate side is not
the limit: a wider isolation switch (W = 3 um) made it 3.87 ns, and doubling both the follower and
its current made it 4.53 ns through the larger gate and junction capacitance.

We now bias the follower at 10 uA (a unit device) and use a 32 fF filter. Settling is 2.15, 2.68 and
0.90 ns at tt, ss and ff, and A_SF is 0.869, 0.860 and 0.877. Two costs remain:

- ``vfine`` sits about 30 mV lower, 0.411 V at tt and 0.432 V at ss for 0.9 V in.
- The peak disturbance on ``vfine`` in the hold bench rises from 4.5 to 7.6 mV at tt and to 10.8 mV
  at ff. The filter passes the same charge, so the phase kick the ring integrates from it does not
  change to first order, but the peak is larger.

Isolation switch at ss, -40 C
-----------------------------

At the ``ss_cold`` crossing (ss, 1.71 V, -40 C, res and cap high) the bench settled to 1% in 18.9 ns
against 3 ns (``signoff sim crossings/panhold_crossings.toml hold_buffer --corner ss_cold -j 1``,
schematic), with the bias started. The follower was not the cause. In a copy of the run's own deck
the gate node ``g`` was still 43 mV short of the 0.95 V input 5 ns after the step, and ``vfine``
followed ``g``.

Both halves of the switch were nearly off. With the hold node at 0.85 V the NMOS had a threshold of
0.955 V against 0.86 V of gate drive (body effect at 0.85 V of source) and the PMOS 1.08 V against
0.85 V. A DC sweep of each candidate, with the same corner files as the ``ss_cold`` run and drain
and source 1 mV apart, gave these conductances for W = 1.5 um (gate at VDD or VSS):

=================================  =========  =========  =========
Device (body)                      0.85 V     0.90 V     0.95 V
=================================  =========  =========  =========
nfet_01v8, L = 0.15 (VSS)          18 uS      4.5 uS     0.85 uS
pfet_01v8, L = 0.15 (VDD)          0.28 uS    0.81 uS    2.4 uS
nfet_01v8_lvt, L = 0.15 (VSS)      132 uS     46 uS      11 uS
pfet_01v8_lvt, L = 0.35 (VDD)      36 uS      54 uS      73 uS
=================================  =========  =========  =========

Both halves are now lvt, W = 2 um, with the PMOS at its shortest length of 0.35 um. The tries on the
bench's own decks at ``ss_cold`` gave 2.64 ns with 1.5 um halves, 3.42 ns with a 0.75 um PMOS and
2.52 ns with a 2 um NMOS and a 1.5 um PMOS, so we kept 2 um for margin.

The bench now gives, from ``signoff sim signoff/panhold.toml hold_buffer --corner C -j 1`` and the
same with ``crossings/panhold_crossings.toml`` (schematic):

==============  ===========  =====  =============  ===========
Corner          Settling     A_SF   Peak spur      Power
==============  ===========  =====  =============  ===========
tt              1.24 ns      0.869  8.85 mV        17.9 uW
ss              1.56 ns      0.860  8.80 mV        17.8 uW
ff              1.00 ns      0.877  9.59 mV        18.2 uW
ss_cold         1.52 ns      0.859  5.88 mV        11.7 uW
ff_hot_low      1.04 ns      0.878  16.5 mV        24.7 uW
ss_rc_low       1.01 ns      0.856  12.0 mV        27.8 uW
ff_rc_high      1.59 ns      0.877  6.78 mV        12.4 uW
==============  ===========  =====  =============  ===========

A_SF and power do not change, because the follower and its current are the same. The cost is the
peak disturbance on ``vfine`` in the bench's spur copy, which rises from 7.53 to 8.85 mV at tt and
from 6.45 to 16.5 mV at ``ff_hot_low``, because the lvt PMOS has about twice the NMOS gate area and
their injected charges no longer cancel as well. No row holds this figure. The loop's reference spur
was not rerun with the new switch.

Open
----

- ``vfine`` at 0.41 to 0.43 V stays below the 0.5 V aim. With the body at VSS only a wide
  weak-inversion lvt device moves it.
- The model's hold-path figures and the closed loop were not rerun with the lvt switch.
