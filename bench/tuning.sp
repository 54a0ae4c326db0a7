tuning: ring VCO tuning curves, f(out) at 9 control voltages 0.28..0.68 vdd in every band (development bench, no row)
* The set-up of bench/osc.sp: the vco (three ring_stage, ring_bias, out_buffer on out, clock tap
* ck and a dummy buffer), out loaded by cload and ck by the prescaler (mc low through 1 kOhm),
* vctrl from a source through 1 kOhm onto the loop filter's C2 (1.48 pF), band bits through 1 kOhm,
* the three ring nodes and the off bank plates held in the transient's operating point and
* released at t = 0.
* Point K = 0..8 of band B: vctrl = (0.28 + 0.05*K)*vdd, f = 3 periods / (rise 5 - rise 2) at
* vdd/2 on out, maximum step a 250th of the estimated period (at most 1 ps). Bands run from 15 to
* 0 and points from the bottom up, so every stop time comes from a slower point (5 periods of
* the last frequency + 0.1 ns); a point whose fifth rise is missing stops the run.
* Prints f_bB_kK_ghz, vbp_bB_kK_v and vbn_bB_kK_v (mean vbp, vbn), iu_bB_kK_ua and id_bB_kK_ua
* (a stage's source and sink current at mid-swing, from the DC copies as in osc.sp), tune_vdd_v.
* Plots: make plots-tuning (plots/tuning.awk, plots/tuning.gp).
* Run: signoff sim CONFIG tuning --corner C --at temp=T (about 13 min for 16 bands).
.include blocks/vco.sp
.param vfr = 0.28
.param bs0 = 0 bs1 = 0 bs2 = 0 bs3 = 0
Vdd vdd 0 {vdd}
Vivco vdd vddv 0
Vctl vcs 0 {vfr*vdd}
Rctl vcs vctrl {1k*rfac}
C2 vctrl 0 {1.48p*cfac}
Vb0 bs0n 0 {bs0*vdd}
Vb1 bs1n 0 {bs1*vdd}
Vb2 bs2n 0 {bs2*vdd}
Vb3 bs3n 0 {bs3*vdd}
Rb0 bs0n b0 1k
Rb1 bs1n b1 1k
Rb2 bs2n b2 1k
Rb3 bs3n b3 1k
Xvco vctrl b0 b1 b2 b3 out ck vddv 0 vco
Cl out 0 {cload}
Xps ck mc pout vdd 0 prescaler45
Rmc mc 0 1k
Cw_out out 0 {cwg*cfac*wlf}
Cw_ck ck 0 {cwg*cfac*wlf}
Cw_vctrl vctrl 0 {cwg*cfac*wlf}
Cw_pout pout 0 {cwg*cfac*wlf}
Xrbc vctrl vbnc vbpc vdd 0 ring_bias
Xsu  0   xou vctrl vbnc vbpc 0 0 0 0 vdd 0 ring_stage
Xsd  vdd xod vctrl vbnc vbpc 0 0 0 0 vdd 0 ring_stage
Vou  xou 0 {vdd/2}
Vod  xod 0 {vdd/2}
.ic v(xvco.n1)=0 v(xvco.n2)={vdd} v(xvco.n3)=0
* the off bank plates started at their running level, as in bench/osc.sp
.param plate_low = 0.12 plate_high = 0.15
.ic v(xvco.xs1.x0)={-(1-bs0)*plate_low*vdd} v(xvco.xs2.x0)={(1-bs0)*(1-plate_high)*vdd} v(xvco.xs3.x0)={-(1-bs0)*plate_low*vdd}
.ic v(xvco.xs1.x1)={-(1-bs1)*plate_low*vdd} v(xvco.xs2.x1)={(1-bs1)*(1-plate_high)*vdd} v(xvco.xs3.x1)={-(1-bs1)*plate_low*vdd}
.ic v(xvco.xs1.x2)={-(1-bs2)*plate_low*vdd} v(xvco.xs2.x2)={(1-bs2)*(1-plate_high)*vdd} v(xvco.xs3.x2)={-(1-bs2)*plate_low*vdd}
.ic v(xvco.xs1.x3)={-(1-bs3)*plate_low*vdd} v(xvco.xs2.x3)={(1-bs3)*(1-plate_high)*vdd} v(xvco.xs3.x3)={-(1-bs3)*plate_low*vdd}
.options rshunt=1e9 itl1=2000 itl6=400
* vbn and vbp given as a first guess to the operating point (not held): at ff -40 C, band 3 at
* the window top, the transient's operating point with the ring nodes held failed ('timestep too
* small') after ring_bias got its follower, and converged with these guesses
* (docs/notes/ring-osc-bench-start.md)
.nodeset v(xvco.vbn)={vfr*vdd+0.26} v(xvco.vbp)={vdd*(0.6-0.35*vfr)}
.nodeset v(vbnc)={vfr*vdd+0.26} v(vbpc)={vdd*(0.6-0.35*vfr)}
.control
set num_threads=1
compose blist values 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
let nb = length(blist)
let fest = 1.0
let fbot = 1.0
let t2old = 0
let t1 = 0
let t2 = 0
let tstop = 1e-9
let tmax = 1e-12
let vh = 0.35
let vdv = 0
let q0 = 0
let q1 = 0
let q2 = 0
let q3 = 0
let vf = 0.28
let ff = 0
let vb = 0
let vn = 0
let iu = 0
let id = 0
let ib = 0
let bb = 0
let kk = 0
while ib < nb
  let bb = blist[ib]
  let q3 = floor(bb/8)
  let q2 = floor(bb/4) - 2*q3
  let q1 = floor(bb/2) - 2*floor(bb/4)
  let q0 = bb - 2*floor(bb/2)
  alterparam bs0 = $&q0
  alterparam bs1 = $&q1
  alterparam bs2 = $&q2
  alterparam bs3 = $&q3
  let fest = fbot
  let kk = 0
  while kk <= 8
    let vf = 0.28 + 0.05*kk
    alterparam vfr = $&vf
    reset
    let tstop = 5.0/(0.82*fest*1e9) + 0.1e-9
    let tmax = 1/(250*fest*1e9)
    if tmax > 1e-12
      let tmax = 1e-12
    end
    tran $&tmax $&tstop 0 $&tmax
    let vh = mean(v(vdd))/2
    let vdv = 2*vh
    meas tran t1 when v(out)=$&vh rise=2
    meas tran t2 when v(out)=$&vh rise=5
    meas tran vbm avg v(xvco.vbp) from=t1 to=t2
    meas tran vbnm avg v(xvco.vbn) from=t1 to=t2
    meas tran ium avg i(vou) from=t1 to=t2
    meas tran idm avg i(vod) from=t1 to=t2
    if t2 <= t1
      echo "tuning: no fifth rise (band $&bb, point $&kk)"
      quit 1
    end
    if t2 = t2old
      echo "tuning: rise 5 not found (band $&bb, point $&kk)"
      quit 1
    end
    let t2old = t2
    let ff = 3/(t2-t1)/1e9
    if kk = 0
      let fbot = ff
    end
    let fest = ff
    let vb = vbm
    let vn = vbnm
    let iu = abs(ium)*1e6
    let id = abs(idm)*1e6
    set bs = $&bb
    set ks = $&kk
    echo "f_b{$bs}_k{$ks}_ghz = $&ff"
    echo "vbp_b{$bs}_k{$ks}_v = $&vb"
    echo "vbn_b{$bs}_k{$ks}_v = $&vn"
    echo "iu_b{$bs}_k{$ks}_ua = $&iu"
    echo "id_b{$bs}_k{$ks}_ua = $&id"
    let kk = kk + 1
  end
  let ib = ib + 1
end
echo "tune_vdd_v = $&vdv"
.endc
.end
