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

Open
----

- divider_ratio misses at ``ff_hot_low`` (4.0 cycles) because of the power-up state. We made no
  mending attempt, since the steady count is exact, so this row is open without the three recorded
  attempts. The next step is a reset or a preset of the modulus flip-flops from the logic's reset,
  or a decision that the row skips the output periods of the supply ramp. Either needs the loop's
  owners, because band search counts divided cycles soon after a channel change.
