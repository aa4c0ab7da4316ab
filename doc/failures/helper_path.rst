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
