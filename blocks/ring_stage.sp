* ring_stage: current-starved inverter of the ring VCO with its 4-bit band bank
.subckt ring_stage in out vctrl vbn vbp b0 b1 b2 b3 vdd vss
.param rs_ncore=320 rs_pcore=400 rs_nfl=88 rs_pfl=120 rs_nct=88 rs_nsb=88 rs_pct=352
.param rs_cfix=72f rs_cu=28f rs_sw=48
* core inverter: switches the node; minimum length for speed
Nmp   out in  sp  vdd pmos_lvt nfin={rs_pcore} l=20n
Nmn   out in  sn  vss nmos_lvt nfin={rs_ncore} l=20n
* tuned share, 2x minimum length (flicker): nmos from vctrl (strong at the window top) and from
* vbn (strong at the bottom, cold), equal fins for the most linear sum; pmos from vbp, 2x their sum
Nsn   sn  vctrl vss vss nmos_lvt nfin={rs_nct} l=40n
Nsb   sn  vbn   vss vss nmos_lvt nfin={rs_nsb} l=40n
Nsp   sp  vbp   vdd vdd pmos_lvt nfin={rs_pct} l=40n
* always-on floor share: sets band 0's and band 15's bottom; fine ratio ~1.4 with the tuned share
Nfn   sn  vdd   vss vss nmos_lvt nfin={rs_nfl} l=40n
Nfp   sp  vss   vdd vdd pmos_lvt nfin={rs_pfl} l=40n
* fixed load: the bank's fixed part and routing; with the devices' own ~60 fF it sets band 0
Cfix  out vss {rs_cfix*cfac}
* binary bank: Cu*2^k behind an nmos switch to vss
Cb0   out x0 {1*rs_cu*cfac}
Nb0   x0  b0 vss vss nmos_lvt nfin={1*rs_sw} l=20n
Cb1   out x1 {2*rs_cu*cfac}
Nb1   x1  b1 vss vss nmos_lvt nfin={2*rs_sw} l=20n
Cb2   out x2 {4*rs_cu*cfac}
Nb2   x2  b2 vss vss nmos_lvt nfin={4*rs_sw} l=20n
Cb3   out x3 {8*rs_cu*cfac}
Nb3   x3  b3 vss vss nmos_lvt nfin={8*rs_sw} l=20n
* local wire loads
Cw_sn sn vss {cwl*cfac*wlf}
Cw_sp sp vss {cwl*cfac*wlf}
Cw_x0 x0 vss {cwl*cfac*wlf}
Cw_x1 x1 vss {cwl*cfac*wlf}
Cw_x2 x2 vss {cwl*cfac*wlf}
Cw_x3 x3 vss {cwl*cfac*wlf}
.ends ring_stage
