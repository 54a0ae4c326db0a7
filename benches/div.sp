Divider: fb period against N/fin for N = 16..28 at 2.5 GHz and the corner's top input frequency; rst release to first fb edge and power at 7 GHz, N = 28
.include blocks/divider.sp
.param fin = 2.5e9
.param pp0 = 0 pp1 = 0 pp2 = 1 ss0 = 0 ss1 = 0
.param trel = 1n
.param tstop = 5n
Vdd vdd 0 {vdd}
Vss vss 0 0
* divider supply through a 0 V source, for its power alone
Vidut vdd vdut 0
Xdut ck p0 p1 p2 s0 s1 rst fb pck vdut vss divider
* input clock: edges 20% of the period, through a kit inverter pair (the ring's tap buffer stands here)
* the clock starts high (the divider holds no operating point at ff, -40 C: transients use uic)
Vck cks 0 pulse({vdd} 0 0 {0.2/fin} {0.2/fin} {0.3/fin} {1/fin})
Xd1 vss vdd cks ckm INVx2_ASAP7_75t_L
Xd2 vss vdd ckm ck INVx2_ASAP7_75t_L
* P, S and rst from sources through 1 kOhm; rst falls at trel
Vp0 p0s 0 {pp0*vdd}
Vp1 p1s 0 {pp1*vdd}
Vp2 p2s 0 {pp2*vdd}
Vs0 s0s 0 {ss0*vdd}
Vs1 s1s 0 {ss1*vdd}
Vrst rsts 0 pwl(0 {vdd} {trel} {vdd} {trel+20p} 0)
Rp0 p0s p0 1k
Rp1 p1s p1 1k
Rp2 p2s p2 1k
Rs0 s0s s0 1k
Rs1 s1s s1 1k
Rrst rsts rst 1k
* fb load: the PFD's flop clock pin plus 1 fF
Xfbl vss vdd fb vdd vdd vdd fbqn DFFASRHQNx1_ASAP7_75t_L
Cfb fb vss 1f
* pck load: 1 fF plus one small flop clock (an inverter of one fin each)
Cpck pck vss 1f
Npckp pckx pck vdd vdd pmos_lvt nfin=1 l=20n
Npckn pckx pck vss vss nmos_lvt nfin=1 l=20n
* global wire loads of the nets between blocks
Cw_ck ck vss {cwg*cfac*wlf}
Cw_fb fb vss {cwg*cfac*wlf}
Cw_rst rst vss {cwg*cfac*wlf}
.options method=trap itl1=500
.tran 1p 1n 0 1p
.control
set num_threads=1
* the corner's top input frequency from its supply: ff 0.735 V, tt 0.70 V, ss 0.665 V
tran 1p 2p 0 1p uic
let vsup = v(vdd)[0]
let ftop = 11e9
if vsup > 0.72
  let ftop = 13.8e9
end
if vsup < 0.68
  let ftop = 8.5e9
end
set ftopv = "$&ftop"
set errs = 0
set fmaxv = 0
foreach fr 2.5e9 $ftopv
  set nv = 16
  let n = 16
  while n <= 28
    let pp = floor(n/4)
    let sv = n - 4*pp
    let b2 = floor(pp/4)
    let b1 = floor(pp/2) - 2*b2
    let b0 = pp - 2*floor(pp/2)
    let c1 = floor(sv/2)
    let c0 = sv - 2*c1
    let tr = 3/$fr
    let ts = tr + (3*n + 15)/$fr
    set trv = "$&tr"
    alterparam fin = $fr
    alterparam pp0 = $&b0
    alterparam pp1 = $&b1
    alterparam pp2 = $&b2
    alterparam ss0 = $&c0
    alterparam ss1 = $&c1
    alterparam trel = $&tr
    reset
    tran 1p $&ts 0 1p uic
*   a new plot: the loop's values come back from variables
    let n = $nv
    let half = v(vdd)[0]/2
    let t1 = 0
    let t2 = 0
    let t3 = 0
    let t4 = 0
    meas tran t1 when v(fb)=$&half rise=1
    meas tran t2 when v(fb)=$&half rise=2
    meas tran t3 when v(fb)=$&half rise=3
    meas tran t4 when v(fb)=$&half rise=4
    let tn = n/$fr
    let e1 = abs((t2 - t1) - tn)/tn
    let e2 = abs((t3 - t2) - tn)/tn
    let e3 = abs((t4 - t3) - tn)/tn
    let bad = 0
    if t4 = 0
      let bad = 1
    end
    if e1 > 0.01
      let bad = 1
    end
    if e2 > 0.01
      let bad = 1
    end
    if e3 > 0.01
      let bad = 1
    end
    let tfirst = (t1 - $trv)*1e9
    let tper = (t4 - t1)/3*1e12
    let tnp = tn*1e12
    echo "div_case N=$nv fin=$fr period_ps=$&tper expected_ps=$&tnp first_ns=$&tfirst bad=$&bad"
    let e = $errs + bad
    set errs = "$&e"
    let n = n + 1
    set nv = "$&n"
  end
  set fmaxv = "$fr"
end
let fmg = $fmaxv/1e9
echo "div_errors = $errs"
echo "div_fmax_ghz = $&fmg"
* N = 28, 7 GHz: power and the delay from rst release to the first fb edge
let f7 = 7e9
let tr = 3/f7
let ts = tr + (3*28 + 15)/f7
set trv = "$&tr"
alterparam fin = 7e9
alterparam pp0 = 1
alterparam pp1 = 1
alterparam pp2 = 1
alterparam ss0 = 0
alterparam ss1 = 0
alterparam trel = $&tr
alterparam tstop = $&ts
reset
tran 1p $&ts 0 1p uic
let half = v(vdd)[0]/2
let t1 = 0
let t3 = 0
meas tran t1 when v(fb)=$&half rise=1
meas tran t3 when v(fb)=$&half rise=3
if t3 > t1
  meas tran idd avg i(Vidut) from=$&t1 to=$&t3
  let pmw = idd*v(vdd)[0]*1e3
  let tfirst = (t1 - $trv)*1e9
  echo "div_power_mw = $&pmw"
  echo "div_first_edge_ns = $&tfirst"
else
  echo "div_power_mw: no fb edges at N = 28, 7 GHz"
end
.endc
.end
