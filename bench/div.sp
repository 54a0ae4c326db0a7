* Balro div sweep: the divider (prescaler45 + pulse_swallow) counts N = 16, 19, 27, 28 at each input frequency of flist
* Deck template of the command bench bench/div, which writes the header (signoff's corner header,
* netlist and the frequency list) above this text. One transient a frequency in which P and S step
* through N = 16 (P 4 S 0), 19 (P 4 S 3), 27 (P 6 S 3), 28 (P 7 S 0), one fb period each.
*
* Clock: a generator edge (rise and fall 25% of the period) through a source resistance into a
* model of a ring node (20 fF; R sized so RC is 4% of the period: 1 kOhm at 2.5 GHz) and then a
* copy of out_buffer, the ring's clock-tap buffer (blocks/vco.sp, Xck), into the divider's ck:
* the divider sees the edges and the source impedance of the tap buffer that drives it in the IP.
* Loads as in blocks/balro.sp: pck clocks mon_counter (reset by div_rst, as in the IP) besides
* pulse_swallow; fb carries 2 fF (the PFD flop's clock pin, the early/late sampler and a logic
* input, a model) and every net between blocks its global wire. P, S and div_rst are the logic's
* static outputs: rail sources with 20 ps edges and the global wire (a 1 kOhm source into a gate
* of femtofarads is a stiff node that trap rings on: known-here).
*
* Placement of the changes. In prescaler45, mc is sampled at the input edge that ends a prescaler
* cycle and lengthens the next cycle; pulse_swallow's state c, entered at a pck edge, sets mc
* (s1 in 011 and 010, s0 in 001). So a period k (fb edge e_k to e_k+1) lasts
* 4 P_k + 2 s1_k + s0_k-1, where s0_k-1 is s0 at the end of period k-1, and P is read only in
* state 001 for the load at the next fb edge. A short first run finds fb's first rising edge e1
* after the rst release; then P and s0 for period k change 8 input cycles after e_k-1 (mid-period
* k-1, after the last reads of period k-1's own setting) and s1 for period k 2 input cycles after
* e_k (before its first read at the end of state 011). Expected edges: e2 = e1 + 16 T,
* e3 = e2 + 19 T, e4 = e3 + 27 T, e5 = e4 + 28 T; a period whose length differs from N T by more
* than T/4, or a missing edge, is a count error.
* mon_counter (report only: its owner's bench is monfe): its count must move by the 21 pck edges
* from e1 to e5 (P = 4 + 4 + 6 + 7).
.include blocks/divider.sp
.param fin = 2.5e9
.param trel = 0.3n
.param te1 = 1u
Vdd vdd 0 {vdd}
* divider and counter supply through 0 V sources (power at the top rate)
Vidv vdd vdv 0
Xdut ck p0 p1 p2 s0 s1 rst fb pck vdv 0 divider
Xmon pck g0 g1 g2 g3 g4 rst vdd 0 mon_counter
* clock: generator, source resistance, ring-node model, the tap buffer
Vck cks 0 pulse(0 {vdd} {0.5/fin} {0.25/fin} {0.25/fin} {0.25/fin} {1/fin})
Rck cks ckr {0.04/(fin*20f)}
Ckr ckr 0 20f
Xtap ckr ck vdd 0 out_buffer
* rst (div_rst): high from the start, falls at trel
Vrst rst 0 pwl(0 {vdd} {trel} {vdd} {trel+20p} 0)
* P = 4 (p2 p1 p0 = 100) then 6 (110) then 7 (111); S = 0 then 3 then 0. Before e1 is known
* (te1 far away) the setting stays N = 16.
.param tp1 = {te1 + 24/fin}
.param tp0 = {te1 + 43/fin}
.param ts0u = {te1 + 8/fin}
.param ts0d = {te1 + 43/fin}
.param ts1u = {te1 + 18/fin}
.param ts1d = {te1 + 64/fin}
Vp2 p2 0 {vdd}
Vp1 p1 0 pwl(0 0 {tp1} 0 {tp1+20p} {vdd})
Vp0 p0 0 pwl(0 0 {tp0} 0 {tp0+20p} {vdd})
Vs0 s0 0 pwl(0 0 {ts0u} 0 {ts0u+20p} {vdd} {ts0d} {vdd} {ts0d+20p} 0)
Vs1 s1 0 pwl(0 0 {ts1u} 0 {ts1u+20p} {vdd} {ts1d} {vdd} {ts1d+20p} 0)
* fb load: the PFD flop's clock pin, the sampler and a logic input (a 2 fF model)
Cfb fb 0 2f
* the logic's inputs on the Gray outputs (a model, 0.5 fF each)
Cg0 g0 0 0.5f
Cg1 g1 0 0.5f
Cg2 g2 0 0.5f
Cg3 g3 0 0.5f
Cg4 g4 0 0.5f
* global wire loads of the nets between blocks
Cw_ck ck 0 {cwg*cfac*wlf}
Cw_fb fb 0 {cwg*cfac*wlf}
Cw_pck pck 0 {cwg*cfac*wlf}
Cw_rst rst 0 {cwg*cfac*wlf}
Cw_p0 p0 0 {cwg*cfac*wlf}
Cw_p1 p1 0 {cwg*cfac*wlf}
Cw_p2 p2 0 {cwg*cfac*wlf}
Cw_s0 s0 0 {cwg*cfac*wlf}
Cw_s1 s1 0 {cwg*cfac*wlf}
* itl1: the divider's latches need more than 100 Newton steps for the operating point at ff,
* -40 C (docs/notes/div-op-itl1.md); rshunt: at -40 C (tt, ss) the kit gives no operating point
* even for out_buffer alone without 1 GOhm node shunts, as the osc and loop decks found
* (docs/notes/div-cold-op.md); 1 GOhm leaks at most 0.7 nA a node
.options method=trap itl1=500 itl4=50 rshunt=1e9
.control
set num_threads=1
* every vector the loop writes is made here (const plot), so it outlives each transient's plot
let nexp = vector(4)
let nexp[0] = 16
let nexp[1] = 19
let nexp[2] = 27
let nexp[3] = 28
let errs = 0
let e1 = 0
let ek = 0
let eprev = 0
let texp = 0
let per = 0
let dev = 0
let ferr = 0
let gerr = 0
let gv = 0
let pw = 0
let vh = 0.35
let tmax = 1e-12
let ts = 1e-9
let tp = 4e-10
let kk = 0
let k = 0
let nk = 0
let fgok = 0
let mcount = vector(2)
let moved = 0
let mc0 = 0
let mc1 = 0
let r = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
foreach fr $flist
  alterparam fin = $fr
  alterparam te1 = 1u
  reset
  let tp = 1/$fr
* about 50 steps an input period, at most 2 ps (at 4 ps and 5 ps the run stopped with 'timestep
* too small' on the prescaler's ckb node, tt 2.5 GHz: docs/notes/div-bench-step.md)
  let tmax = tp/50
  if tmax > 2e-12
    let tmax = 2e-12
  end
  let ts = 0.3e-9 + 10*tp
  tran $&tmax $&ts 0 $&tmax
  let vh = v(vdd)[0]/2
  let e1x = 0
  meas tran e1x when v(fb)=$&vh rise=1
  let e1 = e1x
  let ferr = 0
  let gerr = 1
  if e1 > 0.3e-9
    alterparam te1 = $&e1
    reset
    let ts = e1 + 94*tp
    tran $&tmax $&ts 0 $&tmax
    let eprev = e1
    let texp = e1
    let k = 0
    while k < 4
      let kk = k + 2
      let nk = nexp[k]
      let texp = texp + nk*tp
      let ekx = 0
      meas tran ekx when v(fb)=$&vh rise=$&kk
      let ek = ekx
      let per = (ek - eprev)/tp
      let dev = abs(ek - texp)/tp
      if ek <= eprev
        let ferr = ferr + 1
      else
        if dev > 0.25
          let ferr = ferr + 1
        end
      end
      echo "div_case fin=$fr period=$&kk cycles=$&per expected=$&nk edge_error_cycles=$&dev"
      let eprev = ek
      let k = k + 1
    end
*   mon_counter read 0.85 of a /4 prescaler cycle (3.4 input cycles) after the pck edge that made
*   e1 and after the one that made e5, before the next edge; its count must have moved by the 21
*   pck edges between (P = 4, 4, 6, 7). The difference is checked, not the count, because
*   pulse_swallow and mon_counter leave reset a few ps apart: a pck edge that close to div_rst's
*   release is the first for one of them only (docs/notes/div-mon-read.md)
    let gerr = 0
    let r = 0
    while r < 2
      let tpk = 0
      let tq = e1 - 3*tp
      if r = 1
        let tq = ek - 3*tp
      end
      meas tran tpk when v(pck)=$&vh rise=1 td=$&tq
      let tg = tpk + 3.4*tp
      if tpk < tq
        let tg = ts + 1
      end
      if tg < ts
        let g0v = 0
        let g1v = 0
        let g2v = 0
        let g3v = 0
        let g4v = 0
        meas tran g0v find v(g0) at=$&tg
        meas tran g1v find v(g1) at=$&tg
        meas tran g2v find v(g2) at=$&tg
        meas tran g3v find v(g3) at=$&tg
        meas tran g4v find v(g4) at=$&tg
*       Gray to binary
        let b4 = g4v gt vh
        let b3 = abs(b4 - (g3v gt vh))
        let b2 = abs(b3 - (g2v gt vh))
        let b1 = abs(b2 - (g1v gt vh))
        let b0 = abs(b1 - (g0v gt vh))
        let mcount[r] = 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0
      else
        let gerr = 1
      end
      let r = r + 1
    end
    let moved = mcount[1] - mcount[0]
    let moved = moved - 32*floor(moved/32)
    if moved ne 21
      let gerr = 1
    end
    let mc0 = mcount[0]
    let mc1 = mcount[1]
    echo "div_case fin=$fr mon_count_e1=$&mc0 mon_count_e5=$&mc1 moved=$&moved expected=21"
*   divider power over the four periods (prescaler + pulse_swallow)
    meas tran idv avg i(Vidv) from=$&e1 to=$&ek
    let pw = idv*v(vdd)[0]*1e3
    echo "div_case fin=$fr power_mw=$&pw"
  else
    let ferr = 4
    echo "div_case fin=$fr no fb edge after the release"
  end
  echo "div_sweep fin=$fr errors=$&ferr mon_errors=$&gerr"
end
.endc
.end
