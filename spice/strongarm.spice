.subckt strongarm inp inn refp refn clk q VDD VSS

* TAIL BIAS
XRT VDD nt VSS sky130_fd_pr__res_high_po_0p35 L=200 $ about 5 uA into the tail reference
XMT0 nt nt VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ quarter of a tail

* INPUT PAIRS
* Each pair takes one input and one reference, so at the trip point both pairs carry the same
* differential, which is the common-mode difference of the inputs and the references and not the
* threshold. The match of the two tails then hardly moves the threshold.
* The tails stay on through reset, so the tail nodes hold still at the strobe and the input gates see no source step.
XMSA ta nt VSS VSS sky130_fd_pr__nfet_01v8 W=48 L=6 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 20 uA at low overdrive for headroom, long for output resistance
XMSB tb nt VSS VSS sky130_fd_pr__nfet_01v8 W=48 L=6 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 20 uA at low overdrive for headroom, long for output resistance
XM1 xa inp ta VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vt: the tail keeps its headroom with the inputs near 0.6 V at ss, -40 C
XM4 xb refp ta VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vt: the tail keeps its headroom with the inputs near 0.6 V at ss, -40 C
XM3 xa refn tb VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vt: the tail keeps its headroom with the inputs near 0.6 V at ss, -40 C
XM2 xb inn tb VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vt: the tail keeps its headroom with the inputs near 0.6 V at ss, -40 C

* CASCODES
XMCA da VDD xa VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ keeps the input drains below VDD - VT
XMCB db VDD xb VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ keeps the input drains below VDD - VT

* LATCH
XMNA outa outb da VSS sky130_fd_pr__nfet_01v8 W=3 L=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.8 um2: the pairs give the latch a gain of only about 5
XMNB outb outa db VSS sky130_fd_pr__nfet_01v8 W=3 L=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.8 um2: the pairs give the latch a gain of only about 5
XMPA outa outb VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.8 um2, as the NMOS
XMPB outb outa VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.8 um2, as the NMOS

* RESET
XMRA outa strobe VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within the low phase
XMRB outb strobe VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within the low phase
XMRC da strobe VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries 20 uA, 10 uA from each pair, in reset
XMRD db strobe VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries 20 uA, 10 uA from each pair, in reset

* SR LATCH
* Inverters give both latch outputs the same load whatever the stored state, which avoids hysteresis.
XBA outa VSS VSS VDD VDD seta sky130_fd_sc_hd__inv_1
XBB outb VSS VSS VDD VDD setb sky130_fd_sc_hd__inv_1
XNQ setb qbi VSS VSS VDD VDD qi sky130_fd_sc_hd__nor2_1
XNQB seta qi VSS VSS VDD VDD qbi sky130_fd_sc_hd__nor2_1
XOUT qbi VSS VSS VDD VDD q sky130_fd_sc_hd__inv_2
XDUM qi VSS VSS VDD VDD qdum sky130_fd_sc_hd__inv_2

* SELF-TIMED STROBE
* The strobe ends as soon as either side has decided, and stays off until clk falls. Otherwise the
* tail nodes would collapse to ground for the rest of the high phase and pull the inputs with them.
XDONE seta setb VSS VSS VDD VDD donen sky130_fd_sc_hd__nor2_1
XARM clk armb VSS VSS VDD VDD arm sky130_fd_sc_hd__nand2_1
XARMB donen arm VSS VSS VDD VDD armb sky130_fd_sc_hd__nand2_1
XSTN clk arm VSS VSS VDD VDD stroben sky130_fd_sc_hd__nand2_1
XSTB stroben VSS VSS VDD VDD strobe sky130_fd_sc_hd__inv_2

* WIRE ESTIMATES
CW1 outa VSS 2f
CW2 outb VSS 2f
CW3 da VSS 2f
CW4 db VSS 2f
CW5 xa VSS 1f
CW6 xb VSS 1f
CW7 ta VSS 1f
CW8 tb VSS 1f
CW9 nt VSS 1f
CW10 qi VSS 1f
CW11 qbi VSS 1f
CW12 strobe VSS 2f
CW13 arm VSS 1f
CW14 armb VSS 1f
.ends strongarm
