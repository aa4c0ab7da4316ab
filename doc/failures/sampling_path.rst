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
worst) and the W0 spread is 15.3 ps.

Second cut of the delay line
----------------------------

The second cut moves the gain into a threshold. A degenerated pair B on buffered copies of ``v1``
and ``vavg`` sets ``th = th0 + g (v1b - vavgb)``, and both closes are made by copies of one falling
ramp and trip comparator, clk1 against ``th0`` from a zero-gain copy of pair B's average side and
clk2 against ``th``. At ``v1b = vavgb`` no current flows in the degeneration, so ``th`` equals
``th0`` at every code. The notes below are the attempts on the way, at tt.

Low-Vt gain pair
----------------

Pair B on ``nfet_01v8_lvt`` at 100 uA put its sources 0.65 V below ``v1b`` (body effect included),
which left the tails 0.25 V and in triode. The DC gain ``dth/dv1`` then rose from 0.74 at 0.95 V to
2.4 at 0.65 V. Pair B, the two followers and the DAC switches are now native ``nfet_03v3_nvt``
devices, whose sources sit about 40 mV above their gates.

DAC switches at mid-rail
------------------------

With ``nfet_01v8`` switches in the degeneration, the switch sources sit near 0.95 V and the largest
code reached 0.23 of the gain that the resistors set. Native switches, twice as wide in the
two-switch branches, bring the DAC within the pair's own ``2/gm``.

Trip comparator load
--------------------

A PMOS mirror load tripped 230 ps after the ramp crossed ``th``. A current-source load the size of
the tail never let ``ob`` fall and tripped 520 ps late. Half the tail current from a short PMOS and a
low-Vt threshold inverter give 260 ps. This delay is common to both closes and does not move with
the code, but the ramp is well past ``th`` at the trip.

Time step
---------

With a 50 ps step limit the second close of a deck with constant inputs moved by up to 20 ps from
cycle to cycle, and with the 20 ps pacing of the first bench the DC gamma of one code scattered by
0.1. The measured cycles are now paced at 10 ps (``FINE_HZ``), which repeats within 0.5 ps.

Averager read from the hold node
--------------------------------

Reading ``v1`` directly shares the sampling capacitor with the 100 fF hold node. The fraction of the
error that reaches ``vavg`` in a cycle is at most 1/16 at any sampling capacitor, so a time constant
of 8 cycles cannot be reached that way. The averager now reads ``v1a``, a unity-gain OTA copy of
``v1``, and fast mode adds 125 fF to the 9 fF sampling capacitor.

Followers and the sampler's reset
---------------------------------

First with unity-gain OTAs and then with native followers, ``v1b`` followed ``v1`` down during the
sampler's reset before each close and had not recovered at the second close (0.03 V short after
0.73 ns). ``th`` carried the rest of that dip, which depends on the previous cycle, so the sampled
gain came out at 0.4 to 0.6 of the DC gain above code 8 (85% to 1369% error). Pair B's gate kicks
also lifted ``vavgb``, which now has 1 pF. The ``v1b`` sink is now steered to VDD while clk1 is
high, so ``v1b`` holds the last sample through the reset, and pair B runs at 200 uA into 2.8 kOhm so
that ``th`` settles in about 100 ps.
