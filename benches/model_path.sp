sampling path on a replica ring edge, for the loop model
.include @HEADER@
.include @NETLIST@

* SUPPLY AND BIAS
* vmid comes from a source at its DC value, because the ladder recovers from the pair-A kicks over
* microseconds and would drift the second close through the run.
VDD VDD 0 {vdd}
XBIAS nbias pbias vmid_ladder vwp vwn VDD 0 bias
Vmid vmid 0 {vdd/2}
Vint vint 0 @VINT@
Vfine vfine 0 @VFINE@
@BANDS@

* REPLICA RING EDGE
* Stages 1 and 2 of ring_vco at the ring's controls for 1 GHz. Stage 1 turns an exact 1 GHz pulse
* train into p1, and stage 2 loads p1 as in the ring. The train runs in bursts around each
* reference edge, because nothing depends on p1 outside the sampling windows.
Vedge es 0 @EDGE_PWL@
Redge es p3 100
XGP nfine vfine VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGN nfine nfine 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 p1 p3 VDD VDD sky130_fd_pr__pfet_01v8 W=7 L=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMN1 p1 p3 sn1 0 sky130_fd_pr__nfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNC1 sn1 vint 0 0 sky130_fd_pr__nfet_01v8_lvt W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XNK1 sn1 VDD 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNF1 sn1 nfine 0 0 sky130_fd_pr__nfet_01v8 W=2.8 L=0.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
XC10 p1 m10 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.55
XS10 m10 b0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC11 p1 m11 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=3.25
XS11 m11 b1 0 0 sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XC12 p1 m12 sky130_fd_pr__cap_mim_m3_1 W=3.15 L=3.25
XS12 m12 b2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC13 p1 m13 sky130_fd_pr__cap_mim_m3_1 W=3.15 L=6.65
XS13 m13 b3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CW1 p1 0 2f
XMP2 p2 p1 VDD VDD sky130_fd_pr__pfet_01v8 W=7 L=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMN2 p2 p1 sn2 0 sky130_fd_pr__nfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNC2 sn2 vint 0 0 sky130_fd_pr__nfet_01v8_lvt W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XNK2 sn2 VDD 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNF2 sn2 nfine 0 0 sky130_fd_pr__nfet_01v8 W=2.8 L=0.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
XC20 p2 m20 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.55
XS20 m20 b0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC21 p2 m21 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=3.25
XS21 m21 b1 0 0 sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XC22 p2 m22 sky130_fd_pr__cap_mim_m3_1 W=3.15 L=3.25
XS22 m22 b2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC23 p2 m23 sky130_fd_pr__cap_mim_m3_1 W=3.15 L=6.65
XS23 m23 b3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CW2 p2 0 2f
XLP p2x p2 VDD VDD sky130_fd_pr__pfet_01v8 W=7 L=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XLN p2x p2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE, CODES AND AVERAGE
* vavg is held at v1's centre value, so the averaging capacitor cannot drift through the run.
Vref refs 0 @REF_PWL@
Rref refs ref 50
@CODES@
Vavg vavg 0 @VAVG@

* SAMPLING PATH
XS1 p1 clk1 v1 VDD 0 sampler
XS2 p1 clk2 h2 VDD 0 sampler
XDL ref v1 vavg vmid d0 d1 d2 d3 g0 g1 g2 g3 g4 clk1 clk2 nbias pbias VDD 0 delay_line

* HOLD NODE LOADS
* v1 also drives one input of each window comparator, copied here as the StrongARM's input pair,
* tail and cascodes with the other input on vavg. The hold buffer's isolation switch on h2 is
* held open, so the read-out holds sampler 2's own charge.
.subckt window_input inp inn VDD VSS
XRT VDD nt VSS sky130_fd_pr__res_high_po_0p35 L=200
XMT0 nt nt VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA ta nt VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1 xa inp ta VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 xb inn ta VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCA VDD VDD xa VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCB VDD VDD xb VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends window_input
XWH v1 vavg VDD 0 window_input
XWL vavg v1 VDD 0 window_input
XHN h2 0 hg 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XHP h2 VDD hg VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
CHG hg 0 2f

@PACER@
.options method=trap klu
.tran 20p @STOP@ 0 0.5n
.control
set num_threads=1
set numdgt=15
save v(p1) v(clk1) v(clk2) v(v1) v(h2)
run
wrdata @NAME@.dat v(p1) v(clk1) v(clk2) v(v1) v(h2)
.endc
.end
