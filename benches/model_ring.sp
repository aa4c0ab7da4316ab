ring, hold buffer and their loads, for the loop model
.include @HEADER@
.include @NETLIST@

* SUPPLY AND BIAS
VDD VDD 0 {vdd}
XBIAS nbias pbias vmid vwp vwn VDD 0 bias

* CONTROLS
* The second sample reaches the hold buffer from a 100 fF MIM hold node through 1 kOhm. Each case
* sets these levels and starts from its own operating point.
Vint vint 0 0.9
Vv2 v2s 0 0.9
Rv2 v2s v2 1k
XCH v2 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
Vfr0 fr0 0 0
Vfr1 fr1 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0

* RING, HOLD BUFFER AND LOADS
XHB v2 0 vfine nbias VDD 0 hold_buffer
XRING vint vfine fr0 fr1 b0 b1 b2 b3 p1 p2 p3 VDD 0 ring_vco

* SAMPLER INPUTS
* p1 sees only each sampler's replica stage, copied here with its own load, because the rest of
* the sampler behind it quadruples the run time and does not move the ring.
XRP1 p1 rep1 VDD 0 delay_line_load
XRP2 p1 rep2 VDD 0 delay_line_load
XOB p2 clk_out clk_div VDD 0 out_buffer
CLOAD clk_out 0 200f
XDIV clk_div 0 0 VDD VDD div_in sky130_fd_sc_hd__inv_4
CDIV div_in 0 2f

* One node is held low for the operating point, so that the ring leaves its metastable point at once.
.ic v(p1)=0
@BIAS_HOLD@
.options method=trap

.control
set num_threads=1
set numdgt=15
@RUNS@
.endc
.end
