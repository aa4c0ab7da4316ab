.subckt delay_line_starve in out nbias VDD VSS w=4 c=2
XP out in VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast reset while the reference is low
XN out in ns VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch above the starving source
XS ns nbias VSS VSS sky130_fd_pr__nfet_01v8 W={w} L=1 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ 5 uA per um from nbias
XC out VSS sky130_fd_pr__cap_mim_m3_1 W={c} L={c} $ sets the delay with the source current
.ends delay_line_starve

.subckt delay_line_fine vint vfine fr0 fr1 nfine fg1 fg2 fg3 VDD VSS

* STARVED STAGE REPLICA
* Copy of the ring's fine bias, so the replica stages follow the ring's fine range and vfine.
XQN nq VDD nr VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stage pull-down held on, W/L a tenth of it
XQC nr vint VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.7 L=0.5 ad=0.2 as=0.2 pd=1.98 ps=1.98 $ a tenth of the coarse device
XQK nr VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=3.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a third of the always-on share, which flattens K_fine/f over vint
XQP nq nq VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units against 2 in the tail

* FINE PAIR
XT ns nq VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail half the replica, about 35 uA at vint = 0.9 V
XPA nfine vfine ns VDD sky130_fd_pr__pfet_01v8_lvt W=1.9 L=1 ad=0.55 as=0.55 pd=4.38 ps=4.38 $ 0.3 V of overdrive keeps it linear over vfine_ref +-0.3 V
XPB VSS vref ns VDD sky130_fd_pr__pfet_01v8_lvt W=1.9 L=1 ad=0.55 as=0.55 pd=4.38 ps=4.38 $ matched to XPA
XGN nfine nfine VSS VSS sky130_fd_pr__nfet_01v8 W=1.05 L=0.5 ad=0.3 as=0.3 pd=2.68 ps=2.68 $ fine diode, same L as the segments: nfine settles in about 1 ns

* HELD SHARE
* Segments outside the range sit on nh, which carries half the tail, as nfine does at vfine = vref.
* A range switch then moves the frequency only by the new gain times vfine - vref.
XTH nh nq VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the tail
XGH nh nh VSS VSS sky130_fd_pr__nfet_01v8 W=1.05 L=0.5 ad=0.3 as=0.3 pd=2.68 ps=2.68 $ copy of XGN

* PAIR REFERENCE
* A follower like the hold buffer's, from VDD/2, puts vref where the hold buffer puts vfine at v2 = vmid.
* The divider is two PMOS diodes with their own wells, not poly resistors, because the kit's resistor
* model made a ring transient 1.7 times slower in a scratch comparison.
XRU vhalf vhalf VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ upper half of VDD
XRD VSS VSS vhalf vhalf sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lower half, body on its source
XRF VDD vhalf vref VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of the hold follower near its finger current
XRS vref vhalf VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=3.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sink of about 1 uA
XRC vref VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ holds vref against the pair's kickback

* RANGE DECODE
XD1A e1x fr0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR: e1n
XD1B e1n fr1 e1x VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD1C e1n fr0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD1D e1n fr1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD2A e1 e1n VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD2B e1 e1n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD3A e2n fr1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD3B e2n fr1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD4A e3n fr0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND: e3n
XD4B e3n fr1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD4C e3n fr0 e3x VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD4D e3x fr1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD5A e3 e3n VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD5B e3 e3n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SEGMENT GATES
* Each switched segment's gate goes to nfine inside the range and to nh outside it. The gates draw
* no current and sit below 0.8 V, so NMOS switches alone pass them.
XF1 fg1 e1 nfine VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH1 fg1 e1n nh VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF2 fg2 fr1 nfine VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH2 fg2 e2n nh VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF3 fg3 e3 nfine VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH3 fg3 e3n nh VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRE ESTIMATES
CW1 nq VSS 2f
CW2 ns VSS 1f
CW3 nfine VSS 3f
CW4 nh VSS 3f
CW6 fg1 VSS 3f
CW7 fg2 VSS 3f
CW8 fg3 VSS 3f
.ends delay_line_fine

.subckt delay_line_stage in out vint nfine fg1 fg2 fg3 b0 b1 b2 b3 VDD VSS
* Copy of one ring_vco stage with its band capacitors, so a stage delay follows the ring over band, vint and vfine.
XMP out in VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ring stage pull-up
XMN out in sn VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ring stage pull-down
XNC sn vint VSS VSS sky130_fd_pr__nfet_01v8_lvt W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ ring coarse starving device on vint
XNK sn VDD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ring always-on starving device
XNFA sn nfine VSS VSS sky130_fd_pr__nfet_01v8 W=1.05 L=0.5 ad=0.3 as=0.3 pd=2.68 ps=2.68 $ ring fine segments
XNFB sn fg1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=0.5 ad=0.13 as=0.13 pd=1.48 ps=1.48
XNFC sn fg2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.5 ad=0.18 as=0.18 pd=1.84 ps=1.84
XNFD sn fg3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.87 L=0.5 ad=0.25 as=0.25 pd=2.32 ps=2.32
XC0 out m0 sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3 $ ring band unit
XS0 m0 b0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ ring band switch
XC1 out m1 sky130_fd_pr__cap_mim_m3_1 W=2.3 L=4.75 $ ring band 2x unit
XS1 m1 b1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ring band switch
XC2 out m2 sky130_fd_pr__cap_mim_m3_1 W=4.75 L=4.75 $ ring band 4x unit
XS2 m2 b2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ring band switch
XC3 out m3 sky130_fd_pr__cap_mim_m3_1 W=6.78 L=6.78 $ ring band 8x unit
XS3 m3 b3 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ring band switch
CW out VSS 2f $ wire estimate
.ends delay_line_stage

.subckt delay_line_load in outb VDD VSS
XP out in VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ring-stage input of a sampler replica or the output buffer
XN out in VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same NMOS as that input
XLP outb out VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ next input, for the Miller charge
XLN outb out VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ next input
CW out VSS 2f $ wire estimate
.ends delay_line_load

.subckt delay_line_follower in out nbias VDD VSS
* Unity-gain OTA for the averager, which reads its copy of v1 while the reference is low.
XT tail nbias VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 uA: settles within the low phase
XI1 m in tail VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt keeps the tail in saturation at in = 0.6 V
XI2 out out tail VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XI1
XP1 m m VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror
XP2 out m VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror output
CW1 m VSS 1f $ wire estimate
CW2 out VSS 2f $ wire estimate
CW3 tail VSS 1f $ wire estimate
.ends delay_line_follower

.subckt delay_line_ramp start window th clk VDD VSS nbias pbias
* Both closes use this ramp and trip comparator, so their delays are common to clk1 and clk2.

* START AND WINDOW
XSP sx start VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ring-stage input: start sees the load of a ring node
XSN sx start VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ring-stage input
XS1 sx VSS VSS VDD VDD sy sky130_fd_sc_hd__inv_2
XS2 sy VSS VSS VDD VDD sz sky130_fd_sc_hd__inv_2
XW window VSS VSS VDD VDD wn sky130_fd_sc_hd__inv_1
CW1 sx VSS 1f $ wire estimate

* RAMP CURRENT
* The PMOS reference copies the sampler's ramp bias, so S_r follows the sampled slope S over corners.
XBR pr VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=4.4 $ 32 kOhm as in the sampler
XBP pr pr VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sampler's diode
XBQ nr pr VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x: about 38 uA
XBN nr nr VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink diode
XBC nr VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 200 fF holds nr when the sink's drain collapses after the trip
XBS k nr VSS VSS sky130_fd_pr__nfet_01v8 W=14 L=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ about 135 uA: 1.5 V/ns into the ramp
CW2 k VSS 2f $ wire estimate

* RAMP
* The sink stays on and is steered to VDD until the start, so the ramp leaves VDD with its full slope.
XRA ramp sy k VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ steers the sink onto the ramp
XRB VDD sz k VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dump branch before the start
XRP ramp sy VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharge to VDD, small to limit the kick at the start
XRM ramp VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6 $ 75 fF
CW3 ramp VSS 2f $ wire estimate

* TRIP COMPARATOR
* ob has a fixed load of half the tail current, so it falls as soon as the ramp passes th.
XT tail nbias VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 200 uA
XA1 VDD ramp tail VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair A: 14 fF of gate against 95 fF of ramp
XA2 ob th tail VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair A, threshold side
XL ob pbias VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ short: about half the tail with little drain capacitance
XOP trip ob VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt: threshold near 1.3 V, close to where ob starts
XON trip ob VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak on purpose, sets the threshold
CW4 ob VSS 1f $ wire estimate
CW5 tail VSS 1f $ wire estimate

* WINDOW OUTPUT
XO wn trip VSS VSS VDD VDD clk sky130_fd_sc_hd__nor2_2
.ends delay_line_ramp

.subckt delay_line ref v1 vavg d0 d1 d2 d3 g0 g1 g2 g3 g4 trim0 trim1 trim2 fast vint vfine fr0 fr1 b0 b1 b2 b3 v1b vavgb clk1 clk2 nbias pbias VDD VSS

* REFERENCE BUFFER
XB1 ref VSS VSS VDD VDD rn sky130_fd_sc_hd__inv_2
XB2 rn VSS VSS VDD VDD rr sky130_fd_sc_hd__inv_4

* COARSE DELAY
XA rr a0 nbias VDD VSS delay_line_starve w=16 c=2 $ 80 uA: one 2.6 fF code unit is 30 ps
XSW0 a0 d0 ca0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code switch, R_on C under 5 ps
XSW1 a0 d1 ca1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code switch
XSW2 a0 d2 ca2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code switch
XSW3 a0 d3 ca3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code switch
XCA0 ca0 VSS sky130_fd_pr__cap_mim_m3_1 W=1 L=1 $ 1 unit
XCA1 ca1 VSS sky130_fd_pr__cap_mim_m3_1 W=1 L=2.15 $ 2 units
XCA2 ca2 VSS sky130_fd_pr__cap_mim_m3_1 W=1 L=4.45 $ 4 units
XCA3 ca3 VSS sky130_fd_pr__cap_mim_m3_1 W=1 L=9.05 $ 8 units
XA1 a0 VSS VSS VDD VDD t0 sky130_fd_sc_hd__inv_4
CW1 a0 VSS 2f $ wire estimate
CW2 t0 VSS 3f $ wire estimate

* REPLICA STAGES
* Both paths start at t0 through two shaping stages, so clk1 and the chain see the same ring-like edge.
* The chain's six stages load their nodes as the ring loads p1, p2 and p3, in that order, twice.
XFINE vint vfine fr0 fr1 nfine fg1 fg2 fg3 VDD VSS delay_line_fine
XH1A t0 s1a vint nfine fg1 fg2 fg3 b0 b1 b2 b3 VDD VSS delay_line_stage
XH1B s1a s1b vint nfine fg1 fg2 fg3 b0 b1 b2 b3 VDD VSS delay_line_stage
XH2A t0 s2a vint nfine fg1 fg2 fg3 b0 b1 b2 b3 VDD VSS delay_line_stage
XH2B s2a s2b vint nfine fg1 fg2 fg3 b0 b1 b2 b3 VDD VSS delay_line_stage
XR1 s2b r1 vint nfine fg1 fg2 fg3 b0 b1 b2 b3 VDD VSS delay_line_stage
XR2 r1 r2 vint nfine fg1 fg2 fg3 b0 b1 b2 b3 VDD VSS delay_line_stage
XR3 r2 r3 vint nfine fg1 fg2 fg3 b0 b1 b2 b3 VDD VSS delay_line_stage
XR4 r3 r4 vint nfine fg1 fg2 fg3 b0 b1 b2 b3 VDD VSS delay_line_stage
XR5 r4 r5 vint nfine fg1 fg2 fg3 b0 b1 b2 b3 VDD VSS delay_line_stage
XR6 r5 r6 vint nfine fg1 fg2 fg3 b0 b1 b2 b3 VDD VSS delay_line_stage
XL1A r1 l1a VDD VSS delay_line_load $ the two samplers on p1
XL1B r1 l1b VDD VSS delay_line_load
XL2 r2 l2 VDD VSS delay_line_load $ the output buffer on p2
XL4A r4 w2 VDD VSS delay_line_load $ its second output opens the clk2 window
XL4B r4 l4b VDD VSS delay_line_load
XL5 r5 l5 VDD VSS delay_line_load

* BASE TRIM
* At lock v2 meets v1 with the second close 30 to 50 ps short of one ring period, because sampler 1's
* hold node carries the follower gates. A fixed 22 units on s1a put that point near code 3 at tt. One
* unit is 7 ps at tt but 14 ps at ss and 5 ps at ff, so the code step is 3 units to reach all three.
XTC0 r3 tm0 sky130_fd_pr__cap_mim_m3_1 W=1 L=3.3 $ 3 units, about 21 ps at 1 GHz at tt
XTS0 tm0 trim0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ small: off-capacitance counts in every code
XTC1 r3 tm1 sky130_fd_pr__cap_mim_m3_1 W=1 L=6.75 $ 6 units
XTS1 tm1 trim1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ width in proportion to the capacitor
XTC2 r3 tm2 sky130_fd_pr__cap_mim_m3_1 W=1 L=13.65 $ 12 units
XTS2 tm2 trim2 VSS VSS sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ width in proportion to the capacitor
XTC3 s1a tm3 sky130_fd_pr__cap_mim_m3_1 W=1 L=25.15 $ 22 units
XTS3 tm3 VDD VSS VSS sky130_fd_pr__nfet_01v8 W=4.62 L=0.15 ad=1.34 as=1.34 pd=9.82 ps=9.82 $ always on, same width per unit as the trim switches

* FIRST SAMPLE AND AVERAGE BUFFERS
* Native followers keep their copies near the level of v1, where the StrongARM inputs and pair B work.
* Pair B has its own pair (v1g, vavgg), so the comparator inputs on v1b and vavgb do not slow it.
* While clk1 is high the sampler resets v1 to 0 V and ramps it to the new sample. The v1b sink is
* steered to VDD then, so v1b holds the last sample for the comparators. v1g follows the ramp instead.
* Steered, it floated up to v1 + 0.2 V and fell back only after clk1, too late for the second close.
XF1I clk1 VSS VSS VDD VDD clk1b sky130_fd_sc_hd__inv_1
XF1 VDD v1 v1g VSS sky130_fd_pr__nfet_03v3_nvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ v1 sees about 15 fF
XF1S fs1 nbias VSS VSS sky130_fd_pr__nfet_01v8 W=120 L=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 600 uA: v1g settles within 0.5 ns of clk1 into 60 fF of pair B
XF1A v1g VDD fs1 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ always on, so v1g follows sampler 1's ramp
XF2 VDD vavg vavgg VSS sky130_fd_pr__nfet_03v3_nvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to XF1
XF2S fs2 nbias VSS VSS sky130_fd_pr__nfet_01v8 W=120 L=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ matched to XF1S
XF2A vavgg VDD fs2 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ always on, matched to XF1A
XF2C vavgg VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF: the follower sinks less than it sources, and pair B's gate kicks would lift vavgg
XF3 VDD v1 v1b VSS sky130_fd_pr__nfet_03v3_nvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy for the comparators
XF3S fs3 nbias VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 300 uA into 150 fF of StrongARM inputs
XF3A v1b clk1b fs3 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink on while v1 holds
XF3D VDD clk1 fs3 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink to VDD while sampler 1 tracks
XF4 VDD vavg vavgb VSS sky130_fd_pr__nfet_03v3_nvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XF3
XF4S fs4 nbias VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matched to XF3S
XF4A vavgb VDD fs4 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ always on, matched to XF3A
XF4C vavgb VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 $ 0.5 pF takes the strobe kicks of the comparators
XFA v1 v1a nbias VDD VSS delay_line_follower
CW13 v1b VSS 3f $ wire estimate
CW14 vavgb VSS 3f $ wire estimate
CW15 v1g VSS 3f $ wire estimate
CW16 vavgg VSS 3f $ wire estimate

* GAIN PAIR
* th = th0 + g (v1g - vavgg), and the falling ramp meets a higher th earlier. At v1g = vavgg no current
* flows in the degeneration, so th equals th0
* at every code and the second close at v1 = vavg does not move with the code.
XGB1 gx v1g gs1 VSS sky130_fd_pr__nfet_03v3_nvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ native: sources near v1b leave the tails 0.9 V
XGB2 th vavgg gs2 VSS sky130_fd_pr__nfet_03v3_nvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ pair B, average side
XGT1 gt1 nbias VSS VSS sky130_fd_pr__nfet_01v8 W=28 L=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 140 uA: at 200 uA pair B reached triode at ss, 125 C
* While clk1 is high v1g follows sampler 1 down to 0 V. The v1g tail is steered to VDD then, so gs1
* keeps its level instead of falling 0.3 V and taking most of a nanosecond to return.
XGS1 gt1 clk1b gs1 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 mV at 140 uA
XGD1 gt1 clk1d VDD VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ dump while clk1 is high
XGI clk1b VSS VSS VDD VDD clk1d sky130_fd_sc_hd__inv_1
CW17 gt1 VSS 1f $ wire estimate
XGT2 gs2 nbias VSS VSS sky130_fd_pr__nfet_01v8 W=28 L=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ matched to XGT1
XRL1A VDD th VSS sky130_fd_pr__res_xhigh_po_0p35 L=1.39 $ four in parallel: 2.5 kOhm, th near VDD - 0.4 V and settling in 100 ps
XRL1B VDD th VSS sky130_fd_pr__res_xhigh_po_0p35 L=1.39 $ load
XRL1C VDD th VSS sky130_fd_pr__res_xhigh_po_0p35 L=1.39 $ load
XRL1D VDD th VSS sky130_fd_pr__res_xhigh_po_0p35 L=1.39 $ load
XRL2A VDD gx VSS sky130_fd_pr__res_xhigh_po_0p35 L=1.39 $ load, average side
XRL2B VDD gx VSS sky130_fd_pr__res_xhigh_po_0p35 L=1.39 $ load, average side
XRL2C VDD gx VSS sky130_fd_pr__res_xhigh_po_0p35 L=1.39 $ load, average side
XRL2D VDD gx VSS sky130_fd_pr__res_xhigh_po_0p35 L=1.39 $ load, average side
CW4 th VSS 2f $ wire estimate
CW5 gx VSS 2f $ wire estimate
CW6 gs1 VSS 2f $ wire estimate
CW7 gs2 VSS 2f $ wire estimate

* ZERO-GAIN COPY
XGB0 th0 vavgg gs0 VSS sky130_fd_pr__nfet_03v3_nvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ one side of pair B with no degeneration
XGT0 gs0 nbias VSS VSS sky130_fd_pr__nfet_01v8 W=28 L=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ matched to XGT1, so th0 sits at th
XRL0A VDD th0 VSS sky130_fd_pr__res_xhigh_po_0p35 L=1.39 $ load
XRL0B VDD th0 VSS sky130_fd_pr__res_xhigh_po_0p35 L=1.39 $ load
XRL0C VDD th0 VSS sky130_fd_pr__res_xhigh_po_0p35 L=1.39 $ load
XRL0D VDD th0 VSS sky130_fd_pr__res_xhigh_po_0p35 L=1.39 $ load
CW8 th0 VSS 2f $ wire estimate
CW9 gs0 VSS 2f $ wire estimate

* GAIN DAC
* Bits 0 to 3 weigh twice as much while g4 is low, so codes 0 to 15 step twice as far as codes 16 to 31.
* Each switch sits at gs1, where its gate capacitance meets a low impedance. Placed between the
* resistor halves it formed a 100 to 200 ps RC that slowed bits 0 to 3 at the second close.
XG4B g4 VSS VSS VDD VDD g4b sky130_fd_sc_hd__inv_1
XD0S gs1 g0 d0a VSS sky130_fd_pr__nfet_03v3_nvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum
XD0R1 d0a d0b VSS sky130_fd_pr__res_xhigh_po_0p35 L=10.2 $ 151 kOhm unit
XD0R2 d0b gs2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=10.2 $ other half
XE0S gs1 g0 e0m VSS sky130_fd_pr__nfet_03v3_nvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum
XE0T e0m g4b e0a VSS sky130_fd_pr__nfet_03v3_nvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off while g4 is high
XE0R1 e0a e0b VSS sky130_fd_pr__res_xhigh_po_0p35 L=10.2 $ coarse share of bit 0
XE0R2 e0b gs2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=10.2 $ other half
XD1S gs1 g1 d1a VSS sky130_fd_pr__nfet_03v3_nvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum
XD1R1 d1a d1b VSS sky130_fd_pr__res_xhigh_po_0p35 L=5.1 $ 2 units
XD1R2 d1b gs2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=5.1 $ other half
XE1S gs1 g1 e1m VSS sky130_fd_pr__nfet_03v3_nvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum
XE1T e1m g4b e1a VSS sky130_fd_pr__nfet_03v3_nvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off while g4 is high
XE1R1 e1a e1b VSS sky130_fd_pr__res_xhigh_po_0p35 L=5.1 $ coarse share of bit 1
XE1R2 e1b gs2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=5.1 $ other half
XD2S gs1 g2 d2a VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ R_on under 1% of the branch
XD2R1 d2a d2b VSS sky130_fd_pr__res_xhigh_po_0p35 L=2.55 $ 4 units
XD2R2 d2b gs2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=2.55 $ other half
XE2S gs1 g2 e2m VSS sky130_fd_pr__nfet_03v3_nvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ two in series: twice as wide
XE2T e2m g4b e2a VSS sky130_fd_pr__nfet_03v3_nvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ off while g4 is high
XE2R1 e2a e2b VSS sky130_fd_pr__res_xhigh_po_0p35 L=2.55 $ coarse share of bit 2
XE2R2 e2b gs2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=2.55 $ other half
XD3S gs1 g3 d3a VSS sky130_fd_pr__nfet_03v3_nvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ R_on under 1% of the branch
XD3R1 d3a d3b VSS sky130_fd_pr__res_xhigh_po_0p35 L=1.28 $ 8 units
XD3R2 d3b gs2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=1.28 $ other half
XE3S gs1 g3 e3m VSS sky130_fd_pr__nfet_03v3_nvt W=16 L=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ two in series: twice as wide
XE3T e3m g4b e3a VSS sky130_fd_pr__nfet_03v3_nvt W=16 L=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ off while g4 is high
XE3R1 e3a e3b VSS sky130_fd_pr__res_xhigh_po_0p35 L=1.28 $ coarse share of bit 3
XE3R2 e3b gs2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=1.28 $ other half
XD4S gs1 g4 d4a VSS sky130_fd_pr__nfet_03v3_nvt W=32 L=0.5 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ R_on under 2% of the branch
XD4R1 d4a d4b VSS sky130_fd_pr__res_xhigh_po_0p35 L=0.35 $ 31 units: code 16 one fine step above code 15
XD4R2 d4b gs2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=0.35 $ other half

* RAMPS AND TRIP COMPARATORS
XK1 s1b t0 th0 clk1 VDD VSS nbias pbias delay_line_ramp
XK2 r6 w2 th clk2 VDD VSS nbias pbias delay_line_ramp

* SWITCHED-CAPACITOR AVERAGE
* ph1 reads v1a while the reference is low. ph2 shares onto vavg from a starved delay after the chain
* has fired, 1.0 to 1.2 ns after the second close (2.2 ns at ss, -40 C), until the reference falls.
* The share switches are low Vt, because a standard pair near 0.75 V at ss, -40 C and 1.71 V hardly
* conducts, and the shares there did not settle within ph2.
* The start is not taken from clk1 or clk2, because gates there slowed their rising edges by 10 to 20 ps.
XP0 rr VSS VSS VDD VDD rd1 sky130_fd_sc_hd__inv_1
XP0B rd1 VSS VSS VDD VDD rd2 sky130_fd_sc_hd__inv_1
XP1 rd2 t0 VSS VSS VDD VDD ph1 sky130_fd_sc_hd__nor2_1
XPW l5 VSS VSS VDD VDD lw sky130_fd_sc_hd__inv_1 $ l5 is the unused output of the load on r5
XPS lw sd nbias VDD VSS delay_line_starve w=4 c=3.5 $ 20 uA into about 30 fF: ph2 still lasts 4.8 ns at ss, -40 C
XPS1 sd VSS VSS VDD VDD sd1 sky130_fd_sc_hd__inv_1
XPS2 sd1 VSS VSS VDD VDD sd2 sky130_fd_sc_hd__inv_1
XP2 rn sd2 VSS VSS VDD VDD ph2 sky130_fd_sc_hd__nor2_1
XP1B ph1 VSS VSS VDD VDD ph1b sky130_fd_sc_hd__inv_1
XP2B ph2 VSS VSS VDD VDD ph2b sky130_fd_sc_hd__inv_1
XFB fast VSS VSS VDD VDD fastb sky130_fd_sc_hd__inv_1
XP1F ph1b fastb VSS VSS VDD VDD ph1f sky130_fd_sc_hd__nor2_1
XP2F ph2b fastb VSS VSS VDD VDD ph2f sky130_fd_sc_hd__nor2_1
XP1FB ph1f VSS VSS VDD VDD ph1fb sky130_fd_sc_hd__inv_1
XP2FB ph2f VSS VSS VDD VDD ph2fb sky130_fd_sc_hd__inv_1
XS1N v1a ph1 cs VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: injection sets the vavg offset
XS1P v1a ph1b cs VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ shortest low-Vt PMOS
XS2N cs ph2 vavg VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XS2P cs ph2b vavg VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ shortest low-Vt PMOS
XCS cs VSS sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 $ with the switch junctions and wire about 9 fF: time constant about 100 reference cycles
XF1N v1a ph1f cf VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles 125 fF within a few ns
XF1P v1a ph1fb cf VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest low-Vt PMOS, same width as the NMOS
XF2N cf ph2f vavg VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles within ph2, which lasts 4.8 to 6.6 ns
XF2P cf ph2fb vavg VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest low-Vt PMOS, same width as the NMOS
XCF cf VSS sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 $ 125 fF more in fast mode: about 8 cycles
XCV vavg VSS sky130_fd_pr__cap_mim_m3_1 W=21 L=21 $ 0.9 pF
CW10 cs VSS 1f $ wire estimate
CW11 cf VSS 2f $ wire estimate
CW12 vavg VSS 3f $ wire estimate

.ends delay_line
