hold buffer gain, settling, spur and power

.options method=trap

* SUPPLIES
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
VSS vss 0 0

XBIAS nbias pbias vmid vwp vwn vdd vss bias

* DC COPY, clk low
VINA ina 0 0.9
XDUTA ina vss vfa nbias vdd vss hold_buffer
CRA vfa vss 5f

* SETTLING COPY, 100 mV step at 5 ns through 1 kohm into 100 fF, clk low
VINB inbsrc 0 PWL(0 0.85 5n 0.85 5.05n 0.95)
RINB inbsrc inb 1k
XCHB inb vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XDUTB inb vss vfb nbias vdd vss hold_buffer
CRB vfb vss 5f

* SPUR COPY
* Track window 300 ps high every 20 ns through a kit inverter. The source swings 0.9 V peak to peak
* during the window and is back at 0.9 V when it closes.
VCK ckin 0 PULSE({vdd} 0 10n 80p 80p 300p 20n)
RCK ckin ckr 200
XCKI ckr vss vss vdd vdd clkc sky130_fd_sc_hd__inv_2
VINC incsrc 0 PWL(0 0.9 10.05n 0.9 10.15n 1.35 10.25n 0.45 10.35n 0.9 30.05n 0.9 30.15n 1.35 30.25n 0.45 30.35n 0.9)
RINC incsrc inc 1k
XCHC inc vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XDUTC inc clkc vfc nbias vddc vss hold_buffer
CRC vfc vss 5f

.control
* gain and level
dc vina 0.5 1.3 0.01
meas dc vf_lo find v(vfa) at=0.89
meas dc vf_hi find v(vfa) at=0.91
meas dc vfine_at_mid find v(vfa) at=0.9
meas dc vf_06 find v(vfa) at=0.6
meas dc vf_12 find v(vfa) at=1.2
let a_sf = (vf_hi - vf_lo)/0.02
let a_sf_wide = (vf_12 - vf_06)/0.6
print a_sf a_sf_wide vfine_at_mid

tran 2p 50n

* settling to 1 percent of the step
meas tran vstart find v(vfb) at=4.9n
meas tran vfinal find v(vfb) at=25n
let band = 0.01*abs(vfinal - vstart)
let err = abs(v(vfb) - vfinal)
meas tran tlast when err=band fall=last from=5n to=25n
let settle_ns = (tlast - 5n)*1e9
print settle_ns

* spur over the second window cycle
meas tran vbefore find v(vfc) at=29.9n
meas tran vhigh max v(vfc) from=29.9n to=49.9n
meas tran vlow min v(vfc) from=29.9n to=49.9n
let spur_mv = 1e3*max(abs(vhigh - vbefore), abs(vlow - vbefore))
meas tran ivddc avg i(vddc) from=29.9n to=49.9n
meas tran vddc_end find v(vddc) at=49.9n
let power_mw = -ivddc*vddc_end*1e3
print spur_mv power_mw
.endc
.end
