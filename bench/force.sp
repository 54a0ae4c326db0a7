Balro force path: bias_gen levels, iref and power; the force path's resistance, settle time and off leakage (development bench, R9)
* Xbias (bias_gen) feeds Xfrc (vctrl_force, en = 1), which forces the loop filter (Rp, Cp, C2 as in
* the plan) from vlo to vhi and back; iref_cp drives an nmos diode like the pump's input.
* Xbs is a second bias_gen enabled at 5 ns from its off state: it shows the start-up.
* Off leakage: before the transient Xfrc is turned off and vctrl, vcp are held at the window's ends.
* Figures: vlo_v vmid_v vhi_v, *_ratio, iref_ua, bias_power_mw, iref_start_ua, t_start_ns,
* r_force_ohm (tau of the settle's tail / (Cp + C2)), r_switch_ohm and r_path_dc_ohm (switch alone
* and tap + switch, from a small DC current, worst level), t_settle_ns (vctrl and vcp within 1 mV,
* worst of vlo->vhi and vhi->vlo), settle_cycles (ceil(t_settle/4 ns)), leak_na, leak_vctrl_na.
.param rp_f={3k*rfac} cp_f={36.5p*cfac} c2_f={1.48p*cfac}
.param t_up=20n t_win=600n

Vdd vdd 0 {vdd}

* ---- bias generator under test; its supply through an ammeter for the power ----
Vbm vdd vdd_b 0
Xbias iref vlo vtl vmid vth vhi en_b vdd_b 0 bias_gen
* en through 1 kOhm, held high
Ven en_bs 0 {vdd}
Ren en_bs en_b 1k
* the pump's reference diode as the load (nmos_lvt 8 fins, 40 nm, diode), through an ammeter
Vir iref iref_l 0
Nload iref_l iref_l 0 0 nmos_lvt nfin=8 l=40n

* ---- force switch under test, into the loop filter ----
Xfrc vlo vmid vhi fsel0 fsel1 fen vctrl vcp vdd 0 vctrl_force
Vfen fen_s 0 dc {vdd}
Rfen fen_s fen 1k
* fsel1 fsel0: 01 (vlo) until t_up, then 10 (vhi) for t_win, then 01 (vlo) again; 20 ps edges
Vf0 f0_s 0 dc {vdd} pwl(0 {vdd} {t_up} {vdd} {t_up+20p} 0 {t_up+t_win} 0 {t_up+t_win+20p} {vdd})
Rf0 f0_s fsel0 1k
Vf1 f1_s 0 dc 0 pwl(0 0 {t_up} 0 {t_up+20p} {vdd} {t_up+t_win} {vdd} {t_up+t_win+20p} 0)
Rf1 f1_s fsel1 1k
* loop filter of the plan: Rp vctrl-vcp, Cp vcp-vss, C2 vctrl-vss
Rp vctrl vcp {rp_f}
Cp vcp 0 {cp_f}
C2 vctrl 0 {c2_f}

* ---- start-up check: a second bias_gen, enabled at 5 ns from the off state ----
Xbs iref2 vlo2 vtl2 vmid2 vth2 vhi2 en2 vdd 0 bias_gen
Ven2 en2_s 0 pwl(0 0 5n 0 {5n+20p} {vdd})
Ren2 en2_s en2 1k
Vir2 iref2 iref2_l 0
Nload2 iref2_l iref2_l 0 0 nmos_lvt nfin=8 l=40n

* ---- leakage fixture: before the transient the control block turns Xfrc off (en = 0), sets its
* selection, and holds vctrl and vcp at vhold through Rhc, Rhp (1 Ohm for the leakage sweep;
* 1 TOhm during the transient, so open: at most 0.5 pA) and the ammeters Vhc, Vhp ----
Vhold hold 0 0.35
Vhc hold hc 0
Rhc hc vctrl 1e12
Vhp hold hp 0
Rhp hp vcp 1e12

* ---- global wire loads on the nets between blocks ----
Cw_vlo vlo 0 {cwg*cfac*wlf}
Cw_vmid vmid 0 {cwg*cfac*wlf}
Cw_vhi vhi 0 {cwg*cfac*wlf}
Cw_iref iref 0 {cwg*cfac*wlf}
Cw_vctrl vctrl 0 {cwg*cfac*wlf}
Cw_vcp vcp 0 {cwg*cfac*wlf}
Cw_fsel0 fsel0 0 {cwg*cfac*wlf}
Cw_fsel1 fsel1 0 {cwg*cfac*wlf}
Cw_fen fen 0 {cwg*cfac*wlf}
Cw_en_b en_b 0 {cwg*cfac*wlf}
Cw_iref2 iref2 0 {cwg*cfac*wlf}
Cw_en2 en2 0 {cwg*cfac*wlf}

.options method=trap
* constants for the control block
.csparam vdd_c={vdd}
.csparam cfac_c={cfac}
.csparam rp_c={3k*rfac}
.csparam vw_lo={0.28*vdd}
.csparam vw_hi={0.68*vdd}
.csparam vw_st={0.40*vdd}
.csparam tsw1={t_up}
.csparam tsw2={t_up+t_win}
.csparam tend={t_up+2*t_win}
.control
* ---- DC : levels, iref, power; every enable high, Xbs off at t = 0 ----
op
let vlo_v = v(vlo)
let vmid_v = v(vmid)
let vhi_v = v(vhi)
let vlo_ratio = vlo_v/vdd_c
let vmid_ratio = vmid_v/vdd_c
let vhi_ratio = vhi_v/vdd_c
let iref_ua = i(vir)*1e6
let iref_diode_v = v(iref)
let bias_power_mw = i(vbm)*vdd_c*1e3
print vlo_v vmid_v vhi_v vlo_ratio vmid_ratio vhi_ratio iref_ua iref_diode_v bias_power_mw
* values carried to later analyses as shell variables (each analysis opens a new plot)
set vlo_s = "$&vlo_v"
set vmid_s = "$&vmid_v"
set vhi_s = "$&vhi_v"
* ---- switch and tap resistance from a small current : force on, vcp held 5 mV above the
* selected tap through Rhp = 1 Ohm; the series gate's current is I(Vhp) less the share through Rp ----
alter rhp = 1
alter vf0 dc = $&vdd_c
alter vf1 dc = 0
let vh_lo = $vlo_s + 5m
alter vhold dc = $&vh_lo
op
let ig = i(vhp) - (v(vcp) - v(vctrl))/rp_c
let r_ser = (v(vcp) - v(xfrc.vsel))/ig
let r_lvl = (v(xfrc.vsel) - v(vlo))/i(vhp)
let r_sw_lo = r_ser + r_lvl
let r_tap_lo = (v(vlo) - $vlo_s)/i(vhp)
set rsw_lo = "$&r_sw_lo"
set rtap_lo = "$&r_tap_lo"
alter vf0 dc = 0
alter vf1 dc = 0
let vh_mid = $vmid_s + 5m
alter vhold dc = $&vh_mid
op
let ig = i(vhp) - (v(vcp) - v(vctrl))/rp_c
let r_ser = (v(vcp) - v(xfrc.vsel))/ig
let r_lvl = (v(xfrc.vsel) - v(vmid))/i(vhp)
let r_sw_mid = r_ser + r_lvl
let r_tap_mid = (v(vmid) - $vmid_s)/i(vhp)
set rsw_mid = "$&r_sw_mid"
set rtap_mid = "$&r_tap_mid"
alter vf0 dc = 0
alter vf1 dc = $&vdd_c
let vh_hi = $vhi_s + 5m
alter vhold dc = $&vh_hi
op
let ig = i(vhp) - (v(vcp) - v(vctrl))/rp_c
let r_ser = (v(vcp) - v(xfrc.vsel))/ig
let r_lvl = (v(xfrc.vsel) - v(vhi))/i(vhp)
let r_sw_hi = r_ser + r_lvl
let r_tap_hi = (v(vhi) - $vhi_s)/i(vhp)
set rsw_hi = "$&r_sw_hi"
set rtap_hi = "$&r_tap_hi"
let r_sw_lo = $rsw_lo
let r_sw_mid = $rsw_mid
let r_sw_hi = $rsw_hi
let r_switch_ohm = r_sw_lo
if r_sw_mid > r_switch_ohm
  let r_switch_ohm = r_sw_mid
end
if r_sw_hi > r_switch_ohm
  let r_switch_ohm = r_sw_hi
end
let r_dc_lo = r_sw_lo + $rtap_lo
let r_dc_mid = r_sw_mid + $rtap_mid
let r_dc_hi = r_sw_hi + $rtap_hi
let r_path_dc_ohm = r_dc_lo
if r_dc_mid > r_path_dc_ohm
  let r_path_dc_ohm = r_dc_mid
end
if r_dc_hi > r_path_dc_ohm
  let r_path_dc_ohm = r_dc_hi
end
print r_dc_lo r_dc_mid r_dc_hi r_switch_ohm r_path_dc_ohm
* ---- leakage : Xfrc off, outputs at 0.28*vdd and 0.68*vdd; selection 00, 01, 10;
* the figure is the sum |I(vctrl)| + |I(vcp)|, the worst case ----
alter rhc = 1
alter rhp = 1
alter vfen dc = 0
alter vf0 dc = 0
alter vf1 dc = 0
dc vhold $&vw_lo $&vw_hi $&vw_st
let lsum = vecmax((abs(i(vhc)) + abs(i(vhp)))*1e9)
let lc = vecmax(abs(i(vhc))*1e9)
set lsum_mid = "$&lsum"
set lc_mid = "$&lc"
alter vf0 dc = $&vdd_c
dc vhold $&vw_lo $&vw_hi $&vw_st
let lsum = vecmax((abs(i(vhc)) + abs(i(vhp)))*1e9)
let lc = vecmax(abs(i(vhc))*1e9)
set lsum_lo = "$&lsum"
set lc_lo = "$&lc"
alter vf0 dc = 0
alter vf1 dc = $&vdd_c
dc vhold $&vw_lo $&vw_hi $&vw_st
let lsum = vecmax((abs(i(vhc)) + abs(i(vhp)))*1e9)
let lc = vecmax(abs(i(vhc))*1e9)
set lsum_hi = "$&lsum"
set lc_hi = "$&lc"
let leak_mid_na = $lsum_mid
let leak_lo_na = $lsum_lo
let leak_hi_na = $lsum_hi
let leak_na = leak_mid_na
if leak_lo_na > leak_na
  let leak_na = leak_lo_na
end
if leak_hi_na > leak_na
  let leak_na = leak_hi_na
end
let lc_lo = $lc_lo
let lc_hi = $lc_hi
let leak_vctrl_na = $lc_mid
if lc_lo > leak_vctrl_na
  let leak_vctrl_na = lc_lo
end
if lc_hi > leak_vctrl_na
  let leak_vctrl_na = lc_hi
end
print leak_mid_na leak_lo_na leak_hi_na leak_na leak_vctrl_na
* restore the force path for the transient
alter rhc = 1e12
alter rhp = 1e12
alter vfen dc = $&vdd_c
alter vf0 dc = $&vdd_c
alter vf1 dc = 0
* ---- transient : vlo -> vhi at tsw1, vhi -> vlo at tsw2; start-up of Xbs at 5 ns ----
save v(vctrl) v(vcp) v(vlo) v(vhi) i(vir2)
* Steps are capped at 5 ps, because at 20 ps the Newton loop fails on Xbs's enable edge at 5 ns
* (timestep too small at 5.014 ns) at about a third of the process, temperature and cfac points.
* At 1 ps the run took 1.22 million points; the settle's tail has a time constant of about 86 ns.
tran 5p $&tend 0 5p
let tm1 = tsw2 - 1n
let tm2 = tend - 1n
meas tran vhi_end find v(vhi) at=$&tm1
meas tran vlo_end find v(vlo) at=$&tm2
let ec1 = abs(v(vctrl) - vhi_end)
let ep1 = abs(v(vcp) - vhi_end)
let ec2 = abs(v(vctrl) - vlo_end)
let ep2 = abs(v(vcp) - vlo_end)
meas tran tc1 when ec1=1m cross=last from=$&tsw1 to=$&tm1
meas tran tp1 when ep1=1m cross=last from=$&tsw1 to=$&tm1
meas tran tc2 when ec2=1m cross=last from=$&tsw2 to=$&tm2
meas tran tp2 when ep2=1m cross=last from=$&tsw2 to=$&tm2
meas tran tp1a when ep1=10m cross=last from=$&tsw1 to=$&tm1
meas tran tp2a when ep2=10m cross=last from=$&tsw2 to=$&tm2
let ts1 = tc1 - tsw1
if tp1 - tsw1 > ts1
  let ts1 = tp1 - tsw1
end
let ts2 = tc2 - tsw2
if tp2 - tsw2 > ts2
  let ts2 = tp2 - tsw2
end
let t_up_ns = ts1*1e9
let t_down_ns = ts2*1e9
let t_settle_ns = t_up_ns
if t_down_ns > t_settle_ns
  let t_settle_ns = t_down_ns
end
let settle_cycles = ceil(t_settle_ns/4)
* the tail's time constant on vcp (10 mV to 1 mV), the worse step, over Cp + C2
let tau1_ns = (tp1 - tp1a)/ln(10)*1e9
let tau2_ns = (tp2 - tp2a)/ln(10)*1e9
let tau_ns = tau1_ns
if tau2_ns > tau_ns
  let tau_ns = tau2_ns
end
let r_force_ohm = tau_ns*1e-9/((36.5p + 1.48p)*cfac_c)
print t_up_ns t_down_ns t_settle_ns settle_cycles tau_ns r_force_ohm
* ---- start-up: Xbs's iref at the end, and when it first reached 90 % of that ----
meas tran iref_start find i(vir2) at=$&tm2
let i90 = 0.9*iref_start
meas tran t90 when i(vir2)=i90 rise=1
let iref_start_ua = iref_start*1e6
let t_start_ns = (t90 - 5n)*1e9
print iref_start_ua t_start_ns
.endc
.end
