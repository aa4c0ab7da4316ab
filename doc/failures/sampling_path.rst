Sampling path
=============

Replica driving the hold capacitor
----------------------------------

A ring-stage replica slews the 100 fF hold capacitor and the switch at only about 1 V/ns, and the
held value carried most of the previous cycle's sample, so K_SSPD came out low. The sampler now has a
current-steered ramp stage after the replica. The replica's edge steers a 0.9 mA source into the
ramp node, which the switch resets at the start of each window, so K_SSPD is set by that current and
the ramp capacitance (about 0.49 V/rad at tt) and no longer by the replica.

Switching the ramp source
-------------------------

Turning the ramp source on and off kicked its mirror gate and the slope fell 35% during the ramp. The
source now runs for the whole window and is steered between the ramp and a dump branch, with 400 fF of
MIM on the mirror gate.

Instance multipliers
--------------------

``m=`` on a subcircuit instance is ignored here, and the kit's ``mult`` only feeds the mismatch model.
The DAC units scale their widths and resistor lengths explicitly.

Trip comparator loads
---------------------

Small PMOS mirror loads let both comparator outputs collapse, and large ones were slow. NMOS cascodes
with their gates on VDD, a 30 um mirror and a first inverter with a threshold near 1.1 V fixed it.

Dummy gates on vavg
-------------------

With the DAC's dummy gates on ``vavg`` it fell by about 65 mV in a run. The dummies now sit on
``vmid``. The active pair-B gates still kick ``vavg`` by about 23 mV over a run, which moves W0 by
10.6 ps at ``vmid - 50 mV`` and 25.5 ps at ``vmid + 50 mV`` across all 32 codes against 5 ps. The fix
is a buffered ``v1`` and ``vavg`` or smaller pair-B gates.

Gain per code
-------------

The pair-A gates (about 60 fF) dominate the 20 fF ramp capacitor, so the ramp falls at about 1 V/ns
instead of 3 V/ns and gamma rises by about 0.073 a code instead of 0.05. Raising the ramp current to
400 uA kicked ``nbias`` and slowed every delay stage. A ramp mirror of its own or a smaller pair A
would fix it. The loop uses the codes as they are.

Gain law on a real edge
-----------------------

The ``sample_gain`` bench at tt (``signoff sim signoff/panhold.toml sample_gain --corner tt``,
schematic, before the base-delay change of the closed loop) measured a second close 1.158 ns after the
first against 1.000 ns, a W0 spread of 15.8 ps over the codes, and a sample gain that meets
``K_SSPD (1 - gamma)`` from the DC delay gain within 2% at codes 0 and 1 but is off by 16% at code 5
and up to 186% at code 11. Three measured factors make the effective gamma about half the DC one:

- Sampler 1's slope is 0.755 of sampler 2's, because ``v1`` carries pair B, the averaging switch and
  the window comparators' inputs.
- Only 0.93 of the held difference of ``v1`` reaches the comparison.
- The comparator is 0.65 to 0.85 as sensitive to the held ``v1`` as to a stiff source, which points
  to kickback onto the hold node.

The trip also comes 434 ps after the ramp crosses ``vmid``, when the ramp is near 0 V, so the
comparator's own dynamics and not the crossing set the decision. The bit weights come out near 0.05,
0.12, 0.25, 0.57 and 1.40 of gamma instead of a binary series. The fix is a buffered ``v1`` for pair B
and the comparators, a smaller pair A so that the ramp sets the crossing, and a DAC whose units match.

After the base-delay change of the closed loop, the same bench puts ``v1`` at 0.92 V and ``v2`` at
0.88 V at the zero phase, with the second close 0.887 ns after the first. The law still misses (190.6%
worst) and the W0 spread is 15.3 ps, both on the pending list.

Track switch tracking time constant
-----------------------------------

The ``sampler`` bench read the hold node's lag at fixed levels of 0.48, 0.9 and 1.32 V. At ss the
ramp did not reach 1.32 V before the close, so the bench failed there. The levels are now vmid and
vmid +- 0.42 V, with vmid read as half the supply, and the windows close 1 ns after the ring edge.

The lag is largest at vmid, where both halves of the gate have the least overdrive: 27.9 ps at tt and
47.1 ps at ss, against 25 ps (31.4 ps at tt is the worst level, vmid + 0.42 V). Widening the switch
and its dummies by 1.5 (NMOS 24 um, PMOS 72 um) brought ss only to 39.8 ps, because the added
junctions load the hold node and the gate drivers were left at their size, and it moved the
linearity figure at ss from 1.6% to 12%. It was dropped. An lvt PMOS half would help most, but the kit's
``pfet_01v8_lvt`` needs L = 0.35 um. The row ``sampler_tracking`` stays open.
