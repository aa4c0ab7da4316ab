Divider
=======

Window too short for N = 20
---------------------------

The bench stopped at ``ss_cold`` and ``ff_hot_low`` because its 55 ns window held only four rises of
the N = 20 output, and it needs five. The window is now 90 ns. Five rises take up to about 70 ns,
since the first can come a whole output period after the clock starts.

Start-up miscount at ff, 125 C, 1.71 V
--------------------------------------

With the longer window the bench gives 4.0 cycles of ratio error at ``ff_hot_low`` against at most
0.1 (``signoff sim crossings/panhold_crossings.toml divider --corner ff_hot_low -j 1``, schematic).
The N = 10 output's first three rises are 2 and then 6 input periods apart, and every later period
is 10.

This is the divider's start-up and not a repeating miscount. We reran the bench's own deck at
``ff_hot_low`` over 200 ns and listed every rise (``crossings/divider_window.sh RUN 200n``). After
those first two periods, all 27 periods of the N = 10 output are 10 input periods, all 19 of
N = 15 are 15 and all 14 of N = 20 are 20.

The cause shows in the cells' internal nodes, which we saved in a hand-edited copy of the same deck
and sampled at each clock edge. At power-up the second and third cells come up with their modulus
outputs (``m1``, ``m2``) high, and the third cell sees no rising clock edge until the second cell
has divided once. So ``m1`` stays high over two output pulses of the first cell, and the chain
reaches its normal sequence only at the eleventh input edge. The divider has no reset, so its
power-up state is whatever the supply ramp leaves. At the other corners and crossings the chain
happens to settle within the first output period, which the bench skips.

One-shot modulus flip-flop
--------------------------

The divider's ports carry no reset, and a reset from the logic would need a new port on the divider
and in the loop bench. The first repair made the cell's modulus flip-flop clear itself in two ways:

- Stage one took ``mb`` as a third input, so ``modout`` was never high at two successive ``fin``
  edges.
- A minimum PMOS from VDD and a series NMOS in stage three, both on ``modin``, hold ``mb`` high while
  ``modin`` is low, so a cell's ``modout`` drops as soon as the next cell's does.

``python3 crossings/divider_states.py`` runs the cell equations of all four cells from each of the
4096 power-up states of their flip-flops, at every N from 8 to 31, and counts the output periods
before every later one is N. ``--cell plain`` runs the cell as it was, and ``--cell one-shot`` this
repair. With the plain cell, the state with ``m1`` and ``m2`` high at N = 10 gives periods of 2, 6
and then 10, as the transistor run at ``ff_hot_low`` did.

The one-shot cell met divider_ratio at tt, ss, ff and the four crossings (3.5e-3 cycles at most, at
ff and ``ff_rc_high``, from the commands in the table below). It did not give a defined start,
though. The logic-level count found every period exact from the second output rise but the first
one irregular in up to 560 of the 4096 states, and the 150 ns rise listings
(``crossings/divider_window.sh RUN 150n``) showed a first period of 14 input periods at N = 10 and
28 at N = 20 at ``ss_cold``, and 18 at N = 20 at ``ss_rc_low``. The bench skips the first period, so
it did not see them.

Modulus output gated by the cell's state
----------------------------------------

On the divider's own cycle ``modout`` is high only while ``q2`` is high and ``q1`` low, which is the
input period after the cell's output has fallen. The output inverter is now a three-input NOR of
``mb``, ``q2b`` and ``fout``, so ``modout`` stays low wherever that does not hold. The ``modin``
clear in stage three stays, and the one-shot input of stage one is gone. On the cycle all three
inputs of the NOR fall at the same ``fin`` edge, so the gate only delays ``modout`` by its own
stack. Its PMOS devices are 3 um, twice the old inverter's 1.5 um for the three in series.

=========  ===================  ===================  ===================
N          Plain cell           One-shot cell        Cell now
=========  ===================  ===================  ===================
8 to 15    up to 2              up to 1              0
16 to 31   up to 3              up to 1              0
=========  ===================  ===================  ===================

The table gives the irregular output periods from the worst power-up state
(``python3 crossings/divider_states.py --cell KIND``). With the cell now, every one of the 4096
states gives exact periods from the first output rise, at every N from 8 to 31. The same holds
after a change of N, because that only starts the new count from some state of the old one.

The divider bench (schematic) gives these figures with the cell now. The first three come from
``signoff sim signoff/panhold.toml divider --corner C -j 1`` and the others from the same command on
``crossings/panhold_crossings.toml``. The first periods come from ``crossings/divider_window.sh RUN
150n`` on each crossing's run.

==========  ====================  ==================  =============================
Corner      Ratio error (cycles)  Power, N = 20 (mW)  First periods, N = 10, 15, 20
==========  ====================  ==================  =============================
tt          1.0e-5                0.384               not listed
ss          4.0e-5                0.358               not listed
ff          7.1e-15               0.414               not listed
ss_cold     1.9e-5                0.329               10, 15, 20
ff_hot_low  1.5e-5                0.373               10, 15, 20
ss_rc_low   4.0e-5                0.358               10, 15, 20
ff_rc_high  7.1e-15               0.414               10, 15, 20
==========  ====================  ==================  =============================

Every period in the listings is within 0.004 cycles of N. The power is that of one divider at
N = 20 on the 1.5 GHz clock, within the divider's 0.5 mW in the power budget of the architecture
document. It was 0.333 mW at ``ff_hot_low`` with the plain cell and 0.335 mW with the one-shot cell. ``ss_rc_low`` and ``ff_rc_high`` give the same
figures as ss and ff, because the divider has no kit resistor or capacitor.

Open
----

- The bench sees one power-up state at each corner. The claim for every state comes from the
  logic-level count, not from transistors.
- The helper, band search and closed loop were not rerun with the new cell.
