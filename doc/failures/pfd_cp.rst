PFD and charge pump
===================

Dead zone at ss, -40 C
----------------------

With eight delay cells in each dead-zone chain, the down dead zone was 1.22 ns at ``ss_cold``
against at least 1.3 ns, because the kit's delay cells are fastest there (chain 1.98 ns). Each chain
now has a ninth ``dlygate4sd3_1``, which brings the chain to 2.22 ns and the dead zone to 1.50 ns at
``ss_cold``.

The first run with the ninth cell gave 27.7 uA for pump_current at tt, against 16 to 24 uA. The
bench took the pump current from the charges at 3 and 3.5 ns of phase error, and the tt dead zone
had grown to 2.76 ns, so the 3 ns point sat on the rounded edge of the dead zone. The two points are
now at 4 and 4.5 ns. The hold pump keeps its own 3 ns divider edge, so the droop figure is taken as
before.

Figures from ``signoff sim signoff/panhold.toml pfd_cp --corner C`` and
``signoff sim crossings/panhold_crossings.toml pfd_cp --corner C -j 1``, on the schematic:

========== ================= ============ ==============
Corner     pfd_reset_delay   pump_current pump_dead_zone
========== ================= ============ ==============
tt         215 ps            22.3 uA      2.76 ns
ss         309 ps            21.8 uA      1.94 ns
ff         160 ps            22.3 uA      1.86 ns
ss_cold    302 ps            21.0 uA      1.50 ns
ff_hot_low 198 ps            22.3 uA      2.66 ns
ss_rc_low  309 ps            21.8 uA      1.94 ns
ff_rc_high 160 ps            22.3 uA      1.86 ns
========== ================= ============ ==============

Open
----

- The dead zone now spans 1.50 to 2.76 ns over the corners and crossings. No row bounds it from
  above, but the helper leaves up to that much phase error at hand-over.
- The pump is still fed from ideal 10 uA references in this bench, so it does not follow the bias
  current's resistor corner.
