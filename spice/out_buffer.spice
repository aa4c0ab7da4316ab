.subckt out_buffer in clk_out clk_div VDD VSS

* INPUT STAGE
XP1 n1 in VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ring-stage copy: p2 is loaded like p3 and crosses at the ring's own threshold
XN1 n1 in VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ring-stage copy, not starved
CW1 n1 VSS 1f $ wire estimate

* CLOCK OUTPUT
XP2 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 3 from the input stage
XN2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ strong NMOS lowers the threshold: CLK_OUT duty 47.5 to 52% over corners and channels
CW2 n2 VSS 2f $ wire estimate
XP3 clk_out n2 VDD VDD sky130_fd_pr__pfet_01v8 W=13.5 L=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ fanout 7 into 200 fF within the 1.1 mW budget
XN3 clk_out n2 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout 7 into 200 fF within the 1.1 mW budget
CW3 clk_out VSS 3f $ wire estimate

* DIVIDER BRANCH
XP4 clk_div n2 VDD VDD sky130_fd_pr__pfet_01v8 W=2.25 L=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ 10 fF TSPC input with sharp edges
XN4 clk_div n2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 fF TSPC input with sharp edges
CW4 clk_div VSS 2f $ wire estimate

.ends out_buffer
