.subckt ring_model vint vfine p1 p2 VDD VSS fout=1e9 f0=1e9 vint0=0.8 vfine0=0.4 kc=0 kc2=0 kf=0 kf2=0 rise=0.3 fall=0.3 duty=0.5 wrap=-0.25

* PHASE
* psi is the phase against a clock at fout in millicycles. Keeping the integrated value small
* holds the solver's relative tolerance on it well under 0.1 ps over a run.
Bpsi VSS psi I=1e3*(f0 - fout + kc*(v(vint) - vint0) + kc2*(v(vint) - vint0)*(v(vint) - vint0) + kf*(v(vfine) - vfine0) + kf2*(v(vfine) - vfine0)*(v(vfine) - vfine0))
Cpsi psi VSS 1
Rpsi psi VSS 1e12

* NODES
* Each node is a trapezoid in the phase (cycles from its rising mid-swing crossing), with ramps of
* rise and fall cycles from rail to rail and the falling crossing at duty. The phase wraps at wrap,
* inside the low part where both ramps are clipped, so the node stays continuous. p3 drives only
* the ring's own first stage, so the model leaves it out.
.func cycle(shift) {fout*time + 1e-3*v(psi) - shift - wrap - floor(fout*time + 1e-3*v(psi) - shift - wrap) + wrap}
.func node(x) {max(0, min(1, min(0.5 + x/rise, 0.5 - (x - duty)/fall)))}
Bp1 p1 VSS V=v(VDD, VSS)*node(cycle(0))
Bp2 p2 VSS V=v(VDD, VSS)*node(cycle(0.666666666666667))

* CONTROL LOADS
* The ring's own fine bias and starving gates, sized as in ring_vco, load vint and vfine. The
* starving devices have their drains on VSS, which gives about the channel capacitance that they
* show near triode in the ring.
XGP nfine vfine VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGN nfine nfine VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNF VSS nfine VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNC VSS vint VSS VSS sky130_fd_pr__nfet_01v8_lvt W=21 L=0.5 ad=6.09 as=6.09 pd=42.58 ps=42.58
.ends ring_model
