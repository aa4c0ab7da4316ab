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
offset of 9.5 mV with a sigma of 4.1 mV, and 30 samples gave 14.4 mV. Two causes were found:

- The kit draws one VT offset for each device instance and divides it by the root of ``W*L*mult``,
  where ``mult`` is a model parameter and not the instance multiplier. A ``W=4 L=1 m=4`` device
  therefore matches like a single 4 um2 device, not a 16 um2 one. Every matched device is now one
  instance with its whole width.
- Each pair carried the full 100 mV threshold as its own differential, so the match of the two tails
  was multiplied by the compression of the pairs.

Preamplifier with resistor loads
--------------------------------

A resistor-loaded preamplifier (about 29 kohm, gain 5) in front of a switched-tail StrongARM gave a
sigma of 1.0 mV over 10 samples, a 0.7 ns decision and 0.3 mV of kickback. Its output pole is too
slow, though: after a 0.8 V input step the preamplifier output needed 3.5 ns to settle within 1%,
and the comparator is strobed within 1 ns of the sampler closing. It was dropped.

Cross-coupled input pairs
-------------------------

Each pair now takes one input and one reference (``inp`` with ``refp``, ``refn`` with ``inn``). At
the trip point both pairs then see the common-mode difference of inputs and references, not the
threshold, and the tail match hardly matters. Split runs with the mismatch of one group of devices
at a time, 10 samples each, gave these sigmas of the offset:

============================  ========
Devices with mismatch          Sigma
============================  ========
Input devices, 32 um2 each    0.8 mV
Latch, W = 2 um, L = 0.3 um   2.0 mV
Latch, W = 3 um, L = 0.6 um   0.6 mV
Reset devices                 0.3 mV
============================  ========

The nominal offset depends on the common-mode difference between the inputs and the references,
because the two pairs then sit at different tail voltages. With ``inn`` at 0.9 V it is -0.1 mV with
the references centred on ``inn``, -1.5 mV with them 50 mV lower and -5.5 mV with them 100 mV lower.

The 30-sample run (``signoff sim signoff/panhold.toml comparator --corner tt``) gives a worst offset of
5.39 mV and a sigma of 2.26 mV, so ``monitor_offset`` is met. The larger latch slows the decision to
3.7 to 4.0 ns at 1 mV of overdrive (2.4 ns before), and the kickback on a 100 kohm, 100 fF source
is 21 to 26 mV (18.8 mV before). A sample takes about 30 s on one thread.

Shorter latch devices
---------------------

A latch of W = 4 um, L = 0.45 um (the same 1.8 um2) decided in 4.85 ns at ss instead of 5.43 ns and
kicked 29.6 mV instead of 38.8 mV, but 10 mismatch samples gave a sigma of 2.8 mV with a worst of
5.5 mV, so the W = 3 um, L = 0.6 um latch stays.
