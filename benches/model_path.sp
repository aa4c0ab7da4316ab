sampling path on a replica ring edge, for the loop model
.include @HEADER@
.include @NETLIST@

* SUPPLY AND BIAS
VDD VDD 0 {vdd}
XBIAS nbias pbias vmid vwp vwn VDD 0 bias
Vint vint 0 @VINT@
Vfine vfine 0 @VFINE@
@BANDS@

* REPLICA RING EDGE
* Stages 1 and 2 of ring_vco at the ring's controls for 1 GHz, as the delay line copies them. Stage 1
* turns an exact 1 GHz pulse train into p1, and stage 2 loads p1 as in the ring and drives the
* output buffer's input. The train runs in bursts around each reference edge, because nothing
* depends on p1 outside the sampling windows.
Vedge es 0 @EDGE_PWL@
Redge es p3 100
XFINE vint vfine VDD VDD nfine fg1 fg2 fg3 VDD 0 delay_line_fine
XRS1 p3 p1 vint nfine fg1 fg2 fg3 b0 b1 b2 b3 VDD 0 delay_line_stage
XRS2 p1 p2 vint nfine fg1 fg2 fg3 b0 b1 b2 b3 VDD 0 delay_line_stage
XLP p2 p2x VDD 0 delay_line_load

* REFERENCE, CODES AND AVERAGE
* The reference starts high and falls once before its first edge, because the delay line's first
* cycle after power-up closes late otherwise. The curve run holds vavg at vmid, which code 0 does not
* see, and the gain run starts vavg at v1's centre value through 1 GOhm, so the averager acts on it.
Vref refs 0 @REF_PWL@
Rref refs ref 50
@CODES@
@AVERAGE@

* SAMPLING PATH
XS1 p1 clk1 v1 VDD 0 sampler
XS2 p1 clk2 h2 VDD 0 sampler
XDL ref v1 vavg d0 d1 d2 d3 g0 g1 g2 g3 g4 trim0 trim1 trim2 fast vint vfine VDD VDD b0 b1 b2 b3 v1b vavgb clk1 clk2 nbias pbias VDD 0 delay_line

* HOLD NODE LOADS
* The buffered v1b drives one input of each of the four schedule and monitor comparators, copied
* here as the StrongARM's input pair, tail and cascodes with the other input on vavgb. The hold
* buffer's isolation switch on h2 is held open, so the read-out holds sampler 2's own charge.
.subckt window_input inp inn VDD VSS
XRT VDD nt VSS sky130_fd_pr__res_high_po_0p35 L=200
XMT0 nt nt VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA ta nt VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1 xa inp ta VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 xb inn ta VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCA VDD VDD xa VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCB VDD VDD xb VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends window_input
XWH v1b vavgb VDD 0 window_input
XWL vavgb v1b VDD 0 window_input
XMH v1b vavgb VDD 0 window_input
XML vavgb v1b VDD 0 window_input
XHN h2 0 hg 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XHP h2 VDD hg VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
CHG hg 0 2f

@PACER@
@BIAS_HOLD@
.options method=trap klu
.tran 20p @STOP@ 0 0.5n
.control
set num_threads=1
set numdgt=15
save v(p1) v(clk1) v(clk2) v(v1) v(h2) v(vavg) v(xdl.v1a)
run
wrdata @NAME@.dat v(p1) v(clk1) v(clk2) v(v1) v(h2) v(vavg) v(xdl.v1a)
.endc
.end
