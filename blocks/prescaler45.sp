* prescaler45: dual-modulus 4/5 prescaler (mc = 1: divide by 5, mc = 0: divide by 4), three
* true-single-phase-clock (TSPC) flip-flops with the next-state logic merged into their first stage.
* State q1 q2 q3, next state (unchanged from the first cut):
*   q1 <= NOR(q2, q3)   q2 <= q1   q3 <= q2 AND mc
*   mc = 0: 000 100 110 010 (4 states)   mc = 1: 000 100 110 011 001 (5 states)
*   every state left over (111 101 ...) enters the cycle within two clocks.
* A TSPC flop (positive edge, Yuan-Svensson): stage 1, open while ck is low, a = NOT d (here a
* complex gate a = NOT f(inputs) with the ck pmos in series in its pull-up); stage 2 precharges b
* high while ck is low and evaluates b = NOT a while ck is high; stage 3, active while ck is high,
* x = NOT b. After a rising edge x = NOT f. Each flop's x node is what the others read:
*   flop 1: x1 = NOT q1, a1 = NAND(y2, x3)  (f = q1 = NOR(q2, q3) = y2 AND x3, y2 = NOT q2)
*   flop 2: x2 = q2,     a2 = NOT x1        (f = x1 = NOT q1, so x2 = q1 one clock later)
*   flop 3: x3 = NOT q3, a3 = NAND(x2, mc)  (f = q3 = q2 AND mc)
* The clock-to-next-input path is two stages (b, x), plus the y2 inverter into flop 1; a stage-1
* output must rise within the clock's low half: at 21.2 GHz (the ring's top +10% at ff -40 C,
* div bench) that half is 24 ps.
* mc is sampled at the input edge that ends a prescaler cycle (into q3) and the extra state 001
* lengthens the next cycle: pulse_swallow has four input cycles from a pck edge to settle mc.
* Keepers (the specification allows weak keepers): every node that a TSPC flop leaves floating
* has a weak device on it, so the block keeps its state with the clock stopped at either level
* and has a DC operating point without node shunts:
*   x: a weak inverter from y = NOT x (x floats while ck is low);
*   b: a weak pmos gated by x (b floats high while ck is high and a is low; x is then low);
*   a: a weak pmos gated by b (a floats high while ck is high and d is low; b is then low).
* None of them fights a stage that sets its node except the x keeper against stage 3 (ratioed:
* 1 fin at pre45_lk against 2-fin stacks) and the b keeper while stage 2 discharges b (the same).
* Keepers are 1 fin at pre45_lk = 100 nm, about 0.4 of a minimum 1-fin device
* (docs/notes/div-jam-keeper.md: length barely weakens these FinFETs).
* out = NOT x2 = NOT q2: it rises when q2 falls, at the start of a prescaler cycle (as before).
* clk input: one inverter of 4 + 3 fins (as the first cut: the VCO tap buffer's load); 0.41 fF
* (charge of a 20 ps swing over vdd, tt 25 C), the same as the first cut's to 0.001 fF.
* Measured (div bench, through a copy of the tap buffer, with pulse_swallow): counts N = 16, 19,
* 27, 28 from 2.5 GHz to 1.25 times the ring's own top (band 0, vctrl at vdd) at tt, ss and ff,
* -40 and 125 C (24.1 GHz at ff -40 C, 11.2 GHz at ss 125 C).
.param pre45_lk = 100n

.subckt prescaler45 clk mc out vdd vss
* ---- local clock: ckb = NOT clk (input stage), ck = NOT ckb drives the 3 flops ----
* first stage as the first cut's (4 + 3 fins): the clk pin's load stays what the tap buffer drives
Nckbp ckb clk vdd vdd pmos_lvt nfin=4 l=20n
Nckbn ckb clk vss vss nmos_lvt nfin=3 l=20n
* second stage: 3 flops x 4 clocked devices (22 fins of gate); taper about 2.6 from the first
Nckp ck ckb vdd vdd pmos_lvt nfin=10 l=20n
Nckn ck ckb vss vss nmos_lvt nfin=8 l=20n

* ---- flop 1: a1 = NAND(y2, x3) while ck is low ----
* stage 1 pull-up: ck pmos in series with two parallel data pmos; 3 fins, the rise is the
* critical half-cycle path
N1ac s1a ck vdd vdd pmos_lvt nfin=3 l=20n
N1ap1 a1 y2 s1a vdd pmos_lvt nfin=3 l=20n
N1ap2 a1 x3 s1a vdd pmos_lvt nfin=3 l=20n
* stage 1 pull-down: two nmos in series, 2 fins
N1an1 a1 y2 s1b vss nmos_lvt nfin=2 l=20n
N1an2 s1b x3 vss vss nmos_lvt nfin=2 l=20n
Xt1 a1 x1 y1 ck vdd vss pre45tspc

* ---- flop 2: a2 = NOT x1 while ck is low ----
N2ac s2a ck vdd vdd pmos_lvt nfin=3 l=20n
N2ap a2 x1 s2a vdd pmos_lvt nfin=3 l=20n
N2an a2 x1 vss vss nmos_lvt nfin=2 l=20n
Xt2 a2 x2 y2 ck vdd vss pre45tspc

* ---- flop 3: a3 = NAND(x2, mc) while ck is low ----
N3ac s3a ck vdd vdd pmos_lvt nfin=3 l=20n
N3ap1 a3 x2 s3a vdd pmos_lvt nfin=3 l=20n
N3ap2 a3 mc s3a vdd pmos_lvt nfin=3 l=20n
N3an1 a3 x2 s3b vss nmos_lvt nfin=2 l=20n
N3an2 s3b mc vss vss nmos_lvt nfin=2 l=20n
Xt3 a3 x3 y3 ck vdd vss pre45tspc

* ---- output: out = NOT x2; drives pulse_swallow's clock, the monitor's counter and the net
* between the blocks (as the first cut's output inverter, 4 + 3 fins) ----
Nop out x2 vdd vdd pmos_lvt nfin=4 l=20n
Non out x2 vss vss nmos_lvt nfin=3 l=20n

* local wire loads
Cw_ckb ckb vss {cwl*cfac*wlf}
Cw_ck ck vss {cwl*cfac*wlf}
Cw_a1 a1 vss {cwl*cfac*wlf}
Cw_a2 a2 vss {cwl*cfac*wlf}
Cw_a3 a3 vss {cwl*cfac*wlf}
Cw_s1a s1a vss {cwl*cfac*wlf}
Cw_s1b s1b vss {cwl*cfac*wlf}
Cw_s2a s2a vss {cwl*cfac*wlf}
Cw_s3a s3a vss {cwl*cfac*wlf}
Cw_s3b s3b vss {cwl*cfac*wlf}
.ends prescaler45

* Stages 2 and 3 of a TSPC flop and its keepers (a is stage 1's output, made in the block).
* ck low: b precharged high, x held; ck high: b = NOT a, x = NOT b. y = NOT x.
.subckt pre45tspc a x y ck vdd vss
* stage 2: precharge pmos 2 fins (b is a light node); evaluation stack 3 + 3 fins, so b falls
* in a few ps after ck rises
Nbp b ck vdd vdd pmos_lvt nfin=2 l=20n
Nbna b a nb vss nmos_lvt nfin=3 l=20n
Nbnc nb ck vss vss nmos_lvt nfin=3 l=20n
* stage 3: x = NOT b while ck is high; 3 fins up, 2 + 2 stack down (x drives one or two
* stage-1 gates of 3 + 2 fins, y and the keeper)
Nxp x b vdd vdd pmos_lvt nfin=3 l=20n
Nxnb x b nx vss nmos_lvt nfin=3 l=20n
Nxnc nx ck vss vss nmos_lvt nfin=3 l=20n
* y = NOT x: drives the x keeper (and in flop 2 flop 1's stage 1: 3 + 2 fins of gate), 2 fins
Nyp y x vdd vdd pmos_lvt nfin=2 l=20n
Nyn y x vss vss nmos_lvt nfin=2 l=20n
* x keeper: weak inverter y -> x
Nkxp x y vdd vdd pmos_lvt nfin=1 l={pre45_lk}
Nkxn x y vss vss nmos_lvt nfin=1 l={pre45_lk}
* b keeper: weak pmos gated by x, holds b high while ck is high and a is low
Nkbp b x vdd vdd pmos_lvt nfin=1 l={pre45_lk}
* a keeper: weak pmos gated by b, holds a high while ck is high (b is then low)
Nkap a b vdd vdd pmos_lvt nfin=1 l={pre45_lk}
Cw_b b vss {cwl*cfac*wlf}
Cw_nb nb vss {cwl*cfac*wlf}
Cw_x x vss {cwl*cfac*wlf}
Cw_nx nx vss {cwl*cfac*wlf}
Cw_y y vss {cwl*cfac*wlf}
.ends pre45tspc
