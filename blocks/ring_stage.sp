* ring_stage: one stage of the three-stage current-starved ring VCO, with a 4-bit binary
* switched-capacitor bank on its output node.
* Sized for: band 0 at the window top >= 10 GHz and band 15 at the window bottom <= 2.95 GHz at
* tt 25 C (architecture, section 1, R1); fine ratio f(0.68 vdd)/f(0.28 vdd) >= 1.22 at tt and
* >= 1.15 at every corner; a local gain that stays near its mean over the calibration span
* vlo..vhi (0.36..0.60 vdd), so that the trim, set from the secant over that span, holds the loop
* gain (design review L13; +-9% in every band at ss -40 C, tuning bench, was 17:1 in band 0);
* about 3 mW for the ring at 7 GHz (flicker and thermal noise of a ring fall with its power).
* Starving: light. An always-on device on each side (gate at the far rail) sets the current floor;
* the tuned share comes from two nmos devices, one gated by vctrl and one by vbn (vctrl shifted
* up by ring_bias's follower), and from the vbp-gated pmos (vbp from ring_bias's replica).
* Why two nmos: a device gated by vctrl alone is cut off over the window's lower part when cold
* (at ss -40 C the window bottom, 0.28*0.665 V = 0.19 V, is far below its threshold: band 0 moved
* 6.44 -> 6.59 GHz over 0.28..0.43 vdd and then rose at up to 15 GHz/V; docs/notes/ring-tuning-
* flat-foot.md). Its current grows faster than linearly; the vbn-gated one, already well on, grows
* slower than linearly (the core device takes over); in equal parts the sum is close to linear
* over the whole window at every corner, because the follower's shift grows with the threshold.
* Starving devices at 2x minimum length (l=40n) for lower flicker noise; the core inverter is at
* minimum length for speed.
* pmos starving fins: the pmos tuned device (vbp) at 2x the nmos tuned fins (88 + 88), the pmos
* floor at 1.4x the nmos floor. ring_bias's replica sets the pmos share; with 2x the pmos runs at
* a lower overdrive, and the pull-up's shortfall at the window top, where the replica and the
* stage see different Vds, fell by 4..5 points against 1.4x in DC runs of a stage's source and
* sink current (review L5; the rest is ring_bias's core-pmos copy, docs/notes/ring-bias-floor-
* ratio.md). A pmos floor at 2x over-corrects at the window bottom when hot (+22% at ff 125 C).
* Bank: Cu*2^k (ideal capacitor times cfac) in series with an nmos switch to vss; bk=1 adds the
* capacitor. C0 (every switch off) ~ 135 fF: Cfix 72 fF plus the devices and the buffer input.
* Cu = 28 fF (effective Cu/C0 ~ 0.21, bank ratio ~4.1, wider than the plan's 0.12 / 2.8: the
* corner spread is -33%/+55%, not +-25%; docs/notes/ring-corner-spread.md). Cfix 80 -> 72 and
* Cu 26 -> 28 with the two-nmos tuning: its first trial, on the old bank, had 10% (fmax 7.73 GHz
* at ss 125 C) and 9% (fmin 3.63 GHz at ff -40 C); now fmax 8.20 GHz at ss 125 C, fmin 3.68 GHz at
* ff -40 C, overlap >= 38.6% (ss -40 C) at the six corner/temperature pairs (osc bench with
* the bank's plates started at their running level).
* Switches: rs_sw fins per Cu, so Ron*C of each bit is ~3 ps (5.3 kOhm a fin at 0.7 V), while the
* off switches add only ~0.011 fF a fin to C0.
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
