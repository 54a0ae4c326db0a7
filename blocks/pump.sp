* pump: charge pump with current steering and a replica servo (architecture section 2; R5).
* Icp = Iu*(8 + trim), trim = t3..t0 (0..15). bias_gen gives iref = 13.6 uA at tt, so Iu = 3.4 uA:
* 27..77 uA, 53 uA at trim 8 (model bench, tests/cases/params_tt.txt). iref = 4*Iu flows INTO the iref port (pmos mirror of bias_gen) and ends in the nmos
* reference diode Nref; every nmos current source is a copy of it (gate vbn = iref).
* Sink: 8 always-on units + binary trim legs of 1, 2, 4, 8 units (gate vbn).
* Source: the same legs in pmos (gate vbp). vbp is set by a servo: a replica branch (8-unit
* pmos over 8-unit nmos, through replicas of the on switches) whose mid node vrep an amplifier
* holds at vctrl, so the unit source and unit sink currents are equal AT vctrl, anywhere in the
* window 0.28..0.68*vdd. No cascodes: at vdd = 0.665 V the window leaves 0.19 V to each side.
* Steering: each side's current is always flowing; transmission gates send it to vctrl or to
* vdump, a node held at vctrl by a unity-gain buffer. A transmission gate is needed because an
* nmos switch alone gets Vgs = vdd - vctrl = 0.21 V at the window top (pmos alone: 0.19 V at the
* bottom); at each side's tight end its main device has Vgs near 0.5 V.
* en = 0 forces both sides into vdump (currents stay on, vctrl switches off with Vds near 0, so
* off leakage into vctrl is that of a switch at Vds ~ 0 plus the gates of two amplifiers).
*
* Mismatch by Pelgrom's area law (R5): sigma(Vt) = sigvt2*sqrt(2*20n/(nfin*l)), sigvt2 = 15 mV.
* Unit = nmos nfin 4, l 320 nm (16x minimum; area 1280 fin*nm) and pmos nfin 10, l 320 nm
* (3200 fin*nm), each at about 3.4 uA in moderate inversion: gm/I about 14 /V, Vdsat near 0.1 V
* (the pmos gets more fins for headroom at the window top, vdd - vctrl = 0.21 V at ss).
*   nmos sigma(Vt): 1 unit 2.65 mV; sink trim 8 (16 units) 0.66 mV; trim 0 (8 units) 0.94 mV;
*         reference (4 units) 1.33 mV; replica (8 units) 0.94 mV.
*   pmos sigma(Vt): 1 unit 1.68 mV; source trim 8 0.42 mV; trim 0 0.59 mV; replica 0.59 mV.
*   sigma(dI/I) = gm/I * sqrt(sigma1^2 + sigma2^2):
*   Icp against iref (sink vs reference): 14*sqrt(0.66^2+1.33^2) mV = 2.1 % at trim 8,
*     14*sqrt(0.94^2+1.33^2) = 2.3 % at trim 0.
*   dn against the replica: 14*sqrt(0.66^2+0.94^2) = 1.6 % (trim 0: 1.9 %);
*   up against the replica: 14*sqrt(0.42^2+0.59^2) = 1.0 % (trim 0: 1.2 %);
*   the servo matches the two replicas, so sigma(up-dn)/I = 1.9 % at trim 8 (2.2 % at trim 0),
*   all <= 2.5 %; times a 70 ps reset overlap that is 1.3 ps of static phase error (sigma).
*   The servo's input offset (8-fin pairs at 160 nm, about 2.7 mV sigma each) moves vrep against
*   vctrl, which costs only the output-conductance term. The dump buffer's offset moves vdump
*   against vctrl, and each switching shares the switch nodes' charge (about 8 fF) with vctrl:
*   0.1 fC, some 2.5 ps, for the 12 mV at the window bottom at ss.
* The source switches in every leg (2 nmos / 3 pmos fins per unit at 20 nm, full gate drive) run
* at one current density, so their few-mV drops match between legs, replica and reference.
* Power at tt: Icp 53 + iref 13.6 + replica 27 + amplifier tails 41 + bias 3.4 uA, about 0.1 mW.
* The pump bench, whose ideal iref is 10.8 uA, reads 0.069 mW (docs/notes/pfdcp-spread-area.md).
.subckt pump up upb dn dnb t0 t1 t2 t3 iref vctrl en vdd vss
.param pump_lm = 320n
* ---------------- reference and bias ----------------
* reference diode, 4 units, with its matched source switch
Nref   iref iref sref vss nmos_lvt nfin=16 l={pump_lm}
Nrefs  sref vdd  vss  vss nmos_lvt nfin=8  l=20n
* pmos bias for the amplifiers' pmos tails: 1 nmos unit into a 1-unit pmos diode
Nbpn   vbpd iref vss  vss nmos_lvt nfin=4  l={pump_lm}
Nbpp   vbpd vbpd vdd  vdd pmos_lvt nfin=10  l={pump_lm}
* ---------------- replica branch (8 units each side) ----------------
Nrps   srp  vss  vdd  vdd pmos_lvt nfin=24 l=20n
Nrp    rp   vbp  srp  vdd pmos_lvt nfin=80 l={pump_lm}
* always-on copies of the steering gates at half the main size (8 units against 16 at trim 8)
Nrtpp  vrep vss  rp   vdd pmos_lvt nfin=8  l=20n
Nrtpn  vrep vdd  rp   vss nmos_lvt nfin=6  l=20n
Nrtnn  rn   vdd  vrep vss nmos_lvt nfin=6  l=20n
Nrtnp  rn   vss  vrep vdd pmos_lvt nfin=8  l=20n
Nrn    rn   iref srn  vss nmos_lvt nfin=32 l={pump_lm}
Nrns   srn  vdd  vss  vss nmos_lvt nfin=16 l=20n
* ---------------- servo amplifier A1: vbp = A*(vrep - vctrl) ----------------
* complementary inputs (nmos pair for the window top, pmos pair for the bottom), outputs tied;
* inputs 8 fins at 8x minimum length and mirror loads 8 fins at 16x, for area (offset) and gain.
* Tails 4 units each (13.6 uA at tt): at the window's ends the working pair must outvote the starved
* one, whose output pulls vbp toward its own diode level. With 2-unit tails that left 18.7 mV of
* servo error and 2.27 % up/down mismatch at the bottom at ff 125 C 0.665 V
* (docs/notes/margins-pump-ff-hot.md).
Na1a   a1d  vrep a1t  vss nmos_lvt nfin=8  l=160n
Na1b   vbp  vctrl a1t vss nmos_lvt nfin=8  l=160n
Na1t   a1t  iref vss  vss nmos_lvt nfin=16 l={pump_lm}
Na1la  a1d  a1d  vdd  vdd pmos_lvt nfin=8  l=320n
Na1lb  vbp  a1d  vdd  vdd pmos_lvt nfin=8  l=320n
Nb1a   b1d  vrep b1t  vdd pmos_lvt nfin=8  l=160n
Nb1b   vbp  vctrl b1t vdd pmos_lvt nfin=8  l=160n
Nb1t   b1t  vbpd vdd  vdd pmos_lvt nfin=40 l={pump_lm}
Nb1la  b1d  b1d  vss  vss nmos_lvt nfin=8  l=320n
Nb1lb  vbp  b1d  vss  vss nmos_lvt nfin=8  l=320n
* dominant pole of the servo loop on vbp (the replica node vrep is the second, high-Z, pole)
Ccomp  vbp  vdd {2p*cfac}
* ---------------- dump buffer A2: vdump follows vctrl ----------------
* same complementary structure and device sizes, tails 2 units (5.4 uA) for the switching
* transients
Na2a   a2d  vctrl a2t  vss nmos_lvt nfin=8  l=160n
Na2b   vdump vdump a2t vss nmos_lvt nfin=8  l=160n
Na2t   a2t  iref vss  vss nmos_lvt nfin=8  l={pump_lm}
Na2la  a2d  a2d  vdd  vdd pmos_lvt nfin=8  l=320n
Na2lb  vdump a2d vdd  vdd pmos_lvt nfin=8  l=320n
Nb2a   b2d  vctrl b2t  vdd pmos_lvt nfin=8  l=160n
Nb2b   vdump vdump b2t vdd pmos_lvt nfin=8  l=160n
Nb2t   b2t  vbpd vdd  vdd pmos_lvt nfin=20 l={pump_lm}
Nb2la  b2d  b2d  vss  vss nmos_lvt nfin=8  l=320n
Nb2lb  vdump b2d vss  vss nmos_lvt nfin=8  l=320n
* holds vdump while a lone up or dn pulse draws Icp from it (53 uA * 50 ps / 0.2 pF = 13 mV)
Cdump  vdump vss {0.2p*cfac}
* ---------------- enable gating of the switch drives ----------------
* upbi = NAND(up, en), upi = NOR(upb, enb): with en = 1 each is one gate from its own pfd
* output, so the pfd's crossing is kept; with en = 0 both sides steer into vdump.
* 9 fins a device, so that each gate drives its 28 fins of switch gates with fast edges. At
* 3 fins a slow edge left both of a side's switches off for some picoseconds at each turn-on.
* At the window bottom the sink's node then fell to 0.11 V and its current dropped, so dn lost
* charge that up kept (zero -5.2 ps at ss), and twice the wire loads lengthened the gap
* (-8.7 ps; docs/notes/pfdcp-steering-gap.md).
Nenp   enb  en   vdd  vdd pmos_lvt nfin=6  l=20n
Nenn   enb  en   vss  vss nmos_lvt nfin=6  l=20n
Ng1pa  upbi up   vdd  vdd pmos_lvt nfin=9  l=20n
Ng1pb  upbi en   vdd  vdd pmos_lvt nfin=9  l=20n
Ng1na  upbi up   g1x  vss nmos_lvt nfin=9  l=20n
Ng1nb  g1x  en   vss  vss nmos_lvt nfin=9  l=20n
Ng2pa  g2x  enb  vdd  vdd pmos_lvt nfin=9  l=20n
Ng2pb  upi  upb  g2x  vdd pmos_lvt nfin=9  l=20n
Ng2na  upi  upb  vss  vss nmos_lvt nfin=9  l=20n
Ng2nb  upi  enb  vss  vss nmos_lvt nfin=9  l=20n
* dnbi = NAND(dn, en), dni = NOR(dnb, enb)
Ng3pa  dnbi dn   vdd  vdd pmos_lvt nfin=9  l=20n
Ng3pb  dnbi en   vdd  vdd pmos_lvt nfin=9  l=20n
Ng3na  dnbi dn   g3x  vss nmos_lvt nfin=9  l=20n
Ng3nb  g3x  en   vss  vss nmos_lvt nfin=9  l=20n
Ng4pa  g4x  enb  vdd  vdd pmos_lvt nfin=9  l=20n
Ng4pb  dni  dnb  g4x  vdd pmos_lvt nfin=9  l=20n
Ng4na  dni  dnb  vss  vss nmos_lvt nfin=9  l=20n
Ng4nb  dni  enb  vss  vss nmos_lvt nfin=9  l=20n
* ---------------- source array (pmos, gate vbp) ----------------
* base 8 units and trim legs 1, 2, 4, 8 units; each with a source switch of 3 fins per unit
Nps8   sp8  vss  vdd  vdd pmos_lvt nfin=24 l=20n
Npm8   np   vbp  sp8  vdd pmos_lvt nfin=80 l={pump_lm}
Nps0   sp0  t0b  vdd  vdd pmos_lvt nfin=3  l=20n
Npm0   np   vbp  sp0  vdd pmos_lvt nfin=10  l={pump_lm}
Nps1   sp1  t1b  vdd  vdd pmos_lvt nfin=6  l=20n
Npm1   np   vbp  sp1  vdd pmos_lvt nfin=20 l={pump_lm}
Nps2   sp2  t2b  vdd  vdd pmos_lvt nfin=12 l=20n
Npm2   np   vbp  sp2  vdd pmos_lvt nfin=40 l={pump_lm}
Nps3   sp3  t3b  vdd  vdd pmos_lvt nfin=24 l=20n
Npm3   np   vbp  sp3  vdd pmos_lvt nfin=80 l={pump_lm}
* trim inverters for the pmos source switches
Nt0p   t0b  t0   vdd  vdd pmos_lvt nfin=2  l=20n
Nt0n   t0b  t0   vss  vss nmos_lvt nfin=2  l=20n
Nt1p   t1b  t1   vdd  vdd pmos_lvt nfin=2  l=20n
Nt1n   t1b  t1   vss  vss nmos_lvt nfin=2  l=20n
Nt2p   t2b  t2   vdd  vdd pmos_lvt nfin=2  l=20n
Nt2n   t2b  t2   vss  vss nmos_lvt nfin=2  l=20n
Nt3p   t3b  t3   vdd  vdd pmos_lvt nfin=2  l=20n
Nt3n   t3b  t3   vss  vss nmos_lvt nfin=2  l=20n
* ---------------- sink array (nmos, gate vbn = iref) ----------------
Nns8   sn8  vdd  vss  vss nmos_lvt nfin=16 l=20n
Nnm8   nn   iref sn8  vss nmos_lvt nfin=32 l={pump_lm}
Nns0   sn0  t0   vss  vss nmos_lvt nfin=2  l=20n
Nnm0   nn   iref sn0  vss nmos_lvt nfin=4  l={pump_lm}
Nns1   sn1  t1   vss  vss nmos_lvt nfin=4  l=20n
Nnm1   nn   iref sn1  vss nmos_lvt nfin=8  l={pump_lm}
Nns2   sn2  t2   vss  vss nmos_lvt nfin=8  l=20n
Nnm2   nn   iref sn2  vss nmos_lvt nfin=16 l={pump_lm}
Nns3   sn3  t3   vss  vss nmos_lvt nfin=16 l=20n
Nnm3   nn   iref sn3  vss nmos_lvt nfin=32 l={pump_lm}
* ---------------- steering transmission gates ----------------
* 16 pmos + 12 nmos fins: about 30 mV of drop at 43 uA (37 mV at 53 uA) at the side's tight end of the window
* (ss); every transmission gate has equal parts, so the charges they inject cancel in pairs
Nsup   vctrl upbi np    vdd pmos_lvt nfin=16 l=20n
Nsun   vctrl upi  np    vss nmos_lvt nfin=12 l=20n
Nsudp  vdump upi  np    vdd pmos_lvt nfin=16 l=20n
Nsudn  vdump upbi np    vss nmos_lvt nfin=12 l=20n
Nsdn   vctrl dni  nn    vss nmos_lvt nfin=12 l=20n
Nsdp   vctrl dnbi nn    vdd pmos_lvt nfin=16 l=20n
Nsddn  vdump dnbi nn    vss nmos_lvt nfin=12 l=20n
Nsddp  vdump dni  nn    vdd pmos_lvt nfin=16 l=20n
* ---------------- local wire loads ----------------
Cw_sref sref vss {cwl*cfac*wlf}
Cw_vbpd vbpd vss {cwl*cfac*wlf}
Cw_srp  srp  vss {cwl*cfac*wlf}
Cw_rp   rp   vss {cwl*cfac*wlf}
Cw_vrep vrep vss {cwl*cfac*wlf}
Cw_rn   rn   vss {cwl*cfac*wlf}
Cw_srn  srn  vss {cwl*cfac*wlf}
Cw_a1d  a1d  vss {cwl*cfac*wlf}
Cw_a1t  a1t  vss {cwl*cfac*wlf}
Cw_b1d  b1d  vss {cwl*cfac*wlf}
Cw_b1t  b1t  vss {cwl*cfac*wlf}
Cw_vbp  vbp  vss {cwl*cfac*wlf}
Cw_a2d  a2d  vss {cwl*cfac*wlf}
Cw_a2t  a2t  vss {cwl*cfac*wlf}
Cw_b2d  b2d  vss {cwl*cfac*wlf}
Cw_b2t  b2t  vss {cwl*cfac*wlf}
Cw_vdump vdump vss {cwl*cfac*wlf}
Cw_enb  enb  vss {cwl*cfac*wlf}
Cw_upbi upbi vss {cwl*cfac*wlf}
Cw_upi  upi  vss {cwl*cfac*wlf}
Cw_dnbi dnbi vss {cwl*cfac*wlf}
Cw_dni  dni  vss {cwl*cfac*wlf}
Cw_g1x  g1x  vss {cwl*cfac*wlf}
Cw_g2x  g2x  vss {cwl*cfac*wlf}
Cw_g3x  g3x  vss {cwl*cfac*wlf}
Cw_g4x  g4x  vss {cwl*cfac*wlf}
Cw_sp8  sp8  vss {cwl*cfac*wlf}
Cw_sp0  sp0  vss {cwl*cfac*wlf}
Cw_sp1  sp1  vss {cwl*cfac*wlf}
Cw_sp2  sp2  vss {cwl*cfac*wlf}
Cw_sp3  sp3  vss {cwl*cfac*wlf}
Cw_t0b  t0b  vss {cwl*cfac*wlf}
Cw_t1b  t1b  vss {cwl*cfac*wlf}
Cw_t2b  t2b  vss {cwl*cfac*wlf}
Cw_t3b  t3b  vss {cwl*cfac*wlf}
Cw_sn8  sn8  vss {cwl*cfac*wlf}
Cw_sn0  sn0  vss {cwl*cfac*wlf}
Cw_sn1  sn1  vss {cwl*cfac*wlf}
Cw_sn2  sn2  vss {cwl*cfac*wlf}
Cw_sn3  sn3  vss {cwl*cfac*wlf}
Cw_np   np   vss {cwl*cfac*wlf}
Cw_nn   nn   vss {cwl*cfac*wlf}
.ends pump
