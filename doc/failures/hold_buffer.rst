Hold buffer
===========

Slow isolation switch
---------------------

A minimum-size isolation switch with a 200 fF filter on ``vfine`` settled to 1% in 6.4 ns, because
the switch resistance with the follower's gate was too slow. A W = 1.5 um switch and a 50 fF filter
settle in 2.35 ns at tt, at the cost of a 4.5 mV disturbance on ``vfine`` (1.5 mV before).

Open at first cut
-----------------

- ``vfine`` sits at 0.44 V for an input of 0.9 V, below the 0.5 V aim. With the body at VSS only a
  wide weak-inversion lvt device moves it, and doubling its width gains about 25 mV.
- Settling at ss is 3.4 ns against 3 ns.
