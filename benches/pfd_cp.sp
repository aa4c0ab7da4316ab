pfd_cp charge per cycle, dead zone, pump current and hold droop

.include ../spice/pfd_cp.spice
.options method=trap

* SUPPLY AND BIAS
* Each bias is a diode-connected reference device fed by 10 uA.
Vdd VDD 0 {vdd}
Inb VDD nbias 10u
XMnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ipb pbias 0 10u
XMpb pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REFERENCE
* 50 MHz with 100 ps edges through 100 ohm into a clock inverter, so ref rises at 10 ns + 20 ns k.
Vref sref 0 PULSE({vdd} 0 10n 100p 100p 9.9n 20n)
Rref sref nref 100
Xbref nref 0 0 VDD VDD ref sky130_fd_sc_hd__clkinv_2

* DIVIDER CLOCKS
* The div edge trails ref by the named offset (negative: div leads).
.param tlag=4n tlead=-4n tlag2=4.5n tlead2=-4.5n thold=3n
Vdlag sdlag 0 PULSE({vdd} 0 {10n+tlag} 100p 100p 9.9n 20n)
Vdlead sdlead 0 PULSE({vdd} 0 {10n+tlead} 100p 100p 9.9n 20n)
Vdlag2 sdlag2 0 PULSE({vdd} 0 {10n+tlag2} 100p 100p 9.9n 20n)
Vdlead2 sdlead2 0 PULSE({vdd} 0 {10n+tlead2} 100p 100p 9.9n 20n)
Rdlag sdlag ndlag 100
Rdlead sdlead ndlead 100
Rdlag2 sdlag2 ndlag2 100
Rdlead2 sdlead2 ndlead2 100
Vdhold sdhold 0 PULSE({vdd} 0 {10n+thold} 100p 100p 9.9n 20n)
Rdhold sdhold ndhold 100
Xblag ndlag 0 0 VDD VDD dlag sky130_fd_sc_hd__clkinv_2
Xblead ndlead 0 0 VDD VDD dlead sky130_fd_sc_hd__clkinv_2
Xblag2 ndlag2 0 0 VDD VDD dlag2 sky130_fd_sc_hd__clkinv_2
Xblead2 ndlead2 0 0 VDD VDD dlead2 sky130_fd_sc_hd__clkinv_2
Xbhold ndhold 0 0 VDD VDD dhold sky130_fd_sc_hd__clkinv_2

* PUMPS WITH VINT HELD AT 0.9 V
Xlag ref dlag VDD nbias pbias vlag VDD 0 pfd_cp
Xlead ref dlead VDD nbias pbias vlead VDD 0 pfd_cp
Xlag2 ref dlag2 VDD nbias pbias vlag2 VDD 0 pfd_cp
Xlead2 ref dlead2 VDD nbias pbias vlead2 VDD 0 pfd_cp
Vhlag vlag 0 0.9
Vhlead vlead 0 0.9
Vhlag2 vlag2 0 0.9
Vhlead2 vlead2 0 0.9

* HOLD
* en is low while the detector still sees a 3 ns error; vint floats from 0.9 V.
Xhold ref dhold 0 nbias pbias vhold VDD 0 pfd_cp
.ic v(vhold)=0.9

.tran 20p 40n

* MEASURES
* Pump current counts positive into vint. Charge is taken over the second reference cycle, between pulses.
.meas tran qlag integ i(Vhlag) from=18n to=38n
.meas tran qlead integ i(Vhlead) from=18n to=38n
.meas tran qlag2 integ i(Vhlag2) from=18n to=38n
.meas tran qlead2 integ i(Vhlead2) from=18n to=38n
.meas tran dq_lag_fc param='qlag * 1e15'
.meas tran dq_lead_fc param='qlead * 1e15'

* PUMP CURRENT AND DEAD ZONE
* Beyond the dead zone the charge grows with the lag at the pump current, so the line through the
* charges at 4 and 4.5 ns gives the current from its slope and the dead zone's edge where it meets zero.
* Both points must lie beyond the dead zone, which reaches about 3 ns at tt.
.meas tran icp_up_ua param='(qlag2 - qlag) / 0.5n * 1e6'
.meas tran icp_dn_ua param='(qlead - qlead2) / 0.5n * 1e6'
.meas tran icp_ua param='(icp_up_ua + icp_dn_ua) / 2'
.meas tran dead_zone_up_ns param='4 - 0.5 * qlag / (qlag2 - qlag)'
.meas tran dead_zone_dn_ns param='4 - 0.5 * qlead / (qlead2 - qlead)'
.meas tran dead_zone_ns param='min(dead_zone_up_ns, dead_zone_dn_ns)'

* RESET AND HOLD
.meas tran trst trig v(xlag.dn) val={vdd/2} rise=2 targ v(xlag.rstb) val={vdd/2} fall=2
.meas tran reset_delay_ps param='trst * 1e12'
.meas tran tchain trig v(xlag.up) val={vdd/2} rise=2 targ v(xlag.up9) val={vdd/2} rise=2
.meas tran chain_delay_ps param='tchain * 1e12'
.meas tran tupw trig v(xlag.up) val={vdd/2} rise=2 targ v(xlag.up) val={vdd/2} fall=2
.meas tran up_width_ps param='tupw * 1e12'
.meas tran vh1 find v(vhold) at=15n
.meas tran vh2 find v(vhold) at=40n
.meas tran vint_drift_mv_us param='(vh2 - vh1) / 0.025 * 1e3'
.meas tran droop_mv_us param='abs(vint_drift_mv_us)'

.end
