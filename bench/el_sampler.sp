Early/late sampler (el_sampler): decision sign at fb offsets of +-5, +-10, +-20 ps, decision offset, power; row monitor_front_sign
* ref and fb at 250 MHz, each from a source with 18 ps edges through a kit INVx2 (real edges and
* source impedance), equal loads, so the offset at the sampler's pins is the sources' offset.
* fb's rising edge in cycle k is offset by eo<k> from ref's (negative = fb early, el should be 1).
* Cycle 0 (eo0 = +100 ps, late) presets el = 0; cycles 1..12 alternate the sign at each size, so
* every decision has to flip the output. Then a bisection (preset late, test cycle at eo1) finds
* the offset at which el changes. el is read 2 ns after each ref edge.
* Figures: sign_errors (wrong sign at +-10 and +-20 ps), sign_errors_5ps (at +-5 ps),
* el_offset_ps (decision offset), el_power_uw (the sampler's own supply, cycles 1..12).
.param eo0=100p eo1=-20p eo2=20p eo3=-10p eo4=10p eo5=-5p eo6=5p eo7=5p eo8=-5p eo9=10p eo10=-10p eo11=20p eo12=-20p
Vdd vdd 0 {vdd}
Vel vdd vdd_el 0 $ ammeter: the sampler's own supply current
Vsr sref 0 pulse({vdd} 0 0.5n 18p 18p {2n-18p} 4n) $ falls at 0.5 ns + k*4 ns: ref rises
Vsf sfb 0 pwl(0 {vdd}
+ {0.5n+eo0} {vdd} {0.5n+eo0+18p} 0 {2.5n+eo0} 0 {2.5n+eo0+18p} {vdd}
+ {4.5n+eo1} {vdd} {4.5n+eo1+18p} 0 {6.5n+eo1} 0 {6.5n+eo1+18p} {vdd}
+ {8.5n+eo2} {vdd} {8.5n+eo2+18p} 0 {10.5n+eo2} 0 {10.5n+eo2+18p} {vdd}
+ {12.5n+eo3} {vdd} {12.5n+eo3+18p} 0 {14.5n+eo3} 0 {14.5n+eo3+18p} {vdd}
+ {16.5n+eo4} {vdd} {16.5n+eo4+18p} 0 {18.5n+eo4} 0 {18.5n+eo4+18p} {vdd}
+ {20.5n+eo5} {vdd} {20.5n+eo5+18p} 0 {22.5n+eo5} 0 {22.5n+eo5+18p} {vdd}
+ {24.5n+eo6} {vdd} {24.5n+eo6+18p} 0 {26.5n+eo6} 0 {26.5n+eo6+18p} {vdd}
+ {28.5n+eo7} {vdd} {28.5n+eo7+18p} 0 {30.5n+eo7} 0 {30.5n+eo7+18p} {vdd}
+ {32.5n+eo8} {vdd} {32.5n+eo8+18p} 0 {34.5n+eo8} 0 {34.5n+eo8+18p} {vdd}
+ {36.5n+eo9} {vdd} {36.5n+eo9+18p} 0 {38.5n+eo9} 0 {38.5n+eo9+18p} {vdd}
+ {40.5n+eo10} {vdd} {40.5n+eo10+18p} 0 {42.5n+eo10} 0 {42.5n+eo10+18p} {vdd}
+ {44.5n+eo11} {vdd} {44.5n+eo11+18p} 0 {46.5n+eo11} 0 {46.5n+eo11+18p} {vdd}
+ {48.5n+eo12} {vdd} {48.5n+eo12+18p} 0 {50.5n+eo12} 0 {50.5n+eo12+18p} {vdd} )
Xir 0 vdd sref ref INVx2_ASAP7_75t_L
Xif 0 vdd sfb fb INVx2_ASAP7_75t_L
Cg_ref ref 0 {cwg*cfac*wlf}
Cg_fb fb 0 {cwg*cfac*wlf}
Xdut ref fb el vdd_el 0 el_sampler
* load: the logic's synchroniser input, ~0.5 fF and a small inverter
Cg_el el 0 {cwg*cfac*wlf}
Cl_el el 0 {0.5f*cfac}
Nlp elb el vdd vdd pmos_lvt nfin=1 l=20n
Nln elb el 0 0 nmos_lvt nfin=1 l=20n
.options method=trap
* 1 GOhm from every node to ground: at ss -40 C the operating point had no solution at the kit
* inverter that drives ref (docs/notes/elsamp-ss-cold-op.md)
.options rshunt=1e9
.control
set num_threads=1
* ---- 13 cycles: sign of each decision ----
tran 1p 52.5n 0 1p
meas tran vdd_v find v(vdd) at=1n
let vth = vdd_v/2
let offs = vector(13)
compose offs values 100 (-20) 20 (-10) 10 (-5) 5 5 (-5) 10 (-10) 20 (-20)
let serr = 0
let serr5 = 0
let k = 1
while k < 13
  let tk = 0.5e-9 + k*4e-9 + 2e-9
  meas tran elk find v(el) at=$&tk
  let ok = offs[k]
  let want = ok lt 0
  let got = elk gt vth
  if got ne want
    if abs(ok) gt 7
      let serr = serr + 1
    else
      let serr5 = serr5 + 1
    end
  end
  echo cycle $&k offset_ps $&ok el $&elk
  let k = k + 1
end
meas tran iel avg i(Vel) from=4.5n to=52.5n
let el_power_uw = abs(iel)*vdd_v*1e6
let pres = serr
let pres5 = serr5
let ppow = el_power_uw
set sign_errors = "$&pres"
set sign_errors_5ps = "$&pres5"
set el_power = "$&ppow"
* ---- bisection of the decision offset: preset late (el = 0), then a cycle at eo1 ----
set lo = -10e-12
set hi = 10e-12
alterparam eo0 = 100p
let it = 0
set itn = 0
repeat 9
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  alterparam eo1 = $midv
  reset
  tran 0.5p 7n 0 0.5p
  meas tran vb find v(vdd) at=1n
  meas tran eb find v(el) at=6.5n
  let early = eb gt vb/2
  echo bisect eo1 $midv el $&eb
  if early
    set lo = "$midv"
  else
    set hi = "$midv"
  end
end
let off_ps = ($lo + $hi)/2*1e12
echo sign_errors = $sign_errors
echo sign_errors_5ps = $sign_errors_5ps
echo el_offset_ps = $&off_ps
echo el_power_uw = $el_power
.endc
.end
