* pfd: three-state phase-frequency detector (architecture section 2; design review R2).
* Two kit flops DFFASRHQNx1 (D and SETN high) clocked by ref and fb; a rising ref edge sets
* up, a rising fb edge sets dn; when both are high, RESETN = NAND2(up, dn) through an even
* inverter chain (here of none) clears both flops. The loop NAND -> chain -> RESETN -> QN -> up/dn
* sets the overlap of up and dn (the reset pulse); it must let the pump's switches turn fully on for any
* small offset (no dead zone). Planned 30..45 ps (R2); the kit flop alone sets about 65 ps.
* up = INV(QN_up) and upb = TG(QN_up): the always-on transmission gate has about one inverter's
* delay, so up/upb (and dn/dnb) cross near mid-swing without a skew of one gate.
* Loads: each of up, upb, dn, dnb drives one NAND2/NOR2 input of the pump's enable gating.
.subckt pfd ref fb up upb dn dnb vdd vss
* ---- state flops (kit cells; port order VSS VDD CLK D RESETN SETN QN) ----
Xffu vss vdd ref vdd rstn vdd qnu DFFASRHQNx1_ASAP7_75t_L
Xffd vss vdd fb  vdd rstn vdd qnd DFFASRHQNx1_ASAP7_75t_L
* ---- outputs: up = INV(qnu), upb = TG(qnu); same for dn ----
* inverter 3/3 fins like the kit's INVx1: the QN pin of an x1 flop drives it without slowing
Nupp  up  qnu vdd vdd pmos_lvt nfin=3 l=20n
Nupn  up  qnu vss vss nmos_lvt nfin=3 l=20n
* always-on transmission gate, 1/1 fins: its delay matches the inverter's into the same load
Nubn  upb vdd qnu vss nmos_lvt nfin=1 l=20n
Nubp  upb vss qnu vdd pmos_lvt nfin=1 l=20n
Ndnp  dn  qnd vdd vdd pmos_lvt nfin=3 l=20n
Ndnn  dn  qnd vss vss nmos_lvt nfin=3 l=20n
Ndbn  dnb vdd qnd vss nmos_lvt nfin=1 l=20n
Ndbp  dnb vss qnd vdd pmos_lvt nfin=1 l=20n
* ---- reset: rstn = NAND2(up, dn) through an even chain of zero inverters ----
* The kit flop's RESETN -> QN alone takes about 50 ps at tt (liberty: 48 ps at a 5 ps slew and
* the smallest load), so the loop NAND -> flop -> INV already gives about 65 ps of overlap: the
* chain is empty and the NAND is sized 4/4 fins to give both RESETN pins a sharp edge.
* (The 30..45 ps target of R2 is below this floor; see docs/notes/pfd-reset-width.md.)
Nr0pa rstn up vdd vdd pmos_lvt nfin=4 l=20n
Nr0pb rstn dn vdd vdd pmos_lvt nfin=4 l=20n
Nr0na rstn up rx  vss nmos_lvt nfin=4 l=20n
Nr0nb rx   dn vss vss nmos_lvt nfin=4 l=20n
* ---- local wire loads ----
Cw_qnu  qnu  vss {cwl*cfac*wlf}
Cw_qnd  qnd  vss {cwl*cfac*wlf}
Cw_rx   rx   vss {cwl*cfac*wlf}
Cw_rstn rstn vss {cwl*cfac*wlf}
.ends pfd
