* ring_stage_trk: ring_stage with the tracking lever's share (lever C, proposed for the tracking
* path and not in vco.sp). Its fixed starving devices are ring_stage's at about 0.6 of the fins, and
* two mirrors of ring_bias_trk's filtered lever diodes carry the rest of the current at vtrk = vmid.
.subckt ring_stage_trk in out vctrl vbn vbp vln vlp b0 b1 b2 b3 vdd vss
.param rs_ncore=320 rs_pcore=400 rs_nfl=58 rs_pfl=80 rs_nct=50 rs_nsb=50 rs_pct=201
.param rs_nlev=362 rs_plev=762
.param rs_cfix=72f rs_cu=28f rs_sw=48
* CORE INVERTER
Nmp   out in  sp  vdd pmos_lvt nfin={rs_pcore} l=20n
Nmn   out in  sn  vss nmos_lvt nfin={rs_ncore} l=20n
* FIXED SHARE
* ring_stage's starving devices at 50/88 (tuned) and 58/88 (floors) of their fins, set on
* oscillator runs and not on the DC currents at mid-swing. The floors keep a larger part because
* the lever devices, in weak inversion, hold their current late in an edge where the floors lose
* it, and with all five at 60/88 the ring's ratio to today's rose by 2% from the window bottom to
* its top (osc bench, ff -40 C and ss 125 C). ring_bias_trk keeps ring_bias's replica at its old
* size, so vbp still sets the pmos share to the nmos one.
Nsn   sn  vctrl vss vss nmos_lvt nfin={rs_nct} l=40n
Nsb   sn  vbn   vss vss nmos_lvt nfin={rs_nsb} l=40n
Nsp   sp  vbp   vdd vdd pmos_lvt nfin={rs_pct} l=40n
Nfn   sn  vdd   vss vss nmos_lvt nfin={rs_nfl} l=40n
Nfp   sp  vss   vdd vdd pmos_lvt nfin={rs_pfl} l=40n
* LEVER SHARE
* Mirrors of ring_bias_trk's Nnl (x30.2) and Npl (x28.2). The pmos ratio is the lower one, so the
* lever keeps the stage's own pull-up to pull-down ratio and the duty cycle stays put as vtrk moves.
Nsnl  sn  vln   vss vss nmos_lvt nfin={rs_nlev} l=40n
Nspl  sp  vlp   vdd vdd pmos_lvt nfin={rs_plev} l=40n
* FIXED LOAD AND BANK
Cfix  out vss {rs_cfix*cfac}
Cb0   out x0 {1*rs_cu*cfac}
Nb0   x0  b0 vss vss nmos_lvt nfin={1*rs_sw} l=20n
Cb1   out x1 {2*rs_cu*cfac}
Nb1   x1  b1 vss vss nmos_lvt nfin={2*rs_sw} l=20n
Cb2   out x2 {4*rs_cu*cfac}
Nb2   x2  b2 vss vss nmos_lvt nfin={4*rs_sw} l=20n
Cb3   out x3 {8*rs_cu*cfac}
Nb3   x3  b3 vss vss nmos_lvt nfin={8*rs_sw} l=20n
* WIRE LOADS
Cw_sn sn vss {cwl*cfac*wlf}
Cw_sp sp vss {cwl*cfac*wlf}
Cw_x0 x0 vss {cwl*cfac*wlf}
Cw_x1 x1 vss {cwl*cfac*wlf}
Cw_x2 x2 vss {cwl*cfac*wlf}
Cw_x3 x3 vss {cwl*cfac*wlf}
.ends ring_stage_trk
