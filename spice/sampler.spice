.subckt sampler in clk hold VDD VSS

* REPLICA STAGE
XRP r in VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of the ring stage pull-up
XRN r in rsn VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the ring stage pull-down
XRC rsn VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ copy of the coarse starving device, gate on VDD
XRK rsn VDD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the always-on starving device
XRF rsn VDD VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the four fine segments of a ring stage in one, gate on VDD
XLP rb r VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ring-stage input: r is loaded like a ring node
XLN rb r VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ring-stage input
CWR r VSS 2f $ wire estimate
CWB rb VSS 2f $ wire estimate

* SWITCH PHASES
XI0P c0 clk VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ clk pin load about 15 fF
XI0N c0 clk VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the PMOS
XI1P c1 c0 VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drives the PMOS-phase driver
XI1N c1 c0 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half the PMOS
XTEP c0 VSS c2 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pass gate with the delay of XI1, no inversion
XTEN c0 VDD c2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pass gate, NMOS half
XDPP gp c1 VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ about 100 fF of switch PMOS and NMOS dummy gate
XDPN gp c1 VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ half the PMOS
XDNP gn c2 VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ about 70 fF of switch NMOS and PMOS dummy gate
XDNN gn c2 VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half the PMOS
CWP gp VSS 3f $ wire estimate
CWN gn VSS 3f $ wire estimate

* RAMP WINDOW
* wl rises with clk but falls about 150 ps after it, so the ramp is not pulled down before the switch is open.
XW1P w1 c0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow on purpose: sets the hold-off
XW1N w1 c0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow on purpose
XW2P cd w1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow on purpose
XW2N cd w1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow on purpose
XW3P wl c0 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND drives two NAND inputs
XW4P wl cd VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND pull-up
XW3N wl c0 wm VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked pull-down
XW4N wm cd VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked pull-down

* RAMP STEERING
* The ramp starts on the first rise of rb after the window has seen rb low and runs until wl falls,
* so a close past the replica's fall holds a higher sample instead of a reset one. The arm latch takes
* the window from clk and the start stack from c1, because wl rises 250 to 300 ps after clk.
XKP rbb rb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ complement for the arm latch
XKN rbb rb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS
XAP1 armb clk VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ arm latch: clear while the window is shut
XAP2 armb arm ap VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAP3 ap rbb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAN1 armb clk an VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets on rb low inside the window
XAN2 an arm VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN3 an rbb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAIP arm armb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the start stack
XAIN arm armb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGP1 xq c1 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ run latch pull-up
XGP2 xq arm VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGP3 xq rb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGP4 x wl xq VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wl low resets the run latch
XGP5 x run xq VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGN1 x rb xa VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fast fall starts the ramp, on top of the stack
XGN2 xa arm xm VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three in series
XGN3 xm c1 VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three in series
XGN4 x run xh VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds x low while wl is high
XGN5 xh wl VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIP run x VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch feedback
XRIN run x VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFP1 y x VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ dump while the open window waits for the start
XFP2 y c1 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFN1 y x ym VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFN2 ym c1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
CWX x VSS 2f $ wire estimate
CWA arm VSS 1f $ wire estimate

* RAMP CURRENT
* The source runs for the whole window and is steered to the dump until the ramp starts, so its drain never swings and pbr is not kicked.
XBR pbr VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=4.4 $ 32 kOhm: 19 uA in the diode
XBP pbr pbr VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:48 mirror diode
XBC pbr VDD sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ 400 fF holds pbr against the steering edges
XCS cs pbr VDD VDD sky130_fd_pr__pfet_01v8 W=192 L=0.3 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ 0.9 mA: K_SSPD about 0.5 V/rad into about 300 fF
XPI o x cs VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ steers the ramp current to o
XPU VSS y cs VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matched dump branch
XPD o x VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ resets o and the hold node in 300 ps
CWO o VSS 3f $ wire estimate
CWC cs VSS 3f $ wire estimate

* TRACK SWITCH AND HOLD
XSN o gn hold VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vt carries the lower half of the range
XSP o gp hold VDD sky130_fd_pr__pfet_01v8 W=48 L=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 3x: the weak PMOS carries the upper half
XDN hold gp hold VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half-size dummy
XDP hold gn hold VDD sky130_fd_pr__pfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ half-size dummy
XCH hold VSS sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 $ 100 fF
CWH hold VSS 2f $ wire estimate

.ends sampler
