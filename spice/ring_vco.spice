.subckt ring_vco vint vfine b0 b1 b2 b3 p1 p2 p3 VDD VSS

* FINE CONTROL BIAS
XGP nfine vfine VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ low Vt and long: fine current stays linear up to vfine = 0.8 V
XGN nfine nfine VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for the fine starving devices, same L

* STAGE 1
* Low-Vt inverters at L = 0.35 um, the shortest low-Vt PMOS, run faster at ss than standard-Vt
* ones at 0.3 um and carry less flicker noise. Only the pull-down is starved.
XMP1 p1 p3 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.7x NMOS: rise 1.3x the starved fall at 1 GHz, wider only adds load
XMN1 p1 p3 sn1 VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ band 0 at ss reaches 1.19 GHz at full vint
XNC1 sn1 vint VSS VSS sky130_fd_pr__nfet_01v8_lvt W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ low Vt: tuning already moves at vint = 0.5 V
XNK1 sn1 VDD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always-on share sets the band floor at vint = 0.5 V
XNF1 sn1 nfine VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x mirror of the fine bias: K_fine 25 MHz/V at 1 GHz at tt
XC10 p1 m10 sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3 $ unit 12 fF: about 20% from band 0 to 1, band 15 reaches 0.44 GHz at ff
XS10 m10 b0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small because its off-capacitance counts in every band, R_on C 17 ps at tt
XC11 p1 m11 sky130_fd_pr__cap_mim_m3_1 W=2.3 L=4.75 $ 2x unit
XS11 m11 b1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ R_on C 20 ps at tt
XC12 p1 m12 sky130_fd_pr__cap_mim_m3_1 W=4.75 L=4.75 $ 4x unit
XS12 m12 b2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ R_on C 20 ps at tt
XC13 p1 m13 sky130_fd_pr__cap_mim_m3_1 W=6.78 L=6.78 $ 8x unit
XS13 m13 b3 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ R_on C 20 ps at tt
CW1 p1 VSS 2f $ wire estimate

* STAGE 2
XMP2 p2 p1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.7x NMOS: rise 1.3x the starved fall at 1 GHz, wider only adds load
XMN2 p2 p1 sn2 VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ band 0 at ss reaches 1.19 GHz at full vint
XNC2 sn2 vint VSS VSS sky130_fd_pr__nfet_01v8_lvt W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ low Vt: tuning already moves at vint = 0.5 V
XNK2 sn2 VDD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always-on share sets the band floor at vint = 0.5 V
XNF2 sn2 nfine VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x mirror of the fine bias: K_fine 25 MHz/V at 1 GHz at tt
XC20 p2 m20 sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3 $ unit 12 fF: about 20% from band 0 to 1, band 15 reaches 0.44 GHz at ff
XS20 m20 b0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small because its off-capacitance counts in every band, R_on C 17 ps at tt
XC21 p2 m21 sky130_fd_pr__cap_mim_m3_1 W=2.3 L=4.75 $ 2x unit
XS21 m21 b1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ R_on C 20 ps at tt
XC22 p2 m22 sky130_fd_pr__cap_mim_m3_1 W=4.75 L=4.75 $ 4x unit
XS22 m22 b2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ R_on C 20 ps at tt
XC23 p2 m23 sky130_fd_pr__cap_mim_m3_1 W=6.78 L=6.78 $ 8x unit
XS23 m23 b3 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ R_on C 20 ps at tt
CW2 p2 VSS 2f $ wire estimate

* STAGE 3
XMP3 p3 p2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.7x NMOS: rise 1.3x the starved fall at 1 GHz, wider only adds load
XMN3 p3 p2 sn3 VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ band 0 at ss reaches 1.19 GHz at full vint
XNC3 sn3 vint VSS VSS sky130_fd_pr__nfet_01v8_lvt W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ low Vt: tuning already moves at vint = 0.5 V
XNK3 sn3 VDD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always-on share sets the band floor at vint = 0.5 V
XNF3 sn3 nfine VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x mirror of the fine bias: K_fine 25 MHz/V at 1 GHz at tt
XC30 p3 m30 sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3 $ unit 12 fF: about 20% from band 0 to 1, band 15 reaches 0.44 GHz at ff
XS30 m30 b0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small because its off-capacitance counts in every band, R_on C 17 ps at tt
XC31 p3 m31 sky130_fd_pr__cap_mim_m3_1 W=2.3 L=4.75 $ 2x unit
XS31 m31 b1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ R_on C 20 ps at tt
XC32 p3 m32 sky130_fd_pr__cap_mim_m3_1 W=4.75 L=4.75 $ 4x unit
XS32 m32 b2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ R_on C 20 ps at tt
XC33 p3 m33 sky130_fd_pr__cap_mim_m3_1 W=6.78 L=6.78 $ 8x unit
XS33 m33 b3 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ R_on C 20 ps at tt
CW3 p3 VSS 2f $ wire estimate

.ends ring_vco
