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

Self-clearing modulus flip-flop
-------------------------------

The divider's ports carry no reset, and a reset from the logic would need a new port on the divider
and in the loop bench. The cell's modulus flip-flop now clears itself instead, in two ways:

- Stage one takes ``mb`` as a third input, so ``modout`` is never high at two successive ``fin``
  edges.
- A minimum PMOS from VDD and a series NMOS in stage three, both on ``modin``, hold ``mb`` high while
  ``modin`` is low, so a cell's ``modout`` drops as soon as the next cell's does.

On the divider's own cycle ``modout`` is high for one ``fin`` period at a time and only while
``modin`` is high, so neither path acts there and the count is unchanged. They only act on a state
off that cycle, after power-up or a change of N.

We checked the logic first. ``python3 crossings/divider_states.py`` runs the cell equations of all
four cells from each of the 4096 power-up states of their flip-flops, at every N from 8 to 31, and
counts the output periods before every later one is N. With ``--plain`` it runs the cell as it was.

=========  ==============================  ==============================
N          Irregular periods, cell before  Irregular periods, cell now
=========  ==============================  ==============================
8 to 15    up to 2                         up to 1
16 to 31   up to 3                         up to 1
=========  ==============================  ==============================

With the cell as it was, the state with ``m1`` and ``m2`` high at N = 10 gives periods of 2, 6 and
then 10, as the transistor run at ``ff_hot_low`` did. With the cell now, every period from the
second output rise is N from any start. The first period still depends on the power-up state. It is
exact from 3648 to 3856 of the 4096 states, depending on N, and it cannot be made exact for every
state without a reset.

The divider bench (schematic) then gives these ratio errors. The first three come from
``signoff sim signoff/panhold.toml divider --corner C -j 1`` and the others from
``crossings/panhold_crossings.toml``.

============  ===================  ===============================
Corner        Ratio error          Power, one divider at N = 20
============  ===================  ===============================
tt            3.2e-4 cycles        0.351 mW
ss            1.7e-4 cycles        0.328 mW
ff            3.5e-3 cycles        0.378 mW
ss_cold       6.7e-4 cycles        0.301 mW
ff_hot_low    1.5e-5 cycles        0.335 mW
ss_rc_low     1.7e-4 cycles        0.328 mW
ff_rc_high    3.5e-3 cycles        0.378 mW
============  ===================  ===============================

The largest, 3.5e-3 cycles at ff, is 2.3 ps of one divided period. Power stays within the divider's
0.5 mW in the power budget of the architecture document, and at ``ff_hot_low`` it was 0.333 mW with
the cell as it was. ``ss_rc_low`` and ``ff_rc_high`` give the same figures as ss and ff, because the
divider has no kit resistor or capacitor.

Open
----

- The bench sees one power-up state at each corner. The bound of one irregular period for every
  state comes from the logic-level count, not from transistors.
- The first output period after power-up or a change of N is not defined. Band search counts
  divided cycles over 64 reference cycles, so one irregular period can move its count by at most one. The
  helper and band search were not rerun with the new cell.
