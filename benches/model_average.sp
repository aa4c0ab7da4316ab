averager time constants of the delay line, for the loop model
.include @HEADER@
.include @NETLIST@

* SUPPLY AND BIAS
VDD VDD 0 {vdd}
XBIAS nbias pbias vmid vwp vwn VDD 0 bias
Vint vint 0 @VINT@
Vfine vfine 0 @VFINE@
@BANDS@

* REFERENCE, CODES AND FIRST SAMPLE
* v1 stands 0.2 V above vavg's starting value on a held node, so vavg relaxes towards it. The
* reference starts high and falls once before its first edge.
Vref refs 0 @REF_PWL@
Rref refs ref 50
@CODES@
Vv1 v1s 0 {vdd/2 + 0.2}
Rv1 v1s v1 10k
Cv1 v1 0 100f

* DELAY LINE AND LOADS
* The samplers only load clk1 and clk2 here, with their inputs grounded.
XDL ref v1 vavg d0 d1 d2 d3 g0 g1 g2 g3 g4 trim0 trim1 trim2 fast vint vfine b0 b1 b2 b3 v1b vavgb clk1 clk2 nbias pbias VDD 0 delay_line
XS1 0 clk1 h1 VDD 0 sampler
XS2 0 clk2 h2 VDD 0 sampler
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

.ic v(vavg)={vdd/2}
.options method=trap klu
.tran 20p @STOP@ 0 0.5n
.control
set num_threads=1
set numdgt=15
save v(vavg) v(xdl.v1a)
run
wrdata average.dat v(vavg) v(xdl.v1a)
.endc
.end
