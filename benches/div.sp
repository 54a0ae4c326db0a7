Divider: fb periods for N = 16, 19, 27, 28 in one transient at 2.5 GHz and at the corner's top input frequency; rst release to first fb edge and power at 7 GHz, N = 28
.include blocks/divider.sp
* fin: input frequency; te1: time of fb's first rising edge after the rst release (measured by
* a short first run, then used to place the P and S changes); before it is known it is far away
.param fin = 2.5e9
.param te1 = 1u
.param trel = 1n
.param pp0 = 0 pp1 = 0 ss0 = 0 ss1 = 0
Vdd vdd 0 {vdd}
Vss vss 0 0
* divider supply through a 0 V source, for its power alone
Vidut vdd vdut 0
Xdut ck p0 p1 p2 s0 s1 rst fb pck vdut vss divider
* input clock: edges 20% of the period, through 1 kOhm (about 1 ps with the prescaler's input)
Vck cks 0 pulse(0 {vdd} 0 {0.2/fin} {0.2/fin} {0.3/fin} {1/fin})
Rck cks ck 1k
* rst: high from the start, falls at trel (20 ps edge)
Vrst rsts 0 pwl(0 {vdd} {trel} {vdd} {trel+20p} 0)
* P and S (20 ps edges, through 1 kOhm). The settings follow one another, three fb periods each:
*   N = 16 (P 4 S 0), 19 (P 4 S 3), 27 (P 6 S 3), 28 (P 7 S 0)
* and change before the fb edges e4 = te1 + 48 T, e7 = e4 + 57 T, e10 = e7 + 81 T (T = 1/fin):
* P and s1 two input cycles before the edge (in the counter's last state, c = 001, where only
* s0 and P are read), s0 6.5 cycles before it (in state 010, where only s1 is read), so every
* period is wholly at one setting. pp0..ss1 give a fixed setting when te1 is far away.
.param tc4 = {te1 + 48/fin}
.param tc7 = {te1 + 105/fin}
.param tc10 = {te1 + 186/fin}
Vp0 p0s 0 pwl(0 {pp0*vdd} {tc10-2/fin} {pp0*vdd} {tc10-2/fin+20p} {vdd})
Vp1 p1s 0 pwl(0 {pp1*vdd} {tc7-2/fin} {pp1*vdd} {tc7-2/fin+20p} {vdd})
Vp2 p2s 0 {vdd}
Vs0 s0s 0 pwl(0 {ss0*vdd} {tc4-6.5/fin} {ss0*vdd} {tc4-6.5/fin+20p} {vdd} {tc10-6.5/fin} {vdd} {tc10-6.5/fin+20p} {ss0*vdd})
Vs1 s1s 0 pwl(0 {ss1*vdd} {tc4-2/fin} {ss1*vdd} {tc4-2/fin+20p} {vdd} {tc10-2/fin} {vdd} {tc10-2/fin+20p} {ss1*vdd})
Rp0 p0s p0 1k
Rp1 p1s p1 1k
Rp2 p2s p2 1k
Rs0 s0s s0 1k
Rs1 s1s s1 1k
Rrst rsts rst 1k
* fb load, a model of the next stages: the PFD flop's clock pin, the early-late sampler and a
* logic input (2 fF together)
Cfb fb vss 2f
* pck load: 1 fF plus the monitor counter's first clock inverter (one fin each)
Cpck pck vss 1f
Npckp pckx pck vdd vdd pmos_lvt nfin=1 l=20n
Npckn pckx pck vss vss nmos_lvt nfin=1 l=20n
* global wire loads of the nets between blocks
Cw_ck ck vss {cwg*cfac*wlf}
Cw_fb fb vss {cwg*cfac*wlf}
Cw_rst rst vss {cwg*cfac*wlf}
Cw_p0 p0 vss {cwg*cfac*wlf}
Cw_p1 p1 vss {cwg*cfac*wlf}
Cw_p2 p2 vss {cwg*cfac*wlf}
Cw_s0 s0 vss {cwg*cfac*wlf}
Cw_s1 s1 vss {cwg*cfac*wlf}
* itl1: the divider's static latches need more than 100 Newton steps for the operating
* point at ff, -40 C (docs/notes/div-op-itl1.md)
.options method=trap itl1=500
.tran 1p 1n 0 1p
.control
set num_threads=1
* the corner's top input frequency from its supply: ff 0.735 V, tt 0.70 V, ss 0.665 V
op
let vsup = v(vdd)
let ftop = 11e9
if vsup > 0.72
  let ftop = 13.8e9
end
if vsup < 0.68
  let ftop = 8.5e9
end
let half = vsup/2
set halfv = "$&half"
set ftopv = "$&ftop"
* device count of the divider, from the block files (N devices, sub-circuits included):
* prescaler45 50, pulse_swallow 108
echo "div_devices = 158"
set errs = 0
set fmaxv = 0
foreach fr 2.5e9 $ftopv
* run 1: fixed setting N = 16, from the operating point to the first fb edge after the release
  alterparam fin = $fr
  alterparam te1 = 1u
  alterparam pp0 = 0
  alterparam pp1 = 0
  alterparam ss0 = 0
  alterparam ss1 = 0
  reset
  let ts = 1n + 40/$fr
  tran 1p $&ts 0 1p
  let e1 = 0
  meas tran e1 when v(fb)=$halfv rise=1
  set e1v = "$&e1"
  set ferrv = 12
  if e1 > 0
*   run 2: the four settings, the changes placed from the first edge
    alterparam te1 = $e1v
    reset
    let ts = $e1v + 271/$fr
    tran 1p $&ts 0 1p
*   a new plot: values come back from variables
    let tp = 1/$fr
    let nexp = vector(12)
    let nexp[0] = 16
    let nexp[1] = 16
    let nexp[2] = 16
    let nexp[3] = 19
    let nexp[4] = 19
    let nexp[5] = 19
    let nexp[6] = 27
    let nexp[7] = 27
    let nexp[8] = 27
    let nexp[9] = 28
    let nexp[10] = 28
    let nexp[11] = 28
    let tprev = $e1v
    let texp = $e1v
    let ferr = 0
    let k = 0
    while k < 12
      let kk = k + 2
      let nk = nexp[k]
      let tk = 0
      meas tran tk when v(fb)=$halfv rise=$&kk
      let texp = texp + nk*tp
      let dev = abs(tk - texp)*1e12
      let per = (tk - tprev)/tp
      if dev > 0.25*tp*1e12
        let ferr = ferr + 1
      end
      echo "div_case fin=$fr edge=$&kk period_cycles=$&per expected=$&nk edge_error_ps=$&dev"
      let tprev = tk
      let k = k + 1
    end
    set ferrv = "$&ferr"
  end
  echo "div_case fin=$fr errors=$ferrv first_edge_s=$e1v"
  let e = $errs + $ferrv
  set errs = "$&e"
  if $ferrv = 0
    set fmaxv = "$fr"
  end
end
let fmg = $fmaxv/1e9
echo "div_errors = $errs"
echo "div_fmax_ghz = $&fmg"
* N = 28, 7 GHz from the release: power over one fb period and the delay to the first edge
alterparam fin = 7e9
alterparam te1 = 1u
alterparam pp0 = 1
alterparam pp1 = 1
alterparam ss0 = 0
alterparam ss1 = 0
reset
let ts = 1n + 75/7e9
tran 1p $&ts 0 1p
let t1 = 0
let t2 = 0
meas tran t1 when v(fb)=$halfv rise=1
meas tran t2 when v(fb)=$halfv rise=2
if t2 > t1
  meas tran idd avg i(Vidut) from=$&t1 to=$&t2
  let pmw = idd*v(vdd)[0]*1e3
  let tfirst = (t1 - 1.01e-9)*1e9
  echo "div_power_mw = $&pmw"
  echo "div_first_edge_ns = $&tfirst"
else
  echo "div_power_mw: no two fb edges at N = 28, 7 GHz"
end
.endc
.end
