osc: ring VCO tuning table f(out) over bands 0..15 at vctrl = 0.28*vdd and 0.68*vdd; rows range_low, range_high, band_overlap
* The vco (three ring_stage, ring_bias, out_buffer on out, clock tap ck and a dummy buffer)
* with out loaded by cload and ck by the prescaler (mc held low through 1 kOhm).
* vctrl comes from a source through 1 kOhm onto the loop filter's C2 (1.48 pF); the band bits
* come from sources through 1 kOhm (logic outputs). Each point: a transient from its operating
* point with the ring nodes and the off bank plates held (below), with a maximum step of
* a 150th of the period (0.56 ps at 12 GHz), at most 1 ps; f = 3 periods / (rise 5 - rise 2)
* at vdd/2 on out, after start-up.
* Prints, in GHz: fmin_ghz = f(band 15, window bottom), fmax_ghz = f(band 0, window top),
* the table flo_bNN_ghz / fhi_bNN_ghz, fine_ratio_min = least fhi/flo;
* duty_lo_bNN_pct / duty_hi_bNN_pct: duty of ring node n1 (high time over two periods, crossings
* at vdd/2) in the same runs, and duty_err_lo_pct / duty_err_hi_pct, the largest |duty - 50| over
* the bands at each window end (review L5). In a three-stage ring a node is high for 2*tpd + tpu
* of 3*(tpd + tpu), so duty - 50% = (tpd - tpu)/(6*(tpd + tpu)): 1% of duty error is a 6%
* difference between the stage's pull-down and pull-up delays (its sink and source currents);
* irise_lo_ua / ifall_lo_ua / rf_lo_pct and the same at the window top: the stage's source and sink
* currents at mid-swing and their mismatch in %, from the DC copies below;
* overlap_min_pct = min over B = 0..14 of 100*(fhi(B+1) - flo(B)) / min(span B, span B+1),
* where a pair out of order (band B+1 not lower at either window end) scores -100 (R14);
* kvco_7g_ghz_per_v: local gain (+-0.03*vdd) at 7 GHz, in the band holding 7 GHz nearest the
* window's middle; osc_power_mw: the vco's supply (ring, bias, three buffers) there. The point
* where f = 7 GHz is found on the curve, not on the straight line between the window's ends: one
* transient at the straight line's estimate, then one false-position step from it towards the
* window end on the other side of 7 GHz (kvco_7g_vfr: vctrl/vdd of that point; kvco_7g_f_ghz: f
* at the estimate). A tuning curve that bends put the straight line's point far off 7 GHz
* (design review L13: at ss -40 C it read 1.67 GHz/V in the curve's flat foot).
.include blocks/vco.sp
.param vfr = 0.28
* steps a period and the largest step of the transients (the long form: --at osc_spp=150,
* --at osc_tcap=1e-12, make osc-long)
.param osc_spp = 75 osc_tcap = 2e-12
.csparam spp = {osc_spp}
.csparam tcap = {osc_tcap}
.param bs0 = 0 bs1 = 0 bs2 = 0 bs3 = 0
Vdd vdd 0 {vdd}
* the vco's own supply through a 0 V source, for its power
Vivco vdd vddv 0
* vctrl: source, 1 kOhm, and the loop filter's C2
Vctl vcs 0 {vfr*vdd}
Rctl vcs vctrl {1k*rfac}
C2 vctrl 0 {1.48p*cfac}
* band bits from sources through 1 kOhm
Vb0 bs0n 0 {bs0*vdd}
Vb1 bs1n 0 {bs1*vdd}
Vb2 bs2n 0 {bs2*vdd}
Vb3 bs3n 0 {bs3*vdd}
Rb0 bs0n b0 1k
Rb1 bs1n b1 1k
Rb2 bs2n b2 1k
Rb3 bs3n b3 1k
Xvco vctrl b0 b1 b2 b3 out ck vddv 0 vco
* loads: cload on out, the prescaler on ck (mc low through 1 kOhm, its output on a wire)
Cl out 0 {cload}
Xps ck mc pout vdd 0 prescaler45
Rmc mc 0 1k
Cw_out out 0 {cwg*cfac*wlf}
Cw_ck ck 0 {cwg*cfac*wlf}
Cw_vctrl vctrl 0 {cwg*cfac*wlf}
Cw_pout pout 0 {cwg*cfac*wlf}
* rise and fall currents (review L5): a copy of ring_bias and two copies of ring_stage on the same
* vctrl, off the vco's supply meter. One copy's input at vss (its pull-up on), the other's at vdd
* (pull-down on); each output held at vdd/2 by a source, whose current is the stage's source or
* sink current at mid-swing with the ring's own bias: irise_*_ua, ifall_*_ua and
* rf_*_pct = 100*(irise/ifall - 1) at both window ends. DC: read in each band-0 transient.
Xrbc vctrl vbnc vbpc vdd 0 ring_bias
Xsu  0   xou vctrl vbnc vbpc 0 0 0 0 vdd 0 ring_stage
Xsd  vdd xod vctrl vbnc vbpc 0 0 0 0 vdd 0 ring_stage
Vou  xou 0 {vdd/2}
Vod  xod 0 {vdd/2}
* start: the three ring nodes held at a consistent state (n1 low, n2 high, n3 low) in the
* transient's operating point and released at t = 0. A start with uic (no operating point)
* measured 12% low over the first periods (10.27 GHz against 11.62 GHz after 50 periods, band 0,
* tt 25 C), so the bench keeps the operating point.
.ic v(xvco.n1)=0 v(xvco.n2)={vdd} v(xvco.n3)=0
* bank plates: an off bit's bottom plate x floats on its switch and starts at 0 V in the
* operating point, which leaves stage 2's capacitors charged to vdd. The ring then ran 2.6% fast
* over rises 2 to 5 at ss band 0 while the plates discharged. Each off plate is therefore held
* at its running level, out - x = plate_low*vdd in stages 1 and 3 and plate_high*vdd in stage 2,
* as bench/measure.sh starts the model's ring table; an on bit's plate is held at 0 V
* (docs/notes/osc-bench-early-window.md).
.param plate_low = 0.12 plate_high = 0.15
.ic v(xvco.xs1.x0)={-(1-bs0)*plate_low*vdd} v(xvco.xs2.x0)={(1-bs0)*(1-plate_high)*vdd} v(xvco.xs3.x0)={-(1-bs0)*plate_low*vdd}
.ic v(xvco.xs1.x1)={-(1-bs1)*plate_low*vdd} v(xvco.xs2.x1)={(1-bs1)*(1-plate_high)*vdd} v(xvco.xs3.x1)={-(1-bs1)*plate_low*vdd}
.ic v(xvco.xs1.x2)={-(1-bs2)*plate_low*vdd} v(xvco.xs2.x2)={(1-bs2)*(1-plate_high)*vdd} v(xvco.xs3.x2)={-(1-bs2)*plate_low*vdd}
.ic v(xvco.xs1.x3)={-(1-bs3)*plate_low*vdd} v(xvco.xs2.x3)={(1-bs3)*(1-plate_high)*vdd} v(xvco.xs3.x3)={-(1-bs3)*plate_low*vdd}
* 1 GOhm from every node to ground and more operating-point iterations: with 1 TOhm the operating
* point at ss -40 C had no solution (docs/notes/ring-osc-bench-start.md); 1 GOhm leaks at most
* 0.7 nA a node, nothing against the microamperes on every node of the ring and buffers.
.options rshunt=1e9 itl1=2000 itl6=400
* vbn and vbp given as a first guess to the operating point (not held): at ff -40 C, band 3 at
* the window top, the transient's operating point with the ring nodes held failed ('timestep too
* small') after ring_bias got its follower, and converged with these guesses
* (docs/notes/ring-osc-bench-start.md)
.nodeset v(xvco.vbn)={vfr*vdd+0.26} v(xvco.vbp)={vdd*(0.6-0.35*vfr)}
.nodeset v(vbnc)={vfr*vdd+0.26} v(vbpc)={vdd*(0.6-0.35*vfr)}
.control
set num_threads=1
* every vector the loop writes is made here, before any analysis, so it lives in the const
* plot and outlives each transient's own plot
let flo = vector(16)*0
let fhi = vector(16)*0
let dlo = vector(16)*0
let dhi = vector(16)*0
let iulo = 0
let idlo = 0
let iuhi = 0
let idhi = 0
let vw = 0.4
let fest = 6
let tstop = 1e-9
let tmax = 0.4e-12
let vh = 0.35
let vdv = 0.7
let q0 = 0
let q1 = 0
let q2 = 0
let q3 = 0
let v7 = 0.5
let f7 = 0
let vp = 0.5
let vm = 0.5
let fp = 0
let fm = 0
let ipv = 0
let imv = 0
let kvco = 0
let pw = 0
let ksel = -1
let dbest = 1e9
let bb = 0
let bb = 0
while bb < 16
  let q3 = floor(bb/8)
  let q2 = floor(bb/4) - 2*q3
  let q1 = floor(bb/2) - 2*floor(bb/4)
  let q0 = bb - 2*floor(bb/2)
  alterparam bs0 = $&q0
  alterparam bs1 = $&q1
  alterparam bs2 = $&q2
  alterparam bs3 = $&q3
  * window top: the next band is at most ~18% below the last one; 5 periods + start;
  * max step a 75th of the period (osc_spp), at most 2 ps (osc_tcap): 1.5 times the 50 a period
  * that frequency needs. The long form, a 150th and at most 1 ps (make osc-long), read the same
  * table within 0.13% at ss -40 C in 1.34 times the CPU (docs/notes/osc-bench-step.md)
  alterparam vfr = 0.68
  reset
  let tstop = 5.0/(0.82*fest*1e9) + 0.1e-9
  let tmax = 1/(spp*fest*1e9)
  if tmax > tcap
    let tmax = tcap
  end
  tran $&tmax $&tstop 0 $&tmax
  let vh = mean(v(vdd))/2
  meas tran t1 when v(out)=$&vh rise=2
  meas tran t2 when v(out)=$&vh rise=5
  let fhi[$&bb] = 3/(t2-t1)/1e9
  let fest = fhi[$&bb]
  meas tran tr2 when v(xvco.n1)=$&vh rise=2
  meas tran tr3 when v(xvco.n1)=$&vh rise=3
  meas tran tr4 when v(xvco.n1)=$&vh rise=4
  meas tran tf2 when v(xvco.n1)=$&vh fall=1 td=$&tr2
  meas tran tf3 when v(xvco.n1)=$&vh fall=1 td=$&tr3
  let dhi[$&bb] = 100*((tf2 - tr2) + (tf3 - tr3))/(tr4 - tr2)
  if bb < 0.5
    meas tran iu avg i(vou) from=t1 to=t2
    meas tran id avg i(vod) from=t1 to=t2
    let iuhi = abs(iu)*1e6
    let idhi = abs(id)*1e6
  end
  * window bottom: fine ratio up to ~1.5
  alterparam vfr = 0.28
  reset
  let tstop = 5.0/(0.66*fest*1e9) + 0.1e-9
  let tmax = 1.4/(spp*fest*1e9)
  if tmax > tcap
    let tmax = tcap
  end
  tran $&tmax $&tstop 0 $&tmax
  let vh = mean(v(vdd))/2
  meas tran t1 when v(out)=$&vh rise=2
  meas tran t2 when v(out)=$&vh rise=5
  let flo[$&bb] = 3/(t2-t1)/1e9
  meas tran tr2 when v(xvco.n1)=$&vh rise=2
  meas tran tr3 when v(xvco.n1)=$&vh rise=3
  meas tran tr4 when v(xvco.n1)=$&vh rise=4
  meas tran tf2 when v(xvco.n1)=$&vh fall=1 td=$&tr2
  meas tran tf3 when v(xvco.n1)=$&vh fall=1 td=$&tr3
  let dlo[$&bb] = 100*((tf2 - tr2) + (tf3 - tr3))/(tr4 - tr2)
  if bb < 0.5
    meas tran iu avg i(vou) from=t1 to=t2
    meas tran id avg i(vod) from=t1 to=t2
    let iulo = abs(iu)*1e6
    let idlo = abs(id)*1e6
  end
  let bb = bb + 1
end
* figures from the table
let fmin = flo[15]
let fmax = fhi[0]
let frmin = 100
let ovmin = 1e9
let bb = 0
while bb < 16
  let fr = fhi[$&bb]/flo[$&bb]
  if fr < frmin
    let frmin = fr
  end
  if flo[$&bb] <= 7
    if fhi[$&bb] >= 7
      let dm = abs(7 - (flo[$&bb] + fhi[$&bb])/2)
      if dm < dbest
        let dbest = dm
        let ksel = bb
      end
    end
  end
  if bb < 15
    let bn = bb + 1
    let s0 = fhi[$&bb] - flo[$&bb]
    let s1 = fhi[$&bn] - flo[$&bn]
    let sm = s0
    if s1 < s0
      let sm = s1
    end
    let ov = 100*(fhi[$&bn] - flo[$&bb])/sm
    if flo[$&bn] >= flo[$&bb]
      let ov = -100
    end
    if fhi[$&bn] >= fhi[$&bb]
      let ov = -100
    end
    if ov < ovmin
      let ovmin = ov
    end
  end
  let bb = bb + 1
end
let bb = 0
while bb < 16
  let fl = flo[$&bb]
  let fh = fhi[$&bb]
  set bs = $&bb
  if bb < 10
    echo "flo_b0{$bs}_ghz = $&fl"
    echo "fhi_b0{$bs}_ghz = $&fh"
  else
    echo "flo_b{$bs}_ghz = $&fl"
    echo "fhi_b{$bs}_ghz = $&fh"
  end
  let bb = bb + 1
end
* duty of ring node n1 at both window ends, every band, and the largest error from 50%
let derrlo = 0
let derrhi = 0
let bb = 0
while bb < 16
  let dl = dlo[$&bb]
  let dh = dhi[$&bb]
  if abs(dl - 50) > derrlo
    let derrlo = abs(dl - 50)
  end
  if abs(dh - 50) > derrhi
    let derrhi = abs(dh - 50)
  end
  set bs = $&bb
  if bb < 10
    echo "duty_lo_b0{$bs}_pct = $&dl"
    echo "duty_hi_b0{$bs}_pct = $&dh"
  else
    echo "duty_lo_b{$bs}_pct = $&dl"
    echo "duty_hi_b{$bs}_pct = $&dh"
  end
  let bb = bb + 1
end
echo "duty_err_lo_pct = $&derrlo"
echo "duty_err_hi_pct = $&derrhi"
let rflo = 100*(iulo/idlo - 1)
let rfhi = 100*(iuhi/idhi - 1)
echo "irise_lo_ua = $&iulo"
echo "ifall_lo_ua = $&idlo"
echo "rf_lo_pct = $&rflo"
echo "irise_hi_ua = $&iuhi"
echo "ifall_hi_ua = $&idhi"
echo "rf_hi_pct = $&rfhi"
echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_min_pct = $&ovmin"
echo "fine_ratio_min = $&frmin"
* local gain at 7 GHz in the chosen band
if ksel >= 0
  let bb = ksel
  let q3 = floor(bb/8)
  let q2 = floor(bb/4) - 2*q3
  let q1 = floor(bb/2) - 2*floor(bb/4)
  let q0 = bb - 2*floor(bb/2)
  alterparam bs0 = $&q0
  alterparam bs1 = $&q1
  alterparam bs2 = $&q2
  alterparam bs3 = $&q3
  let v7 = 0.28 + vw*(7 - flo[$&bb])/(fhi[$&bb] - flo[$&bb])
  let tstop = 5.0/(0.82*7e9) + 0.1e-9
  let tmax = 1/(150*7e9)
  * f at the straight line's estimate, then one false-position step towards the far window end
  alterparam vfr = $&v7
  reset
  tran $&tmax $&tstop 0 $&tmax
  let vh = mean(v(vdd))/2
  meas tran t1 when v(out)=$&vh rise=2
  meas tran t2 when v(out)=$&vh rise=5
  let f7 = 3/(t2-t1)/1e9
  if f7 < 7
    let v7 = v7 + (0.68 - v7)*(7 - f7)/(fhi[$&bb] - f7)
  else
    let v7 = v7 - (v7 - 0.28)*(f7 - 7)/(f7 - flo[$&bb])
  end
  if v7 > 0.65
    let v7 = 0.65
  end
  if v7 < 0.31
    let v7 = 0.31
  end
  let vp = v7 + 0.03
  let vm = v7 - 0.03
  alterparam vfr = $&vp
  reset
  tran $&tmax $&tstop 0 $&tmax
  let vdv = mean(v(vdd))
  let vh = vdv/2
  meas tran t1 when v(out)=$&vh rise=2
  meas tran t2 when v(out)=$&vh rise=5
  meas tran ip avg i(vivco) from=t1 to=t2
  let fp = 3/(t2-t1)/1e9
  let ipv = ip
  alterparam vfr = $&vm
  reset
  tran $&tmax $&tstop 0 $&tmax
  meas tran t1 when v(out)=$&vh rise=2
  meas tran t2 when v(out)=$&vh rise=5
  meas tran im avg i(vivco) from=t1 to=t2
  let fm = 3/(t2-t1)/1e9
  let imv = im
  let kvco = (fp - fm)/(0.06*vdv)
  let pw = (ipv + imv)/2*vdv*1e3
  echo "kvco_band = $&ksel"
  echo "kvco_7g_vfr = $&v7"
  echo "kvco_7g_f_ghz = $&f7"
  echo "kvco_7g_ghz_per_v = $&kvco"
  echo "osc_power_mw = $&pw"
end
.endc
.end
