divider at 1.5 GHz for N = 10, 15 and 20

.include ../spice/divider.spice
.options method=trap

* SUPPLIES
* The divider supplies ramp from 0 V, so it has to start with no reset.
Vdd VDD 0 PWL(0 0 2n {vdd})
V10 VDD10 0 PWL(0 0 2n {vdd})
V15 VDD15 0 PWL(0 0 2n {vdd})
V20 VDD20 0 PWL(0 0 2n {vdd})
RH1 VDD half 100k
RH2 half 0 100k

* CLOCK
* 1.5 GHz with 60 ps edges through 100 ohm into a clock inverter per divider
Vclk src 0 PULSE(0 {vdd} 3n 60p 60p 273.33p 666.67p)
Rclk src clkin 100
Xb10 clkin 0 0 VDD VDD clk10 sky130_fd_sc_hd__clkinv_2
Xb15 clkin 0 0 VDD VDD clk15 sky130_fd_sc_hd__clkinv_2
Xb20 clkin 0 0 VDD VDD clk20 sky130_fd_sc_hd__clkinv_2

* DIVIDERS
* N = 10 is 01010, N = 15 is 01111 and N = 20 is 10100
Xd10 clk10 0 VDD10 0 VDD10 0 div10 VDD10 0 divider
Xd15 clk15 VDD15 VDD15 VDD15 VDD15 0 div15 VDD15 0 divider
Xd20 clk20 0 0 VDD20 0 VDD20 div20 VDD20 0 divider

* PFD CLOCK INPUTS AS LOADS
Xl10 div10 VDD VDD 0 0 VDD VDD q10 sky130_fd_sc_hd__dfrtp_1
Xl15 div15 VDD VDD 0 0 VDD VDD q15 sky130_fd_sc_hd__dfrtp_1
Xl20 div20 VDD VDD 0 0 VDD VDD q20 sky130_fd_sc_hd__dfrtp_1

.save v(clk20) v(div10) v(div15) v(div20) v(half) i(V20)

.control
* The first N = 20 rise can come a whole output period after the clock starts, so five rises take
* up to about 70 ns. The extra 20 ns covers the slowest crossing.
tran 25p 90n
let vh = v(half)[length(v(half)) - 1]
meas tran tclk trig v(clk20) val=$&vh fall=10 targ v(clk20) val=$&vh fall=70
let period = tclk/60
meas tran i20 avg i(V20) from=11.67n to=51.67n
let power_mw = -i20*2*vh*1e3

* DIVIDED PERIODS
* Three single periods of each divider after its first, so one swallowed cycle too many or too
* few shows in the worst one.
let ratio_error = 0
foreach n 10 15 20
  let k = 2
  let first = -1
  let last = -1
  while k < 5
    let kn = k + 1
    let ta = -1
    let tb = -1
    meas tran ta when v(div$n)=$&vh rise=$&k
    meas tran tb when v(div$n)=$&vh rise=$&kn
    if ta < 0 | tb < 0
      echo "divider: N = $n stopped before its rise $&kn"
      quit 1
    end
    if first < 0
      let first = ta
    end
    let last = tb
    let err = abs((tb - ta)/period - $n)
    if err > ratio_error
      let ratio_error = err
    end
    let k = k + 1
  end
  let ratio_n$n = (last - first)/3/period
end
print ratio_n10 ratio_n15 ratio_n20 ratio_error power_mw
.endc
.end
