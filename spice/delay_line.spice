.subckt delay_line_pair inp inn cm dp dn ea ed nbias VSS n=1 lr=12
* n unit pairs: each side has its own 5 uA tail and the resistor between the sources keeps the pair linear over at least +-0.45 V.
XMP dp inp sp VSS sky130_fd_pr__nfet_01v8_lvt W={n} L=0.5 ad={n*0.29} as={n*0.29} pd={2*n+0.58} ps={2*n+0.58} $ low Vt: source stays above the tail at inp = 0.5 V
XMN dn inn sn VSS sky130_fd_pr__nfet_01v8_lvt W={n} L=0.5 ad={n*0.29} as={n*0.29} pd={2*n+0.58} ps={2*n+0.58} $ matched to XMP
XRD sp sn VSS sky130_fd_pr__res_xhigh_po_0p35 L={lr/n} $ 88 kOhm per unit in pair A, 190 kOhm in pair B
XQP dp cm qp VSS sky130_fd_pr__nfet_01v8_lvt W={n} L=0.5 ad={n*0.29} as={n*0.29} pd={2*n+0.58} ps={2*n+0.58} $ dummy on vmid: takes the tail when the bit is off
XQN dn cm qn VSS sky130_fd_pr__nfet_01v8_lvt W={n} L=0.5 ad={n*0.29} as={n*0.29} pd={2*n+0.58} ps={2*n+0.58} $ dummy, other side
XAP sp ea tp VSS sky130_fd_pr__nfet_01v8 W={n} L=0.15 ad={n*0.29} as={n*0.29} pd={2*n+0.58} ps={2*n+0.58} $ steering switch, 20 mV drop
XAN sn ea tn VSS sky130_fd_pr__nfet_01v8 W={n} L=0.15 ad={n*0.29} as={n*0.29} pd={2*n+0.58} ps={2*n+0.58} $ steering switch
XDP qp ed tp VSS sky130_fd_pr__nfet_01v8 W={n} L=0.15 ad={n*0.29} as={n*0.29} pd={2*n+0.58} ps={2*n+0.58} $ steering switch, dummy side
XDN qn ed tn VSS sky130_fd_pr__nfet_01v8 W={n} L=0.15 ad={n*0.29} as={n*0.29} pd={2*n+0.58} ps={2*n+0.58} $ steering switch, dummy side
XTP tp nbias VSS VSS sky130_fd_pr__nfet_01v8 W={n} L=1 ad={n*0.29} as={n*0.29} pd={2*n+0.58} ps={2*n+0.58} $ 5 uA per unit from nbias
XTN tn nbias VSS VSS sky130_fd_pr__nfet_01v8 W={n} L=1 ad={n*0.29} as={n*0.29} pd={2*n+0.58} ps={2*n+0.58} $ 5 uA per unit from nbias
.ends delay_line_pair

.subckt delay_line_starve in out nbias VDD VSS w=4 c=2
XP out in VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast reset while the reference is low
XN out in ns VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch above the starving source
XS ns nbias VSS VSS sky130_fd_pr__nfet_01v8 W={w} L=1 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ 5 uA per um from nbias
XC out VSS sky130_fd_pr__cap_mim_m3_1 W={c} L={c} $ sets the delay with the source current
.ends delay_line_starve

.subckt delay_line ref v1 vavg vmid d0 d1 d2 d3 g0 g1 g2 g3 g4 clk1 clk2 nbias pbias VDD VSS

* REFERENCE BUFFER
XB1 ref VSS VSS VDD VDD rn sky130_fd_sc_hd__inv_2
XB2 rn VSS VSS VDD VDD rr sky130_fd_sc_hd__inv_4

* SAMPLER 1 WINDOW
XA rr a0 nbias VDD VSS delay_line_starve w=16 c=2 $ 80 uA: one 2.6 fF code unit is 30 ps
XSW0 a0 d0 ca0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code switch, R_on C under 5 ps
XSW1 a0 d1 ca1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code switch
XSW2 a0 d2 ca2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code switch
XSW3 a0 d3 ca3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code switch
XCA0 ca0 VSS sky130_fd_pr__cap_mim_m3_1 W=1 L=1 $ 1 unit
XCA1 ca1 VSS sky130_fd_pr__cap_mim_m3_1 W=1 L=2.15 $ 2 units
XCA2 ca2 VSS sky130_fd_pr__cap_mim_m3_1 W=1 L=4.45 $ 4 units
XCA3 ca3 VSS sky130_fd_pr__cap_mim_m3_1 W=1 L=9.05 $ 8 units
XA1 a0 VSS VSS VDD VDD a1 sky130_fd_sc_hd__inv_1
XK a1 k0 nbias VDD VSS delay_line_starve w=4 c=2.2 $ clk1 high for 600 ps
XK1 k0 VSS VSS VDD VDD k1 sky130_fd_sc_hd__inv_1
XO1 a0 k1 VSS VSS VDD VDD clk1 sky130_fd_sc_hd__nor2_2
CW1 a0 VSS 2f $ wire estimate

* RAMP AND SAMPLER 2 WINDOW
XB rr b0 nbias VDD VSS delay_line_starve w=4 c=3.05 $ ramp start: v1 in pair B's linear range at lock with the samplers' clock loads, delay code 8
XB3 b0 VSS VSS VDD VDD b1 sky130_fd_sc_hd__inv_1
XM rr m0i nbias VDD VSS delay_line_starve w=4 c=2.88 $ clk2 rises about 540 ps before t2, moved with XB
XM3 m0i VSS VSS VDD VDD m1 sky130_fd_sc_hd__inv_1
XM4 m1 VSS VSS VDD VDD m0 sky130_fd_sc_hd__inv_1
XRP ramp b1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharge to VDD while the reference is low
XRN ramp b1 rs VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ramp start switch, 40 mV drop
XRS rs nbias VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 200 uA into 20 fF plus about 60 fF of pair A gates
XRC ramp VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ 20 fF ramp capacitor
CW2 ramp VSS 2f $ wire estimate

* TRIP COMPARATOR
XPA ramp vmid vmid pc qc en VSS nbias VSS delay_line_pair n=20 $ pair A: 20 units of twice the pair B unit gain
XG0 v1 vavg vmid qc pc e0 f0 nbias VSS delay_line_pair n=1 lr=26 $ pair B, bit 0
XG1 v1 vavg vmid qc pc e1 f1 nbias VSS delay_line_pair n=2 lr=26 $ pair B, bit 1
XG2 v1 vavg vmid qc pc e2 f2 nbias VSS delay_line_pair n=4 lr=26 $ pair B, bit 2
XG3 v1 vavg vmid qc pc e3 f3 nbias VSS delay_line_pair n=8 lr=26 $ pair B, bit 3
XG4 v1 vavg vmid qc pc e4 f4 nbias VSS delay_line_pair n=16 lr=26 $ pair B, bit 4
XCP p VDD pc VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode hides the pair drains from q
XCQ q VDD qc VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, q side
XLD p p VDD VDD sky130_fd_pr__pfet_01v8 W=30 L=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 260 uA per side
XLM q p VDD VDD sky130_fd_pr__pfet_01v8 W=30 L=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ mirror, same size
XT1P t1 q VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ threshold near 1.1 V, where q falls fastest
XT1N t1 q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak on purpose, sets the threshold
XT2 t1 VSS VSS VDD VDD t2 sky130_fd_sc_hd__inv_1
CW3 q VSS 2f $ wire estimate

* TRIP LATCH AND CLK2
* The latch only arms after clk2 has risen, so a start-up glitch of the comparator cannot end the window.
XT3 t2 m0 VSS VSS VDD VDD set sky130_fd_sc_hd__nor2_1
XL1 rn lqb VSS VSS VDD VDD lq sky130_fd_sc_hd__nor2_1
XL2 set lq VSS VSS VDD VDD lqb sky130_fd_sc_hd__nor2_1
XO2 m0 t1 lq VSS VSS VDD VDD clk2 sky130_fd_sc_hd__nor3_2

* ENABLE AND GAIN CODE
XEN a0 lq VSS VSS VDD VDD en sky130_fd_sc_hd__nor2_2
XENB en VSS VSS VDD VDD enb sky130_fd_sc_hd__inv_2
XNB0 g0 VSS VSS VDD VDD gb0 sky130_fd_sc_hd__inv_1
XNB1 g1 VSS VSS VDD VDD gb1 sky130_fd_sc_hd__inv_1
XNB2 g2 VSS VSS VDD VDD gb2 sky130_fd_sc_hd__inv_1
XNB3 g3 VSS VSS VDD VDD gb3 sky130_fd_sc_hd__inv_1
XNB4 g4 VSS VSS VDD VDD gb4 sky130_fd_sc_hd__inv_1
XE0 enb gb0 VSS VSS VDD VDD e0 sky130_fd_sc_hd__nor2_1
XE1 enb gb1 VSS VSS VDD VDD e1 sky130_fd_sc_hd__nor2_1
XE2 enb gb2 VSS VSS VDD VDD e2 sky130_fd_sc_hd__nor2_1
XE3 enb gb3 VSS VSS VDD VDD e3 sky130_fd_sc_hd__nor2_1
XE4 enb gb4 VSS VSS VDD VDD e4 sky130_fd_sc_hd__nor2_2
XF0 enb g0 VSS VSS VDD VDD f0 sky130_fd_sc_hd__nor2_1
XF1 enb g1 VSS VSS VDD VDD f1 sky130_fd_sc_hd__nor2_1
XF2 enb g2 VSS VSS VDD VDD f2 sky130_fd_sc_hd__nor2_1
XF3 enb g3 VSS VSS VDD VDD f3 sky130_fd_sc_hd__nor2_1
XF4 enb g4 VSS VSS VDD VDD f4 sky130_fd_sc_hd__nor2_2

* SWITCHED-CAPACITOR AVERAGE
* ph1 reads v1 while the reference is low, after sampler 1 has held; ph2 shares onto vavg while it is high.
XP1 rr b1 VSS VSS VDD VDD ph1 sky130_fd_sc_hd__nor2_1
XP2 rn b0 VSS VSS VDD VDD ph2 sky130_fd_sc_hd__nor2_1
XP1B ph1 VSS VSS VDD VDD ph1b sky130_fd_sc_hd__inv_1
XP2B ph2 VSS VSS VDD VDD ph2b sky130_fd_sc_hd__inv_1
XS1N v1 ph1 cs VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: injection sets the vavg offset
XS1P v1 ph1b cs VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XS2N cs ph2 vavg VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XS2P cs ph2b vavg VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XCS cs VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ 9 fF sampling capacitor
XCV vavg VSS sky130_fd_pr__cap_mim_m3_1 W=21 L=21 $ 0.9 pF: time constant about 100 reference cycles

.ends delay_line
