ring, hold buffer and their loads, for the loop model
.include @HEADER@
.include @NETLIST@

* SUPPLY AND BIAS
VDD VDD 0 {vdd}
XBIAS nbias pbias vmid vwp vwn VDD 0 bias

* CONTROLS
* The second sample reaches the hold buffer from a 100 fF MIM hold node through 1 kOhm.
Vint vint 0 0.9
Vv2 v2s 0 {vdd/2}
Rv2 v2s v2 1k
XCH v2 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0

* RING, HOLD BUFFER AND LOADS
XHB v2 0 vfine nbias VDD 0 hold_buffer
XRING vint vfine b0 b1 b2 b3 p1 p2 p3 VDD 0 ring_vco

* SAMPLER INPUTS
* p1 sees only each sampler's replica stage, copied here with its own load, because the rest of
* the sampler behind it quadruples the run time and does not move the ring.
XRP1 rep1 p1 VDD VDD sky130_fd_pr__pfet_01v8 W=7 L=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XRN1 rep1 p1 0 0 sky130_fd_pr__nfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
CREP1 rep1 0 5f
XRP2 rep2 p1 VDD VDD sky130_fd_pr__pfet_01v8 W=7 L=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XRN2 rep2 p1 0 0 sky130_fd_pr__nfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
CREP2 rep2 0 5f
XOB p2 clk_out clk_div VDD 0 out_buffer
CLOAD clk_out 0 200f
XDIV clk_div 0 0 VDD VDD div_in sky130_fd_sc_hd__inv_4
CDIV div_in 0 2f

* One node is held low for the operating point, so that the ring leaves its metastable point at once.
.ic v(p1)=0
.options method=trap

.control
set num_threads=1
set numdgt=15
@RUNS@
.endc
.end
