StrongARM comparator
====================

Switched tails
--------------

The first cut switched each input pair's tail with the strobe. Each pair's gain then followed its own
input common mode, which gave 19 mV of offset at nominal, and the tail node stepping to ground kicked
290 mV back onto a 100 fF source. We now run both tails as current sources that stay on through
reset (about 2 mV nominal offset).

Collapsing tails after the decision
-----------------------------------

With always-on tails and a plain strobe, the tail and cascode nodes fell to ground for the rest of the
high phase and pulled the inputs down by about 160 mV. A self-timed strobe that resets the latch as
soon as one side decides brought the kickback to about 18 mV.

State-dependent latch load
--------------------------

A NAND SR latch straight on the latch outputs loaded them differently by stored state, which showed
as hysteresis. Inverter buffers in front of a NOR latch removed it.

Strobed speed-up tail
---------------------

An extra strobe-switched tail halved the decision time but moved the nominal offset to +9 mV and the
kickback back to 100 mV, so it was dropped.

Offset in mismatch
------------------

Eight mismatch samples at tt (``signoff sim ... comparator --corner tt --samples 8``) gave a worst
offset of 9.5 mV with a sigma of 4.1 mV, so the 30-sample row is expected to fail. The dominant term
is the match of the two tail currents, amplified by weak-inversion pairs that compress at a 100 mV
differential. The fix is input pairs that stay linear over +-100 mV with tails matched to about
0.5%, or degenerated pairs. It stays on the pending list.
