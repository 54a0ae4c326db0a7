* ring_stage: one stage of the three-stage current-starved ring VCO, with a 4-bit binary
* switched-capacitor bank on its output node.
* Sized for: band 0 at the window top >= 10 GHz and band 15 at the window bottom <= 2.95 GHz at
* tt 25 C (architecture, section 1, R1); fine ratio f(0.68 vdd)/f(0.28 vdd) >= 1.22 at tt and
* >= 1.15 at every corner; about 3 mW for the ring at 7 GHz (flicker and thermal noise of a ring
* fall with its power).
* Starving: light. An always-on device on each side (gate at the far rail) sets the current floor;
* the vctrl-gated nmos and the vbp-gated pmos (vbp from ring_bias) add the tuned share. Starving
* devices at 2x minimum length (l=40n) for lower flicker noise; the core inverter is at minimum
* length for speed. pmos fins ~1.4x nmos fins: an ASAP7 lvt pmos fin carries ~0.7x an nmos fin.
* Bank: Cu*2^k (ideal capacitor times cfac) in series with an nmos switch to vss; bk=1 adds the
* capacitor. C0 (every switch off) ~ 143 fF: Cfix 80 fF plus the devices and the buffer input.
* Cu = 26 fF (effective Cu/C0 ~ 0.18, bank ratio ~3.7, wider than the plan's 0.12 / 2.8: the
* corner spread is -33%/+55%, not +-25%; docs/notes/ring-corner-spread.md). Tuned share
* nct/nfl = 200/120: fine ratio 1.35 at tt.
* Switches: rs_sw fins per Cu, so Ron*C of each bit is ~3 ps (5.3 kOhm a fin at 0.7 V), while the
* off switches add only ~0.011 fF a fin to C0.
.subckt ring_stage in out vctrl vbp b0 b1 b2 b3 vdd vss
.param rs_ncore=320 rs_pcore=400 rs_nfl=120 rs_pfl=168 rs_nct=200 rs_pct=280
.param rs_cfix=80f rs_cu=26f rs_sw=48
* core inverter: switches the node; minimum length for speed
Nmp   out in  sp  vdd pmos_lvt nfin={rs_pcore} l=20n
Nmn   out in  sn  vss nmos_lvt nfin={rs_ncore} l=20n
* starving devices, 2x minimum length (flicker); tuned share
Nsn   sn  vctrl vss vss nmos_lvt nfin={rs_nct} l=40n
Nsp   sp  vbp   vdd vdd pmos_lvt nfin={rs_pct} l=40n
* always-on floor share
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
