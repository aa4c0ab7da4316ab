Divider and PFD
===============

Undriven flip-flop input
------------------------

In the first ``tspc23`` the second and third flip-flops read a net that nothing drove, because the
inverter's output carried another name. The second stage stuck and the chain stopped. Those inputs now
take the inverter's output.

Dead zone short by the reset overlap
------------------------------------

With four delay cells the dead zone was only about 0.93 ns, because the PFD's reset overlap (about
0.45 ns) eats into the delay. A fifth ``dlygate4sd3_1`` brings it to about 1.3 ns at tt
(``signoff sim signoff/panhold.toml pfd_cp --corner tt``, schematic).

Bench measures
--------------

Measures inside ``.control`` cannot use ``{vdd}``, so they are ``.meas`` cards. A window that asked
for the 140th clock edge of a run with 137 edges failed, so the measure now runs from edge 20 to 120.

Sweep decks without saves
-------------------------

A 24-divider sweep without ``.save`` grew past 4.5 GB and was abandoned. Sweeps save their outputs
only.

Dead zone short at ss
---------------------

With five ``dlygate4sd3_1`` cells the dead zone was 1.28 ns at tt and only 0.76 ns at ss
(``signoff sim signoff/panhold.toml pfd_cp --corner ss``). These delay cells are faster at ss and
125 C than at tt (1.52 ns against 1.90 ns for five), while the reset path is slower (309 ps against
216 ps), so the two trends add. Eight cells give 1.64 ns at ss and 2.43 ns at tt.

The first dead-zone figure came from the charge at a 2 ns error alone. The bench now takes the
charge at 3 and 3.5 ns of error, both outside the dead zone, and reads the pump current from the
slope and the dead zone from where the line meets zero. A pump edge that shares charge with the
switch node then moves neither figure.

Bench time
----------

The first pump bench ran 8 copies for 130 ns and took 7 minutes at ss. The copies at 0.5 ns and 6 ns
are gone, since the slope gives the pump current, and the charge is taken over the second reference
cycle. It now takes about 100 s a corner.

The divider bench at 1.5 GHz with three dividers for 150 ns took 5.6 minutes at ss. It now runs
55 ns and checks three single periods of each divider.
