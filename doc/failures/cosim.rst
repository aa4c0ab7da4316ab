Schedule logic in d_cosim
=========================

Missing compiled logic runs silently
------------------------------------

When the ``.vvp`` file is missing, ngspice only warns ("Unable to open input file", then an input
count mismatch), runs with every gain code at 0 and exits 0. The loop bench compiles the logic into its
own run folder and fails when the gain code never leaves 0.

Icarus version
--------------

Debian's ``/usr/bin/iverilog`` is 12.0, and ngspice's ``libvvp`` stops on its output ("VVP input file
12.0 can not be run with run time version 13.0"). The build uses the ``iverilog`` first on PATH
(13.0).

Other traps
-----------

- ngspice lowers the case of the ``sim_args`` path, so the cell takes a lower-case relative path.
- A second ``ivlng`` instance in one run crashes ngspice, so a deck holds the logic cell once.
- d_cosim, ``adc_bridge`` and ``dac_bridge`` each default to a 1 ns delay. The cell sets every delay.
