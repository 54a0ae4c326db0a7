* ring_bias_trk: ring_bias with the tracking lever (lever C, proposed and not in vco.sp). A 1:3 pair on
* vtrk against vmid steers a copy of the stage's starving current into the lever's diodes (vln, vlp),
* so at vtrk = vmid the lever gets a quarter of the tail at every corner.
.subckt ring_bias_trk vctrl vtrk vmid vbn vbp vln vlp vdd vss
.param rb_nct=11 rb_nsb=11 rb_pct=44 rb_nfl=11 rb_pfl=15 rb_fol=32 rb_cs=2
.param rb_tail=3 rb_sh=128 rb_shl=1 rb_pt=64 rb_pm=192 rb_dl=27 rb_dm=81 rb_dn=12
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
* Matched followers on vtrk and vmid. The shift and the pair's Vgs move together with the
* thresholds, so x stays at 0.21 to 0.30 V, near the stage's sn, at every corner and temperature.
Nft  vss  vtrk vtk vdd pmos_lvt nfin={rb_sh} l=40n
Nct  vtk  vss  vdd vdd pmos_lvt nfin={rb_shl} l=40n
Nfm  vss  vmid vmk vdd pmos_lvt nfin={rb_sh} l=40n
Ncm  vmk  vss  vdd vdd pmos_lvt nfin={rb_shl} l=40n
* TAIL
* Copies of the stage's three nmos starving devices (3 of 88 fins) with their drain at x, so the
* tail is a fixed fraction of the stage current at every vctrl, corner and temperature.
Ntn  x    vctrl vss vss nmos_lvt nfin={rb_tail} l=40n
Ntb  x    vbn   vss vss nmos_lvt nfin={rb_tail} l=40n
Ntf  x    vdd   vss vss nmos_lvt nfin={rb_tail} l=40n
* STEERING PAIR
* 1:3, so a quarter of the tail reaches the lever at vtrk = vmid by the fin ratio alone, and up
* to four times that when vtrk rises. Each side's diode is scaled with its device, so both
* drains sit at the same voltage at vtrk = vmid and the split is the fin ratio at every corner.
Npt  vlp  vtk  x vss nmos_lvt nfin={rb_pt} l=80n
Npm  dd   vmk  x vss nmos_lvt nfin={rb_pm} l=80n
Npl  vlp  vlp  vdd vdd pmos_slvt nfin={rb_dl} l=40n
Npd  dd   dd   vdd vdd pmos_slvt nfin={rb_dm} l=40n
Clp  vlp  vdd {100f*cfac}
* NMOS SIDE
Npc  vln  vlp  vdd vdd pmos_slvt nfin={rb_dl} l=40n
Nnl  vln  vln  vss vss nmos_slvt nfin={rb_dn} l=40n
Cln  vln  vss {100f*cfac}
.ends ring_bias_trk
