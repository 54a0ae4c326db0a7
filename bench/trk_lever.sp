trk_lever: the tracking lever's effect on the ring stage's source and sink current against vtrk
* Lever A (an nmos on vtrk) and lever B (nmos devices on vtrk and on vtrk shifted up) are written
* below as copies of ring_stage and ring_bias with the floors cut. Lever C is the proposed pair
* ring_stage_trk / ring_bias_trk. Today's ring_stage and ring_bias are the reference. Currents are
* read as in the osc bench: one copy's input at vss (source current), the other's at vdd (sink
* current), each output held at vdd/2. The ring's frequency is taken as proportional to
* frq = 1/(1/Isrc + 1/Isnk). Prints only; gates no row.

* LEVER SIZES
.param lf = 128        $ Nst fins in the stage, l = 40 nm
.param lb = {lf/8}     $ its copy in the replica
.param ld = 256        $ Nsd fins (lever B only)
.param nfl = 16        $ stage nmos floor fins (today 88)
.param pfl = 16        $ stage pmos floor fins (today 120)
.param sf = 128        $ follower fins; wide and starved, so its shift is below a threshold
.param sl = 1          $ follower load fins
.param sll = 400n      $ follower load length
.param vfr = 0.48
.param vtr = 0.3

* LEVERS A AND B: STAGE
.subckt ring_stage_ab in out vctrl vbn vbp vtk vtd vdd vss
Nmp   out in  sp  vdd pmos_lvt nfin=400 l=20n
Nmn   out in  sn  vss nmos_lvt nfin=320 l=20n
Nsn   sn  vctrl vss vss nmos_lvt nfin=88 l=40n
Nsb   sn  vbn   vss vss nmos_lvt nfin=88 l=40n
Nsp   sp  vbp   vdd vdd pmos_lvt nfin=352 l=40n
Nst   sn  vtk   vss vss nmos_lvt nfin={lf} l=40n
Nsd   sn  vtd   vss vss nmos_lvt nfin={ld} l=40n
Nfn   sn  vdd   vss vss nmos_lvt nfin={nfl} l=40n
Nfp   sp  vss   vdd vdd pmos_lvt nfin={pfl} l=40n
Cw_sn sn vss {cwl*cfac*wlf}
Cw_sp sp vss {cwl*cfac*wlf}
.ends ring_stage_ab

* LEVERS A AND B: BIAS
.subckt ring_bias_ab vctrl vtk vtd vbn vbp vdd vss
Nfol vss  vctrl vbn vdd pmos_lvt nfin=32 l=20n
Ncs  vbn  vss   vdd vdd pmos_lvt nfin=2 l=40n
Cbn  vbn  vss {20f*cfac}
Nrp  vbp vbp   vdd vdd pmos_lvt nfin=44 l=40n
Nrfp vbp vss   vdd vdd pmos_lvt nfin={pfl/8} l=40n
Nrn  vbp vctrl vss vss nmos_lvt nfin=11 l=40n
Nrb  vbp vbn   vss vss nmos_lvt nfin=11 l=40n
Nrt  vbp vtk   vss vss nmos_lvt nfin={lb} l=40n
Nrd  vbp vtd   vss vss nmos_lvt nfin={ld/8} l=40n
Nrfn vbp vdd   vss vss nmos_lvt nfin={nfl/8} l=40n
Cbp  vbp vdd {100f*cfac}
.ends ring_bias_ab

* LEVEL SHIFT FOR LEVER B
* The follower and its load are ring_bias's vbn pair, so vtk sits where vbn would at vctrl = vtrk.
.subckt trk_shift vtrk vtk vdd vss
Nfol vss  vtrk vtk vdd pmos_lvt nfin={sf} l=20n
Ncs  vtk  vss  vdd vdd pmos_lvt nfin={sl} l={sll}
Ctk  vtk  vss {20f*cfac}
.ends trk_shift

* SUPPLIES
* each bias block on its own supply, for lever C's extra bias current
Vdd vdd 0 {vdd}
Vsb0 vsb0 0 {vdd}
Vsbc vsbc 0 {vdd}
Vctl vctrl 0 {vfr*vdd}
Vtrk vtrk 0 {vtr}
Vmid vmid 0 {0.48*vdd}

* TODAY'S STAGE
Xb0  vctrl vbn0 vbp0 vsb0 0 ring_bias
Xu0  0   ou0 vctrl vbn0 vbp0 0 0 0 0 vdd 0 ring_stage
Xd0  vdd od0 vctrl vbn0 vbp0 0 0 0 0 vdd 0 ring_stage
Vu0  ou0 0 {vdd/2}
Vd0  od0 0 {vdd/2}

* LEVER A
Xba  vctrl vtrk 0 vbna vbpa vdd 0 ring_bias_ab
Xua  0   oua vctrl vbna vbpa vtrk 0 vdd 0 ring_stage_ab
Xda  vdd oda vctrl vbna vbpa vtrk 0 vdd 0 ring_stage_ab
Vua  oua 0 {vdd/2}
Vda  oda 0 {vdd/2}

* LEVER B
Xsh  vtrk vtk vdd 0 trk_shift
Xbb  vctrl vtk vtrk vbnb vbpb vdd 0 ring_bias_ab
Xub  0   oub vctrl vbnb vbpb vtk vtrk vdd 0 ring_stage_ab
Xdb  vdd odb vctrl vbnb vbpb vtk vtrk vdd 0 ring_stage_ab
Vub  oub 0 {vdd/2}
Vdb  odb 0 {vdd/2}

* LEVER C
* vtrk through an ammeter, for the gate current that Ctrk's node would carry
Vitc vtrk vtrkc 0
Xbc  vctrl vtrkc vmid vbnc vbpc vlnc vlpc vsbc 0 ring_bias_trk
Xuc  0   ouc vctrl vbnc vbpc vlnc vlpc 0 0 0 0 vdd 0 ring_stage_trk
Xdc  vdd odc vctrl vbnc vbpc vlnc vlpc 0 0 0 0 vdd 0 ring_stage_trk
Vuc  ouc 0 {vdd/2}
Vdc  odc 0 {vdd/2}
* The sweep's first point at ss -40 C, vctrl at 0.28 vdd, once settled with sp at 0.05 V and the
* source current reversed. The guess keeps it on the working solution.
.nodeset v(xuc.sp)={0.7*vdd} v(xdc.sn)={0.3*vdd}

.control
set num_threads=1
op
let vm = 0.48*v(vdd)
let vl = vm - 0.2
let vh = vm + 0.2
let vs = v(vdd)
set vmid = "$&vm"
set vlo = "$&vl"
set vhi = "$&vh"
set vsup = "$&vs"
echo "vmid_v = $vmid"
alterparam vtr = $vmid
reset
op
let sh = v(vtk) - v(vtrk)
let ibc = 1e6*(abs(i(vsbc)) - abs(i(vsb0)))
let igc = 1e9*i(vitc)
echo "b_shift_v = $&sh"
echo "c_x_v = $&v(xbc.x)"
echo "c_sn_v = $&v(xd0.sn)"
echo "c_vlp_v = $&v(vlpc)"
echo "c_ibias_ua = $&ibc"
echo "c_vtrk_na = $&igc"

* window ends and middle: ratios against today's stage at vtrk = vmid (index 1), and the
* change of frq and of Isrc/Isnk at vmid - 0.2 V (index 0) and vmid + 0.2 V (index 2)
foreach nn 28 48 68
  alterparam vfr = 0.$nn
  reset
  dc Vtrk $vlo $vhi 0.2
  set tag = lo
  if $nn = 48
    set tag = mid
  end
  if $nn = 68
    set tag = hi
  end
  let s0 = abs(i(vu0))
  let k0 = abs(i(vd0))
  let f0 = 1/(1/s0 + 1/k0)
  foreach lv a b c
    let s = abs(i(vu{$lv}))
    let k = abs(i(vd{$lv}))
    let f = 1/(1/s + 1/k)
    let rs = s[1]/s0[1]
    let rk = k[1]/k0[1]
    let rf = f[1]/f0[1]
    let up = 100*(f[2]/f[1] - 1)
    let dn = 100*(f[0]/f[1] - 1)
    let dup = 100*((s[2]/k[2])/(s[1]/k[1]) - 1)
    let ddn = 100*((s[0]/k[0])/(s[1]/k[1]) - 1)
    echo "{$lv}_src_{$tag}_ratio = $&rs"
    echo "{$lv}_snk_{$tag}_ratio = $&rk"
    echo "{$lv}_frq_{$tag}_ratio = $&rf"
    echo "{$lv}_frq_{$tag}_up_pct = $&up"
    echo "{$lv}_frq_{$tag}_dn_pct = $&dn"
    echo "{$lv}_duty_{$tag}_up_pct = $&dup"
    echo "{$lv}_duty_{$tag}_dn_pct = $&ddn"
  end
end

* the ring's top (vctrl = vdd): frq against today's at vtrk = vmid (index 0), vmid + 0.2 V
* (index 4), vmid + 0.25 V (index 5) and vdd (the last point)
alterparam vfr = 1.0
reset
dc Vtrk $vmid $vsup 0.05
let f0 = 1/(1/abs(i(vu0)) + 1/abs(i(vd0)))
let nl = length(f0) - 1
foreach lv a b c
  let f = 1/(1/abs(i(vu{$lv})) + 1/abs(i(vd{$lv})))
  let r0 = f[0]/f0[0]
  let r20 = f[4]/f0[4]
  let r25 = f[5]/f0[5]
  let rmx = f[nl]/f0[nl]
  echo "{$lv}_frq_vdd0_ratio = $&r0"
  echo "{$lv}_frq_top_ratio = $&r20"
  echo "{$lv}_frq_vdd_ratio = $&r25"
  echo "{$lv}_frq_topmax_ratio = $&rmx"
end

* sweep of vtrk at vctrl = 0.48 vdd
alterparam vfr = 0.48
alterparam vtr = $vmid
reset
dc Vtrk 0 $vsup 2m
let vm = $vmid
let x = v(vtrk)
let vlo = vm - 0.2
let vhi = vm + 0.2
foreach lv a b c
  foreach side 1 2 3
    if $side = 1
      set sd = src
      let cur = abs(i(vu{$lv}))
    end
    if $side = 2
      set sd = snk
      let cur = abs(i(vd{$lv}))
    end
    if $side = 3
      set sd = frq
      let cur = 1/(1/abs(i(vu{$lv})) + 1/abs(i(vd{$lv})))
    end
    let i0 = 0
    let ilo = 0
    let ihi = 0
    let igm = 1
    let igp = 1
    let k = 0
    while k < length(x) - 1
      if x[k] <= vm & x[k+1] > vm
        let i0 = cur[k] + (cur[k+1] - cur[k])*(vm - x[k])/(x[k+1] - x[k])
      end
      if x[k] <= vlo & x[k+1] > vlo
        let ilo = cur[k]
      end
      if x[k] <= vhi & x[k+1] > vhi
        let ihi = cur[k]
      end
      if x[k] <= vm - 0.01 & x[k+1] > vm - 0.01
        let igm = cur[k]
      end
      if x[k] <= vm + 0.01 & x[k+1] > vm + 0.01
        let igp = cur[k]
      end
      let k = k + 1
    end
    let rel = cur/i0
    let up = -1
    let dn = -1
    let k = 0
    while k < length(x) - 1
      if rel[k] < 1.3 & rel[k+1] >= 1.3 & up < 0
        let up = x[k] + (x[k+1] - x[k])*(1.3 - rel[k])/(rel[k+1] - rel[k])
      end
      if rel[k] < 0.75 & rel[k+1] >= 0.75
        let dn = x[k] + (x[k+1] - x[k])*(0.75 - rel[k])/(rel[k+1] - rel[k])
      end
      let k = k + 1
    end
    let gn = (ln(igp) - ln(igm))/0.02
    echo "{$lv}_{$sd}_gain_per_v = $&gn"
    let mx = 100*(cur[length(cur) - 1]/i0 - 1)
    echo "{$lv}_{$sd}_max_pct = $&mx"
    let top = 100*(ihi/i0 - 1)
    let bot = 100*(ilo/i0 - 1)
    echo "{$lv}_{$sd}_up30_v = $&up"
    echo "{$lv}_{$sd}_dn25_v = $&dn"
    echo "{$lv}_{$sd}_top_pct = $&top"
    echo "{$lv}_{$sd}_bot_pct = $&bot"
  end
end

.endc
.end
