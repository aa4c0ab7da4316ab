strongarm comparator offset, decision time and kickback

.options method=trap

* SUPPLY
VDD vdd 0 {vdd}
VSS vss 0 0

* CLOCK, 50 MHz through a kit inverter
VCK ckin 0 PULSE({vdd} 0 1n 80p 80p 9.92n 20n)
RCK ckin ckr 200
XCKI ckr vss vss vdd vdd clk sky130_fd_sc_hd__inv_2

* INPUTS, 100 fF source nodes
VINP inpsrc ovd 1.0
VOD ovd 0 PULSE(-1m 1m 15n 100p 100p 1u 2u)
RINP inpsrc inp 1k
CINP inp 0 100f
VINN innsrc 0 0.9
RINN innsrc inn 1k
CINN inn 0 100f
VREFP refp 0 0.95
VREFN refn 0 0.85

XDUT inp inn refp refn clk q vdd vss strongarm
XLOAD q vss vss vdd vdd qload sky130_fd_sc_hd__inv_2

.control
* trip point by bisection, one decision a run
let lo = 0.97
let hi = 1.03
let k = 0
while k < 16
  let mid = (lo + hi)/2
  alter vinp dc = mid
  tran 10p 12n
  meas tran qend find v(q) at=11n
  if qend > 0.9
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
let trip = (lo + hi)/2 - 1m
let offset_mv = (trip - 1.0)*1e3
let offset_abs_mv = abs(offset_mv)
print offset_mv offset_abs_mv

* decision time, 1 mV overdrive on the second strobe
alter vinp dc = trip
tran 5p 32n
meas tran tclk when v(clk)=0.9 rise=2
meas tran tq when v(q)=0.9 rise=1 td=20n
let tdecide_ps = (tq - tclk)*1e12
print tdecide_ps

* kickback on a slow source node
alter rinp = 100k
alter vinp dc = trip + 1m
tran 5p 62n
meas tran vbefore find v(inp) at=40.9n
meas tran vhigh max v(inp) from=40.9n to=60.9n
meas tran vlow min v(inp) from=40.9n to=60.9n
let kickback_mv = 1e3*max(abs(vhigh - vbefore), abs(vlow - vbefore))
print kickback_mv
.endc
.end
