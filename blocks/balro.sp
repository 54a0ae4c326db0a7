* balro: the analog top of the Balro clock multiplier (level file; leaf blocks come from the netlist).
* Reference in, 4.0-7.0 GHz out; the SystemVerilog controller (balro_ctrl) drives the digital
* inputs (band, trim, P/S, resets, enables) and reads fb, the Gray count and the early/late bit.
* Every net between blocks carries the global wire load cwg*cfac*wlf.
* The ref pin drives only the reference input buffer; its output refb clocks the PFD and the
* early/late sampler (architecture section 1, ref_in -> buf; design review L14).
.subckt balro ref out fb el g0 g1 g2 g3 g4 b0 b1 b2 b3 t0 t1 t2 t3 p0 p1 p2 s0 s1
+ div_rst pump_en force_en fsel0 fsel1 en vdd vss
* bias: pump reference current, the calibration levels vlo/vmid/vhi and the tracking taps vtl/vth
Xbias  iref vlo vtl vmid vth vhi en vdd vss bias_gen
* calibration force of vctrl and of the filter's Cp node
Xforce vlo vmid vhi fsel0 fsel1 force_en vctrl vcp vdd vss vctrl_force
* loop filter Rp, Cp, C2
Xlf    vctrl vcp vss loop_filter
* charge pump, Icp = Iu*(8 + trim)
Xcp    up upb dn dnb t0 t1 t2 t3 iref vctrl pump_en vdd vss pump
* reference input buffer: one gate on the pin, the PFD's flop and the sampler behind it
Xrbuf  ref refb vdd vss ref_buffer
* three-state phase-frequency detector
Xpfd   refb fb up upb dn dnb vdd vss pfd
* current-starved ring with 4-bit banks, output buffer and prescaler clock tap
Xvco   vctrl b0 b1 b2 b3 out ck vdd vss vco
* pulse-swallow divider N = 4P + S
Xdiv   ck p0 p1 p2 s0 s1 div_rst fb pck vdd vss divider
* monitor front end: prescaler-rate Gray counter and early/late sampler
Xmon   pck g0 g1 g2 g3 g4 div_rst vdd vss mon_counter
Xel    refb fb el vdd vss el_sampler
* global wire loads on the nets between blocks
Cw_ref   ref   vss {cwg*cfac*wlf}
Cw_refb  refb  vss {cwg*cfac*wlf}
Cw_fb    fb    vss {cwg*cfac*wlf}
Cw_up    up    vss {cwg*cfac*wlf}
Cw_upb   upb   vss {cwg*cfac*wlf}
Cw_dn    dn    vss {cwg*cfac*wlf}
Cw_dnb   dnb   vss {cwg*cfac*wlf}
Cw_iref  iref  vss {cwg*cfac*wlf}
Cw_vlo   vlo   vss {cwg*cfac*wlf}
Cw_vtl   vtl   vss {cwg*cfac*wlf}
Cw_vmid  vmid  vss {cwg*cfac*wlf}
Cw_vth   vth   vss {cwg*cfac*wlf}
Cw_vhi   vhi   vss {cwg*cfac*wlf}
Cw_vctrl vctrl vss {cwg*cfac*wlf}
Cw_vcp   vcp   vss {cwg*cfac*wlf}
Cw_ck    ck    vss {cwg*cfac*wlf}
Cw_pck   pck   vss {cwg*cfac*wlf}
Cw_out   out   vss {cwg*cfac*wlf}
Cw_el    el    vss {cwg*cfac*wlf}
Cw_g0    g0    vss {cwg*cfac*wlf}
Cw_g1    g1    vss {cwg*cfac*wlf}
Cw_g2    g2    vss {cwg*cfac*wlf}
Cw_g3    g3    vss {cwg*cfac*wlf}
Cw_g4    g4    vss {cwg*cfac*wlf}
Cw_b0    b0    vss {cwg*cfac*wlf}
Cw_b1    b1    vss {cwg*cfac*wlf}
Cw_b2    b2    vss {cwg*cfac*wlf}
Cw_b3    b3    vss {cwg*cfac*wlf}
Cw_t0    t0    vss {cwg*cfac*wlf}
Cw_t1    t1    vss {cwg*cfac*wlf}
Cw_t2    t2    vss {cwg*cfac*wlf}
Cw_t3    t3    vss {cwg*cfac*wlf}
Cw_p0    p0    vss {cwg*cfac*wlf}
Cw_p1    p1    vss {cwg*cfac*wlf}
Cw_p2    p2    vss {cwg*cfac*wlf}
Cw_s0    s0    vss {cwg*cfac*wlf}
Cw_s1    s1    vss {cwg*cfac*wlf}
Cw_drst  div_rst vss {cwg*cfac*wlf}
Cw_pen   pump_en vss {cwg*cfac*wlf}
Cw_fen   force_en vss {cwg*cfac*wlf}
Cw_fs0   fsel0 vss {cwg*cfac*wlf}
Cw_fs1   fsel1 vss {cwg*cfac*wlf}
Cw_en    en    vss {cwg*cfac*wlf}
.ends balro
