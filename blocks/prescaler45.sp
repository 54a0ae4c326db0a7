* prescaler45: dual-modulus 4/5 prescaler (mc = 1: divide by 5, mc = 0: divide by 4).
* Three static master-slave flops (q1 q2 q3), next state:
*   q1 <= NOR(q2, q3)   q2 <= q1   q3 <= q2 AND mc   (flop 3 holds q3b = NAND(q2, mc))
*   mc = 0: 000 100 110 010 (4 states)   mc = 1: 000 100 110 011 001 (5 states)
*   every state left over (111 101 ...) enters the cycle within two clocks.
* out = NOT q2 (three inverters): it rises when q2 falls, at the start of a prescaler
* cycle; the pulse-swallow counters clock on that edge and flop 3 samples mc three input
* cycles later (mc = 0 cycle) or at the same point of a /5 cycle: mc has three input cycles.
* Static flops, not TSPC: a TSPC version (dynamic nodes) gave no operating point at ff,
* -40 C (docs/notes/div-tspc-op.md) and would droop at 125 C at the 2.5 GHz bottom.
* Sized for 2.5 GHz up to 13.8 GHz (ff, 0.735 V, -40 C): the longest path is
* clk -> q3b -> INV -> NOR -> flop 1 (clk-to-q plus two gates plus setup in 72 ps).
* clk input: one inverter of 3 + 2 fins; the local two-phase clock drives 12 + 12 fins.
.subckt prescaler45 clk mc out vdd vss
* ---- local clock: ckn = NOT clk, ckp = NOT ckn ----
* first stage small: the clk input is the VCO tap buffer's load (5 fins, limit 12)
Ncknp ckn clk vdd vdd pmos_lvt nfin=3 l=20n
Ncknn ckn clk vss vss nmos_lvt nfin=2 l=20n
* second stage drives ckp (12 fins of transmission and keeper gates plus ckn's wire)
Nckpp ckp ckn vdd vdd pmos_lvt nfin=4 l=20n
Nckpn ckp ckn vss vss nmos_lvt nfin=3 l=20n

* ---- flops ----
Xf1 d1 q1 ckn ckp vdd vss pre45ff
Xf2 q1 q2 ckn ckp vdd vss pre45ff
Xf3 d3 q3b ckn ckp vdd vss pre45ff

* ---- next-state gates: 2 fins, they sit in the one-cycle loop ----
* d3 = NAND(q2, mc)
Ng3pa d3 q2 vdd vdd pmos_lvt nfin=2 l=20n
Ng3pb d3 mc vdd vdd pmos_lvt nfin=1 l=20n
Ng3na d3 q2 g3s vss nmos_lvt nfin=2 l=20n
Ng3nb g3s mc vss vss nmos_lvt nfin=2 l=20n
* q3 = NOT q3b
Ni3p q3 q3b vdd vdd pmos_lvt nfin=2 l=20n
Ni3n q3 q3b vss vss nmos_lvt nfin=1 l=20n
* d1 = NOR(q2, q3): series pmos at 3 fins
Ng1pa g1s q3 vdd vdd pmos_lvt nfin=3 l=20n
Ng1pb d1 q2 g1s vdd pmos_lvt nfin=3 l=20n
Ng1na d1 q2 vss vss nmos_lvt nfin=1 l=20n
Ng1nb d1 q3 vss vss nmos_lvt nfin=1 l=20n

* ---- output: out = NOT q2; a 1-fin first stage keeps q2 light, the last drives out ----
Nop1 n2b q2 vdd vdd pmos_lvt nfin=1 l=20n
Non1 n2b q2 vss vss nmos_lvt nfin=1 l=20n
Nop2 n2c n2b vdd vdd pmos_lvt nfin=2 l=20n
Non2 n2c n2b vss vss nmos_lvt nfin=1 l=20n
Nop3 out n2c vdd vdd pmos_lvt nfin=3 l=20n
Non3 out n2c vss vss nmos_lvt nfin=2 l=20n

* local wire loads
Cw_ckn ckn vss {cwl*cfac*wlf}
Cw_ckp ckp vss {cwl*cfac*wlf}
Cw_d1 d1 vss {cwl*cfac*wlf}
Cw_q1 q1 vss {cwl*cfac*wlf}
Cw_q2 q2 vss {cwl*cfac*wlf}
Cw_d3 d3 vss {cwl*cfac*wlf}
Cw_q3b q3b vss {cwl*cfac*wlf}
Cw_q3 q3 vss {cwl*cfac*wlf}
Cw_g3s g3s vss {cwl*cfac*wlf}
Cw_g1s g1s vss {cwl*cfac*wlf}
Cw_n2b n2b vss {cwl*cfac*wlf}
Cw_n2c n2c vss {cwl*cfac*wlf}
.ends prescaler45

* Static positive-edge flop of the prescaler: transmission-gate master (open while clk is
* low) and slave (open while high), each held by a clocked-inverter keeper that is off
* while its gate is open, so nothing fights the write. q = d at the rising edge.
* 1-fin devices except the slave's output inverter (it drives the next gate).
.subckt pre45ff d q ckn ckp vdd vss
Nt1n d ckn m1 vss nmos_lvt nfin=1 l=20n
Nt1p d ckp m1 vdd pmos_lvt nfin=1 l=20n
* mq = NOT m1
Nm1p mq m1 vdd vdd pmos_lvt nfin=2 l=20n
Nm1n mq m1 vss vss nmos_lvt nfin=1 l=20n
* master keeper NOT mq -> m1, on while clk is high
Nk1p k1a mq vdd vdd pmos_lvt nfin=1 l=20n
Nk1pc m1 ckn k1a vdd pmos_lvt nfin=1 l=20n
Nk1nc m1 ckp k1b vss nmos_lvt nfin=1 l=20n
Nk1n k1b mq vss vss nmos_lvt nfin=1 l=20n
* slave gate, open while clk is high
Nt3n mq ckp s1 vss nmos_lvt nfin=1 l=20n
Nt3p mq ckn s1 vdd pmos_lvt nfin=1 l=20n
* q = NOT s1
Nq1p q s1 vdd vdd pmos_lvt nfin=2 l=20n
Nq1n q s1 vss vss nmos_lvt nfin=2 l=20n
* slave keeper NOT q -> s1, on while clk is low
Nk2p k2a q vdd vdd pmos_lvt nfin=1 l=20n
Nk2pc s1 ckp k2a vdd pmos_lvt nfin=1 l=20n
Nk2nc s1 ckn k2b vss nmos_lvt nfin=1 l=20n
Nk2n k2b q vss vss nmos_lvt nfin=1 l=20n
Cw_m1 m1 vss {cwl*cfac*wlf}
Cw_mq mq vss {cwl*cfac*wlf}
Cw_s1 s1 vss {cwl*cfac*wlf}
Cw_k1a k1a vss {cwl*cfac*wlf}
Cw_k1b k1b vss {cwl*cfac*wlf}
Cw_k2a k2a vss {cwl*cfac*wlf}
Cw_k2b k2b vss {cwl*cfac*wlf}
.ends pre45ff
