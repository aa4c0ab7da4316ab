divider at 1 GHz for N = 20 and N = 10

.include ../spice/divider.spice
.options method=trap

* SUPPLIES
* The divider supplies ramp from 0 V, so it has to start with no reset.
Vdd VDD 0 PWL(0 0 2n {vdd})
V20 VDD20 0 PWL(0 0 2n {vdd})
V10 VDD10 0 PWL(0 0 2n {vdd})

* CLOCK
* 1 GHz with 80 ps edges through 100 ohm into a clock inverter per divider
Vclk src 0 PULSE(0 {vdd} 3n 80p 80p 420p 1n)
Rclk src clkin 100
Xb20 clkin 0 0 VDD VDD clk20 sky130_fd_sc_hd__clkinv_2
Xb10 clkin 0 0 VDD VDD clk10 sky130_fd_sc_hd__clkinv_2

* DIVIDERS
* N = 20 is 10100 and N = 10 is 01010
Xd20 clk20 0 0 VDD20 0 VDD20 div20 VDD20 0 divider
Xd10 clk10 0 VDD10 0 VDD10 0 div10 VDD10 0 divider

* PFD CLOCK INPUTS AS LOADS
Xl20 div20 VDD VDD 0 0 VDD VDD q20 sky130_fd_sc_hd__dfrtp_1
Xl10 div10 VDD VDD 0 0 VDD VDD q10 sky130_fd_sc_hd__dfrtp_1

.tran 20p 140n

* MEASURES
.meas tran tclk trig v(clk20) val={vdd/2} fall=20 targ v(clk20) val={vdd/2} fall=120
.meas tran t20 trig v(div20) val={vdd/2} rise=3 targ v(div20) val={vdd/2} rise=6
.meas tran t10 trig v(div10) val={vdd/2} rise=6 targ v(div10) val={vdd/2} rise=12
.meas tran i20 avg i(V20) from=60n to=120n
.meas tran ratio_n20 param='(t20 / 3) / (tclk / 100)'
.meas tran ratio_n10 param='(t10 / 6) / (tclk / 100)'
.meas tran power_mw param='-i20 * vdd * 1e3'

.end
