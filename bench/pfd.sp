pfd bench: net pump charge per cycle against ref-fb offset, slope, zero, dead zone, reset width (pfd dev bench)
* pfd + pump (trim 8, en 1) + loop_filter; vctrl loaded by the filter and a 1 fF stand-in for the
* VCO's vctrl input. iref: an ideal 10.8 uA source into the pump's iref port (stand-in for bias_gen).
* ref and fb: 250 MHz pulses with 20 ps edges through kit inverters (the reference buffer's and
* the divider's real source impedance). vctrl and vcp start at vmid = 0.48*vdd (.ic); over 7 ns
* the 38.0 pF of the filter (Cp 36.5 pF + C2 1.48 pF, blocks/loop_filter.sp) keeps them there.
* Offset pfd_toff in ps: positive = ref leads fb (fb later) -> UP pulses -> charge into vctrl.
* Net charge per cycle: the integral of the pump's output current (through Vm) over one ref period
* (3..7 ns), the second pair of edges (the first, at 1 ns, sets the flops from their power-up state).
.param iref_ua = 10.8
.param pfd_toff = 0
.param tper = {1/fref}
Vdd vdd 0 {vdd}
Iref vdd iref {iref_ua*1u}
* stimuli: ideal pulses (inverted), each through a kit inverter
Vrefp refp 0 PULSE({vdd} 0 {1n-10p} 20p 20p {tper/2-20p} {tper})
Vfbp  fbp  0 PULSE({vdd} 0 {1n-10p+pfd_toff*1p} 20p 20p {tper/2-20p} {tper})
Xbr vss_b vdd refp ref INVx2_ASAP7_75t_L
Xbf vss_b vdd fbp  fb  INVx2_ASAP7_75t_L
Vss_b vss_b 0 0
* devices under test
Xpfd ref fb up upb dn dnb vdd 0 pfd
* trim 8 = t3 high; en high (ties through 1 kOhm from the supply)
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 vdd 1k
Ren en vdd 1k
Xcp up upb dn dnb t0 t1 t2 t3 iref pcp en vdd 0 pump
* the pump's output current into the filter node (positive: charge into vctrl)
Vm pcp vctrl 0
Xlf vctrl vcp 0 loop_filter
* the VCO's vctrl input (stand-in)
Cvco vctrl 0 1f
* global wire loads of the nets between blocks
Cw_ref  ref   0 {cwg*cfac*wlf}
Cw_fb   fb    0 {cwg*cfac*wlf}
Cw_up   up    0 {cwg*cfac*wlf}
Cw_upb  upb   0 {cwg*cfac*wlf}
Cw_dn   dn    0 {cwg*cfac*wlf}
Cw_dnb  dnb   0 {cwg*cfac*wlf}
Cw_iref iref  0 {cwg*cfac*wlf}
Cw_vctrl vctrl 0 {cwg*cfac*wlf}
Cw_vcp  vcp   0 {cwg*cfac*wlf}
.ic v(vctrl)={0.48*vdd} v(vcp)={0.48*vdd}
.options method=trap
.control
set num_threads=1
echo "iref_ua = 10.8 (ideal source into the pump's iref port)"
alterparam pfd_toff = -20
reset
tran 0.5p 7n 0 1p
meas tran q_m20 integ i(vm) from=3n to=7n
let qf = q_m20*1e15
set qm20 = $&qf
echo "q_fc at -20 ps = $&qf"
alterparam pfd_toff = -10
reset
tran 0.5p 7n 0 1p
meas tran q_m10 integ i(vm) from=3n to=7n
let qf = q_m10*1e15
set qm10 = $&qf
echo "q_fc at -10 ps = $&qf"
alterparam pfd_toff = -5
reset
tran 0.5p 7n 0 1p
meas tran q_m5 integ i(vm) from=3n to=7n
let qf = q_m5*1e15
set qm5 = $&qf
echo "q_fc at -5 ps = $&qf"
alterparam pfd_toff = 0
reset
tran 0.5p 7n 0 1p
meas tran q_p0 integ i(vm) from=3n to=7n
let qf = q_p0*1e15
set qp0 = $&qf
echo "q_fc at 0 ps = $&qf"
let vh = v(vdd)[0]/2
meas tran tu_r when v(up)=$&vh rise=2
meas tran td_r when v(dn)=$&vh rise=2
meas tran tu_f when v(up)=$&vh fall=2
meas tran td_f when v(dn)=$&vh fall=2
let t_on = tu_r
if td_r gt tu_r
  let t_on = td_r
end
let t_off = tu_f
if td_f lt tu_f
  let t_off = td_f
end
let rst = (t_off - t_on)*1e12
echo "pfd_reset_ps = $&rst"
let vcm = v(vctrl)[length(v(vctrl))-1]
echo "vctrl_end_v = $&vcm"
alterparam pfd_toff = 5
reset
tran 0.5p 7n 0 1p
meas tran q_p5 integ i(vm) from=3n to=7n
let qf = q_p5*1e15
set qp5 = $&qf
echo "q_fc at 5 ps = $&qf"
alterparam pfd_toff = 10
reset
tran 0.5p 7n 0 1p
meas tran q_p10 integ i(vm) from=3n to=7n
let qf = q_p10*1e15
set qp10 = $&qf
echo "q_fc at 10 ps = $&qf"
alterparam pfd_toff = 20
reset
tran 0.5p 7n 0 1p
meas tran q_p20 integ i(vm) from=3n to=7n
let qf = q_p20*1e15
set qp20 = $&qf
echo "q_fc at 20 ps = $&qf"

compose offs values (-20) (-10) (-5) (0) (5) (10) (20)
compose qs values ($qm20) ($qm10) ($qm5) ($qp0) ($qp5) ($qp10) ($qp20)
* slope in uA: fC per ps is mA
let slope = (qs[6] - qs[0])/40*1000
echo "pfd_slope_ua = $&slope"
* zero crossing by linear interpolation between neighbouring offsets
let zc = 999
let k = 0
while k lt 6
  if (qs[k] le 0) & (qs[k+1] gt 0)
    let zc = offs[k] - qs[k]*(offs[k+1]-offs[k])/(qs[k+1]-qs[k])
  end
  let k = k + 1
end
echo "pfd_zero_ps = $&zc"
* dead zone: the largest |offset| whose charge moved from the zero-offset charge by less than
* 5% of slope*offset, or with the wrong sign; 0 when +-5 ps already move it
let dz = 0
let k = 0
while k lt 7
  if k ne 3
    let dq = qs[k] - qs[3]
    if offs[k] lt 0
      let dq = qs[3] - qs[k]
    end
    let need = 0.05*abs(slope)*abs(offs[k])/1000
    if dq lt need
      if abs(offs[k]) gt dz
        let dz = abs(offs[k])
      end
    end
  end
  let k = k + 1
end
echo "pfd_dz_ps = $&dz"
print offs qs
.endc
.end
