.subckt ring_vco_fine vint vfine fr0 fr1 nfine fg1 fg2 fg3 VDD VSS

* STARVED STAGE REPLICA
* A tenth of one stage's pull-down and starving devices, so the fine tail follows the ring's own current.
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
.ends ring_vco_fine

.subckt ring_vco vint vfine fr0 fr1 b0 b1 b2 b3 p1 p2 p3 VDD VSS

* FINE CONTROL BIAS
XFB vint vfine fr0 fr1 nfine fg1 fg2 fg3 VDD VSS ring_vco_fine

* STAGE 1
* Low-Vt inverters at L = 0.35 um, the shortest low-Vt PMOS, run faster at ss than standard-Vt
* ones at 0.3 um and carry less flicker noise. Only the pull-down is starved.
XMP1 p1 p3 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.7x NMOS: rise 1.3x the starved fall at 1 GHz, wider only adds load
XMN1 p1 p3 sn1 VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ band 0 at ss reaches 1.19 GHz at full vint
XNC1 sn1 vint VSS VSS sky130_fd_pr__nfet_01v8_lvt W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ low Vt: tuning already moves at vint = 0.5 V
XNK1 sn1 VDD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always-on share sets the band floor at vint = 0.5 V
XNF1A sn1 nfine VSS VSS sky130_fd_pr__nfet_01v8 W=1.05 L=0.5 ad=0.3 as=0.3 pd=2.68 ps=2.68 $ fine segment 0.35, always on
XNF1B sn1 fg1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=0.5 ad=0.13 as=0.13 pd=1.48 ps=1.48 $ 0.15, ranges 1 to 3
XNF1C sn1 fg2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.5 ad=0.18 as=0.18 pd=1.84 ps=1.84 $ 0.21, ranges 2 and 3
XNF1D sn1 fg3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.87 L=0.5 ad=0.25 as=0.25 pd=2.32 ps=2.32 $ 0.29, range 3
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
XNF2A sn2 nfine VSS VSS sky130_fd_pr__nfet_01v8 W=1.05 L=0.5 ad=0.3 as=0.3 pd=2.68 ps=2.68 $ fine segment 0.35, always on
XNF2B sn2 fg1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=0.5 ad=0.13 as=0.13 pd=1.48 ps=1.48 $ 0.15, ranges 1 to 3
XNF2C sn2 fg2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.5 ad=0.18 as=0.18 pd=1.84 ps=1.84 $ 0.21, ranges 2 and 3
XNF2D sn2 fg3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.87 L=0.5 ad=0.25 as=0.25 pd=2.32 ps=2.32 $ 0.29, range 3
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
XNF3A sn3 nfine VSS VSS sky130_fd_pr__nfet_01v8 W=1.05 L=0.5 ad=0.3 as=0.3 pd=2.68 ps=2.68 $ fine segment 0.35, always on
XNF3B sn3 fg1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=0.5 ad=0.13 as=0.13 pd=1.48 ps=1.48 $ 0.15, ranges 1 to 3
XNF3C sn3 fg2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.5 ad=0.18 as=0.18 pd=1.84 ps=1.84 $ 0.21, ranges 2 and 3
XNF3D sn3 fg3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.87 L=0.5 ad=0.25 as=0.25 pd=2.32 ps=2.32 $ 0.29, range 3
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
