Bias
====

Start-up stuck at ss, -40 C
---------------------------

The first start-up joined ``pbias`` to ``nbias`` through an nfet (XMS3) while ``st`` was high, and
``st`` was pulled low by a unit nfet on ``nbias``. At ``ss_cold`` (ss, 1.71 V, -40 C) the multiplier
settled with ``nbias`` and ``pbias`` together at 0.60 V and a unit current of 0.149 uA. At 0.60 V the
sensing nfet stays below threshold, so ``st`` stayed at 1.57 V and the joining device held that state.

The start-up now senses the current itself. A unit pfet on ``pbias`` copies the unit current onto
``st`` against a weak nfet pull-down, and a pfet from VDD into ``nbias`` kicks the multiplier while
``st`` is low. Once biased, ``st`` sits within 60 mV of VDD, so the kick device has no gate drive.
Figures from ``signoff sim crossings/panhold_crossings.toml bias --corner C -j 1`` and
``signoff sim signoff/panhold.toml bias --corner C``, with ``st`` from crossings/bias_nodes.sh, on the
schematic:

========== ============ ========= ==========================
Corner     Unit current ``st``    VDD minus ``st``
========== ============ ========= ==========================
tt         10.03 uA     1.774 V   26 mV
ss         10.57 uA     1.694 V   16 mV
ff         9.71 uA      1.847 V   43 mV
ss_cold    6.93 uA      1.682 V   28 mV
ff_hot_low 14.60 uA     1.692 V   18 mV
ss_rc_low  16.87 uA     1.698 V   12 mV
ff_rc_high 6.48 uA      1.831 V   59 mV
========== ============ ========= ==========================

The unit current at tt, ss and ff is the same as before to four digits. At ``ss_cold`` the bias also
starts at 1.62 and 1.65 V (6.76 and 6.82 uA, ``--at vdd=1.62,1.65,1.71``).

A single nfet of W = 0.42 um and L = 20 um as the pull-down gave no operating point at ``ss_cold``
(every bias node NaN at the start of the ramp). Two nfets of L = 16 um in series are used instead. A
single L = 16 um nfet left ``st`` only 0.41 V below VDD at ``ff_rc_high``, which is too close to the
kick device's threshold, and the stack halves its current.

Start-up figure of the bench
----------------------------

The bench timed the rise to 90% of whatever current it ended with, so the stuck bias read as a start
in 0.94 us. A first fix timed the last crossing of a fixed 8.1 uA, 90% of the bias_current row's
lower limit, but then a bias that starts and settles low (6.93 uA at ``ss_cold``) gave no start-up
figure, which mixed the two rows. The bench now times the last crossing of 90% of the final current
and gives no figure for a current that ends under 4.5 uA, half the lower limit. The last crossing is
used because the current can overshoot before it settles.

Open
----

- The unit current still follows the poly resistor corner, 6.48 to 16.9 uA over the crossings,
  against 9 to 11.5 uA. The new start-up does not change it.
