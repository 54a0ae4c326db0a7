trk_amp: the tracking integrator's rate, sign, offset, output range, reset and hold leakage (development bench)
* Every trk_amp runs from one vmid, the ladder's tap as its Thevenin source (0.48 vdd behind
* 1.25 kOhm, bias_gen's 5 kOhm ladder), with vctrl from a source through 3 kOhm onto C2 (the
* pump and filter holding a lock point). trk_ck is ref/64, 3.906 MHz. All instances are reset
* until t_rel, then:
*   Xb, Xm, Xt    vctrl at 0.28, 0.48, 0.68 vdd, integrating
*   Xn, Xp        vctrl at 0.48 vdd -20 mV and +20 mV, integrating
* and, after a preset that holds vtrk and the summing node (Ctrk's inner plate) for 50 ns:
*   Xr0, Xr1      vtrk at 0 V and at vdd, summing node at vmid: reset from 60 ns to t_rel
*   Xlo, Xhi      Ctrk charged beyond the amplifier's swing: vtrk at its bottom and top
* and, held in hold throughout:
*   Xh            hold, with its summing node held at vmid through an ammeter and vtrk at
*                 vmid + 0.15 V: the mean current into Ctrk's node is the hold leakage
* The preset switches are the bench's own, a conductance of 10 mS times pre, and reach the summing
* node by its flattened name, since an operating point with .ic on it has no solution.
* Figures:
*   rate_bot_per_ms, rate_top_per_ms   dvtrk/dt over (vctrl - vmid) at the window's ends, 1/ms
*   rate_mid_per_ms                    the same from Xn and Xp
*   gm_bot_ns, gm_mid_ns, gm_top_ns    Ctrk times those rates, the integrator's transconductance
*   rate_sign                          +1 when vtrk rises with vctrl above vmid at all three
*   offset_mv                          vctrl - vmid at which vtrk stands still
*   vtrk_bot_v, vtrk_top_v             the output's range
*   reset_from0_ns, reset_fromvdd_ns   time until vtrk stays within 1 mV of vmid and Ctrk holds
*                                      under 1 mV, and reset_err_uv, the larger error at t_rel
*   release_step_mv                    vtrk - vmid after the release with vctrl at vmid (Xm)
*   hold_leak_pa, hold_drift_uv_per_us the hold leakage into Ctrk's node and the drift it gives
*   hold_offset_mv                     the vctrl offset at which the integrator's rate equals it
.param t_rel=600n
.param v_b=0.28 v_t=0.68 v_m=0.48

* The supply ramps up in 5 ns and the run starts without an operating point: at -40 C the
* operating point has no solution (every node NaN), even with 100 GOhm from every node to ground.
Vdd vdd 0 pwl(0 0 5n {vdd})

* LADDER TAP
Vlad lad 0 {0.48*vdd}
Rlad lad vmid {1.25k*rfac}
Cw_vmid vmid 0 {cwg*cfac*wlf}
* Ctrk as built, 20 pF times cfac, read back by the control block
Vctk ctk 0 {20*cfac}

* CONTROLS, through 1 kOhm with 20 ps edges
Vck cks 0 pulse(0 {vdd} 128n 20p 20p {128n-20p} 256n)
Rck cks ck 1k
Vrst rsts 0 pwl(0 {vdd} {t_rel} {vdd} {t_rel+20p} 0)
Rrst rsts rst 1k
Ven ens 0 pwl(0 0 {t_rel} 0 {t_rel+20p} {vdd})
Ren ens en 1k
Voff offs 0 0
Roff offs off 1k
Vrr rrs 0 pwl(0 0 60n 0 {60n+20p} {vdd} {t_rel} {vdd} {t_rel+20p} 0)
Rrr rrs rstr 1k

* VCTRL SOURCES
.subckt vsrc out vss lvl=0.3
Vs s vss {lvl}
Rs s out 3k
C2 out vss {1.48p*cfac}
.ends vsrc
Xvb vcb  0 vsrc lvl={v_b*vdd}
Xvm vcm  0 vsrc lvl={v_m*vdd}
Xvt vct  0 vsrc lvl={v_t*vdd}
Xvn vcn  0 vsrc lvl={v_m*vdd-20m}
Xvp vcp  0 vsrc lvl={v_m*vdd+20m}

* INTEGRATING
Xb  vcb vmid rst en ck vtb vdd 0 trk_amp
Xm  vcm vmid rst en ck vtm vdd 0 trk_amp
Xt  vct vmid rst en ck vtt vdd 0 trk_amp
Xn  vcn vmid rst en ck vtn vdd 0 trk_amp
Xp  vcp vmid rst en ck vtp vdd 0 trk_amp

* RESET
Xr0 vcm vmid rstr en ck vr0 vdd 0 trk_amp
Xr1 vcm vmid rstr en ck vr1 vdd 0 trk_amp

* RANGE AND HOLD
Xlo vcm vmid off off ck vlo_o vdd 0 trk_amp
Xhi vcm vmid off off ck vhi_o vdd 0 trk_amp
Xh  vct vmid off off ck vh vdd 0 trk_amp
Vhs xh.vsum pm0 0
Vht vh ph 0

* PRESET
Vpre pre 0 pwl(0 {vdd} 50n {vdd} {50n+20p} 0)
Emid pm0 0 vmid 0 1
Vpp1 pp1 pm0 0.1
Vpm1 pm1 pm0 -0.1
Vph ph pm0 0.15
Br0t vr0 0 i=v(pre)*0.01/{vdd}*(v(vr0))
Br0s xr0.vsum pm0 i=v(pre)*0.01/{vdd}*(v(xr0.vsum)-v(pm0))
Br1t vr1 vdd i=v(pre)*0.01/{vdd}*(v(vr1)-v(vdd))
Br1s xr1.vsum pm0 i=v(pre)*0.01/{vdd}*(v(xr1.vsum)-v(pm0))
Blot vlo_o 0 i=v(pre)*0.01/{vdd}*(v(vlo_o))
Blos xlo.vsum pp1 i=v(pre)*0.01/{vdd}*(v(xlo.vsum)-v(pp1))
Bhit vhi_o vdd i=v(pre)*0.01/{vdd}*(v(vhi_o)-v(vdd))
Bhis xhi.vsum pm1 i=v(pre)*0.01/{vdd}*(v(xhi.vsum)-v(pm1))

* next stage: the lever's gates, about 40 fF a net (an estimate, not extracted)
Cl_b vtb 0 {40f*cfac}
Cl_m vtm 0 {40f*cfac}
Cl_t vtt 0 {40f*cfac}
Cl_n vtn 0 {40f*cfac}
Cl_p vtp 0 {40f*cfac}
Cl_0 vr0 0 {40f*cfac}
Cl_1 vr1 0 {40f*cfac}
Cl_l vlo_o 0 {40f*cfac}
Cl_h vhi_o 0 {40f*cfac}
Cl_hd vh 0 {40f*cfac}

* A tight truncation error: with the defaults two chained inverters already stop with 'timestep
* too small' in their transition unless the step is held under 3 ps.
.options trtol=1 chgtol=1e-18

.control
set num_threads=1
let t_rel = 600e-9
let t1 = 1124e-9
let t2 = 3172e-9
tran 1n 3.2u uic
let cv = v(ctk)
let ctrk = cv[length(cv) - 1]*1e-12

* rates, measured late in the sample phase (trk_ck low)
meas tran vm0 find v(vmid) at=$&t2
foreach nn b m t n p
  meas tran a_{$nn} find v(vt{$nn}) at=$&t1
  meas tran z_{$nn} find v(vt{$nn}) at=$&t2
  meas tran c_{$nn} find v(vc{$nn}) at=$&t2
end
let dt = (t2 - t1)*1e3
let r_b = (z_b - a_b)/dt/(c_b - vm0)
let r_t = (z_t - a_t)/dt/(c_t - vm0)
let r_n = (z_n - a_n)/dt
let r_p = (z_p - a_p)/dt
let r_mid = (r_p - r_n)/(c_p - c_n)
let gm_b = r_b*ctrk*1e3*1e9
let gm_m = r_mid*ctrk*1e3*1e9
let gm_t = r_t*ctrk*1e3*1e9
let sgn = -1
if r_b > 0 & r_t > 0 & r_mid > 0
  let sgn = 1
end
let off = 1e3*(c_n - r_n*(c_p - c_n)/(r_p - r_n) - vm0)
echo "rate_bot_per_ms = $&r_b"
echo "rate_mid_per_ms = $&r_mid"
echo "rate_top_per_ms = $&r_t"
echo "gm_bot_ns = $&gm_b"
echo "gm_mid_ns = $&gm_m"
echo "gm_top_ns = $&gm_t"
echo "rate_sign = $&sgn"
echo "offset_mv = $&off"

* output range
meas tran vbot find v(vlo_o) at=$&t1
meas tran vtop find v(vhi_o) at=$&t1
echo "vtrk_bot_v = $&vbot"
echo "vtrk_top_v = $&vtop"

* reset: the last time vtrk is 1 mV off vmid, or Ctrk holds more than 1 mV, before the release
let trm = t_rel - 1e-9
let e0 = v(vr0) - v(vmid)
let e1 = v(vr1) - v(vmid)
let q0 = v(xr0.vsum) - v(vr0)
let q1 = v(xr1.vsum) - v(vr1)
meas tran t_e0 when e0=-1m cross=last to=$&t_rel
meas tran t_e1 when e1=1m cross=last to=$&t_rel
meas tran t_q0 when q0=1m cross=last to=$&t_rel
meas tran t_q1 when q1=-1m cross=last to=$&t_rel
meas tran er0 find e0 at=$&trm
meas tran er1 find e1 at=$&trm
meas tran eq0 find q0 at=$&trm
meas tran eq1 find q1 at=$&trm
let t0n = (max(t_e0, t_q0) - 60e-9)*1e9
let t1n = (max(t_e1, t_q1) - 60e-9)*1e9
let eu = 1e6*max(max(abs(er0), abs(er1)), max(abs(eq0), abs(eq1)))
echo "reset_from0_ns = $&t0n"
echo "reset_fromvdd_ns = $&t1n"
echo "reset_err_uv = $&eu"
meas tran rs find v(vtm) at=$&t1
let rstep = 1e3*(rs - vm0)
echo "release_step_mv = $&rstep"

* hold: the ammeter's current averaged over the last two trk_ck periods. It alternates by about
* 3 nA with the other instances' trk_ck phase (seen at tt, cause not found), and the drift of a
* held vtrk follows the average.
meas tran ih avg i(vhs) from=2.688u to=3.2u
let il = abs(ih)
let ipa = il*1e12
let drift = il/ctrk*1e-6*1e6
let hoff = il/ctrk/(r_mid*1e3)*1e3
echo "hold_leak_pa = $&ipa"
echo "hold_drift_uv_per_us = $&drift"
echo "hold_offset_mv = $&hoff"
.endc
.end
