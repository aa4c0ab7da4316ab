.subckt hold_buffer in clk vfine nbias VDD VSS

* ISOLATION SWITCH
* The PMOS half opens on clk itself and the NMOS half one local inverter delay later.
* Both halves are lvt. At ss, -40 C and 1.71 V a standard pair is below threshold with the hold node
* near 0.9 V, and the follower's gate then took 18.9 ns to settle.
XINV clk VSS VSS VDD VDD clkb sky130_fd_sc_hd__inv_2
XSN in clkb g VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vfine settles to 1% in 1.5 ns at ss, -40 C
XSP in clk g VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest lvt PMOS, same width as the NMOS

* FOLLOWER
* The body stays at VSS, which needs no deep n-well and sets A_SF near 0.85 through the body effect.
XMF VDD g vfine VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide short lvt device in weak inversion lifts vfine toward 0.5 V
XMB vfine nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit: 10 uA sets the output pole for 1% in 3 ns at ss
XCF vfine VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ 32 fF filter: 1% in 1.6 ns at ss, the peak disturbance grows as it shrinks

* WIRE ESTIMATES
CW1 g VSS 2f
CW2 clkb VSS 1f
CW3 vfine VSS 3f
.ends hold_buffer
