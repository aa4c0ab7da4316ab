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
.param tin=0.5n tlag=2n tlead=-2n tbig=6n
Vdin sdin 0 PULSE({vdd} 0 {10n+tin} 100p 100p 9.9n 20n)
Vdlag sdlag 0 PULSE({vdd} 0 {10n+tlag} 100p 100p 9.9n 20n)
Vdlead sdlead 0 PULSE({vdd} 0 {10n+tlead} 100p 100p 9.9n 20n)
Vdup sdup 0 PULSE({vdd} 0 {10n+tbig} 100p 100p 9.9n 20n)
Vddn sddn 0 PULSE({vdd} 0 {10n-tbig} 100p 100p 9.9n 20n)
Rdin sdin ndin 100
Rdlag sdlag ndlag 100
Rdlead sdlead ndlead 100
Rdup sdup ndup 100
Rddn sddn nddn 100
Xbin ndin 0 0 VDD VDD din sky130_fd_sc_hd__clkinv_2
Xblag ndlag 0 0 VDD VDD dlag sky130_fd_sc_hd__clkinv_2
Xblead ndlead 0 0 VDD VDD dlead sky130_fd_sc_hd__clkinv_2
Xbup ndup 0 0 VDD VDD dup sky130_fd_sc_hd__clkinv_2
Xbdn nddn 0 0 VDD VDD ddn sky130_fd_sc_hd__clkinv_2

* PUMPS WITH VINT HELD AT 0.9 V
Xin ref din VDD nbias pbias vin VDD 0 pfd_cp
Xlag ref dlag VDD nbias pbias vlag VDD 0 pfd_cp
Xlead ref dlead VDD nbias pbias vlead VDD 0 pfd_cp
Xup ref dup VDD nbias pbias vup VDD 0 pfd_cp
Xdn ref ddn VDD nbias pbias vdn VDD 0 pfd_cp
Vhin vin 0 0.9
Vhlag vlag 0 0.9
Vhlead vlead 0 0.9
Vhup vup 0 0.9
Vhdn vdn 0 0.9

* HOLD
* en is low while the detector still sees a 2 ns error; vint floats from 0.9 V.
Xhold ref dlag 0 nbias pbias vhold VDD 0 pfd_cp
.ic v(vhold)=0.9

.tran 20p 130n

* MEASURES
* Pump current counts positive into vint. Charge is summed over four reference cycles between pulses.
.meas tran qin integ i(Vhin) from=38n to=118n
.meas tran qlag integ i(Vhlag) from=38n to=118n
.meas tran qlead integ i(Vhlead) from=38n to=118n
.meas tran dq_inside_fc param='qin / 4 * 1e15'
.meas tran dq_lag_fc param='qlag / 4 * 1e15'
.meas tran dq_lead_fc param='qlead / 4 * 1e15'
.meas tran iup avg i(Vhup) from=53n to=55n
.meas tran idn avg i(Vhdn) from=47n to=49n
.meas tran icp_up_ua param='iup * 1e6'
.meas tran icp_dn_ua param='-idn * 1e6'
.meas tran icp_ua param='(icp_up_ua + icp_dn_ua) / 2'
.meas tran trst trig v(xlag.dn) val={vdd/2} rise=3 targ v(xlag.rstb) val={vdd/2} fall=3
.meas tran reset_delay_ps param='trst * 1e12'
.meas tran vh1 find v(vhold) at=30n
.meas tran vh2 find v(vhold) at=130n
.meas tran vint_drift_mv_us param='(vh2 - vh1) / 0.1 * 1e3'
.meas tran droop_mv_us param='abs(vint_drift_mv_us)'

.end
