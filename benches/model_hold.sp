hold buffer transfer and settling, for the loop model
.include @HEADER@
.include @NETLIST@

* SUPPLY AND BIAS
VDD VDD 0 {vdd}
XBIAS nbias pbias vmid vwp vwn VDD 0 bias

* DC COPY
Vdc ina 0 0.9
XDC ina 0 vfa nbias VDD 0 hold_buffer
XGA vfa VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SETTLING COPY
* The isolation switch opens for 1 ns while the hold node moves by 100 mV through 1 kOhm, as a
* close of sampler 2 would move it, then closes at 6 ns. vfine then settles onto the new value.
Vstep insrc 0 PWL(0 {vdd/2} 5.1n {vdd/2} 5.2n {vdd/2+0.1})
Rstep insrc inb 1k
XCH inb 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
Vclk clksrc 0 PWL(0 0 4.9n 0 5n {vdd} 6n {vdd} 6.1n 0)
Rclk clksrc clk 200
XST inb clk vfb nbias VDD 0 hold_buffer
XGB vfb VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

.options method=trap
.control
set num_threads=1
set numdgt=15
op
print @BIAS_NODES@
dc Vdc 0.3 1.5 0.02
wrdata hold_dc.dat v(vfa)
tran 5p 20n 0 5p
wrdata hold_step.dat v(vfb) v(clk)
.endc
.end
