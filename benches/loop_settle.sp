panhold closed loop, settling run: behavioural ring and divider, every other block on transistors
* The presets file holds the corner, the ring model's fit, the reference, the codes, the ring and
* delay-line instances and the starting state, all written by benches/loop.py into the run folder.
.include loop_settle.presets.sp

* SUPPLY AND PORTS
Vdd vdd 0 {vdd}
Rref refsrc ref 50
Rrst rstsrc rst_n 1k
Cload clk_out 0 200f

* BLOCKS
Xbias nbias pbias vmid vwp vwn vdd 0 bias
Xs1 p1 clk1 hold1 vdd 0 sampler
Xs2 p1 clk2 hold2 vdd 0 sampler
Xhb hold2 clk2 vfine nbias vdd 0 hold_buffer
Xob p2 clk_out clk_div vdd 0 out_buffer
Xpfd ref div 0 nbias pbias vint vdd 0 pfd_cp
* The window comparators strobe when sampler 2 closes, so their kickback lands after the trip decision.
Xstrobe clk2 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_1
Xhigh v1b vavgb vwp vwn strobe high vdd 0 strongarm
Xlow vavgb v1b vwp vwn strobe low vdd 0 strongarm

* DIVIDER
Cdivin clk_div 0 10f $ first TSPC input
Adivin [clk_div] [div_clock] divider_input
Adiv div_clock div_count divider_count
Adivout [div_count] [div] divider_output
.model divider_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model divider_output dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

.options method=trap klu
.tran 20p {tstop} 0 20p

.control
set num_threads=1
set numdgt=15
save v(ref) v(p1) i(vdd) v(hold1) v(hold2) v(vavg) v(xdl.v1a) v(vfine) v(vint) v(clk_out) v(div) v(g0) v(g1) v(g2) v(g3) v(g4)
run
wrdata loop_settle.dat v(ref) v(p1) i(vdd) v(hold1) v(hold2) v(vavg) v(xdl.v1a) v(vfine) v(vint) v(clk_out) v(div) v(g0) v(g1) v(g2) v(g3) v(g4)
wrnodev loop_settle.ic
.endc
.end
