trk_lever: the tracking lever's reach on the ring's stage current against vtrk, vctrl at 0.48 vdd
* Two candidate levers, each on a copy of ring_stage and ring_bias written below, with the always-on
* floors cut to make room: nmos starving devices beside the stage's Nsn and Nsb, each with its 1/8
* copy in ring_bias's replica so that vbp follows. Lever A is one device gated by vtrk itself
* (Nst). Lever B adds a second one (Nsd) gated by vtk, vtrk shifted up by a pmos follower in weak
* inversion: Nst on vtk carries the reset share and the downward reach, Nsd on vtrk the upward
* reach. Today's stage (blocks/ring_stage.sp, ring_bias.sp) is the reference. Currents as in the osc bench: one copy's input at vss (source current), the other's
* at vdd (sink current), each output held at vdd/2.
* Printed at the corner, for each lever (a, b) and each side (src, snk):
* The side frq is 1/(1/Isrc + 1/Isnk), to which the ring's frequency is proportional.
*   LEVER_SIDE_up30_v, LEVER_SIDE_dn25_v  vtrk at which the current is 1.30 and 0.75 of its value
*                                          at vtrk = vmid (-1 where the sweep never reaches it)
*   LEVER_SIDE_top_pct, LEVER_SIDE_bot_pct relative change at vtrk = vmid + 0.2 V and vmid - 0.2 V
*   LEVER_SIDE_lo_ratio, LEVER_SIDE_hi_ratio current at vtrk = vmid against today's stage, vctrl at
*                                          0.28 and 0.68 vdd (band 15's bottom, band 0's top)
*   LEVER_SIDE_vdd_ratio                   the same at vctrl = vdd with vtrk at vmid + 0.25 V (the
*                                          ring's top that the divider must count)
* and vmid_v. Prints only; gates no row.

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

* STAGE WITH A LEVER
.subckt ring_stage_trk in out vctrl vbn vbp vtk vtd vdd vss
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
.ends ring_stage_trk

* BIAS WITH THE LEVER'S COPY
.subckt ring_bias_trk vctrl vtk vtd vbn vbp vdd vss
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
.ends ring_bias_trk

* LEVEL SHIFT FOR LEVER B
* The follower and its load are ring_bias's vbn pair, so vtk sits where vbn would at vctrl = vtrk.
.subckt trk_shift vtrk vtk vdd vss
Nfol vss  vtrk vtk vdd pmos_lvt nfin={sf} l=20n
Ncs  vtk  vss  vdd vdd pmos_lvt nfin={sl} l={sll}
Ctk  vtk  vss {20f*cfac}
.ends trk_shift

* SUPPLIES
Vdd vdd 0 {vdd}
Vctl vctrl 0 {vfr*vdd}
Vtrk vtrk 0 {vtr}

* TODAY'S STAGE
Xb0  vctrl vbn0 vbp0 vdd 0 ring_bias
Xu0  0   ou0 vctrl vbn0 vbp0 0 0 0 0 vdd 0 ring_stage
Xd0  vdd od0 vctrl vbn0 vbp0 0 0 0 0 vdd 0 ring_stage
Vu0  ou0 0 {vdd/2}
Vd0  od0 0 {vdd/2}

* LEVER A
Xba  vctrl vtrk 0 vbna vbpa vdd 0 ring_bias_trk
Xua  0   oua vctrl vbna vbpa vtrk 0 vdd 0 ring_stage_trk
Xda  vdd oda vctrl vbna vbpa vtrk 0 vdd 0 ring_stage_trk
Vua  oua 0 {vdd/2}
Vda  oda 0 {vdd/2}

* LEVER B
Xsh  vtrk vtk vdd 0 trk_shift
Xbb  vctrl vtk vtrk vbnb vbpb vdd 0 ring_bias_trk
Xub  0   oub vctrl vbnb vbpb vtk vtrk vdd 0 ring_stage_trk
Xdb  vdd odb vctrl vbnb vbpb vtk vtrk vdd 0 ring_stage_trk
Vub  oub 0 {vdd/2}
Vdb  odb 0 {vdd/2}

.control
set num_threads=1
op
let vm = 0.48*v(vdd)
let vt = v(vdd)
set vmid = "$&vm"
set vsup = "$&vt"
echo "vmid_v = $vmid"
alterparam vtr = $vmid
reset
op
let sh = v(vtk) - v(vtrk)
echo "b_shift_v = $&sh"

* ends of the window, vtrk at vmid, and vctrl at vdd with vtrk 0.25 V over vmid: against today's
* stage, as currents and as the frequency ratio 1/(1/Isrc + 1/Isnk)
foreach nn 28 68 100
  if $nn = 100
    let vt = $vmid + 0.25
    set vtrkv = "$&vt"
    set fr = 1.0
  else
    set vtrkv = $vmid
    set fr = 0.$nn
  end
  alterparam vfr = $fr
  alterparam vtr = $vtrkv
  reset
  op
  set tag = lo
  if $nn = 68
    set tag = hi
  end
  if $nn = 100
    set tag = vdd
  end
  let f0 = 1/(1/abs(i(vu0)) + 1/abs(i(vd0)))
  foreach lv a b
    let rs = i(vu{$lv})/i(vu0)
    let rk = i(vd{$lv})/i(vd0)
    let rf = 1/(1/abs(i(vu{$lv})) + 1/abs(i(vd{$lv})))/f0
    echo "{$lv}_src_{$tag}_ratio = $&rs"
    echo "{$lv}_snk_{$tag}_ratio = $&rk"
    echo "{$lv}_frq_{$tag}_ratio = $&rf"
  end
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
foreach lv a b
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
