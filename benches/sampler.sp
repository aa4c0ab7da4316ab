sampler: K_SSPD, linear range, tracking time constant, linearity and memory on a replica ring edge at 1 GHz

.param da=2.585n ta=5.08n db=0 tb=10n vb=0 pw=520p
VDD VDD 0 {vdd}
RH1 VDD half 100k
RH2 half 0 100k

* REPLICA RING EDGE
* Stages 1 and 2 of ring_vco in band 1 at the controls that run the ring at 1.000 GHz. An exact
* 1 GHz pulse train drives stage 1, whose output p1 carries the ring node's edge.
Vint vint 0 0.95
Vfine vfine 0 0.44
Vband b0 0 {vdd}
Vedge es 0 pulse(0 {vdd} 0.5n 160p 140p 355p 1n)
Redge es p3 100
XGP nfine vfine VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGN nfine nfine 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 p1 p3 VDD VDD sky130_fd_pr__pfet_01v8 W=7 L=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMN1 p1 p3 sn1 0 sky130_fd_pr__nfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNC1 sn1 vint 0 0 sky130_fd_pr__nfet_01v8_lvt W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XNK1 sn1 VDD 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNF1 sn1 nfine 0 0 sky130_fd_pr__nfet_01v8 W=2.8 L=0.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
XC10 p1 m10 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.55
XS10 m10 b0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC11 p1 m11 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=3.25
XS11 m11 0 0 0 sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XC12 p1 m12 sky130_fd_pr__cap_mim_m3_1 W=3.15 L=3.25
XS12 m12 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC13 p1 m13 sky130_fd_pr__cap_mim_m3_1 W=3.15 L=6.65
XS13 m13 0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CW1 p1 0 2f
XMP2 p2 p1 VDD VDD sky130_fd_pr__pfet_01v8 W=7 L=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMN2 p2 p1 sn2 0 sky130_fd_pr__nfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNC2 sn2 vint 0 0 sky130_fd_pr__nfet_01v8_lvt W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XNK2 sn2 VDD 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNF2 sn2 nfine 0 0 sky130_fd_pr__nfet_01v8 W=2.8 L=0.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
XC20 p2 m20 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.55
XS20 m20 b0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC21 p2 m21 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=3.25
XS21 m21 0 0 0 sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XC22 p2 m22 sky130_fd_pr__cap_mim_m3_1 W=3.15 L=3.25
XS22 m22 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC23 p2 m23 sky130_fd_pr__cap_mim_m3_1 W=3.15 L=6.65
XS23 m23 0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CW2 p2 0 2f
XLP p2x p2 VDD VDD sky130_fd_pr__pfet_01v8 W=7 L=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XLN p2x p2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRACK WINDOWS
* Two pulse trains through kit gates give 640 ps windows 5 ns apart, as clk2 gives at tt. Train a alone steps the close
* by a fixed phase each window. With train b added the two walk towards each other, so every
* sample follows one taken on the far side of the centre.
Vca ca 0 pulse(0 {vdd} {da} 60p 60p {pw} {ta})
Vcb cb 0 pulse(0 {vb*vdd} {db} 60p 60p {pw} {tb})
Rca ca car 100
Rcb cb cbr 100
XWN car cbr 0 0 VDD VDD clkb sky130_fd_sc_hd__nor2_2
XWI clkb 0 0 VDD VDD clk sky130_fd_sc_hd__inv_4

* SAMPLER AND LOADS
* The second sampler loads p1 as in the loop. The hold buffer's isolation switch is held open, so
* the read-out holds the sampler's own charge.
XS1 p1 clk hold VDD 0 sampler
XS2 p1 0 hold2 VDD 0 sampler
XHN hold 0 hg 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XHP hold VDD hg VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
CHG hg 0 2f

.options method=trap klu reltol=1e-4

.control
* Values kept across the four runs live in the const plot, which every later plot can read.
define total(v) mean(v)*length(v)
set pi=3.141592653589793
setplot const
let omega = 2*$pi/1e-9
let fit = 0.6/omega
let ph0 = vector(8)
let hv0 = vector(8)
let ph1 = vector(35)
let hv1 = vector(35)
let ph2 = vector(30)
let hv2 = vector(30)
let centre = -1
let lags = vector(3)
let taumax = -1
let move = 0
let dat = 0
let da1 = 0
let db2 = 0
let half_supply = 0

* COARSE SWEEP
* Eight windows 80 ps apart find the phase that holds vmid.
tran 10p 42n
let k = 0
while k < 8
  let kn = k + 1
  let tc = -1
  meas tran tc when v(clk)=0.9 fall=$&kn
  if tc < 0
    echo "sampler: window $&kn did not close"
    quit 1
  end
  let tf = tc - 1e-9
  let tp = -1
  meas tran tp when v(p1)=0.9 rise=1 from=$&tf to=$&tc
  let tr = tc + 0.2e-9
  let hk = -1
  meas tran hk find v(hold) at=$&tr
  if tp < 0 | hk < -0.5
    echo "sampler: no edge or no held value in window $&kn"
    quit 1
  end
  let ph0[k] = tc - tp
  let hv0[k] = hk
  let k = k + 1
end

let k = 1
while k < 7
  let kn = k + 1
  if hv0[k] < 0.9 & hv0[kn] >= 0.9
    let centre = ph0[k] + (0.9 - hv0[k])*(ph0[kn] - ph0[k])/(hv0[kn] - hv0[k])
  end
  let k = k + 1
end
if centre < 0
  echo "sampler: the coarse sweep does not hold vmid"
  quit 1
end

* TRACKING
* Three 1.4 ns windows close 1 ns after the ring edge, when the ramp has passed vmid + 0.42 V even at ss.
* They open 0.4 ns before the edge, because the ramp starts only on a replica rise that the window
* has armed.
* The hold node's lag behind the ramp at each level is the tracking time constant there. vmid is
* half the supply, read from the divider in the bench.
let move = centre - ph0[0]
let dat = 2.585e-9 + 1000e-12 - ph0[0] - 560e-12
alterparam da = $&dat
alterparam ta = 5e-9
alterparam pw = 1320p
reset
tran 10p 17n
let tc = -1
meas tran tc when v(clk)=0.9 fall=3
let tstart = tc - 1.4e-9
let vm = v(half)[0]
let levels = vector(3)
let levels[0] = vm - 0.42
let levels[1] = vm
let levels[2] = vm + 0.42
let k = 0
while k < 3
  let level = levels[k]
  let to = -1
  let th = -1
  meas tran to when v(xs1.o)=$&level rise=1 from=$&tstart to=$&tc
  meas tran th when v(hold)=$&level rise=1 from=$&to to=$&tc
  if tc < 0 | to < 0 | th < 0
    echo "sampler: the ramp does not carry the hold node through $&level V before the close"
    quit 1
  end
  let lags[k] = th - to
  let k = k + 1
end
let taumax = vecmax(lags)

* NEIGHBOUR SWEEP
* Train a alone, 19 ps a window: each sample follows one 0.12 rad earlier. Two warm-up windows,
* then 33 closes within 304 ps of the centre. The edge is searched within half a period of the
* centre, because at ff the earliest closes come before their own edge.
let da1 = 2.585e-9 + move - 8*19e-12
let da3 = 2.585e-9 + move - 18*19e-12
let ta1 = 5e-9 + 19e-12
alterparam da = $&da3
alterparam ta = $&ta1
alterparam pw = 520p
reset
tran 10p 180n
let half_supply = v(half)[0]
let k = 0
while k < 35
  let kn = k + 1
  let tc = -1
  meas tran tc when v(clk)=0.9 fall=$&kn
  let tf = tc - centre - 0.5e-9
  let tl = tc - centre + 0.5e-9
  let tp = -1
  meas tran tp when v(p1)=0.9 rise=1 from=$&tf to=$&tl
  let tr = tc + 0.2e-9
  let hk = -1
  meas tran hk find v(hold) at=$&tr
  if tc < 0 | tp < 0 | hk < -0.5
    echo "sampler: window $&kn of the neighbour sweep not measured"
    quit 1
  end
  let ph1[k] = tc - tp
  let hv1[k] = hk
  let k = k + 1
end

* SWEEP FOR THE LINEAR RANGE
* benches/sampler_range.py reads this file after the run.
setplot new
let window = vector(33)
let phase = window
let held = window
let vmid = window
let k = 0
while k < 33
  let phase[k] = ph1[k + 2]
  let held[k] = hv1[k + 2]
  let vmid[k] = half_supply
  let k = k + 1
end
setscale window
set numdgt=15
wrdata sampler_sweep.txt phase held vmid
setplot const

* MIRROR SWEEP
* Trains a and b, each 19 ps a window from opposite ends: each sample follows one taken at about
* the mirror phase.
let ta2 = 10e-9 + 19e-12
let tb2 = 10e-9 - 19e-12
let db2 = 2.585e-9 + move + 8*19e-12 + 5e-9
alterparam da = $&da1
alterparam ta = $&ta2
alterparam db = $&db2
alterparam tb = $&tb2
alterparam vb = 1
reset
tran 10p 155n
let k = 0
while k < 30
  let kn = k + 1
  let tc = -1
  meas tran tc when v(clk)=0.9 fall=$&kn
  let tf = tc - 1e-9
  let tp = -1
  meas tran tp when v(p1)=0.9 rise=1 from=$&tf to=$&tc
  let tr = tc + 0.2e-9
  let hk = -1
  meas tran hk find v(hold) at=$&tr
  if tc < 0 | tp < 0 | hk < -0.5
    echo "sampler: window $&kn of the mirror sweep not measured"
    quit 1
  end
  let ph2[k] = tc - tp
  let hv2[k] = hk
  let k = k + 1
end

* SLOPES WITHIN 0.6 RAD OF THE CENTRE
* The first two windows of each sweep only set the previous sample.
let w1 = abs(ph1 - centre) <= fit
let w2 = abs(ph2 - centre) <= fit
let w1[0] = 0
let w1[1] = 0
let w2[0] = 0
let w2[1] = 0
let n1 = total(w1)
let n2 = total(w2)
if n1 < 9 | n2 < 18
  echo "sampler: too few windows within 0.6 rad of the centre"
  quit 1
end
let x1 = total(w1*ph1)/n1
let y1 = total(w1*hv1)/n1
let s1 = total(w1*(ph1 - x1)*(hv1 - y1))/total(w1*(ph1 - x1)^2)
let x2 = total(w2*ph2)/n2
let y2 = total(w2*hv2)/n2
let s2 = total(w2*(ph2 - x2)*(hv2 - y2))/total(w2*(ph2 - x2)^2)

* MEMORY
* A fraction m of the previous sample survives the reset. After a neighbour it adds to the slope,
* after a mirror sample it subtracts, so the two slopes give both K_SSPD and m.
let memory = (s1 - s2)/(s1 + s2)
let slope = (s1 + s2)/2
let prev1 = hv1
let prev2 = hv2
let k = 1
while k < 35
  let prev1[k] = hv1[k - 1]
  let k = k + 1
end
let k = 1
while k < 30
  let prev2[k] = hv2[k - 1]
  let k = k + 1
end
let c1 = hv1 - memory*prev1
let c2 = hv2 - memory*prev2
let xc = (total(w1*ph1) + total(w2*ph2))/(n1 + n2)
let yc = (total(w1*c1) + total(w2*c2))/(n1 + n2)
let sc = (total(w1*(ph1 - xc)*(c1 - yc)) + total(w2*(ph2 - xc)*(c2 - yc)))/(total(w1*(ph1 - xc)^2) + total(w2*(ph2 - xc)^2))
let r1 = w1*abs(c1 - yc - sc*(ph1 - xc))
let r2 = w2*abs(c2 - yc - sc*(ph2 - xc))

let k_sspd_v_rad = slope/omega
let tau_ps = taumax*1e12
let tau_low_ps = lags[0]*1e12
let tau_mid_ps = lags[1]*1e12
let tau_high_ps = lags[2]*1e12
let worst = vecmax(r1)
if vecmax(r2) > worst
  let worst = vecmax(r2)
end
let linearity_pct = 100*worst/(slope*2*fit)
let memory_pct = 100*memory
let centre_ps = centre*1e12
print k_sspd_v_rad tau_ps tau_low_ps tau_mid_ps tau_high_ps linearity_pct memory_pct centre_ps
.endc
.end
