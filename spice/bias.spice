.subckt bias nbias pbias vmid vwp vwn VDD VSS

* BETA MULTIPLIER
XMN1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit nfet, 10 uA reference for every nbias mirror
XMN2 pbias nbias ns VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4 against XMN1
XRB ns VSS VSS sky130_fd_pr__res_high_po_0p35 L=8.07 $ sets the 10 uA branch current with K = 4
XMP1 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit pfet, copies 10 uA into XMN1
XMP2 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit pfet, 10 uA reference for every pbias mirror

* START-UP
* st follows a copy of the unit current, so it sits near VDD once biased and at VSS while the
* multiplier is off. The kick device then has under 60 mV of gate drive in the biased state.
* The pull-down is a stack of two L = 16 devices because one nfet of L = 20 gave no operating point
* at ss, -40 C.
XMS1 st pbias VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit pfet, copies the unit current onto st
XMS2A st VDD sd VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-down, upper half of a 32 um stack
XMS2B sd VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lower half, keeps the pull-down under the unit current at ff, -40 C
XMS3 nbias st VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kicks current into nbias while st is low

* BIAS DECOUPLING
XCN nbias VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ 0.8 pF, holds nbias against mirror switching
XCP VDD pbias sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ 0.8 pF, holds pbias against mirror switching

* MID-RAIL LADDER
XRT VDD vwp VSS sky130_fd_pr__res_high_po_0p35 L=152.97 $ 17 window units
XRWP vwp vmid VSS sky130_fd_pr__res_high_po_0p35 L=8.1 $ 50 mV window half
XRWN vmid vwn VSS sky130_fd_pr__res_high_po_0p35 L=8.1 $ 50 mV window half
XRBOT vwn VSS VSS sky130_fd_pr__res_high_po_0p35 L=152.97 $ 17 window units
XCM vmid VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.8 pF, ladder output decoupling
XCWP vwp VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ 0.8 pF, absorbs comparator kickback
XCWN vwn VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ 0.8 pF, absorbs comparator kickback

* WIRE ESTIMATES
CW1 nbias VSS 5f
CW2 pbias VSS 5f
CW3 ns VSS 2f
CW4 st VSS 2f
CW8 sd VSS 1f
CW5 vmid VSS 5f
CW6 vwp VSS 3f
CW7 vwn VSS 3f
.ends bias
