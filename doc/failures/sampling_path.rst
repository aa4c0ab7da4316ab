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
also lifted the average's copy, which now has 1 pF.

The fixes, in the order they were tried, each on a reduced run of the bench at codes 0, 8, 16, 24 and
31 (sampled gamma as a share of the DC gamma at codes 8, 16, 24 and 31):

- The follower sinks are steered to VDD while clk1 is high, so the copies hold the last sample
  through the reset. Pair B runs at 200 uA into 2.8 kOhm. Still 0.30 to 0.57.
- Pair B gets its own followers (``v1g``, ``vavgg``), so the 150 fF of StrongARM inputs on
  ``v1b`` no longer slow it. 0.45, 0.80, 0.78 and 0.78.
- The DAC switches move from between the resistor halves to ``gs1``. Between the halves, the
  switch gate capacitance formed a 100 to 200 ps RC with the resistor in every branch of bits 0 to
  3. 0.74, 0.88, 0.87 and 0.87.
- The ``v1g`` follower is doubled (native W = 40 um, 600 uA sink). 0.72, 0.88, 0.88 and 0.83.
- With ``v1`` from a source, as in the W0 and DC-gain runs, the follower kept pulling ``v1g`` up while
  its sink was steered away, so ``v1g`` came back from above at every close and ``th`` differed from
  ``th0`` at ``v1 = vavg`` by a code-dependent amount. The followers on ``v1`` now also lose their
  drain while clk1 is high, through a PMOS switch, and hold exactly.
- Those switch gates loaded clk1 with about 70 fF. On the NOR2_2 of the first cut, clk1 then rose
  over 1 ns and never reached VDD, and sampler 1's gain fell to 0.03 V/rad. Both closes now come
  from a NOR2_4, and clk2 carries dummy gates of the same size, so both sampler clocks keep the same
  edges.

The sampled gamma still falls about 12% short of the DC gamma, because ``v1g`` and ``th`` are not
fully settled 0.7 ns after the first close at 1 GHz. With ``1 - gamma`` near 0.1 at the top codes,
this is far outside the 20% of ``sample_gain_law``. The next step is a shorter trip delay (now
290 ps), which moves the crossing later in the same period, or a held copy of ``v1`` that is taken
once the first sample has settled.

Averager share phase
--------------------

The first cut shared the sampling capacitors onto ``vavg`` from the reference edge until ``t0``. The
coarse delay at code 8 leaves that phase only a few hundred picoseconds, so the 125 fF fast-mode
capacitor moved ``vavg`` by about an eighth of what it should, and the base-delay bench measured time
constants of 91 cycles normally and 32 cycles in fast mode. The share phase now runs from 0.3 ns
after the second close until the reference falls, after the schedule comparators have decided on
their strobe, and the fast-mode switches are twice as wide.

State of the second cut
-----------------------

The figures below are from the bench at tt with the ring of the low-Vt redesign (``sample_gain`` and
``base_delay``). They are not met, and both ``sample_gain`` rows stay on the pending list.

- Sampler 2's gain came out at 1.36 V/rad against 0.54 V/rad for sampler 1 in the last run, after the
  clock NOR was changed, where the reduced runs before had 0.59 and 0.53 V/rad. This is not
  explained yet, and it takes the law to 1439% at that run. The same run failed the bench's own
  check of the replica edge (6.61 V/ns against the ring's 5.88 V/ns, 10% allowed), because the
  edge-train constants were set for the earlier ring, so the bench printed no figures. The figures
  here were computed from that run's data with the check set to 20%.
- Its DC gamma rises from 0.08 to 0.98 but falls at 6 codes, and the largest is below 1.
- The W0 run alternates ``vavg`` between ``vmid - 50 mV`` and ``vmid + 50 mV`` every cycle, with
  ``v1 = vavg``. Because ``v1g`` now holds the previous cycle through clk1, it has to move 100 mV
  after every first close, and the second close spread 35 ps (low level) and 55 ps (high level) over
  the codes. The same incomplete settling of ``v1g`` and ``th`` within 0.7 ns at 1 GHz is what keeps
  the sampled gamma about 12% below the DC gamma.
- The second close's base delay runs about 3% of the period longer than the ring, so one trim code
  cannot hold it within 30 ps at both N = 10 and N = 20 (52 ps worst at tt, 48 ps at ff, before the
  fixed offset on ``s1a`` was raised to 15 units). The load of the shared fine-bias copy and the
  node swing of the running ring are the suspects.
- The averager meets both time constants (94 and 7.5 cycles at tt, 99 and 7.7 cycles at ff).


Track switch tracking time constant
-----------------------------------

The ``sampler`` bench read the hold node's lag at fixed levels of 0.48, 0.9 and 1.32 V. At ss the
ramp did not reach 1.32 V before the close, so the bench failed there. The levels are now vmid and
vmid +- 0.42 V, with vmid read as half the supply, and the windows close 1 ns after the ring edge.

The lag is largest at vmid, where both halves of the gate have the least overdrive: 27.9 ps at tt and
47.1 ps at ss, against 25 ps (31.4 ps at tt is the worst level, vmid + 0.42 V). Widening the switch
and its dummies by 1.5 (NMOS 24 um, PMOS 72 um) brought ss only to 39.8 ps, because the added
junctions load the hold node and the gate drivers were left at their size, and it moved the
linearity figure at ss from 1.6% to 12%. It was dropped.

Two more attempts were run at ss (``signoff sim signoff/panhold.toml sampler --corner ss``,
schematic, each on a copy of the sampler with the change). The committed sampler gives 47.1 ps at
vmid there, with K_SSPD 0.513 V/rad and 1.5% linearity.

- The NMOS half doubled to 32 um with its dummy at 16 um, and the driver of its gate 1.5 times as
  wide. The lag at vmid fell to 31.7 ps (11.6 ps at vmid - 0.42 V), but the ramp then no longer
  reached vmid + 0.42 V before the close and the bench stopped at that level. Near the top the ramp
  source runs out of headroom, and the wider switch adds capacitance to the ramp node.
- The same with the PMOS half and its dummy on ``pfet_01v8_lvt`` at L = 0.35 um, and its gate driver
  twice as wide. The lag at vmid was 32.1 ps, no better than the first, and the bench stopped at
  the same level.

Neither was kept. The lag at vmid comes down only with a wider NMOS half, and that needs a ramp
source with more headroom (or more current) so that the ramp still crosses vmid + 0.42 V at ss,
which moves K_SSPD. The row ``sampler_tracking`` stays open at 47.1 ps (ss) after three attempts.

A fourth attempt was made on the latched and cascoded ramp described under Linear range of the
sampler, where the ramp reaches 1.7 V and the reach no longer limits the switch. With the NMOS half at 48 um, the
PMOS half at 96 um, both gate drivers doubled and ``XPD`` at 96 um, the lag at ss came to 28.9 ps at
vmid (10.5 ps at vmid - 0.42 V, 28.3 ps at vmid + 0.42 V). The same copy with ``XPD`` at 48 um gave
24.0 ps as the worst level at tt, but at ss its tracking run stopped, because the hold node, left
at 1.7 V by the previous window, was not reset before the ramp passed vmid - 0.42 V. At ss the
larger switch and reset device load the ramp node, so K_SSPD fell to 0.214 V/rad, the memory rose
to 7.5% and the linearity figure to 16.6%. It was not kept, and the row stays at 47.1 ps (ss).

Linear range of the sampler
---------------------------

The ``sampler`` bench now sweeps the close over 33 windows, 19 ps apart and within 304 ps of the
centre, and ``benches/sampler_range.py`` takes the linear range from that sweep. The lock point is
where the held value crosses vmid, and its slope is fitted over the windows within 50 ps of it.
Each side ends where a held value first leaves the line through the lock point by more than 5% of
the line's own excursion, interpolated between windows. The row ``sampler_linear_range`` takes the
smaller side against 143 ps. The committed sampler gives the following (``signoff sim
signoff/panhold.toml sampler``, schematic, one run a corner).

.. list-table::
   :header-rows: 1

   * - corner
     - K_SSPD (V/rad)
     - below the lock (ps)
     - above the lock (ps)
     - ``tau_ps``
   * - tt
     - 0.549
     - 63.1
     - 107.6
     - 29.8
   * - ss
     - 0.513
     - 60.6
     - 119.5
     - 47.1
   * - ff
     - 0.710
     - 50.1
     - 70.1
     - 24.6

K_SSPD at ff is already above the 0.7 V/rad bound, so a longer range cannot be bought with a
steeper ramp. We tried the changes below, each on a copy of the sampler in the bench deck under the
corner header that signoff writes (schematic, tt unless stated). None was kept.

.. list-table::
   :header-rows: 1

   * - change
     - K_SSPD (V/rad)
     - below, above (ps)
     - what broke
   * - ramp source at L = 0.5 um (``XCS`` 384 um, diode 8 um)
     - 0.635
     - 243, 71.4
     - the current holds better and K_SSPD rises
   * - as above with 64 um steering devices and ``XCS`` at 288 um
     - 0.443 (ss 0.735)
     - 172, 92.3 (ss 52.4, 50.2)
     - a step of up to 185 mV in the held value at ss
   * - source steered to the dump outside the window as well
     - none
     - none
     - the ramp stops on the replica's fall below 1.2 V and the tracking run stops
   * - start latched until the window closes, running source, hvt steering
     - 0.384
     - 57.5, 83.1
     - slope halves above about 1.05 V
   * - fixed-bias cascode at about 0.45 V in place of the steering pair
     - 0.413
     - 60.1, 50.7
     - S-shape of the held value around vmid
   * - as above with the NMOS half at 48 um and ``XPD`` at 48 um
     - 0.334
     - over 290, 51.2
     - late windows leave part of the previous sample

The causes, as far as we have them:

- The steering follows ``rb`` both ways, so the ramp runs from about 230 ps after p1 rises until p1
  falls, about 650 ps after the edge at tt and 1 GHz. Holding the line 143 ps above the lock point
  then needs S near 4 V/ns (K_SSPD near 0.63 at tt), which the bound at ff rules out. A start that
  is latched until the window closes removes this limit, and the ramp then reaches 1.7 V. The latch
  is armed by clk while ``rb`` is low, so a window that opens during the previous high phase waits
  for the next edge.
- ``XPI`` with its gate at 0 V is the source's cascode only while o stays below about 1.05 V at tt.
  Above that ``cs`` follows o, the 0.2 pF or so on the source's drain joins the ramp node, and the
  slope drops by about half. With a cascode gate at about 0.45 V, taken from a copy of the bias
  current into an xhigh_po resistor, the held value rose without a knee up to 1.35 V (44 to 54 mV a
  19 ps step).
- With the source off between windows, ``cs`` rests at VDD. When the window opens shortly before the
  edge, that charge lands on o, which gave the 185 mV step. The same swing of ``cs`` pulls ``pbr``
  about 40 mV below its DC value in the committed sampler at tt (0.641 V in a transient with a
  1.5 ns window every 5 ns, against 0.681 V at DC), so the bench's ramp current runs above the DC
  copy in the delay line.
- The hold node lags the ramp by S times the switch's lag, and that lag peaks near vmid (12, 28 and
  30 ps at tt). The held slope therefore dips below vmid and rises above it, and this S-shape around
  the lock point ends the low side near 60 ps in the latched attempts that keep the committed
  switch. With the NMOS half at 48 um the lag at vmid falls to 13.7 ps and the low side holds past
  the sweep's end, but the lag at vmid + 0.42 V is then 37.7 ps and the high side rises instead.
- The hold node is reset through the switch and ``XPD`` between the window's opening and the ramp's
  start. When that gap is under about 150 ps, part of the previous sample survives (memory up to
  7.5%), which breaks the high side of the sweep and, at ss, stopped the tracking run.

The row ``sampler_linear_range`` stays open at 50.1 ps (ff). The next attempt combines the latched
start and the fixed-bias cascode with a switch whose lag is small and flat over vmid +- 0.45 V, a
reset of the hold node that does not depend on when the window opens, and K_SSPD near 0.45 V/rad at
tt so that ff stays below 0.7 V/rad. A source that runs between windows draws about 0.8 mA a sampler
all the time, about 1.4 mW each at tt, which the loop's power row has to carry.

The committed sampler circuit is unchanged, so S stays 3.45, 3.22 and 4.46 V/ns at tt, ss and ff
and the delay line's copy of the ramp bias needs no change. The ``sample_gain`` bench at tt
(schematic) gives the same figures as before (``sample_gain_law`` 337.8%, ``w0_across_codes``
26.9 ps, ``gamma_max`` 0.996, 12 codes that fall).

Netlist that the loop runs
--------------------------

The closed loop was run at tt and ss on the second cut as it stood before the follower hold with
drain switches, the NOR2_4 clock gates, the averager share after the second close and the
re-centred base trim. That cut locks at tt (0.014 rad) and settles from π/4 in 3 cycles. The later
changes above were measured only on the ``sample_gain`` and ``base_delay`` benches, where sampler
2's gain came out 2.5 times sampler 1's in the last run. They stay out of the netlist until a loop
run has them, so ``spice/delay_line.spice`` is the earlier cut and the notes above that follow it
describe attempts, not the committed circuit. The averager's share phase is the exception (see
Averager share phase on the committed cut).

Base trim against the loop's lock point
---------------------------------------

In the sign-off run the loop bench ended its base trim at code 0, the end of the range, at tt and ff,
while the ``base_delay`` bench met its row at every corner. The two do not look for the same point.
The bench times the closes with ``v1`` and ``vavg`` from sources, and its best code puts the second
close one ring period after the first. The loop's lock search picks the code at which sampler 2's
held value meets sampler 1's. We ran that search alone (``find_lock`` of the loop bench, schematic,
at the band and ``vint`` that the loop bench found at each corner) and recorded the closes of its
last run at 5 ps steps. At tt and code 0 the closes came 4.0 ps short of one period in the loop and
0.1 ps short in the bench, so the clocks agree. The held values do not: ``v1`` was 98 mV below
``v2``.

The difference is sampler 1's read-out:

- Its hold node carries the gates of the three followers (``v1g``, ``v1b`` and the averager's OTA),
  so its ramp is slower (3.7 V/ns against 4.1 V/ns on the hold node at tt).
- When clk1 falls, the follower sinks come back on and pull ``v1g`` and ``v1b`` down, and after the
  switch has opened this kicks ``v1`` down by about 45 mV through the follower gates.

So ``v2`` meets ``v1`` only with the second close about 30 ps earlier than one period, at every
corner. The old trim could not reach that point at tt and ff, because its fixed offset (5.8 units
of capacitance on ``s1a``) and its 1-unit step both scale with the starved stage's delay, which is
twice as long at ss as at tt. The results of the lock search on the old trim are below. Codes are
given in old units, where the loop's point lies outside the range 0 to 7 at tt and ff.

.. list-table::
   :header-rows: 1

   * -
     - tt
     - ss
     - ff
   * - one trim unit on ``r3`` (ps)
     - 7.2
     - 14.4
     - 4.7
   * - closes at code 0 against one period (ps)
     - −4.0
     - −49.7
     - +14.4
   * - closes where ``v2`` meets ``v1`` (ps)
     - −33
     - −28
     - −27
   * - that point in old codes
     - −4.0
     - +1.5
     - −8.7

Between the corners that point spans 10 old units. The trim now steps 3 units a code (caps of 3, 6
and 12 units on ``r3``), and the fixed capacitance on ``s1a`` is 22 units. A first try with 2 units
a code and 16 fixed units put the loop's point at code 2.2 at tt and 5.5 at ss, and a projection
from the old-trim figures put ff near code 0, so the step was raised to 3 units.

The new trim was measured with the same lock search and with the ``base_delay`` bench
(``signoff sim signoff/panhold.toml base_delay --corner CORNER``, schematic). The lock search's
point is where ``v1 - v2`` at lock crosses zero between its codes 0 and 4, and the code it picks is
the nearest.

.. list-table::
   :header-rows: 1

   * -
     - tt
     - ss
     - ff
   * - lock search: point, code picked
     - 3.1, 3
     - 5.3, 5
     - 1.6, 2
   * - lock search: ``v1 - v2`` at that code (mV)
     - +17
     - +44
     - −22
   * - lock search: trim step (ps at sampler 1's slope)
     - 17.1
     - 44.1
     - 13.5
   * - ``base_delay``: code, worst error over N (ps)
     - 6, 9.6
     - 6, 26.6
     - 5, 2.1
   * - ``base_delay``: step at N = 20 (ps)
     - 19.9
     - 36.3
     - 9.7

The loop's point lies at least 1.6 codes from either end at every corner. The bench's own best code
lies two to three codes above the loop's, because it times the closes and not the held values. At
ss the spread over N leaves the bench 26.6 ps against its 30 ps limit (20.2 ps on the old trim).

The base-delay bench changed its trim code every reference cycle. A trim capacitor whose switch has
just opened still loads ``r3`` in the next cycle, so the bench's table was not monotonic (at tt and
N = 20 on the old trim: −0.1, −7.4, +4.7 and +7.5 ps for codes 0 to 3). It now holds each code for
two cycles and reads the second. On the new trim the first cycle after a bit is released runs up to
36 ps long (tt, N = 10, code 0 after code 4), and the second cycles step evenly.

Averager share phase on the committed cut
-----------------------------------------

The committed cut shared the sampling capacitors onto ``vavg`` from the reference edge until ``t0``,
and the sign-off run gave 142 and 55.9 cycles at tt, 257 and 59.6 cycles at ss, and 113 and 32.4
cycles at ff (normal and fast mode, against 80 to 125 and 6 to 10). The later cut shared from just
after the second close until the reference falls, with an 8 fF sampling capacitor and fast-mode
switches twice as wide. It took the start of that phase from the trip comparator's output inside the
ramp, which needs a new port on the ramp, so the averager now makes its own start from nodes that
the delay line already has. The attempts are below.

The time constants come from the averager run of the ``base_delay`` bench alone (``run_average`` of
that bench's script, schematic, delay code 8, band 1 and ``vint`` 0.95 V, with the corner's own
header). On the committed cut this run gives 142.1 and 55.9 cycles at tt, the same as the sign-off
run.

.. list-table::
   :header-rows: 1

   * - attempt
     - tt
     - ss
     - ff
   * - committed cut, share from the reference edge until ``t0`` (normal, fast)
     - 142, 55.9
     - 257, 59.6
     - 113, 32.4
   * - 1: start from ``clk2`` and ``l5``, ``XCS`` 1.8 um square
     - 93.7, 7.50
     - 89.1, 7.27
     - 98.5, 7.63
   * - 2: as 1, ``XCS`` 1.7 um square
     - 101.3, 7.54
     - 96.3, 7.30
     - 106.5, 7.67
   * - 3: start from ``l5`` through a starved delay, ``XCS`` 1.7 um square
     - 101.3, 7.54
     - 96.0, 7.33
     - 105.9, 7.66

Attempts 1 and 2 started the share from ``clk2`` through two inverters, because once the chain has
fired ``clk2`` is low only after its close. ``l5`` (the unused output of the load stage on ``r5``)
through two inverters kept ``ph2`` low while the window opens, and ``clk1`` carried a dummy inverter
of the same size. Attempt 1 met both rows at every corner but left ss only 9 cycles above 80, so
attempt 2 cut the sampling capacitor to 1.7 um square, which centres the normal time constant in its
range. Fast mode hardly moves, because the 125 fF capacitor sets it.

Attempt 2 met both rows at every corner, and the ``base_delay`` bench on it (``signoff sim
signoff/panhold.toml base_delay --corner tt``, schematic) gave 101.3 and 7.54 cycles and a base
delay error of 10.6 ps (9.6 ps in the sign-off run). The ``sample_gain`` bench at tt (``signoff sim
signoff/panhold.toml sample_gain --corner tt``, schematic) moved, however. The sign-off run and
attempt 2 compare as follows.

.. list-table::
   :header-rows: 1

   * - figure
     - sign-off run
     - attempt 2
   * - K_SSPD of sampler 2 and sampler 1 (V/rad)
     - 0.596, 0.577
     - 0.622, 0.589
   * - ``s1_v_ns``, ``s2_v_ns``
     - 3.628, 3.499
     - 3.702, 3.509
   * - ``t2_minus_t1_ns``
     - 0.9485
     - 0.9410
   * - ``sample_gain_law`` (%)
     - 229
     - 379
   * - ``sample_gain_offset`` (%)
     - 122
     - 286
   * - ``w0_across_codes`` (ps)
     - 31.3
     - 34.0
   * - ``gamma_below_one``, largest gamma
     - 0.874
     - 0.913
   * - ``gamma_monotonic``, codes that fall
     - 11
     - 8
   * - ``gamma_tracking_step``
     - 0.0726
     - 0.0744

In the probe and gain runs of the two (every cycle after the first two), the rises of ``clk1`` and
``clk2`` came 11 to 21 ps and 6 to 18 ps later, the closes moved by -10 to +4 ps, and the held values
by up to 28 mV. The inverters on ``clk1`` and ``clk2`` are the only load that attempt 2 adds to
either clock, so attempt 3 takes no signal from them. It inverts ``l5`` and delays it with a copy
of the coarse delay's starved stage (10 uA from ``nbias`` into about 30 fF). The phases of attempt
3, from the same averager runs, are below.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - ``ph2`` rises after ``clk2`` falls (ns)
     - 2.78 to 3.15
     - 2.60 to 2.91
     - 2.82 to 3.17
   * - ``ph2`` rises after ``l5`` falls (ns)
     - 3.65
     - 3.66
     - 3.43
   * - ``ph2`` length at delay code 8 (ns)
     - 4.24
     - 3.11
     - 4.89
   * - ``ph2`` falls before ``ph1`` rises (ps)
     - 289
     - 378
     - 230

The starved delay follows ``nbias``, so it stays near 3.5 ns at every corner. Fast mode needs about
1 ns of ``ph2`` to settle, and the shortest phase (ss) leaves 2 ns more. On a slower ring (N = 10)
the chain fires about 0.8 ns later and ``ph2`` is shorter by as much. This has not been simulated.
The schedule comparators strobe on the fall of ``clk2`` and, with 1 mV across them, take 3.8 ns at tt
to decide. Attempt 3 starts the share about 3 ns after that strobe, where attempts 1 and 2 started
it after 0.1 to 0.3 ns and moved ``vavgb`` while any slow decision was still open.

The ``sample_gain`` bench on attempt 3 (``signoff sim signoff/panhold.toml sample_gain --corner
tt``, schematic) still moved from the sign-off run:

.. list-table::
   :header-rows: 1

   * - figure
     - sign-off run
     - attempt 3
   * - K_SSPD of sampler 2 and sampler 1 (V/rad)
     - 0.596, 0.577
     - 0.588, 0.562
   * - ``s1_v_ns``, ``s2_v_ns``
     - 3.628, 3.499
     - 3.529, 3.513
   * - ``t2_minus_t1_ns``
     - 0.9485
     - 0.9416
   * - ``sample_gain_law`` (%)
     - 229
     - 332
   * - ``sample_gain_offset`` (%)
     - 122
     - 292
   * - ``w0_across_codes`` (ps)
     - 31.3
     - 31.9
   * - ``gamma_below_one``, largest gamma
     - 0.874
     - 0.908
   * - ``gamma_monotonic``, codes that fall
     - 11
     - 11
   * - ``gamma_tracking_step``
     - 0.0726
     - 0.0859

In its gain runs the clock rises now stay within -2 to +6 ps of the sign-off run, but the closes
still move by -4 to +4 ps from cycle to cycle and the held values by up to 14 mV. Sampler 1's slope
came out 2% above the sign-off run in attempt 2 and 3% below it in attempt 3. The measured cycles
are paced at about 20 ps (``FINE_HZ``), where the notes on the time step above saw the DC gamma of
one code scatter by 0.1. Our reading is that any change in the delay line moves these figures by
that much, but this has not been shown. The next step is a rerun of the committed cut and of attempt
3 with the cycles paced at 10 ps, which tells a change of the circuit from the bench's own scatter.
The ``base_delay`` bench on attempt 3 (``signoff sim signoff/panhold.toml base_delay --corner tt``,
schematic) gave 101.3 and 7.54 cycles, both met, and a base delay error of 10.2 ps at trim code 6.
At ss (``--corner ss``) it gave 96.0 and 7.33 cycles and 25.1 ps at code 6 (26.7 ps in the sign-off
run). It has not been run at ff, and the closed loop has not been run on attempt 3.

Replica edge of the sample gain bench
-------------------------------------

The ``sample_gain`` bench stopped at tt and ss because its replica p1 rose at 6.62 V/ns against the
ring's 5.88 V/ns (tt). Slower edges of the pulse train did not help much (6.50 V/ns with a 280 ps
fall), and a third ring stage in front of p3 gave the right slope but a p1 period that wandered by
3 ps within each burst, which fails the bench's period check. p1 rises on the fall of p3, which in
the ring is a starved pull-down, so the bench now fits the pulse's fall time at its corner from two
short runs of the replica alone (250 and 500 ps), keeping the fall's midpoint. At tt this gave a
342 ps fall and a replica slope of 6.05 V/ns against 5.88 V/ns.

The bench then ran to the end at tt on the new base trim (``signoff sim signoff/panhold.toml
sample_gain --corner tt``, schematic):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - limit
   * - K_SSPD of sampler 2 and sampler 1 (V/rad)
     - 0.603, 0.583
     -
   * - ``sample_gain_law``, largest error over the codes (%)
     - 214
     - 20
   * - ``sample_gain_offset`` (%)
     - 180
     - 20
   * - ``w0_across_codes`` (ps)
     - 32.2
     - 5
   * - ``gamma_below_one``, largest gamma
     - 0.882
     - 1
   * - ``gamma_monotonic``, codes that fall
     - 11
     - 0
   * - ``gamma_tracking_step``
     - 0.103
     - 0.02

The two samplers' gains agree within 4% on this cut, so the 1.36 against 0.54 V/rad of the later
cut was not seen here. The misses of the law and the gamma rows have not been analysed beyond these
figures. The run took 16 minutes on two threads
and about 29 CPU minutes (gain runs 4.9 minutes each, the DC slope run 8.7, W0 4.5, offset 4.5,
the probe 1.6), against a goal of 10. It has not been cut down yet. The measured cycles are paced
at 20 ps and the pulse bursts add about 22 time points a nanosecond, so shorter bursts and fewer
warm-up cycles are the first candidates.

At ss the bench (``signoff sim signoff/panhold.toml sample_gain --corner ss``, schematic, fitted fall
241 ps, replica 5.91 V/ns against the ring's 5.47 V/ns) stopped in its gamma step figure, because
no gain code reaches gamma 0.62 (the largest is 0.393). A missing tracking range is now reported as
that row unmeasured, while the other rows get their figures, and a jump across the range counts as
the tracking step. The ss figures below were computed from that run's own data with the changed
figure code, without a new simulation.

.. list-table::
   :header-rows: 1

   * - figure
     - ss
     - limit
   * - K_SSPD of sampler 2 and sampler 1 (V/rad)
     - 0.474, 0.322
     -
   * - ``sample_gain_law`` (%)
     - 40.1
     - 20
   * - ``sample_gain_offset`` (%)
     - 48.0
     - 20
   * - ``w0_across_codes`` (ps)
     - 28.9
     - 5
   * - ``gamma_below_one``, largest gamma
     - 0.393
     - 1
   * - ``gamma_monotonic``, codes that fall
     - 11
     - 0
   * - ``gamma_tracking_step``
     - not measured
     - 0.02

At ss sampler 1's slope is 2.02 V/ns against 2.92 V/ns for sampler 2, so its gain is 32% lower,
where at tt the two agree within 4%. The DC gamma is taken on sampler 1's slope, which is one reason
why it stays below 0.4 at ss.

At ff the bench ran to the end (``signoff sim signoff/panhold.toml sample_gain --corner ff``,
schematic, fitted fall 367 ps, replica 6.12 V/ns against the ring's 5.98 V/ns) in about 13 minutes
on two threads.

.. list-table::
   :header-rows: 1

   * - figure
     - ff
     - limit
   * - K_SSPD of sampler 2 and sampler 1 (V/rad)
     - 0.840, 0.760
     -
   * - ``sample_gain_law`` (%)
     - 266
     - 20
   * - ``sample_gain_offset`` (%)
     - 284
     - 20
   * - ``w0_across_codes`` (ps)
     - 25.7
     - 5
   * - ``gamma_below_one``, largest gamma
     - 1.051
     - 1
   * - ``gamma_monotonic``, codes that fall
     - 6
     - 0
   * - ``gamma_tracking_step``
     - 0.069
     - 0.02

The gain runs hold the base trim at code 4. On the new trim that puts the zero phase away from
the lock point (``v1`` 0.97 V and ``v2`` 0.70 V at ss, 0.96 V and 0.82 V at tt), so the next run
should hold each corner's lock code (3 at tt, 5 at ss, 2 at ff) before the law is judged again.

Gain per code at ss on the new base trim
----------------------------------------

The parameter tables made by ``make params`` on the new base trim (the model bench's own block
measurements, schematic) show the gain pair nearly without effect at ss. The sample gain falls only
from 0.52 to 0.32 V/rad over the 32 codes, where the tables made on the earlier trim fell from 0.57 to
0.03 V/rad, so gamma reaches only 0.23 at code 15 and about 0.38 at code 31. The ``sample_gain``
bench saw the same at ss (largest gamma 0.393). At tt and ff the gain per code is close to the
earlier tables. The 22 fixed units on ``s1a`` delay the second ramp by about 14 ps a unit at ss,
twice as much as at tt, and our suspicion is that the second close then meets the end of its window
(``w2`` from the chain's fourth stage) rather than the ramp's crossing of ``th``. This has not been
probed yet. With these tables the reset table is unstable at ss (largest pole 1.89 over the bands),
and the loop bench finds no tracking code at ss.

The probe disproved that suspicion. We reran the ``slope`` run of the sign-off ``sample_gain`` bench
at ss (schematic, base trim code 4) with ``w2``, the trip output of the second ramp and the gain
pair's nodes saved. At every gain code ``clk2`` falls 75 ps after the trip output rises, and ``w2``
stays high until after the close, so the ramp's crossing of ``th`` sets the second close. The gain
pair itself is the cause. A DC sweep of ``v1`` by ±0.1 V around ``vavg`` on the delay line alone
gives these slopes of ``th`` against ``v1g`` at code 31.

.. list-table::
   :header-rows: 1

   * - corner
     - ``th`` (V)
     - V_DS of ``XGB1`` (V)
     - d``th``/d``v1g`` at code 31
   * - tt
     - 1.243
     - 0.340
     - 0.465
   * - ss (1.71 V, 125 C)
     - 1.016
     - 0.104
     - 0.209
   * - ff
     - 1.445
     - 0.526
     - 0.495

At ss the tails give 242 uA, the loads are high-resistance and VDD is 1.71 V, so ``th`` sits 0.69 V
below VDD. The sources of pair B follow ``v1g`` (0.94 V) to 0.91 V, which leaves the native pair
0.10 V of V_DS against a V_DSAT of 0.18 V. In triode its g_m is small beside the degeneration's
conductance, and the gain stops following the code. The tables made on the earlier trim had ``v1``
lower at the lock point, and so more headroom.

Fix: the three tails of pair B (``XGT0``, ``XGT1``, ``XGT2``) go from W = 40 to 28 um (140 uA at
tt). The same DC sweep then gives the following.

.. list-table::
   :header-rows: 1

   * - corner
     - ``th`` (V)
     - V_DS of ``XGB1`` (V)
     - d``th``/d``v1g`` at codes 15, 16, 31
   * - tt
     - 1.409
     - 0.467
     - 0.332, 0.344, 0.463
   * - ss (1.71 V, 125 C)
     - 1.223
     - 0.236
     - 0.305, 0.320, 0.423
   * - ff
     - 1.578
     - 0.632
     - 0.359, 0.372, 0.507
   * - ss, -40 C, 1.71 V
     - 1.376
     - 0.568
     - 0.358, 0.372, 0.509

At ss the slope still falls from 0.431 to 0.393 over the ±0.1 V sweep at code 31, so a lock point
with ``v1`` much above 1 V would again cost gain there. ``th`` and ``th0`` rise together, so both
closes move about 100 ps earlier and ``t2 - t1`` keeps its value.

Settling of pair B before the second close
------------------------------------------

With the tails at 28 um the ``sample_gain`` bench at ss (``signoff sim signoff/panhold.toml
sample_gain --corner ss``, schematic) still gave a largest sampled gamma of 0.49, and the tables of
``make params`` 0.50. The DC gamma of the ``slope`` run was 0.46, but that run was wrong in its own
way. With ``v1`` from a source and the ``v1g`` sink steered to VDD while clk1 is high, the native
follower charged ``v1g`` up to ``v1`` + 0.2 V, and the sink pulled it back only after clk1 fell, with
an undershoot to 0.81 V that lasted until the second ramp crossed ``th``.

The ``v1g`` sink is now always on, so ``v1g`` follows sampler 1 through its reset and its ramp. The
``slope`` run at ss then gives a DC gamma of 0.78 at code 31, but the sampled gamma stays at 0.53
(``sample_gain_law`` 115%). We saved the pair's nodes in the bench's ``gain0`` run at ss to see why.
Sampler 1's hold node still rises for 300 ps after clk1 crosses VDD/2, and the second ramp crosses
``th`` 650 ps after it. While ``v1g`` sits near 0 V during the reset, ``XGB1`` is off and its tail
pulls ``gs1`` down by 0.3 V. ``gs1`` then returns with a time constant of about 500 ps, and at code
30 ``th`` has moved only 52% of its settled step when the ramp crosses it.

We tried four changes on copies of that run (ss, code 30, settled step of ``th`` 64 to 66 mV).

.. list-table::
   :header-rows: 1

   * - change
     - step of ``th`` at the crossing (mV)
     - d(t2 - t1)/dv1 (ps/V)
   * - ``v1g`` sink always on
     - 34
     - -180
   * - as above, with half the load, twice the DAC conductance and twice the tail current
     - 41
     - -199
   * - transmission gate from the follower to ``v1g``, open while clk1 is high
     - 4
     - -81
   * - follower drain switched off while clk1 is high
     - none, ``v1g`` fell to 0.39 V
     - -32
   * - ``v1g`` sink always on, ``XGT1`` steered to VDD while clk1 is high
     - 45
     - -223

The transmission gate failed because the held ``v1g`` pushed charge back through the follower into
sampler 1's hold node, which the sampler's ramp current cannot hold against, so ``v1`` itself moved.
The last change is kept. DC slope at the same code is about -310 ps/V, so the crossing still sees
about 70% of the step. The rest is the pair's differential time constant through the DAC resistors
and the load, which the second row shows only weakly follows the load resistance. The next step is
a faster trip (pair A's first stage takes about 160 ps) or a pair B with less capacitance on its
sources, so that the crossing comes later or the pair settles sooner.

The sample gain bench with this delay line (``signoff sim signoff/panhold.toml sample_gain``,
schematic, one run a corner) gives the following, against the sign-off run before the change.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - ``sample_gain_law`` (%)
     - 208 (229)
     - 98.5 (36.7)
     - 366 (185)
   * - ``sample_gain_offset`` (%)
     - 233 (122)
     - 98.9 (46.0)
     - 115 (218)
   * - ``gamma_below_one``, largest DC gamma
     - 0.981 (0.874)
     - 0.814 (0.387)
     - 1.100 (1.037)
   * - ``w0_across_codes`` (ps)
     - 40.7 (31.3)
     - 41.7 (26.3)
     - 18.1 (25.6)
   * - ``gamma_monotonic``, codes that fall
     - 15 (11)
     - 5 (13)
     - 5 (7)

The parameter tables of the model bench (``MODEL_BLOCKS_ONLY=1 signoff sim signoff/panhold.toml
model``) give a largest sampled gamma of 0.76, 0.65 and 0.88 at tt, ss and ff, where the tables before
the change gave 0.78, 0.38 and 0.90. At ss the gain pair now acts, but 0.65 is still short of the
0.85 to 0.9 that tracking needs at the largest alpha of ss (3.5), and the DC gamma at ff now exceeds
1 by more. Both point at the same next step as above.

Reach of the gain DAC
---------------------

The schedule takes gamma from the sampled gain, ``1 - G(code)/G(0)``, so the ``sample_gain`` bench now
prints that gamma per code and the top code's value as ``gamma_top`` (row ``gamma_reach``, at least
0.85). With the committed cut it was 0.69 at ss in the reduced runs below, where the DC gamma of the
same code was 0.83.

We looked at pair B's nodes in reduced runs of the bench. These use the bench's own band search,
edge fit, phase probe, ``gain0`` and ``slope`` runs on the schematic, at codes 0, 24 and 31 only
(``gain0`` samples 0, 24 and 31), with ``th``, ``th0``, ``v1g``, ``gs1``, ``gs2`` and ``gt1`` saved.
At ss and code 31, ``th`` had moved 51 mV of its 73 mV step when the second ramp crossed it.

- ``gs1`` settles with a time constant of about 250 ps. The native DAC switches put an estimated
  200 fF of channel on it (76 um of W at L = 0.5), more than pair B's own gate.
- While clk1 is high, ``v1g`` follows sampler 1 down to about 0.1 V and ``XGB1`` is off, so ``gs1``
  keeps the level of the previous sample and discharges only through the DAC. After a high sample,
  ``th`` sat up to 70 mV above ``th0`` through the whole window at ss, and the next cycle started
  from there. The bench alternates the sign of the shift every cycle, which is the worst case for
  this memory. In the loop it carries part of the previous cycle's error into the next close.
- The first sample itself is final only about 250 ps after clk1 crosses VDD/2 (sampler 1's switch
  opens late), and the crossing comes about 650 ps after it, so pair B has about 400 ps.

The attempts, each on a copy of the delay line in the reduced run at ss (sampled and DC gamma of
code 31).

.. list-table::
   :header-rows: 1

   * - change
     - sampled gamma
     - DC gamma
   * - committed cut
     - 0.686
     - 0.826
   * - first tail dumped into a native copy of ``XGB2`` on ``vavgg``, so ``gt1`` stays near ``gs1``
     - 0.696
     - 0.827
   * - pair B and its zero-gain copy at W = 20 um instead of 40 um
     - 0.666
     - 0.762
   * - trip comparators at 400 uA with a 10 um PMOS load (trip 30 ps sooner on the ramp alone)
     - 0.680
     - 0.794
   * - the dump copy and a native switch (W = 8 um) from ``gs1`` to ``gs2`` while clk1 is high
     - 0.678
     - 0.828
   * - DAC switches on ``nfet_01v8_lvt`` at L = 0.15 (about a fifth of the gate area)
     - 0.726
     - 0.768
   * - the same with the loads at L = 1.7 um (2.9 kOhm)
     - 0.854
     - 0.943
   * - the same with the loads at L = 1.85 um
     - 0.885
     - 1.064

The source switch left the memory in place because it is too weak against the 140 uA tails, and its
release moved the DC gamma of code 0 to 0.31. With low-Vt switches ``th`` reaches 84% of its step at
the crossing at ss and 95% at tt, and the sampled gamma of code 31 came out at 0.725, 0.726 and 0.765
at tt, ss and ff, against 0.717, 0.686 and 0.847 on the committed cut. The sampled gamma now follows
the corners within 6%. The longer loads then scale the gain. At L = 1.85 um ``th`` at ss sits about
0.16 V above the pair's sources and code 24 already gave 0.855, so L = 1.7 um was taken forward.

The whole bench at tt with low-Vt switches and 1.7 um loads (``signoff sim signoff/panhold.toml
sample_gain --corner tt``, schematic) did not hold up, and the change is not committed.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
   * - ``gamma_reach``, sampled gamma of code 31
     - 0.771
   * - largest sampled gamma (code 23)
     - 0.806
   * - codes whose sampled gamma falls
     - 6
   * - ``gamma_below_one``, largest DC gamma
     - 0.147
   * - ``w0_across_codes`` (ps)
     - 255
   * - ``sample_gain_law`` (%)
     - 79.3
   * - ``sample_gain_offset`` (%)
     - 86.5

The DC gamma and W0 come from the runs with ``v1`` and ``vavg`` from sources, and there ``t2 - t1``
fell by about 8 ps a code over codes 0 to 15 whatever the sign of ``v1 - vavg``. We reran the first
13 cycles of that ``slope`` deck with pair B's nodes saved. ``gs1`` sat at 9 to 22 V, and ``th`` stood
above ``th0`` by about 16 mV more for every code before the window opened. While clk1 is high at code 0
nothing holds ``gs1``. The tail is steered away, every DAC switch is off and ``XGB1`` runs as a
follower with no load, and with the low-Vt switches the node runs away in the simulation. A
physical node cannot reach 22 V here, so the model of the switches at a floating source is the
suspect, but the circuit must not rely on it either way. The reduced runs had only one code below 16
and did not show it. Neither the low-Vt switches nor the loads add a bias current.

With the equalizing switch from ``gs1`` to ``gs2`` (native, W = 8 um, on while clk1 is high) added
to the low-Vt switches and 1.7 um loads, the same 13 cycles kept ``gs1`` between 0.95 and 0.99 V in
the window, and ``th - th0`` before the window followed the sign of ``v1 - vavg`` (up to 5 mV at
code 4). A reduced run at tt (codes 0, 8, 16, 28 and 31, sampled at 0, 28 and 31) then gave a
sampled gamma of 0.881 at code 28 and 0.914 at code 31. Its DC gamma was 0.267 at code 0 and fell
from 1.030 at code 28 to 0.957 at code 31, so the switch's release still moves the second close at
code 0, as it did on the native switches. This variant has not been run on the whole bench or at
ss and ff, and it is not committed. The next step is that switch sized so that its release charge
is common to both sides (a dummy on ``gs2`` driven by the opposite phase), then the whole
``sample_gain`` and ``base_delay`` benches at the three corners.

The committed cut at tt with the new figures (``signoff sim signoff/panhold.toml sample_gain --corner
tt``, schematic) gives the following. Its sampled gamma stays at or below 0.81 at every code, so the
W0 spread over the codes that the schedule can use is the spread over all 32 codes. The bench was not
rerun at ss and ff on the committed cut, where the reduced runs above gave a sampled gamma of 0.686
and 0.847 at code 31.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - limit
   * - ``gamma_reach``, sampled gamma of code 31
     - 0.762
     - at least 0.85
   * - codes whose sampled gamma falls
     - 4
     -
   * - largest sampled gamma step with gamma from 0.45 to 0.81
     - 0.082
     -
   * - W0 spread over codes 0 to 31
     - 26.9 ps
     - 5 ps
   * - ``gamma_below_one``, largest DC gamma
     - 0.996
     - 1
   * - ``gamma_monotonic``, codes that fall
     - 12
     - 0
   * - ``gamma_tracking_step``
     - 0.112
     - 0.02
   * - ``sample_gain_law`` (%)
     - 338
     - 20
   * - ``sample_gain_offset`` (%)
     - 324
     - 20

The bench took 13.4 minutes of wall time and 23.7 CPU-minutes at tt on this cut, and 17.2 minutes
and 28.7 CPU-minutes with the low-Vt switches, against 8 minutes a corner for both gain benches
together. Its gain runs take two ngspice threads at a time. The ``base_delay`` bench on the
committed cut at tt took 6.0 minutes of wall time and 9.8 CPU-minutes, with a base-delay error of
7.2 ps and averager time constants of 101 and 7.5 cycles. With 16 fine codes above a sampled
gamma of about 0.5, the DAC cannot give steps of 0.02 from 0.45 to 0.81 (at least 18 steps) and
keep its coarse half for acquisition, so the split between the halves has to move as well.

Bench time of the gain benches
------------------------------

The bench now writes the CPU seconds of every ngspice run to ``cpu.txt`` in its run folder and to
the end of the run's log, and prints their sum as ``ngspice_cpu_minutes``. The committed gain runs
at tt (``signoff sim signoff/panhold.toml sample_gain --corner tt``, schematic, on the shared machine
at a load of 6 to 8) gave every figure of the sign-off run of 546aa0a to all printed digits and the
same number of time points in every run, so the bench repeats exactly. Its CPU time follows the
machine's load, and the same runs took 38.8 minutes here against 23.7 in the sign-off run.

.. list-table::
   :header-rows: 1

   * - run
     - measured cycles
     - time points
     - CPU s
   * - band search
     -
     - 1,258
     - 53
   * - ring and two edge fits
     -
     - 2,761
     - 16
   * - phase probe
     - 13
     - 5,532
     - 168
   * - gain, even and odd codes
     - 2 x 32
     - 2 x 12,050
     - 383 + 386
   * - slope (reltol 3e-4)
     - 64
     - 25,939
     - 646
   * - W0 and delay code step
     - 66
     - 13,043
     - 343
   * - vavg off v1
     - 28
     - 10,692
     - 332

Most of the time goes into the 3 to 3.5 ns after each reference edge, where the replica edge, both
closes and the read-out fall and the step is held near 20 ps (about 220 points a cycle, 290 in the
slope run). The reset after the reference's fall adds about 60 points a cycle (100 in the slope
run). The probe run, timed alone, made 4 Newton iterations a time point (28,116 for 6,954 points, of
which 1,421 were rejected) at 3.6 ms an iteration for about 560 devices, and the device load took
78% of it. The 235 measured cycles at 50 points a nanosecond over only 3 ns would still need about
8.5 CPU-minutes at that rate, so the gain bench alone cannot fit 8 minutes for both benches with
these runs and codes. ``.options bypass=1`` left the probe at the same 28,104 iterations.

Fewer warm-up cycles would move the figures. The closes still drift when the four warm-up cycles
end: in the slope run at tt, t1 moves by 1.6, 0.9 and 1.0 ps from warm-up cycle 2 to the first measured
cycle and by about 5 ps more over the first ten measured cycles, while ``xdl.th0`` falls from 1.411 to 1.398 V over the
whole run. A pair at gamma 0.5 differs by about 14 ps in t2, so a change of about 1 ps in that drift
moves gamma by several hundredths, against 2% of the 0.02 ``gamma_tracking_step`` limit (0.0004).
The committed figures carry this drift. An ``.ic`` from a first run would remove it, and would move
the figures as well, which we have not tried. No change to the gain runs is committed.

The ``base_delay`` bench was cut in two ways, and neither is committed.

- The ring was moved to a deck of its own (three rings, 30 ns) and the delay line was paced near
  20 ps from 0.5 to 5.5 ns after each edge with the step free between. The bench took 9.0
  CPU-minutes at tt, but ``base_delay`` went from 2.92 to 12.70 ps (``eps_n15`` from -2.74 to
  +10.42 ps), because the paced step in the window came out near 28 ps and the second close moves
  with the step.
- The delay line alone at 20 ps throughout, with the ring in its own 30 ns deck, took 159 to 205 s a
  channel at tt against 221 s for the committed N = 15 deck run beside it. ``base_delay``
  moved from 2.92 to 3.33 ps, because the ring's period still falls by 0.47 ps at tt and 0.9 ps at
  ss (N = 20) over the 245 ns of a base run and each cycle takes the period around its own closes.
  Running the ring over the whole span keeps that measurement but would cost about 80 s (from the
  30 ns deck's 10 s), which leaves about 45 s of 13 minutes saved at tt. It was not run.

The base error also still moves by 1 to 2 ps between warm-up cycles 2 and 4 (-18.0, -19.9 and
-20.7 ps at ss, N = 20), so the four warm-up cycles stay. The committed ``base_delay`` bench with the
CPU table gave the sign-off figures exactly at tt (2.923 ps, 101.3 and 7.54 cycles) and took 15.6
CPU-minutes at a load of about 4.5: 58 s for the band search, 98 s for the averager run, and 262,
261 and 256 s for N = 10, 15 and 20.

What remains is a choice for the plan rather than the bench. The sign-off run gave 23.7 CPU-minutes
for the gain bench and 9.8 for ``base_delay`` at tt, against 8 for both, and a cut that
keeps every figure within 2% of its limit has to drop measured cycles (codes or pairs) rather than
time points.

Run time and numerical noise of the gain bench
----------------------------------------------

We profiled the gain runs from the data files of the sign-off run of commit a521a23 at tt, and
reran single runs of the bench against that run with ``rusage`` after the transient. A rerun
rebuilds the run's deck from the sign-off run's band, edge fit and phase probe, under the same
ngspice settings. An unchanged edge-fit run and the shared part of a base run came out bit for bit
as in the sign-off run. Each figure below
names the run that made it, all from the schematic.

.. list-table::
   :header-rows: 1

   * - run (sign-off, tt)
     - cycles, warm-up and measured
     - time points
     - points a cycle
     - paced points a ns
     - CPU s
   * - phase probe
     - 3 + 13
     - 5,532
     - 346
     - 67
     - 175
   * - gain, even and odd codes
     - 2 x (4 + 32)
     - 2 x 12,050
     - 335
     - 67
     - 397 + 400
   * - slope (reltol 3e-4)
     - 4 + 64
     - 25,939
     - 381
     - 90
     - 652
   * - W0 and delay code step
     - 4 + 66
     - 13,043
     - 186
     - 32
     - 352
   * - vavg off v1
     - 4 + 28
     - 10,692
     - 334
     - 67
     - 348

- The paced windows hold about half of the points. In the runs on the replica edge the steps there
  average 15 ps against the pacer's 20 ps, because each pulse of the edge train forces about five
  steps under 5 ps. The slope run's reltol takes them to 11 ps.
- The reference's fall adds about 55 unpaced points a cycle in the gain runs and 110 in the slope
  run, while the samplers reset and the averager shares.
- A fifth to a quarter of the points are rejected (9,520 of 35,450 in a slope run, 2,670 of 14,134
  in a gain run), and an accepted point takes 5.1 to 5.3 Newton iterations at 4 to 5 ms each.
- Warm-up cycles hold 5 to 15% of the points.

The figures of these runs carry a numerical noise far above 2% of their limits. A slope run with
the pacer at 7.317 GHz instead of 7.31 GHz, and nothing else changed, made 25,930 time points
against 25,939. Its second closes moved by up to 1 ps from one cycle to the next, and the DC gamma
of the 32 codes by 0.070 rms and 0.155 at most (code 14). ``gamma_tracking_step`` went from 0.0970
to 0.0821, ``gamma_monotonic`` from 8 to 9 codes, ``sample_gain_law`` from 183.3 to 195.4% and
``sample_gain_offset`` from 183.4 to 134.9%. The spread of 0.015 on ``gamma_tracking_step`` is 37
times the 0.0004 that is 2% of its limit. Any cut that moves the time points of the measured cycles
therefore moves these rows by more than 2% of their limits, sound or not, and only cuts that leave
those cycles bit for bit can be kept.

The same 0.1% change of the pacer gives the noise of the other runs.

- W0 run (pacer at 4.735 GHz, 12,888 points against 13,043): ``w0_across_codes`` 39.04 ps against
  40.15 ps, eleven times the 0.1 ps that is 2% of its limit.
- Odd-code gain run (12,037 points against 12,047): ``gamma_reach`` 0.7318 against 0.6738, the
  sampled gamma 0.030 rms and 0.082 at most (code 23), codes whose sampled gamma falls 9 against 4,
  and ``sample_gain_law`` 169.4% against 183.3%.

So the ``gamma_reach`` figures of the pending list (0.674 at tt and 0.642 at ss) hold only to about
0.06, and the DC gamma rows to about 0.07 a code.

The two cuts of the paced window that we ran, both at tt against the sign-off run, were undone.

.. list-table::
   :header-rows: 1

   * - change
     - points, rejected
     - CPU s
     - figures moved (sign-off run in brackets)
   * - slope run paced from 0.5 ns before the earliest first close instead of 1.0 ns
     - 24,525, 8,987
     - 534 (652)
     - DC gamma 0.045 rms and 0.106 at most, ``gamma_tracking_step`` 0.1020 (0.0970),
       ``gamma_monotonic`` 12 (8), ``sample_gain_law`` 267.2% (183.3%)
   * - odd-code gain run paced from 0.5 ns before the first close to 0.25 ns after the latest
       second close, instead of 1.0 and 0.45 ns
     - 11,464, 2,670
     - 314 (400)
     - first sample's slope 3.41 (3.52) V/ns, sampled gamma 0.060 rms and 0.157 at most,
       ``gamma_reach`` 0.6717 (0.6738), codes whose sampled gamma falls 14 (4),
       ``sample_gain_law`` 249.7% (183.3%)

CPU seconds follow the machine's load, which was lower for these reruns than for the sign-off run,
so the time points are the figure to compare. The cuts below were not run, because the sign-off
data already rule them out.

- Reading W0 from the slope run's cycles. The slope run holds ``vavg`` at the probe's ``v1`` (0.885 V
  at tt) and ``v1`` 50 mV above and below it, so none of its cycles has ``v1 = vavg`` at ``vmid - 50
  mV`` or ``vmid + 50 mV``.
- Both gain runs in one deck. This saves four warm-up cycles, about 1,200 points or 3% of the gain
  runs, but the odd codes then follow code 30 and not the warm-up, which moves them by the noise
  above.
- A shorter phase probe. Its zero phase, ``vavg`` and pacing windows set every later run, and at
  each corner a different offset gives the latest second close and the earliest first close.
- A band search of 15 ns instead of 25 ns. On the sign-off search data it moves the ring's ``vint``
  by 0.1 to 3.1 mV, which changes every later run.

Base runs and averager
----------------------

Two cuts of the ``base_delay`` bench are kept.

- The base runs stop at trim code 5. Every trim code adds delay (3, 6 and 12 units), so once every
  channel is late at code 5, codes 6 and 7 are later still. The bench now fails if a channel is
  still early at code 5 or if an error does not rise with the code. The cycles up to code 5 are
  unchanged bit for bit, so the chosen trim and its error stay exactly. In the sign-off run the
  smallest error at code 5 was 9.8 ps at tt (N = 20), 10.6 ps at ss and 14.2 ps at ff.
- The averager run holds normal mode for 6 cycles instead of 12 and reads its time constant over
  four cycles, where it changes by under 1%. Fast mode keeps its 12 cycles, and its time constant
  falls slightly because fast mode now starts further from ``v1a``.

We also looked at one cycle a code in place of two, since a closing switch leaves no memory at tt.
At ff the two cycles of a code differ by up to 2.8 ps even there (code 1 at N = 15: -22.1 and
-24.9 ps), which would take ``base_delay`` at ff from 8.39 to about 5.7 ps. It was not run.

``signoff sim signoff/panhold.toml base_delay``, schematic, one run a corner, against the sign-off
run of commit a521a23 (in brackets). The other figures that the bench prints are unchanged, apart
from ``base_trim_step_ps``, which now spans codes 0 to 5 (14.96, 34.73 and 9.56 ps against 14.87,
34.14 and 9.17 ps), and the ring frequency at ss and N = 20, which is read over the second half of
the shorter run (1.0221 against 1.0222 GHz).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - ``base_delay`` (ps), trim code
     - 2.923 (2.923), 4
     - 23.21 (23.21), 4
     - 8.392 (8.392), 3
   * - ``averager_normal`` (cycles)
     - 101.63 (101.28)
     - 96.28 (96.00)
     - 106.48 (105.99)
   * - ``averager_fast`` (cycles)
     - 7.499 (7.545)
     - 7.321 (7.336)
     - 7.644 (7.662)
   * - time points of each base run
     - 9,676 (12,160)
     - 9,628 (12,100)
     - 9,749 (12,251)
   * - time points of the averager run
     - 2,535 (3,357)
     - 2,437 (3,255)
     - 2,595 (3,427)
   * - ngspice CPU-minutes
     - 10.7 (16.0)
     - 8.0 (15.3)
     - 8.5 (16.7)

At the sign-off run's CPU per time point the bench would take 12.9, 12.3 and 13.5 CPU-minutes. Run
one after the other at tt on the shared machine, at a load of 6 to 7, the bench of commit a521a23
took 11.7 CPU-minutes (search 35 s, averager 65 s, base runs 196, 209 and 197 s) and this one 8.7
(42, 54, 143, 139 and 143 s). The gain bench is unchanged, so the two benches together still take
45 to 55 CPU-minutes a corner against the plan's 8.

Where the gain bench's noise arises
-----------------------------------

We cut the slope run down to its four warm-up cycles and eight measured ones (codes 0, 8, 16 and 24,
each with ``v1`` 50 mV above and below ``vavg``), rebuilt from the band, edge fit and probe of the
sign-off run of commit a521a23 at tt, and saved the nodes along the chain. Each change below was run
at two pacer frequencies 0.1% apart where the table gives a change, and a run with 2 ps steps over the whole paced window served as
the reference. The steps named are the pacer's nominal ones, scaled from about 20 ps at 7.31 GHz.
All figures are from the schematic at tt.

- The reference edge, the coarse delay and the chain up to ``r6`` agreed within 0.1 to 0.3 ps
  between the two 20 ps runs.
- Ramp 2 carries most of the error. Measured from its start (``sy``), the ramp stood 1.4 mV and
  3.8 mV below the reference 50 ps later in the two 20 ps runs, and kept that offset down to the
  trip. Its meeting with ``th`` moved by up to 1.8 ps. Ramp 1 moved by up to 1 ps in the same way.
  The error is made in the kick while the steering switch turns on.
- ``th`` at the meeting agreed within 0.03 mV, and the trip comparator and the window gate added
  under 0.1 ps, so neither the gain pair nor the comparator is the source.
- Reading a crossing by linear interpolation differs from a cubic fit through six points by under
  0.04 ps at 20 ps steps and 0.01 ps at 10 ps.
- In a gain run cut down in the same way (codes 0, 16, 24 and 31) the held ``v1`` moved by up to
  7 mV against the 2 ps reference. This follows the close, which moved by 2.2 ps, on p1's slope of
  3.5 V/ns, so the sampler's hold adds nothing of its own that we could see. We did not separate
  the rejected points at the edge train's pulses.

With fine steps only over the ramp starts, the coarse delay's slow edge took over. Under the old
pacing this edge fell inside the pacer's 50 ps turn-on at tt, and in the 10 ps runs the two frequencies still
put it up to 0.25 ps apart in three of the eight cycles. Those three cycles follow a step of ``v1``
or of the gain code, which the bench makes 12 ns after the previous edge while the step is free. We
suspect that the bias nodes' recovery from that step, taken at large steps, carries the rest.

.. list-table::
   :header-rows: 1

   * - pacing of the cut slope run
     - time points, rejected
     - CPU s
     - DC gamma of codes 0, 8, 16, 24
     - largest change with the pacer 0.1% faster
   * - 20 ps from 1 ns before the first close (committed before)
     - 5,801, 1,592
     - 43
     - 0.037, 0.354, 0.637, 0.839
     - 0.062
   * - 2 ps over the same window (reference)
     - 25,102, 8,521
     - 164
     - 0.039, 0.408, 0.682, 0.813
     -
   * - as committed before, with 2 ps over 300 ps at each ramp's start
     - 13,957, 4,001
     - 131
     - 0.043, 0.394, 0.681, 0.815
     - 0.014
   * - as committed before, with ``trtol=1``
     - 13,121, 3,818
     - 103
     - 0.053, 0.390, 0.659, 0.805
     - 0.038
   * - 20 ps from 0.1 ns before the edge, 5 ps over the coarse delay and both ramp starts
     - 10,749, 3,049
     - 140
     - 0.048, 0.412, 0.667, 0.792
     - 0.034
   * - 5 ps from 0.1 ns before the edge to the last close
     - 14,041, 3,811
     - 171
     - 0.040, 0.410, 0.683, 0.813
     - not run
   * - 10 ps from 0.1 ns before the edge to the last close (committed)
     - 8,720, 2,259
     - 91
     - 0.039, 0.410, 0.676, 0.815
     - 0.015

CPU seconds were taken on the shared machine at a load of 6 to 7. The 5 ps run agrees with the 2 ps
reference within 0.002 on every code, and the 10 ps run within 0.007 of the 5 ps run. The windows
at the ramp starts alone and the tighter truncation tolerance cost more than the uniform 10 ps
step and converge less, because the 20 ps stretches between them keep their own error. The
measuring runs (both gain runs, slope, W0 and offset) now use 10 ps from 0.1 ns before each
measured edge to the last close or read-out. The W0 run moves from 30 ps to 10 ps with them. The
probe and the edge fit keep 20 ps, so the phase, ``vavg`` and replica edge of the gain runs stay
exactly those of the sign-off run. A 5 ps step would cost about 1.6 times the 10 ps step, which the
bench's 40 minutes cannot hold.

Gain bench at 10 ps
-------------------

We ran the gain bench at tt twice with the 10 ps pacing, once at 14.6 GHz and once at 14.62 GHz.
Both runs used the bench's own code, with the band search, ring, edge fits and probe read from the
sign-off run of commit a521a23 at tt instead of run again. Those five decks are the same as the
bench now writes apart from comments, and the probe of a ``signoff sim`` run at tt on this branch
came out bit for bit as in the sign-off run. The measuring runs ran one at a time, beside each
other, on the shared machine at a load of 6 to 8. All figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - a521a23, 20 ps
     - 10 ps, 14.6 GHz
     - 10 ps, 14.62 GHz
     - change against 2% of the limit
   * - ``sample_gain_law`` (20%)
     - 183.3
     - 194.4
     - 173.3
     - 53 times
   * - ``w0_across_codes`` (5 ps)
     - 40.15
     - 4.81
     - 5.37
     - 5.6 times
   * - ``sample_gain_offset`` (20%)
     - 183.4
     - 142.7
     - 181.4
     - 97 times
   * - ``gamma_below_one`` (1)
     - 0.953
     - 0.920
     - 0.907
     - 0.66 times
   * - ``gamma_monotonic`` (0 codes)
     - 8
     - 0
     - 5
     -
   * - ``gamma_tracking_step`` (0.02)
     - 0.097
     - 0.040
     - 0.045
     - 11 times
   * - ``gamma_reach`` (at least 0.85)
     - 0.674
     - 0.734
     - 0.745
     - 0.66 times
   * - time points of the measuring runs
     - 73,771
     - 122,675
     - 122,656
     -
   * - ngspice CPU-minutes
     - 39.9
     - 36.4
     - 36.7
     -

Between the two 10 ps runs the DC gamma of a code moved by 0.015 rms and 0.042 at most (code 23),
against 0.070 and 0.155 between two 20 ps slope runs, and the sampled gamma by 0.008 rms and 0.017
at most (code 17). Part of the DC change is common to every code, because the first sample's slope
that scales it moved from 3.511 to 3.468 V/ns. The CPU-minutes are not comparable with the sign-off
run, which ran under a heavier load, so the time points are the figure to compare. The bench's
wall time, 32 minutes at tt in that run, would grow to about 50 minutes under the same load if it
follows the time points, past the bench's 40 minutes.

Two figures moved far more than the noise. The W0 spread fell from 40 ps to about 5 ps, because at
30 ps steps nearly all of the old spread was numerical, and the delay code step went from 15.3 to
12.3 ps. The DC gamma now rises with the code almost
smoothly, so the reach of the DC law itself is not in doubt. The bench is still not converged to 2%
of every limit. ``gamma_below_one`` and ``gamma_reach`` are, ``w0_across_codes`` and
``gamma_tracking_step`` are within a few tenths of a picosecond or a few thousandths, and the two
law rows and ``gamma_monotonic`` are not. The law rows take the worst code's ratio to a prediction
that is small at the top codes, so a change of 0.01 in gamma there moves them by tens of percent.

The DC and sampled gamma of each code follow, from the sign-off run of a521a23 (1), the 14.6 GHz
run (2) and the 14.62 GHz run (3), all at tt.

====  ======  ======  ======  ===========  ===========  ===========
code  DC 1    DC 2    DC 3    sampled 1    sampled 2    sampled 3
====  ======  ======  ======  ===========  ===========  ===========
0     0.037   0.039   0.043   0.000        0.000        0.000
1     0.051   0.099   0.093   0.045        0.040        0.039
2     0.105   0.140   0.148   0.070        0.039        0.044
3     0.228   0.202   0.177   0.107        0.078        0.084
4     0.314   0.247   0.253   0.161        0.108        0.120
5     0.288   0.291   0.283   0.187        0.151        0.154
6     0.245   0.342   0.331   0.200        0.188        0.199
7     0.362   0.380   0.377   0.215        0.227        0.238
8     0.450   0.427   0.404   0.252        0.272        0.267
9     0.549   0.456   0.463   0.284        0.305        0.298
10    0.450   0.498   0.493   0.297        0.343        0.333
11    0.453   0.541   0.533   0.322        0.370        0.365
12    0.569   0.572   0.572   0.401        0.402        0.396
13    0.640   0.606   0.580   0.431        0.427        0.430
14    0.718   0.637   0.642   0.505        0.466        0.452
15    0.621   0.677   0.661   0.527        0.495        0.481
16    0.635   0.693   0.685   0.608        0.556        0.564
17    0.702   0.708   0.712   0.623        0.563        0.580
18    0.761   0.728   0.702   0.541        0.583        0.575
19    0.798   0.750   0.747   0.544        0.596        0.588
20    0.705   0.758   0.745   0.546        0.617        0.611
21    0.694   0.780   0.765   0.559        0.629        0.624
22    0.838   0.794   0.788   0.607        0.636        0.638
23    0.861   0.810   0.769   0.607        0.651        0.650
24    0.870   0.821   0.820   0.677        0.660        0.656
25    0.761   0.832   0.827   0.702        0.674        0.668
26    0.794   0.843   0.839   0.759        0.684        0.685
27    0.895   0.868   0.860   0.771        0.694        0.698
28    0.938   0.876   0.846   0.680        0.706        0.696
29    0.953   0.894   0.891   0.690        0.718        0.707
30    0.841   0.908   0.887   0.674        0.728        0.740
31    0.860   0.920   0.907   0.674        0.734        0.745
====  ======  ======  ======  ===========  ===========  ===========

Two more pacings of the cut slope run were tried at tt against the 10 ps runs, each at both pacer
frequencies. Neither is in the bench.

.. list-table::
   :header-rows: 1

   * - pacing of the cut slope run
     - time points
     - DC gamma of codes 0, 8, 16, 24
     - largest change with the pacer 0.1% faster
   * - 10 ps (committed)
     - 8,720
     - 0.039, 0.410, 0.676, 0.815
     - 0.015
   * - 10 ps, and 10 ps from 0.1 ns before to 0.6 ns after each step of ``v1`` and the codes
     - 10,219
     - 0.039, 0.410, 0.679, 0.815
     - 0.024
   * - 10 ps, and 4 ps over the coarse delay (0.15 to 0.7 ns after the edge)
     - 11,489
     - 0.036, 0.412, 0.685, 0.814
     - 0.010

Pacing the steps of ``v1`` and the codes left the coarse delay's edge where it was, so the bias
nodes' recovery is not the cause. The pacer's own phase at each reference edge decides which cycles
move. The finer step over the coarse delay brought its edge within 0.11 ps between the two
frequencies (0.25 ps before), but the second close still moved by up to 0.4 ps. At 10 ps over the
rest of the cycle the bench stays near 0.01 a code. The next steps we see are a larger ``DV1``, so
that the same error is a smaller share of the pair's difference, once its slope is shown to stay
within pair B's linear range, and the 5 ps step with fewer measured cycles so that the bench keeps
to its 40 minutes.

The same bench at ss, at 14.6 GHz only and built the same way from the sign-off run of a521a23 at
ss (schematic, measuring runs two at a time), gave the figures below. It carries the same noise as
at tt. The ff corner was not run in the time we had.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - a521a23, 20 ps
     - 10 ps, 14.6 GHz
   * - ``sample_gain_law`` (20%)
     - 96.2
     - 66.0
   * - ``w0_across_codes`` (5 ps)
     - 50.33
     - 22.27
   * - ``sample_gain_offset`` (20%)
     - 78.3
     - 70.3
   * - ``gamma_below_one`` (1)
     - 0.819
     - 0.780
   * - ``gamma_monotonic`` (0 codes)
     - 3
     - 0
   * - ``gamma_tracking_step`` (0.02)
     - 0.049
     - 0.017
   * - ``gamma_reach`` (at least 0.85)
     - 0.642
     - 0.635
   * - time points of the measuring runs
     - 71,128
     - 129,097
   * - ngspice CPU-minutes
     - 37.0
     - 37.3

At ss the W0 spread stays at 22 ps with the numerical part gone, so it is a property of the circuit
there. The DC gamma of code 0 moved from 0.032 to 0.003 and the first sample's slope from 2.60 to
2.49 V/ns. The DC and sampled gamma of each code at ss follow, from the sign-off run of a521a23 (1)
and the 14.6 GHz run (2).

====  ======  ======  ===========  ===========
code  DC 1    DC 2    sampled 1    sampled 2
====  ======  ======  ===========  ===========
0     0.032   0.003   0.000        0.000
1     0.059   0.054   0.043        0.037
2     0.082   0.097   0.086        0.055
3     0.126   0.140   0.124        0.090
4     0.209   0.178   0.143        0.130
5     0.256   0.222   0.174        0.163
6     0.261   0.261   0.202        0.196
7     0.283   0.297   0.234        0.223
8     0.344   0.333   0.277        0.259
9     0.399   0.372   0.304        0.287
10    0.436   0.403   0.352        0.318
11    0.449   0.435   0.371        0.339
12    0.460   0.471   0.361        0.360
13    0.515   0.499   0.380        0.375
14    0.557   0.526   0.411        0.409
15    0.592   0.560   0.436        0.428
16    0.599   0.578   0.521        0.527
17    0.606   0.594   0.530        0.531
18    0.623   0.611   0.557        0.551
19    0.672   0.627   0.566        0.556
20    0.679   0.639   0.593        0.564
21    0.667   0.656   0.598        0.573
22    0.673   0.668   0.588        0.583
23    0.698   0.682   0.593        0.589
24    0.741   0.693   0.596        0.596
25    0.749   0.709   0.603        0.602
26    0.743   0.722   0.608        0.609
27    0.746   0.730   0.620        0.615
28    0.765   0.745   0.650        0.612
29    0.803   0.758   0.651        0.621
30    0.819   0.768   0.644        0.629
31    0.792   0.780   0.642        0.635
====  ======  ======  ===========  ===========

The 10 ps pacing taken back
---------------------------

We took the 10 ps pacing back out of the committed bench, which paces its measuring runs at 20 ps
(W0 at 30 ps) from 1 ns before the first close as before. The measuring runs at 10 ps make 1.66
times the time points, so under the sign-off run's load the bench would take about 50 minutes at
tt against its 40-minute time-out, and its CPU would grow further past the plan's budget. The 10 ps
figures above are not yet converged to 2% of every limit either. The rows of this bench therefore
stay open with the 20 ps figures of the sign-off run, and the notes above hold what 10 ps gives.
The next step is a wider ``DV1`` once its slope is shown to stay inside pair B's linear range, or
5 ps pacing over fewer measured cycles, so that a converged bench fits its time-out.

Gain bench at 5 ps
------------------

We ran the measuring runs of the gain bench (both gain runs, slope, W0 and offset) at tt with the
pacer at 29.2 GHz, about 5 ps, from 0.1 ns before each measured edge to the last close or
read-out. They ran from an uncommitted copy of the 10 ps bench with only the pacer's frequency
changed. The band search, ring, edge fits and probe were read from the sign-off run of
commit 14dabe1 at tt, whose gain bench figures are those of a521a23. Their decks, rebuilt from that
run's data, differ from its own in comments only, so the phase, ``vavg`` (0.8847 V) and replica
edge are exactly those of the 20 ps and 10 ps runs. The measuring runs ran two at a time on the
shared machine at a load of about 4. All figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - a521a23, 20 ps
     - 10 ps, 14.6 GHz
     - 10 ps, 14.62 GHz
     - 5 ps, 29.2 GHz
     - met at 5 ps
   * - ``sample_gain_law`` (20%)
     - 183.3
     - 194.4
     - 173.3
     - 173.2
     - no
   * - ``w0_across_codes`` (5 ps)
     - 40.15
     - 4.81
     - 5.37
     - 4.88
     - by 0.12 ps
   * - ``sample_gain_offset`` (20%)
     - 183.4
     - 142.7
     - 181.4
     - 177.2
     - no
   * - ``gamma_below_one`` (1)
     - 0.953
     - 0.920
     - 0.907
     - 0.904
     - yes
   * - ``gamma_monotonic`` (0 codes)
     - 8
     - 0
     - 5
     - 0
     - yes
   * - ``gamma_tracking_step`` (0.02)
     - 0.097
     - 0.040
     - 0.045
     - 0.033
     - no
   * - ``gamma_reach`` (at least 0.85)
     - 0.674
     - 0.734
     - 0.745
     - 0.737
     - no
   * - time points of the measuring runs
     - 73,771
     - 122,675
     - 122,656
     - 203,915
     -

The 5 ps DC gamma differs from the mean of the two 10 ps runs by 0.009 rms and 0.018 at most, and
the sampled gamma by 0.004 rms and 0.009 at most. Both lie inside the spread between the two 10 ps
runs (0.015 rms and 0.041 at most for the DC gamma, 0.008 and 0.017 sampled), so halving the step
again moves the gamma of a code by less than the 10 ps noise. The first sample's slope was
3.455 V/ns (3.511 and 3.468 at 10 ps) and the delay code step 12.23 ps.

- ``gamma_reach`` and ``gamma_below_one`` agree within 0.011 and 0.016 across the three finer runs.
  The sampled gamma of code 31 is 0.737, so the reach falls short of 0.85 in the circuit and not in
  the numerics.
- The two law rows stay near 175%. They are set by the top codes, where the prediction
  ``K_SSPD*(1 - gamma)`` is small, and no change of the step has brought them near 20%.
- ``gamma_tracking_step`` is the step from code 14 to 15 (0.631 to 0.664). It fell from 0.040 and
  0.045 to 0.033. Every finer run is above 0.02, but only by 0.013 to 0.025, which is near the
  noise of about 0.015 on one step at 10 ps.
- At 5 ps the DC gamma rises at every code, with a smallest step of 0.012 (code 29 to 30). That is near
  the per-code noise of 10 ps, so ``gamma_monotonic`` is met with little margin.
- ``w0_across_codes`` is met by 0.12 ps. The W0 run repeated with the pacer at 29.229 GHz, 0.1%
  faster, gave 4.78 ps (48,212 time points against 48,194, 452 CPU s). The change of 0.10 ps is one times 2%
  of the limit, against 0.56 ps between the two 10 ps runs. The second close less the first moved by
  0.041 ps rms and 0.127 ps at most over the 66 cycles, and the delay code step went from 12.23 to
  12.24 ps. At 5 ps the W0 row is therefore converged, and met by about the width of its noise.

.. list-table::
   :header-rows: 1

   * - run at tt
     - time points, 20 ps (sign-off run of 14dabe1)
     - time points, rejected, 5 ps
     - Newton iterations, 5 ps
     - CPU s, 20 ps
     - CPU s, 5 ps
   * - gain, even codes
     - 12,050
     - 28,916, 10,398
     - 135,867
     - 394
     - 610
   * - gain, odd codes
     - 12,047
     - 28,926, 10,409
     - 135,901
     - 391
     - 516
   * - slope (reltol 3e-4)
     - 25,939
     - 72,393, 26,046
     - 326,428
     - 624
     - 936
   * - W0 and delay code step (30 ps before)
     - 13,043
     - 48,194, 20,145
     - 226,819
     - 362
     - 540
   * - vavg off v1
     - 10,692
     - 25,486, 9,152
     - 119,776
     - 295
     - 391
   * - total
     - 73,771
     - 203,915, 76,150
     - 944,791
     - 2,066
     - 2,992

The 5 ps runs make 1.66 times the time points of the 10 ps runs and 2.76 times those of the
sign-off run. The W0 run grows most (3.7 times), because it was paced at 30 ps before. The CPU
seconds of the sign-off run were taken under a heavier load, so the time points are the figure to
compare. The measuring runs took 25 minutes of wall time at two at a time. Following the time
points, the bench would take about 80 minutes at tt under the sign-off run's load, twice its
40-minute time-out, so a converged bench still needs fewer measured cycles or a wider ``DV1``.

The DC and sampled gamma of each code follow, from the sign-off run of a521a23 at 20 ps (1), the
10 ps runs at 14.6 GHz (2) and 14.62 GHz (3), and the 5 ps run (4), all at tt.

====  ======  ======  ======  ======  ===========  ===========  ===========  ===========
code  DC 1    DC 2    DC 3    DC 4    sampled 1    sampled 2    sampled 3    sampled 4
====  ======  ======  ======  ======  ===========  ===========  ===========  ===========
0     0.037   0.039   0.043   0.039   0.000        0.000        0.000        0.000
1     0.051   0.099   0.093   0.095   0.045        0.040        0.039        0.041
2     0.105   0.140   0.148   0.147   0.070        0.039        0.044        0.037
3     0.228   0.202   0.177   0.195   0.107        0.078        0.084        0.075
4     0.314   0.247   0.253   0.243   0.161        0.108        0.120        0.114
5     0.288   0.291   0.283   0.288   0.187        0.151        0.154        0.153
6     0.245   0.342   0.331   0.329   0.200        0.188        0.199        0.189
7     0.362   0.380   0.377   0.371   0.215        0.227        0.238        0.226
8     0.450   0.427   0.404   0.414   0.252        0.272        0.267        0.263
9     0.549   0.456   0.463   0.453   0.284        0.305        0.298        0.298
10    0.450   0.498   0.493   0.490   0.297        0.343        0.333        0.333
11    0.453   0.541   0.533   0.526   0.322        0.370        0.365        0.367
12    0.569   0.572   0.572   0.563   0.401        0.402        0.396        0.397
13    0.640   0.606   0.580   0.599   0.431        0.427        0.430        0.426
14    0.718   0.637   0.642   0.631   0.505        0.466        0.452        0.461
15    0.621   0.677   0.661   0.664   0.527        0.495        0.481        0.488
16    0.635   0.693   0.685   0.681   0.608        0.556        0.564        0.551
17    0.702   0.708   0.712   0.699   0.623        0.563        0.580        0.565
18    0.761   0.728   0.702   0.715   0.541        0.583        0.575        0.582
19    0.798   0.750   0.747   0.730   0.544        0.596        0.588        0.595
20    0.705   0.758   0.745   0.747   0.546        0.617        0.611        0.608
21    0.694   0.780   0.765   0.762   0.559        0.629        0.624        0.621
22    0.838   0.794   0.788   0.776   0.607        0.636        0.638        0.636
23    0.861   0.810   0.769   0.791   0.607        0.651        0.650        0.648
24    0.870   0.821   0.820   0.806   0.677        0.660        0.656        0.657
25    0.761   0.832   0.827   0.821   0.702        0.674        0.668        0.670
26    0.794   0.843   0.839   0.835   0.759        0.684        0.685        0.683
27    0.895   0.868   0.860   0.850   0.771        0.694        0.698        0.694
28    0.938   0.876   0.846   0.864   0.680        0.706        0.696        0.701
29    0.953   0.894   0.891   0.878   0.690        0.718        0.707        0.713
30    0.841   0.908   0.887   0.890   0.674        0.728        0.740        0.730
31    0.860   0.920   0.907   0.904   0.674        0.734        0.745        0.737
====  ======  ======  ======  ======  ===========  ===========  ===========  ===========

Sampler bench on the latched start
----------------------------------

With the latched ramp start the ``sampler`` bench stopped at tt, ss and ff with "the ramp does not
carry the hold node through 0.48 V before the close". Its lag windows opened about 0.1 ns before
the ring edge, before the arm latch was set, so the ramp waited for the next replica rise and the
close found the hold node reset. In the loop the windows open 0.3 to 0.5 ns before the edge. The lag
windows now open 0.4 ns before the edge, and the sweep windows are 640 ps long, as clk2's at tt, so
that the late side of the sweep is not cut by a window shorter than the loop's. On commit c500c0e
(``signoff sim signoff/panhold.toml sampler``, schematic) the sweep's held value rises over the whole
±304 ps at tt, ss and ff, the lag is 31.0, 46.4 and 24.4 ps and the linear range 51.4, 60.1 and
64.5 ps.
