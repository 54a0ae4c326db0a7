* ring_bias_trk: ring_bias with the tracking lever (lever C, proposed and not in vco.sp). A 1:2
* pair on vtrk against vmid steers a copy of the stage's starving current into the lever's diodes,
* whose voltages reach the stages through a low-pass filter (vln, vlp). At vtrk = vmid the lever
* gets a third of the tail at every corner.
.subckt ring_bias_trk vctrl vtrk vmid vbn vbp vln vlp vdd vss
.param rb_nct=11 rb_nsb=11 rb_pct=44 rb_nfl=11 rb_pfl=15 rb_fol=32 rb_cs=2
.param rb_tail=3 rb_sh=128 rb_shl=32 rb_pt=64 rb_pm=128 rb_dl=27 rb_dm=54 rb_dn=12
.param rb_rf=1meg rb_cf=100p
* VBN FOLLOWER
Nfol vss  vctrl vbn vdd pmos_lvt nfin={rb_fol} l=20n
Ncs  vbn  vss   vdd vdd pmos_lvt nfin={rb_cs} l=40n
Cbn  vbn  vss {20f*cfac}
* VBP REPLICA
* ring_bias's replica, still at 1/8 of ring_stage (not of ring_stage_trk)
Nrp  vbp vbp   vdd vdd pmos_lvt nfin={rb_pct} l=40n
Nrfp vbp vss   vdd vdd pmos_lvt nfin={rb_pfl} l=40n
Nrn  vbp vctrl vss vss nmos_lvt nfin={rb_nct} l=40n
Nrb  vbp vbn   vss vss nmos_lvt nfin={rb_nsb} l=40n
Nrfn vbp vdd   vss vss nmos_lvt nfin={rb_nfl} l=40n
Cbp  vbp vdd {100f*cfac}
* LEVEL SHIFT
* Matched followers on vtrk and vmid, loaded by a pmos diode (Ncm) and its mirror (Nct). Follower
* and diode share vdd - vmid, so the shift is close to half of it at every temperature, and x stays
* within 0.04 V of the stage's sn. With a fixed-gate load the shift was 0.1 V larger when cold,
* x sat above sn, and the ring ran 5% faster at ff -40 C than at ss 125 C against today's.
Nft  vss  vtrk vtk vdd pmos_lvt nfin={rb_sh} l=40n
Nct  vtk  vmk  vdd vdd pmos_lvt nfin={rb_shl} l=40n
Nfm  vss  vmid vmk vdd pmos_lvt nfin={rb_sh} l=40n
Ncm  vmk  vmk  vdd vdd pmos_lvt nfin={rb_shl} l=40n
* TAIL
* Copies of the stage's three nmos starving devices (3 of 88 fins) with their drain at x, so the
* tail is a fixed fraction of the stage current at every vctrl, corner and temperature.
Ntn  x    vctrl vss vss nmos_lvt nfin={rb_tail} l=40n
Ntb  x    vbn   vss vss nmos_lvt nfin={rb_tail} l=40n
Ntf  x    vdd   vss vss nmos_lvt nfin={rb_tail} l=40n
* STEERING PAIR
* 1:2, so a third of the tail reaches the lever at vtrk = vmid by the fin ratio alone, and up to
* three times that when vtrk rises. Each side's diode is scaled with its device, so both drains
* sit at the same voltage at vtrk = vmid and the split is the fin ratio at every corner. A 1:3
* split with these followers reached +49% to +60% at vmid + 0.2 V and moved Isrc/Isnk by up to 8%.
Npt  vlpd vtk  x vss nmos_lvt nfin={rb_pt} l=80n
Npm  dd   vmk  x vss nmos_lvt nfin={rb_pm} l=80n
Npl  vlpd vlpd vdd vdd pmos_lvt nfin={rb_dl} l=40n
Npd  dd   dd   vdd vdd pmos_lvt nfin={rb_dm} l=40n
* NMOS SIDE
Npc  vlnd vlpd vdd vdd pmos_lvt nfin={rb_dl} l=40n
Nnl  vlnd vlnd vss vss nmos_lvt nfin={rb_dn} l=40n
* FILTER
* The pole (1.6 kHz at tt) takes the bias chain's thermal noise off the stages, where it made the
* stage current five times as noisy as today's. Above the pole the lever no longer follows vctrl,
* so the ring's small-signal Kvco at the loop's frequencies is the fixed share's alone. C is held
* at 100 pF because the resistor's own noise on the gates scales with R/C at a fixed pole.
Rlp  vlpd vlp {rb_rf*rfac}
Clp  vlp  vdd {rb_cf*cfac}
Rln  vlnd vln {rb_rf*rfac}
Cln  vln  vss {rb_cf*cfac}
.ends ring_bias_trk
