pump bench: up and down currents against vctrl over the window, trim 0/8/15, off leakage (pump dev bench)
* The pump alone. iref: an ideal 13.6 uA current source into the pump's iref port (stand-in for
* the bias_gen pmos mirror, its tt value; a copy of this bench at 13.8 uA read 0.12 / 0.36 / 0.12%
* of up/down mismatch at tt / ss / ff, docs/notes/bias-icp-area.md). Logic inputs through 1 kOhm from ideal levels (static bench).
* vctrl is held by a bench voltage source and swept 0.28..0.68*vdd; the current into that source
* is the pump's output current. Figures in uA, %, nA.
.param iref_ua = 13.6
Vdd vdd 0 {vdd}
Iref vdd iref {iref_ua*1u}
Cw_iref iref 0 {cwg*cfac*wlf}
* control levels in logic units (0/1), scaled to vdd by linear controlled sources
Vup  upl  0 0
Vupb upbl 0 1
Vdn  dnl  0 0
Vdnb dnbl 0 1
Ven  enl  0 1
Vt0  t0l  0 0
Vt1  t1l  0 0
Vt2  t2l  0 0
Vt3  t3l  0 1
Eup  upv  0 upl  0 {vdd}
Eupb upbv 0 upbl 0 {vdd}
Edn  dnv  0 dnl  0 {vdd}
Ednb dnbv 0 dnbl 0 {vdd}
Een  env  0 enl  0 {vdd}
Et0  t0v  0 t0l  0 {vdd}
Et1  t1v  0 t1l  0 {vdd}
Et2  t2v  0 t2l  0 {vdd}
Et3  t3v  0 t3l  0 {vdd}
Rup  upv  up  1k
Rupb upbv upb 1k
Rdn  dnv  dn  1k
Rdnb dnbv dnb 1k
Ren  env  en  1k
Rt0  t0v  t0  1k
Rt1  t1v  t1  1k
Rt2  t2v  t2  1k
Rt3  t3v  t3  1k
* vctrl held by the bench at x*vdd (x swept 0.28..0.68 in steps of 0.02; x = 0.48 is index 10);
* the current of Vmeas is the pump's output current (positive out of the pump)
Vx    xl 0 0.48
Evc   vcs 0 xl 0 {vdd}
Vmeas vctrl vcs 0
Xp up upb dn dnb t0 t1 t2 t3 iref vctrl en vdd 0 pump
.options method=trap
.control
set num_threads=1
echo "iref_ua = 10.8 (ideal source into the pump's iref port)"
* ---- trim 8: up on ----
alter vup dc = 1
alter vupb dc = 0
dc vx 0.28 0.6801 0.02
let iup8 = i(vmeas)
* ---- trim 8: dn on ----
alter vup dc = 0
alter vupb dc = 1
alter vdn dc = 1
alter vdnb dc = 0
dc vx 0.28 0.6801 0.02
let idn8 = -i(vmeas)
let iup8s = dc1.iup8
let mm = abs(iup8s - idn8) / ((dc1.iup8 + idn8)/2) * 100
let mmax = vecmax(mm)
let imid_up = iup8s[10]*1e6
let imid_dn = idn8[10]*1e6
echo "iup_ua_mid = $&imid_up"
echo "idn_ua_mid = $&imid_dn"
echo "mismatch_pct_max = $&mmax"
print iup8s idn8 mm
* ---- trim 0 and trim 15 at vmid: mean of up and dn ----
alter vt3 dc = 0
op
let idn0 = -i(vmeas)
set idn0s = $&idn0
alter vup dc = 1
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = 1
op
let iup0 = i(vmeas)
let icp0 = (iup0 + $idn0s)/2*1e6
echo "icp_ua_t0 = $&icp0"
alter vt0 dc = 1
alter vt1 dc = 1
alter vt2 dc = 1
alter vt3 dc = 1
op
let iup15 = i(vmeas)
set iup15s = $&iup15
alter vup dc = 0
alter vupb dc = 1
alter vdn dc = 1
alter vdnb dc = 0
op
let idn15 = -i(vmeas)
let icp15 = ($iup15s + idn15)/2*1e6
echo "icp_ua_t15 = $&icp15"
* ---- supply power at trim 8, idle (both sides steered into vdump) ----
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 1
alter vdn dc = 0
alter vdnb dc = 1
op
let pw = -i(vdd)*v(vdd)*1e3
echo "power_mw = $&pw"
* ---- off leakage: en = 0, trim 8, up and dn asserted, worst |I| over the window ----
alter ven dc = 0
alter vup dc = 1
alter vupb dc = 0
alter vdn dc = 1
alter vdnb dc = 0
dc vx 0.28 0.6801 0.02
let lk = abs(i(vmeas))*1e9
let lkmax = vecmax(lk)
echo "leak_na = $&lkmax"
print lk
.endc
.end
