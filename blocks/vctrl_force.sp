* vctrl_force: calibration force switch (design review R9). While en = 1 it holds both vctrl and
* the filter's Cp node vcp at one of the ladder's levels; en = 0 releases both (high impedance).
* Selection fsel1 fsel0: 00 -> vmid, 01 -> vlo, 10 -> vhi, 11 -> vmid.
* Each output is a T-switch: a level gate (one of three, picked by fsel) into the shared middle
* node vsel, then a series gate (en) to the output. With en = 0 the level gate stays on, so vsel
* sits at the selected (quiet) ladder tap and the off series gate sees only vout - vtap.
* With vout in the window 0.28..0.68*vdd both off devices are reverse biased (|Vgs| >= 0.18 V the
* wrong way at every corner): strongly off.
* Sized for: on resistance (level gate + series gate) <= 1 kOhm at every corner, together with the
* ladder's 1.2 kOhm tap; off leakage into vctrl plus vcp <= 5 nA at ss 125 C.
.subckt vctrl_force vlo vmid vhi fsel0 fsel1 en vctrl vcp vdd vss

* ---- select decode (minimum gates, static, no load but the switch gates) ----
* f0b = !fsel0, f1b = !fsel1
Nf0p f0b fsel0 vdd vdd pmos_lvt nfin=2 l=20n
Nf0n f0b fsel0 vss vss nmos_lvt nfin=2 l=20n
Nf1p f1b fsel1 vdd vdd pmos_lvt nfin=2 l=20n
Nf1n f1b fsel1 vss vss nmos_lvt nfin=2 l=20n
* s_lo = NOR(fsel1, f0b) = !fsel1 & fsel0
Nlop1 nlo fsel1 vdd vdd pmos_lvt nfin=2 l=20n
Nlop2 s_lo f0b nlo vdd pmos_lvt nfin=2 l=20n
Nlon1 s_lo fsel1 vss vss nmos_lvt nfin=2 l=20n
Nlon2 s_lo f0b vss vss nmos_lvt nfin=2 l=20n
* s_hi = NOR(f1b, fsel0) = fsel1 & !fsel0
Nhip1 nhi f1b vdd vdd pmos_lvt nfin=2 l=20n
Nhip2 s_hi fsel0 nhi vdd pmos_lvt nfin=2 l=20n
Nhin1 s_hi f1b vss vss nmos_lvt nfin=2 l=20n
Nhin2 s_hi fsel0 vss vss nmos_lvt nfin=2 l=20n
* s_mid = NOR(s_lo, s_hi): 00 and 11
Nmip1 nmi s_lo vdd vdd pmos_lvt nfin=2 l=20n
Nmip2 s_mid s_hi nmi vdd pmos_lvt nfin=2 l=20n
Nmin1 s_mid s_lo vss vss nmos_lvt nfin=2 l=20n
Nmin2 s_mid s_hi vss vss nmos_lvt nfin=2 l=20n
* complements for the pmos halves of the gates
Nblop s_lob s_lo vdd vdd pmos_lvt nfin=2 l=20n
Nblon s_lob s_lo vss vss nmos_lvt nfin=2 l=20n
Nbhip s_hib s_hi vdd vdd pmos_lvt nfin=2 l=20n
Nbhin s_hib s_hi vss vss nmos_lvt nfin=2 l=20n
Nbmip s_midb s_mid vdd vdd pmos_lvt nfin=2 l=20n
Nbmin s_midb s_mid vss vss nmos_lvt nfin=2 l=20n
* en buffered: enb = !en, eni = en (the series gates see a clean local drive)
Nenp enb en vdd vdd pmos_lvt nfin=2 l=20n
Nenn enb en vss vss nmos_lvt nfin=2 l=20n
Neip eni enb vdd vdd pmos_lvt nfin=2 l=20n
Nein eni enb vss vss nmos_lvt nfin=2 l=20n

* ---- level gates into vsel: carry the charge of Cp + C2; 32 + 32 fins, about 300 Ohm mid-rail ----
Nlon vsel s_lo vlo vss nmos_lvt nfin=32 l=20n
Nlop vsel s_lob vlo vdd pmos_lvt nfin=32 l=20n
Nmin vsel s_mid vmid vss nmos_lvt nfin=32 l=20n
Nmip vsel s_midb vmid vdd pmos_lvt nfin=32 l=20n
Nhin vsel s_hi vhi vss nmos_lvt nfin=32 l=20n
Nhip vsel s_hib vhi vdd pmos_lvt nfin=32 l=20n

* ---- series gates (en): vcp carries Cp (36.5 pF): 32 + 32 fins; vctrl only C2 (1.48 pF), and it
* also reaches vsel through Rp and the vcp gate: 8 + 8 fins (less leakage into the pump's node) ----
Nscpn vcp eni vsel vss nmos_lvt nfin=32 l=20n
Nscpp vcp enb vsel vdd pmos_lvt nfin=32 l=20n
Nsctn vctrl eni vsel vss nmos_lvt nfin=8 l=20n
Nsctp vctrl enb vsel vdd pmos_lvt nfin=8 l=20n

* ---- local wire loads ----
Cw_f0b f0b vss {cwl*cfac*wlf}
Cw_f1b f1b vss {cwl*cfac*wlf}
Cw_nlo nlo vss {cwl*cfac*wlf}
Cw_nhi nhi vss {cwl*cfac*wlf}
Cw_nmi nmi vss {cwl*cfac*wlf}
Cw_s_lo s_lo vss {cwl*cfac*wlf}
Cw_s_hi s_hi vss {cwl*cfac*wlf}
Cw_s_mid s_mid vss {cwl*cfac*wlf}
Cw_s_lob s_lob vss {cwl*cfac*wlf}
Cw_s_hib s_hib vss {cwl*cfac*wlf}
Cw_s_midb s_midb vss {cwl*cfac*wlf}
Cw_enb enb vss {cwl*cfac*wlf}
Cw_eni eni vss {cwl*cfac*wlf}
Cw_vsel vsel vss {cwl*cfac*wlf}
.ends vctrl_force
