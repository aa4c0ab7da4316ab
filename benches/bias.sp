bias reference from a 0 V supply ramp

.options method=trap

* SUPPLY RAMP
VDD vdd 0 PWL(0 0 1u {vdd})
VSS vss 0 0

XDUT nbias pbias vmid vwp vwn vdd vss bias

* LOADS
XMLN dn nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VLN vload dn 0
VLOAD vload 0 0.9
XMLP dp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VLP dp 0 0.9
XCG1 vmid vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
CGN nbias vss 200f
CGP pbias vss 200f
CGW1 vwp vss 50f
CGW2 vwn vss 50f

.tran 2n 10u

.control
run
meas tran i_n find i(VLN) at=9.9u
meas tran i_p find i(VLP) at=9.9u
meas tran vmid find v(vmid) at=9.9u
meas tran vwp_end find v(vwp) at=9.9u
meas tran vwn_end find v(vwn) at=9.9u
meas tran vdd_end find v(vdd) at=9.9u
meas tran ivdd avg i(VDD) from=9u to=10u
let i_unit_ua = i_n*1e6
let i_unit_p_ua = i_p*1e6
let window_mv = (vwp_end-vwn_end)*1e3
let power_mw = -ivdd*vdd_end*1e3
print i_unit_ua i_unit_p_ua vmid window_mv power_mw

* START-UP TIME
* Time the last crossing of 90% of the final current, so an overshoot is not taken for the start.
* A current that ends under half the bias_current lower limit has not started, and gives no figure.
if i_n < 4.5u
  echo "bias: the unit current ends at $&i_unit_ua uA, under 4.5 uA, so the bias has not started"
else
  let tstart = -1
  let level = 0.9*i_n
  meas tran tstart when i(VLN)=level cross=last
  if tstart > 0
    let startup_us = tstart*1e6
    print startup_us
  else
    echo "bias: the unit current never crosses 90% of its final value"
  end
end
.endc
.end
