Ring VCO and output buffer: band sweep, gains, power and duty
.options method=trap reltol=1e-4

* SUPPLIES
VRING vdd_ring 0 {vdd}
VBUF vdd_buf 0 {vdd}
VLOAD vdd_load 0 {vdd}

* CONTROLS
VCOARSE vint 0 0.9
VFINE vfine 0 0.41
VR0 fr0 0 {vdd}
VR1 fr1 0 {vdd}
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0

* DEVICES UNDER TEST
XRING vint vfine fr0 fr1 b0 b1 b2 b3 p1 p2 p3 vdd_ring 0 ring_vco
XBUF p2 clk_out clk_div vdd_buf 0 out_buffer

* SAMPLER REPLICA STAGES ON P1
* Each copies the replica stage of the sampler with its starving gates on VDD. Its output (rep1,
* rep2) drives a ring-stage input as in the sampler, and the node after it carries an estimate of
* the steering gates and wire (33 fF).
XRP1 rep1 p1 vdd_load vdd_load sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRN1 rep1 p1 rsn1 0 sky130_fd_pr__nfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRC1 rsn1 vdd_load 0 0 sky130_fd_pr__nfet_01v8_lvt W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XRK1 rsn1 vdd_load 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRF1 rsn1 vdd_load 0 0 sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLP1 repb1 rep1 vdd_load vdd_load sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLN1 repb1 rep1 0 0 sky130_fd_pr__nfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
CREP1 rep1 0 2f
CREPB1 repb1 0 33f
XRP2 rep2 p1 vdd_load vdd_load sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRN2 rep2 p1 rsn2 0 sky130_fd_pr__nfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRC2 rsn2 vdd_load 0 0 sky130_fd_pr__nfet_01v8_lvt W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XRK2 rsn2 vdd_load 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRF2 rsn2 vdd_load 0 0 sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLP2 repb2 rep2 vdd_load vdd_load sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLN2 repb2 rep2 0 0 sky130_fd_pr__nfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
CREP2 rep2 0 2f
CREPB2 repb2 0 33f

* OUTPUT LOADS
CLOAD clk_out 0 200f
XDIV clk_div 0 0 vdd_load vdd_load div_in sky130_fd_sc_hd__inv_4
CDIV div_in 0 2f

* One node is held low for the operating point so that the ring leaves its
* metastable point at once.
.ic v(p1)=0

.control
set num_threads=1
let vsup = 0
op
let vsup = v(vdd_ring)
destroy
let nvint = 5
let vstep = 0.2
let ftab = 0*vector(16*nvint)
let fails = 0
echo "band vint_v f_ghz" > tuning.txt

* BAND AND VINT SWEEP
* Each run settles for 0.5 ns and 1.5 periods of the guessed frequency, then looks for four rising
* edges within 5 periods. The guess starts high and is divided by 3 when fewer edges are seen. It
* then follows the last result, 5% up for the next vint and 15% down for the next band, because
* frequency rises with vint and falls with the band. A guess normally stays within 0.83 to 1.25 times
* the frequency, so 60 steps a guessed period give at least 50 a real one.
* Bands 0, 5, 10 and 15 are swept at every vint for the fine runs. Other bands are run at 0.5 and
* 1.3 V only, which give their edges, and at every vint when they hold 1.0 GHz. The guess at 1.3 V
* takes the rise from 0.5 to 1.1 V of the last full band, so that it stays within a few percent
* of the full sweep's guess.
* The middle vints run at reltol 1e-3, where the 60 steps a guessed period bound the step. The band
* edges and every later run keep 1e-4, because at 1e-3 the band edges moved by up to 0.16% at ff.
let fguess = 3
let ratio = 1
let target = 1.0
let code = 0
while code < 16
  let weight = 1
  let bit = 0
  while bit < 4
    let level = vsup*(floor(code/weight) - 2*floor(code/(2*weight)))
    if bit = 0
      alter VB0 dc = $&level
    end
    if bit = 1
      alter VB1 dc = $&level
    end
    if bit = 2
      alter VB2 dc = $&level
    end
    if bit = 3
      alter VB3 dc = $&level
    end
    let weight = 2*weight
    let bit = bit + 1
  end
  let full = 0
  if (code = 0) or (code = 5) or (code = 10) or (code = 15)
    let full = 1
  end
  let order = vector(5)
  if full = 0
    let order[1] = 4
    let order[2] = 1
    let order[3] = 2
    let order[4] = 3
  end
  let last = 5
  let step = 0
  while step < last
    let j = order[step]
    let fa = ftab[code*nvint]
    if (full = 0) and (step = 1) and (fa gt 0)
      let fguess = 1.05*ratio*fa
    end
    if (full = 0) and (step = 2) and (fa gt 0)
      let fguess = 1.05*fa
    end
    let vi = 0.5 + vstep*j
    alter VCOARSE dc = $&vi
    if (j = 0) or (j = 4)
      option reltol=1e-4
    else
      option reltol=1e-3
    end
    let freq = 0
    let tries = 0
    while tries < 3
      let period = 1e-9/fguess
      let tskip = 0.5e-9 + 1.5*period
      let tstop = tskip + 5*period
      let tstep = period/60
      tran $&tstep $&tstop 0 $&tstep
      let half = v(vdd_ring)[0]/2
      let x = v(p1) - half
      let n = length(x)
      let x0 = x[0,n-2]
      let x1 = x[1,n-1]
      let tt = time
      let t0 = tt[0,n-2]
      let t1 = tt[1,n-1]
      let tc = t0 - x0*(t1-t0)/(abs(x1-x0)+1e-15)
      let up = (x0 lt 0) and (x1 ge 0) and (t0 gt tskip)
      let nup = mean(up)*length(up)
      if nup ge 4
        let tfirst = vecmin(tc*up + (1-up))
        let tlast = vecmax(tc*up)
        let freq = (nup-1)/(tlast-tfirst)/1e9
        let tries = 3
      else
        let fguess = fguess/3
        let tries = tries + 1
      end
      destroy
    end
    if freq le 0
      let fails = fails + 1
    else
      let fguess = 1.05*freq
    end
    if j = 0
      let fnext = 0.85*fguess/1.05
    end
    let ftab[code*nvint+j] = freq
    echo "$&code $&vi $&freq" >> tuning.txt
    if (full = 0) and (step = 1)
      if (fa gt target) or (freq le target)
        let last = 2
      end
    end
    let step = step + 1
  end
  if last = 5
    let fa = ftab[code*nvint]
    let fb = ftab[code*nvint+3]
    if (fa gt 0) and (fb gt 0)
      let ratio = fb/fa
    end
  end
  let fguess = fnext
  let code = code + 1
end

option reltol=1e-4

* BAND EDGES, COVERAGE AND OVERLAP
* Slots that were not run hold 0 and are left out of a band's low edge.
let flow = vector(16)
let fhigh = vector(16)
let code = 0
while code < 16
  let row = ftab[code*nvint,code*nvint+nvint-1]
  let flow[code] = vecmin(row + 100*(row le 0))
  let fhigh[code] = vecmax(row)
  let code = code + 1
end
let fmin = vecmin(flow)
let fmax = vecmax(fhigh)
let span = 200*(fhigh - flow)/(fhigh + flow)
let span_min = vecmin(span)

let unreachable = 0
let channel = 0
while channel < 11
  let fch = 0.5 + 0.05*channel
  let hit = (flow le fch + 1e-6) and (fhigh ge fch - 1e-6)
  if vecmax(hit) lt 0.5
    let unreachable = unreachable + 1
  end
  let channel = channel + 1
end

* Overlap of bands b and b+1 is the share of the slower band's top frequency
* that the faster band also covers.
let overlap = vector(15)
let code = 0
while code < 15
  let overlap[code] = 100*(fhigh[code+1] - flow[code])/fhigh[code+1]
  let code = code + 1
end
let overlap_min = vecmin(overlap)

* A sweep run without a frequency leaves a hole in the table, so coverage, overlap and span are
* failed outright.
if fails gt 0
  let unreachable = 11
  let overlap_min = 0
  let span_min = 0
end

* BAND FOR 1.0 GHZ
* The band whose interpolated vint for 1.0 GHz lies nearest 0.9 V is taken.
let best = -1
let vbest = 0
let slope_best = 0
let code = 0
while code < 16
  let j = 0
  while j < nvint - 1
    let fa = ftab[code*nvint+j]
    let fb = ftab[code*nvint+j+1]
    if (fa le target) and (fb gt target) and (fa gt 0)
      let vcross = 0.5 + vstep*(j + (target-fa)/(fb-fa))
      if (best lt 0) or (abs(vcross-0.9) lt abs(vbest-0.9))
        let best = code
        let vbest = vcross
        let slope_best = (fb-fa)/vstep
      end
    end
    let j = j + 1
  end
  let code = code + 1
end

* Where no band reaches 1.0 GHz, the figures below are taken at the fastest
* point (band 0, vint = 1.3 V) and reaches_1g is 0.
let reaches_1g = 1
if best lt 0
  let reaches_1g = 0
  let best = 0
  let vbest = 1.3
  let slope_best = 0
end
let weight = 1
let bit = 0
while bit < 4
  let level = vsup*(floor(best/weight) - 2*floor(best/(2*weight)))
  if bit = 0
    alter VB0 dc = $&level
  end
  if bit = 1
    alter VB1 dc = $&level
  end
  if bit = 2
    alter VB2 dc = $&level
  end
  if bit = 3
    alter VB3 dc = $&level
  end
  let weight = 2*weight
  let bit = bit + 1
end

* VINT SEARCH, THEN GAINS
* Runs 0 to 4 step vint towards 1.0 GHz by Newton's rule, and the search stops once a run is within
* 20 kHz. Runs 5 to 8 shift vint by 25 mV and vfine by 100 mV either way around the result.
let vsol = vbest
let dvint = 0.025
let dvfine = 0.1
let vfmid = 0.41
let fk = vector(4)
let run = 0
while run < 9
  let vi = vsol
  let vf = vfmid
  if run = 5
    let vi = vsol + dvint
  end
  if run = 6
    let vi = vsol - dvint
  end
  if run = 7
    let vf = vfmid - dvfine
  end
  if run = 8
    let vf = vfmid + dvfine
  end
  alter VCOARSE dc = $&vi
  alter VFINE dc = $&vf
  tran 15p 24n 0 15p
  let half = v(vdd_ring)[0]/2
  let x = v(p1) - half
  let n = length(x)
  let x0 = x[0,n-2]
  let x1 = x[1,n-1]
  let tt = time
  let t0 = tt[0,n-2]
  let t1 = tt[1,n-1]
  let tc = t0 - x0*(t1-t0)/(abs(x1-x0)+1e-15)
  let up = (x0 lt 0) and (x1 ge 0) and (t0 gt 3e-9)
  let nup = mean(up)*length(up)
  let freq = 0
  if nup ge 3
    let tfirst = vecmin(tc*up + (1-up))
    let tlast = vecmax(tc*up)
    let freq = (nup-1)/(tlast-tfirst)/1e9
  else
    let fails = fails + 1
  end
  if run lt 5
    if (freq gt 0) and (slope_best gt 0)
      let vsol = vi + (target - freq)/slope_best
      if vsol gt 1.3
        let vsol = 1.3
      end
      if vsol lt 0.5
        let vsol = 0.5
      end
      if abs(target - freq) lt 2e-5
        let run = 4
      end
    end
  else
    let fk[run-5] = freq
  end
  destroy
  let run = run + 1
end
let kcoarse = 1000*(fk[0] - fk[1])/(2*dvint)
let kfine = 1000*(fk[2] - fk[3])/(2*dvfine)


* FINE GAIN PER RANGE
* K_fine/f at vint = 0.9 V in bands 0, 5, 10 and 15 at each range, from vfine 0.1 V either side of
* 0.41 V. A run settles for one period of the band's frequency in the sweep and counts 8 more.
let kband = vector(4)
let kband[0] = 0
let kband[1] = 5
let kband[2] = 10
let kband[3] = 15
let kof = vector(16)
echo "range band kfine_over_f_per_v" > fine.txt
let slot = 0
while slot < 4
  let code = kband[slot]
  let weight = 1
  let bit = 0
  while bit < 4
    let level = vsup*(floor(code/weight) - 2*floor(code/(2*weight)))
    if bit = 0
      alter VB0 dc = $&level
    end
    if bit = 1
      alter VB1 dc = $&level
    end
    if bit = 2
      alter VB2 dc = $&level
    end
    if bit = 3
      alter VB3 dc = $&level
    end
    let weight = 2*weight
    let bit = bit + 1
  end
  alter VCOARSE dc = 0.9
  let fband = ftab[code*nvint+2]
  if fband le 0
    let fband = 0.3
  end
  let period = 1e-9/fband
  let tskip = 0.5e-9 + period
  let tstop = tskip + 8*period
  let tstep = period/60
  let range = 0
  while range < 4
    let level0 = vsup*(range - 2*floor(range/2))
    let level1 = vsup*floor(range/2)
    alter VR0 dc = $&level0
    alter VR1 dc = $&level1
    let fpair = vector(2)
    let side = 0
    while side < 2
      let vf = vfmid + dvfine*(2*side - 1)
      alter VFINE dc = $&vf
      tran $&tstep $&tstop 0 $&tstep
      let half = v(vdd_ring)[0]/2
      let x = v(p1) - half
      let n = length(x)
      let x0 = x[0,n-2]
      let x1 = x[1,n-1]
      let tt = time
      let t0 = tt[0,n-2]
      let t1 = tt[1,n-1]
      let tc = t0 - x0*(t1-t0)/(abs(x1-x0)+1e-15)
      let up = (x0 lt 0) and (x1 ge 0) and (t0 gt tskip)
      let nup = mean(up)*length(up)
      if nup ge 6
        let tfirst = vecmin(tc*up + (1-up))
        let tlast = vecmax(tc*up)
        let fpair[side] = (nup-1)/(tlast-tfirst)
      else
        let fails = fails + 1
      end
      destroy
      let side = side + 1
    end
    if (fpair[0] gt 0) and (fpair[1] gt 0)
      let kof[4*range+slot] = 2*(fpair[0] - fpair[1])/(2*dvfine)/(fpair[0] + fpair[1])
    end
    let value = kof[4*range+slot]
    echo "$&range $&code $&value" >> fine.txt
    let range = range + 1
  end
  let slot = slot + 1
end
alter VR0 dc = $&vsup
alter VR1 dc = $&vsup
alter VFINE dc = $&vfmid
let weight = 1
let bit = 0
while bit < 4
  let level = vsup*(floor(best/weight) - 2*floor(best/(2*weight)))
  if bit = 0
    alter VB0 dc = $&level
  end
  if bit = 1
    alter VB1 dc = $&level
  end
  if bit = 2
    alter VB2 dc = $&level
  end
  if bit = 3
    alter VB3 dc = $&level
  end
  let weight = 2*weight
  let bit = bit + 1
end
let kspread = vector(4)
let kratio = vector(4)
let range = 0
while range < 4
  let row = kof[4*range,4*range+3]
  let kmean = mean(row)
  if vecmin(row) gt 0
    let kspread[range] = 100*vecmax(abs(row - kmean))/kmean
    let kratio[range] = kmean/mean(kof[12,15])
  else
    let kspread[range] = 100
    let fails = fails + 1
  end
  let range = range + 1
end

* RANGE SHIFT AT 1.0 GHZ
let franges = vector(4)
let range = 0
while range < 4
  let level0 = vsup*(range - 2*floor(range/2))
  let level1 = vsup*floor(range/2)
  alter VR0 dc = $&level0
  alter VR1 dc = $&level1
  alter VCOARSE dc = $&vsol
  alter VFINE dc = $&vfmid
  tran 15p 16n 0 15p
  let half = v(vdd_ring)[0]/2
  let x = v(p1) - half
  let n = length(x)
  let x0 = x[0,n-2]
  let x1 = x[1,n-1]
  let tt = time
  let t0 = tt[0,n-2]
  let t1 = tt[1,n-1]
  let tc = t0 - x0*(t1-t0)/(abs(x1-x0)+1e-15)
  let up = (x0 lt 0) and (x1 ge 0) and (t0 gt 3e-9)
  let nup = mean(up)*length(up)
  if nup ge 3
    let tfirst = vecmin(tc*up + (1-up))
    let tlast = vecmax(tc*up)
    let franges[range] = (nup-1)/(tlast-tfirst)/1e9
  else
    let fails = fails + 1
  end
  destroy
  let range = range + 1
end
let range_shift = 1000*(vecmax(franges) - vecmin(franges))

* POWER, DUTY AND SLOPE AT 1.0 GHZ
alter VCOARSE dc = $&vsol
alter VFINE dc = $&vfmid
tran 15p 24n 0 15p
let half = v(vdd_ring)[0]/2
let x = v(p1) - half
let n = length(x)
let x0 = x[0,n-2]
let x1 = x[1,n-1]
let tt = time
let t0 = tt[0,n-2]
let t1 = tt[1,n-1]
let tc = t0 - x0*(t1-t0)/(abs(x1-x0)+1e-15)
let up = (x0 lt 0) and (x1 ge 0) and (t0 gt 3e-9)
let down = (x0 ge 0) and (x1 lt 0) and (t0 gt 3e-9)
let nup = mean(up)*length(up)
let ndown = mean(down)*length(down)
let f1g = 0
let power = 0
let power_ring = 0
let power_buf = 0
let slope_rise = 0
let slope_fall = 0
if (nup ge 3) and (ndown ge 3)
  let tfirst = vecmin(tc*up + (1-up))
  let tlast = vecmax(tc*up)
  let f1g = (nup-1)/(tlast-tfirst)/1e9
  let edge = (x1-x0)/(t1-t0)/1e9
  let slope_rise = mean(edge*up)*length(up)/nup
  let slope_fall = -mean(edge*down)*length(down)/ndown
  meas tran iring avg i(VRING) from=$&tfirst to=$&tlast > /dev/null
  meas tran ibuf avg i(VBUF) from=$&tfirst to=$&tlast > /dev/null
  let power_ring = -iring*2*half*1000
  let power_buf = -ibuf*2*half*1000
  let power = power_ring + power_buf
else
  let fails = fails + 1
end

let x = v(clk_out) - half
let x0 = x[0,n-2]
let x1 = x[1,n-1]
let tc = t0 - x0*(t1-t0)/(abs(x1-x0)+1e-15)
let up = (x0 lt 0) and (x1 ge 0) and (t0 gt 3e-9)
let down = (x0 ge 0) and (x1 lt 0) and (t0 gt 3e-9)
let nup = mean(up)*length(up)
let duty = 0
if nup ge 3
  let tfirst = vecmin(tc*up + (1-up))
  let tlast = vecmax(tc*up)
  let inside = (tc ge tfirst) and (tc lt tlast)
  let high = mean(tc*down*inside)*length(tc) - mean(tc*up*inside)*length(tc)
  let duty = 100*high/(tlast-tfirst)
else
  let fails = fails + 1
end

* FIGURES
echo "f_band_code_1g = $&best"
echo "vint_1g = $&vsol"
echo "reaches_1g = $&reaches_1g"
echo "f_check_ghz = $&f1g"
echo "kfine_mhz_v = $&kfine"
echo "kcoarse_mhz_v = $&kcoarse"
echo "range_shift_max_mhz = $&range_shift"
let value = kof[0]
echo "kfine_over_f_r0_b0 = $&value"
let value = kof[1]
echo "kfine_over_f_r0_b5 = $&value"
let value = kof[2]
echo "kfine_over_f_r0_b10 = $&value"
let value = kof[3]
echo "kfine_over_f_r0_b15 = $&value"
let value = kspread[0]
echo "kfine_over_f_spread_pct_r0 = $&value"
let value = kratio[0]
echo "kfine_ratio_r0 = $&value"
let value = kof[4]
echo "kfine_over_f_r1_b0 = $&value"
let value = kof[5]
echo "kfine_over_f_r1_b5 = $&value"
let value = kof[6]
echo "kfine_over_f_r1_b10 = $&value"
let value = kof[7]
echo "kfine_over_f_r1_b15 = $&value"
let value = kspread[1]
echo "kfine_over_f_spread_pct_r1 = $&value"
let value = kratio[1]
echo "kfine_ratio_r1 = $&value"
let value = kof[8]
echo "kfine_over_f_r2_b0 = $&value"
let value = kof[9]
echo "kfine_over_f_r2_b5 = $&value"
let value = kof[10]
echo "kfine_over_f_r2_b10 = $&value"
let value = kof[11]
echo "kfine_over_f_r2_b15 = $&value"
let value = kspread[2]
echo "kfine_over_f_spread_pct_r2 = $&value"
let value = kratio[2]
echo "kfine_ratio_r2 = $&value"
let value = kof[12]
echo "kfine_over_f_r3_b0 = $&value"
let value = kof[13]
echo "kfine_over_f_r3_b5 = $&value"
let value = kof[14]
echo "kfine_over_f_r3_b10 = $&value"
let value = kof[15]
echo "kfine_over_f_r3_b15 = $&value"
let value = kspread[3]
echo "kfine_over_f_spread_pct_r3 = $&value"
let value = kratio[3]
echo "kfine_ratio_r3 = $&value"
echo "power_mw = $&power"
echo "power_ring_mw = $&power_ring"
echo "power_buffer_mw = $&power_buf"
echo "duty_pct = $&duty"
echo "slope_p1_rise_v_ns = $&slope_rise"
echo "slope_p1_fall_v_ns = $&slope_fall"
echo "unreachable_channels = $&unreachable"
echo "band_overlap_min_pct = $&overlap_min"
echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "vint_span_min_pct = $&span_min"
echo "failed_runs = $&fails"
.endc
.end
