Hold buffer
===========

Slow isolation switch
---------------------

A minimum-size isolation switch with a 200 fF filter on ``vfine`` settled to 1% in 6.4 ns, because
the switch resistance with the follower's gate was too slow. A W = 1.5 um switch and a 50 fF filter
settle in 2.35 ns at tt, at the cost of a 4.5 mV disturbance on ``vfine`` (1.5 mV before).

Settling at ss
--------------

At ss the first cut settled to 1% in 3.42 ns. The slow part is the follower's output, its output
resistance at 5 uA against the filter and the source junctions on ``vfine``. The gate side is not
the limit: a wider isolation switch (W = 3 um) made it 3.87 ns, and doubling both the follower and
its current made it 4.53 ns through the larger gate and junction capacitance.

We now bias the follower at 10 uA (a unit device) and use a 32 fF filter. Settling is 2.15, 2.68 and
0.90 ns at tt, ss and ff, and A_SF is 0.869, 0.860 and 0.877. Two costs remain:

- ``vfine`` sits about 30 mV lower, 0.411 V at tt and 0.432 V at ss for 0.9 V in.
- The peak disturbance on ``vfine`` in the hold bench rises from 4.5 to 7.6 mV at tt and to 10.8 mV
  at ff. The filter passes the same charge, so the phase kick the ring integrates from it does not
  change to first order, but the peak is larger.

Open
----

- ``vfine`` at 0.41 to 0.43 V stays below the 0.5 V aim. With the body at VSS only a wide
  weak-inversion lvt device moves it.
