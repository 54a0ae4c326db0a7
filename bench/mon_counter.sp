Gray monitor counter (mon_counter): steps of the 5-bit Gray code over 45 clocks at 1.75, 3.5 and 4.5 GHz; power at 1.75 GHz; transistor count
* clk from a pulse source with 18 ps edges through a kit INVx2 (real edges, real source impedance);
* rst (active high) from a source with 20 ps edges through 1 kOhm, released half a period before the
* first counted edge; two clock edges fall inside reset. Each output is loaded by the logic's input
* (~0.5 fF, a small inverter) and a global wire load.
* After each rising edge the code is read 0.85 periods later (just before the next edge), decoded
* from Gray to binary and checked to be the previous value + 1 (mod 32), starting from 0 after reset;
* every threshold crossing of every output over the window is counted too: a clean counter makes
* exactly one crossing per clock, so crossings beyond that are glitches or double steps.
* The transient starts from zero (uic) under reset: at ff, -40 C the bench's operating point does
* not converge (see the note mon-gray-ff-op); reset sets the state within the first 1 ns.
* Figures: gray_errors = wrong steps + extra crossings at 1.75 and 3.5 GHz (3.5 GHz is the top rate
* at ff, above it at tt and ss); gray_errors_margin = the same at 4.5 GHz; gray_fmax_ghz = the
* highest rate tested with no error; gray_power_mw = the counter's own supply at 1.75 GHz;
* gray_devices = the transistors inside mon_counter, counted by hand in blocks/mon_counter.sp
* (NOR2 4, ck inverter 2, rstb inverter 2, five latch pairs of 8 + 10, five reset devices).
.param mc_tck=571.4286p
.param mc_td={1n + mc_tck/2 - 2*mc_tck}
Vdd vdd 0 {vdd}
Vmc vdd vdd_mc 0 $ ammeter: the counter's own supply current
Vck sck 0 pulse({vdd} 0 {mc_td} 18p 18p {mc_tck/2-18p} {mc_tck}) $ falls at mc_td + k*tck: clk rises
Xick 0 vdd sck clk INVx2_ASAP7_75t_L
Vrs srst 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
Rrs srst rst {1k*rfac}
Cg_clk clk 0 {cwg*cfac*wlf}
Cg_rst rst 0 {cwg*cfac*wlf}
Xdut clk g0 g1 g2 g3 g4 rst vdd_mc 0 mon_counter
* loads: the logic's synchroniser inputs
Cg_g0 g0 0 {cwg*cfac*wlf}
Cg_g1 g1 0 {cwg*cfac*wlf}
Cg_g2 g2 0 {cwg*cfac*wlf}
Cg_g3 g3 0 {cwg*cfac*wlf}
Cg_g4 g4 0 {cwg*cfac*wlf}
Cl_g0 g0 0 {0.5f*cfac}
Cl_g1 g1 0 {0.5f*cfac}
Cl_g2 g2 0 {0.5f*cfac}
Cl_g3 g3 0 {0.5f*cfac}
Cl_g4 g4 0 {0.5f*cfac}
Nl0p l0 g0 vdd vdd pmos_lvt nfin=1 l=20n
Nl0n l0 g0 0 0 nmos_lvt nfin=1 l=20n
Nl1p l1 g1 vdd vdd pmos_lvt nfin=1 l=20n
Nl1n l1 g1 0 0 nmos_lvt nfin=1 l=20n
Nl2p l2 g2 vdd vdd pmos_lvt nfin=1 l=20n
Nl2n l2 g2 0 0 nmos_lvt nfin=1 l=20n
Nl3p l3 g3 vdd vdd pmos_lvt nfin=1 l=20n
Nl3n l3 g3 0 0 nmos_lvt nfin=1 l=20n
Nl4p l4 g4 vdd vdd pmos_lvt nfin=1 l=20n
Nl4n l4 g4 0 0 nmos_lvt nfin=1 l=20n
.options method=trap
.control
set num_threads=1
set errs_req = 0
set errs_mar = 0
set fmax = 0
set pwr = 0
foreach fr 1.75 3.5 4.5
  let tckv = 1e-9/$fr
  let tstopv = 1e-9 + tckv/2 - 2*tckv + 47.2*tckv
  set tck = "$&tckv"
  set tstop = "$&tstopv"
  alterparam mc_tck = $tck
  reset
  tran 1p $tstop 0 1p uic
  meas tran vddv find v(vdd) at=0.5n
  meas tran imc avg i(Vmc) from=1.5n to=$tstop
  set vddv = "$&vddv"
  set imc = "$&imc"
  linearize v(g0) v(g1) v(g2) v(g3) v(g4)
  let vth = $vddv/2
  let td = 1e-9 + $tck/2 - 2*$tck
  let wrong = 0
  let prev = 0
  let k = 0
  while k < 46
    let ts = td + (k+1.85)*$tck
    let i = floor(ts/1e-12 + 0.5)
    let b4 = v(g4)[i] gt vth
    let b3 = (v(g3)[i] gt vth) ne b4
    let b2 = (v(g2)[i] gt vth) ne b3
    let b1 = (v(g1)[i] gt vth) ne b2
    let b0 = (v(g0)[i] gt vth) ne b1
    let code = 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0
    let want = prev + 1
    if k eq 0
      let want = 0
    end
    if want eq 32
      let want = 0
    end
    if code ne want
      let wrong = wrong + 1
      echo wrong step at $fr GHz: clock $&k read $&code expected $&want
    end
    let prev = code
    let k = k + 1
  end
  let i0 = floor((td + 1.85*$tck)/1e-12 + 0.5)
  let i1 = floor((td + 46.85*$tck)/1e-12 + 0.5)
  let cross = 0
  let d = v(g0) gt vth
  let cross = cross + mean(abs(d[i0+1,i1] - d[i0,i1-1]))*(i1-i0)
  let d = v(g1) gt vth
  let cross = cross + mean(abs(d[i0+1,i1] - d[i0,i1-1]))*(i1-i0)
  let d = v(g2) gt vth
  let cross = cross + mean(abs(d[i0+1,i1] - d[i0,i1-1]))*(i1-i0)
  let d = v(g3) gt vth
  let cross = cross + mean(abs(d[i0+1,i1] - d[i0,i1-1]))*(i1-i0)
  let d = v(g4) gt vth
  let cross = cross + mean(abs(d[i0+1,i1] - d[i0,i1-1]))*(i1-i0)
  let extra = abs(cross - 45)
  let errs = wrong + extra
  echo rate $fr GHz: wrong steps $&wrong, crossings $&cross of 45
  if $fr lt 4
    let er = $errs_req + errs
    set errs_req = "$&er"
  else
    let er = $errs_mar + errs
    set errs_mar = "$&er"
  end
  if errs eq 0
    if $fr gt $fmax
      set fmax = $fr
    end
  end
  if $fr eq 1.75
    let p = abs($imc)*$vddv*1e3
    set pwr = "$&p"
  end
  destroy all
end
echo gray_errors = $errs_req
echo gray_errors_margin = $errs_mar
echo gray_fmax_ghz = $fmax
echo gray_power_mw = $pwr
echo gray_devices = 103
.endc
.end
