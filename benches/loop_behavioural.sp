panhold loop with behavioural blocks (development bench, no transistors)

* Every block here is a B-source stand-in fitted to the first-cut figures at tt. The deck checks
* the loop law z = 1 - alpha*(1 - gamma) and the polarity of each path before transistors go in.

.param fref=50e6 tref={1/fref} fout=1e9 tout={1/fout}
.param vmid=0.9 kssp=0.5 asf=0.85 kfine=25e6 vf0=0.5
.param dfree=0.5e6
.param gamma=0.71
.param tsample=1.5e-9 window=300e-12 rsw=250 soft=2e-12
.func on(u) {0.5*(1 + tanh(u/soft))}
.param tstep={12*tref} dstep=125e-12
.param vpreset={vmid + dfree/(kfine*asf)}

* REFERENCE
* phase inside the reference cycle, shifted late by dstep from tstep on
Bx x 0 V = (time - dstep*u(time - tstep)) - tref*floor((time - dstep*u(time - tstep))/tref)
* edge centred 1 ns into the cycle, so its crossing lies on a straight segment
Bref ref 0 V = (v(x) < tref/2) ? 1.8*max(0, min((v(x) - 1e-9)/50e-12 + 0.5, 1)) : 0

* RING
* psi is the phase against an ideal 1 GHz clock; higher vfine is slower
Bpsi 0 psi I = 2*3.14159265*(dfree - kfine*(v(vfine) - vf0))
Cpsi psi 0 1
Bring ring 0 V = vmid + kssp*sin(2*3.14159265*fout*time + v(psi))

* SAMPLER 1
* switches turn on and off over a few ps, so the time step need not land on the edge
Bclk1 clk1 0 V = on(v(x) - tsample + window)*on(tsample - v(x))
Bs1 0 hold1 I = v(clk1)*(v(ring) - v(hold1))/rsw
Ch1 hold1 0 100f

* TRIP AND SAMPLER 2
* closes one output period after sampler 1, moved by gamma*(v1 - vavg)/S with S = kssp*2*pi*fout
Bclk2 clk2 0 V = on(v(x) - tsample - tout + window)*
+ on(tsample + tout - gamma*(v(hold1) - v(vavg))/(kssp*2*3.14159265*fout) - v(x))
Bs2 0 hold2 I = v(clk2)*(v(ring) - v(hold2))/rsw
Ch2 hold2 0 100f

* AVERAGE OF V1
Ravg hold1buf vavg 20k
Cavg vavg 0 100p
Ebuf hold1buf 0 hold1 0 1

* HOLD BUFFER
Biso 0 gate I = (1 - v(clk2))*(v(hold2) - v(gate))/rsw
Cgate gate 0 20f
Bsf vfine 0 V = vf0 + asf*(v(gate) - vmid)

.ic v(psi)=0 v(hold1)={vpreset} v(hold2)={vpreset} v(gate)={vpreset} v(vavg)={vpreset}
.options method=trap reltol=1e-5 abstol=1e-12
.tran 1p {32*tref} 0 1p uic
.control
run
set numdgt=15
wrdata loop_behavioural.dat v(ref) v(ring) v(hold1) v(hold2) v(vfine)
.endc
.end
