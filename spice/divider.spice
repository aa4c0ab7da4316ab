.subckt divider clk n0 n1 n2 n3 n4 div VDD VSS

* PRESCALER CHAIN
X0 clk f1 m1 m0 n0 VDD VSS tspc23
X1 f1 f2 m2 m1 n1 VDD VSS tspc23
X2 f2 f3 m3x m2 n2 VDD VSS tspc23
X3 f3 f4 VDD m3 n3 VDD VSS tspc23

* RANGE EXTENSION
* With n4 low the last cell is cut out of the modulus chain, so N runs from 8 to 15.
X4 m3 n4 VSS VSS VDD VDD m3x sky130_fd_sc_hd__or2b_1

* OUTPUT
* The first cell's modulus pulse comes once per N input cycles and is one input period wide.
X5 m0 VSS VSS VDD VDD div sky130_fd_sc_hd__buf_2

* WIRE ESTIMATES
Cm3x m3x VSS 2f
Cf4 f4 VSS 1f

.ends divider
