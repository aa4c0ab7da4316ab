.subckt tspc23 fin fout modin modout p VDD VSS

* Each flip-flop is a positive-edge TSPC stage with its logic merged into stage one, and its output is
* the inverse of what stage one sampled. The states are q1 = nor(q1, q2 and modout and p), q2 = q1
* and modout = modin and q1, so the cell swallows one input cycle while modout and p are high.
* Stage three dips briefly at a rising fin edge while its output stays high, so stage two is made
* stronger than stage three.
* The divider has no reset, so modout is held low wherever the cell's own cycle never has it high.
* The modulus flip-flop clears while modin is low, and the output gate passes modout only while q2
* is high and q1 low. From any power-up state the divider then counts N from its first output pulse.

* SWALLOW FLIP-FLOP
XM1 a1 q1b VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5x the pull-down for hole mobility
XM2 b1 q2b VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair kept at 1.5 um for 1.5 GHz at ss
XM3 a1 sb b1 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair kept at 1.5 um for 1.5 GHz at ss
XM4 x1 fin a1 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clocked pull-up, same width as its stack
XM5 x1 q1b c1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: stack settles in half a 1.5 GHz cycle at ss
XM6 c1 q2b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: stack settles in half a 1.5 GHz cycle at ss
XM7 c1 sb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: stack settles in half a 1.5 GHz cycle at ss
XM8 y1 fin VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within half a cycle
XM9 y1 x1 d1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate keeps the output dip short
XM10 d1 fin VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate keeps the output dip short
XM11 q1b y1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives inverter and own stage one
XM12 q1b y1 e1 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ weaker than stage two to shrink the dip
XM13 e1 fin VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ weaker than stage two to shrink the dip

* DELAY FLIP-FLOP
XM14 a2 fout VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit pull-up, 1.5x the unit pull-down
XM15 x2 fin a2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit pull-up, 1.5x the unit pull-down
XM16 x2 fout VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ 0.65 um unit pull-down
XM17 y2 fin VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within half a cycle
XM18 y2 x2 d2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate keeps the output dip short
XM19 d2 fin VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate keeps the output dip short
XM20 q2b y2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two gates of the swallow stage
XM21 q2b y2 e2 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ weaker than stage two to shrink the dip
XM22 e2 fin VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ weaker than stage two to shrink the dip

* MODULUS FLIP-FLOP
XM23 a3 modin VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit pull-up, 1.5x the unit pull-down
XM24 a3 fout VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit pull-up, 1.5x the unit pull-down
XM25 x3 fin a3 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit pull-up, 1.5x the unit pull-down
XM26 x3 modin c3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair at 1.5x the 0.65 um unit
XM27 c3 fout VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair at 1.5x the 0.65 um unit
XM28 y3 fin VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within half a cycle
XM29 y3 x3 d3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate keeps the output dip short
XM30 d3 fin VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate keeps the output dip short
XM31 mb y3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the modout gate
XM44 mb modin VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: clears modout only off the divider's cycle
XM32 mb y3 e3 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ weaker than stage two to shrink the dip
XM33 e3 fin h3 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ weaker than stage two to shrink the dip
XM45 h3 modin VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the stack so the third device costs little delay

* OUTPUT AND MODULUS GATES
XM34 fout q1b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the next cell clock, about 10 fF
XM35 fout q1b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the next cell clock, about 10 fF
XM36 j1 q2b VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series at twice the single 1.5 um
XM46 j2 fout j1 VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series at twice the single 1.5 um
XM47 modout mb j2 VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series at twice the single 1.5 um
XM37 modout mb VSS VSS sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ drives the previous cell and the swallow nand
XM48 modout q2b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: holds modout low only off the divider's cycle
XM49 modout fout VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: holds modout low only off the divider's cycle
XM38 sb modout VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75 um: has a whole cycle to settle
XM39 sb p VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75 um: has a whole cycle to settle
XM40 sb modout f1 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75 um: has a whole cycle to settle
XM41 f1 p VSS VSS sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75 um: has a whole cycle to settle

* WIRE ESTIMATES
Cx1 x1 VSS 1f
Cy1 y1 VSS 1f
Cq1b q1b VSS 2f
Cx2 x2 VSS 1f
Cy2 y2 VSS 1f
Cq2b q2b VSS 1f
Cx3 x3 VSS 1f
Cy3 y3 VSS 1f
Cmb mb VSS 1f
Csb sb VSS 1f
Cfout fout VSS 3f
Cmodout modout VSS 2f

.ends tspc23
