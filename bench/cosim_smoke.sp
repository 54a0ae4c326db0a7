cosim_smoke: balro_ctrl co-simulated through d_cosim; reset codes from the straps with no ref clock, then one register write
* What it shows: after rst_n rises, band/trim/p/s equal the straps, ftrim is 64 and div_rst
* falls (pump_en rises) while the reference is still stopped; the reference then starts at 10 ns, a write on
* the register port at the ref edge at 22 ns loads BAND_TRIM, and rdata reads CTRL, ID and
* BAND_TRIM. No transistors: run from the project root (the model card names the library by a
* path relative to it) after `make cosim`:  ngspice -b bench/cosim_smoke.sp
* Straps: OVR = 1 (no calibration: band and trim from the straps), N = 27 (P 6, S 3), band 9, trim 6.
* Written: BAND_TRIM = 0x00A5 (band 5, trim 10).
*
* How d_cosim is declared (the pattern for the loop deck):
*   .model balro_logic d_cosim simulation="build/cosim/balro_cosim.so" delay=20p
*     simulation: the library `make cosim` builds (dlopen path, relative to the working folder)
*     delay: output delay after the input event that caused it (default 1 ns: always set it)
*   Acosim [<46 digital inputs>] [<45 digital outputs>] balro_logic
*     inputs, in this order: trk_hi trk_lo strap_ovr ref_clk rst_n fb gray4..gray0 el strap_n4..0
*       strap_band3..0 strap_trim3..0 | we addr3..0 wdata15..0
*     outputs, in this order: ftrim6..0 band3..0 trim3..0 p2..0 s1..0 force_en fsel1 fsel0
*       pump_en div_rst | lock lol dead_ref cal_fail rdata15..0
*   (rtl/balro_cosim.sv holds the bit map; rtl/rtl.mk checks it after each build.)
*   Analog nets enter through adc_bridge (threshold vdd/2, 20 ps delays) and outputs leave
*   through dac_bridge (0 / vdd, 20 ps edges); outputs a deck does not use may stay digital
*   nodes. Use one d_cosim instance per library file (the shim keeps its last outputs in a
*   static array). d_cosim outputs are 0 at the operating point and until one step plus
*   `delay` after t = 0 (docs/notes/logic-cosim-start.md).

.param vdd=0.7
.options method=trap

Vdd vdd 0 {vdd}

* reference: stopped until 10 ns, then 250 MHz with 20 ps edges
Vref ref_clk 0 PULSE(0 {vdd} 10n 20p 20p 1.98n 4n)
* rst_n: low at start, rises at 2 ns (before any ref edge)
Vrst rst_n 0 PWL(0 0 2n 0 2.02n {vdd})
* register port: we over the ref edge at 22 ns; addr 0 (CTRL), 6 (BAND_TRIM), 7 (ID), 6
Vwe we 0 PWL(0 0 20.5n 0 20.52n {vdd} 24.5n {vdd} 24.52n 0)
Va2 a2 0 PWL(0 0 20n 0 20.02n {vdd})
Va1 a1 0 PWL(0 0 20n 0 20.02n {vdd})
Va0 a0 0 PWL(0 0 30n 0 30.02n {vdd} 40n {vdd} 40.02n 0)

* straps and other constant inputs are tied to vdd or vss, as a user wires them
Rhi hi vdd 1k
Rlo lo 0 1k

* analog -> digital: threshold vdd/2, 20 ps (a logic input's delay)
.model a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
Aclk  [ref_clk rst_n we a2 a1 a0] [d_ref_clk d_rst_n d_we d_a2 d_a1 d_a0] a2d
Aties [hi lo] [d_hi d_lo] a2d

* the control logic (Verilator, built by `make cosim`)
.model balro_logic d_cosim simulation="build/cosim/balro_cosim.so" delay=20p
Acosim [
* trk_hi trk_lo (tied low)
+ d_lo d_lo
* strap_ovr (1) ref_clk rst_n fb gray4..gray0 el (fb, gray, el tied low)
+ d_hi d_ref_clk d_rst_n d_lo d_lo d_lo d_lo d_lo d_lo d_lo
* strap_n4..0 = 27 | strap_band3..0 = 9 | strap_trim3..0 = 6
+ d_hi d_hi d_lo d_hi d_hi  d_hi d_lo d_lo d_hi  d_lo d_hi d_hi d_lo
* we addr3..addr0
+ d_we d_lo d_a2 d_a1 d_a0
* wdata15..wdata0 = 0x00A5
+ d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_hi d_lo d_hi d_lo d_lo d_hi d_lo d_hi ]
+ [ d_ft6 d_ft5 d_ft4 d_ft3 d_ft2 d_ft1 d_ft0
+ d_band3 d_band2 d_band1 d_band0 d_trim3 d_trim2 d_trim1 d_trim0 d_p2 d_p1 d_p0 d_s1 d_s0
+ d_force_en d_fsel1 d_fsel0 d_pump_en d_div_rst
+ d_lock d_lol d_dead_ref d_cal_fail
+ d_r15 d_r14 d_r13 d_r12 d_r11 d_r10 d_r9 d_r8 d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 ]
+ balro_logic

* digital -> analog: 0 / vdd with 20 ps edges; an unknown output would sit at vdd/2
.model d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
Aout [ d_band3 d_band2 d_band1 d_band0 d_trim3 d_trim2 d_trim1 d_trim0 d_p2 d_p1 d_p0 d_s1 d_s0
+ d_force_en d_fsel1 d_fsel0 d_pump_en d_div_rst d_lock d_lol d_dead_ref d_cal_fail ]
+ [ band3 band2 band1 band0 trim3 trim2 trim1 trim0 p2 p1 p0 s1 s0
+ force_en fsel1 fsel0 pump_en div_rst lock lol dead_ref cal_fail ] d2a
Aftrim [ d_ft6 d_ft5 d_ft4 d_ft3 d_ft2 d_ft1 d_ft0 ] [ ft6 ft5 ft4 ft3 ft2 ft1 ft0 ] d2a
Ardata [ d_r15 d_r14 d_r13 d_r12 d_r11 d_r10 d_r9 d_r8 d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 ]
+ [ r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 ] d2a

.control
set num_threads=1
tran 5p 50n 0 5p
* measure on an even 5 ps grid (the codes below are read by index)
linearize
meas tran t_div_rst_set when v(div_rst)=0.35 rise=1
meas tran t_rst_n_rise when v(rst_n)=0.35 rise=1
meas tran t_div_rst_fall when v(div_rst)=0.35 fall=1
meas tran t_pump_en_rise when v(pump_en)=0.35 rise=1
meas tran t_ref_first_rise when v(ref_clk)=0.35 rise=1
* codes read from their bit nodes (MSB first) at: 1.5 ns in reset; 8 ns after reset with the
* reference still stopped; 19 ns CTRL read; 29 ns after the write; 39 ns ID; 49 ns BAND_TRIM.
* idle_high counts force_en, fsel, lock, lol, dead_ref, cal_fail bits that are high (expected 0).
* outputs_unknown counts bits near vdd/2 (an unknown d_cosim output) at those times.
compose at_t values 1.5n 8n 19n 29n 39n 49n
compose exp_band values 9 9 9 5 5 5
compose exp_trim values 6 6 6 10 10 10
compose exp_p values 6 6 6 6 6 6
compose exp_s values 3 3 3 3 3 3
compose exp_div_rst values 1 0 0 0 0 0
compose exp_pump_en values 0 1 1 1 1 1
compose exp_rdata values 187 187 187 165 47618 165
compose exp_ftrim values 64 64 64 64 64 64
let got_band = 0*at_t
let got_trim = 0*at_t
let got_p = 0*at_t
let got_s = 0*at_t
let got_div_rst = 0*at_t
let got_pump_en = 0*at_t
let got_rdata = 0*at_t
let got_ftrim = 0*at_t
let got_idle = 0*at_t
let unknown = 0
let k = 0
repeat 6
  let i = floor(at_t[k]/5p)
  let c = 0
  foreach b band3 band2 band1 band0
    let c = 2*c + (v($b)[i] gt 0.35)
  end
  let got_band[k] = c
  let c = 0
  foreach b trim3 trim2 trim1 trim0
    let c = 2*c + (v($b)[i] gt 0.35)
  end
  let got_trim[k] = c
  let c = 0
  foreach b ft6 ft5 ft4 ft3 ft2 ft1 ft0
    let c = 2*c + (v($b)[i] gt 0.35)
  end
  let got_ftrim[k] = c
  let got_p[k] = 4*(v(p2)[i] gt 0.35) + 2*(v(p1)[i] gt 0.35) + (v(p0)[i] gt 0.35)
  let got_s[k] = 2*(v(s1)[i] gt 0.35) + (v(s0)[i] gt 0.35)
  let got_div_rst[k] = v(div_rst)[i] gt 0.35
  let got_pump_en[k] = v(pump_en)[i] gt 0.35
  let c = 0
  foreach b r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
    let c = 2*c + (v($b)[i] gt 0.35)
  end
  let got_rdata[k] = c
  let c = 0
  foreach b force_en fsel1 fsel0 lock lol dead_ref cal_fail
    let c = c + (v($b)[i] gt 0.35)
  end
  let got_idle[k] = c
  foreach b ft6 ft5 ft4 ft3 ft2 ft1 ft0 band3 band2 band1 band0 trim3 trim2 trim1 trim0 p2 p1 p0 s1 s0 force_en fsel1 fsel0 pump_en div_rst lock lol dead_ref cal_fail r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
    let unknown = unknown + (abs(v($b)[i] - 0.35) lt 0.25)
  end
  let e_t = at_t[k]
  let e_band = got_band[k]
  let e_trim = got_trim[k]
  let e_ftrim = got_ftrim[k]
  let e_p = got_p[k]
  let e_s = got_s[k]
  let e_div_rst = got_div_rst[k]
  let e_pump_en = got_pump_en[k]
  let e_rdata = got_rdata[k]
  let e_idle = got_idle[k]
  echo "t = $&e_t: band = $&e_band trim = $&e_trim ftrim = $&e_ftrim p = $&e_p s = $&e_s div_rst = $&e_div_rst pump_en = $&e_pump_en rdata = $&e_rdata idle_high = $&e_idle"
  let k = k + 1
end
let fails = 0
let k = 0
repeat 6
  let fails = fails + (got_band[k] ne exp_band[k]) + (got_trim[k] ne exp_trim[k]) + (got_p[k] ne exp_p[k]) + (got_s[k] ne exp_s[k])
  let fails = fails + (got_ftrim[k] ne exp_ftrim[k])
  let fails = fails + (got_div_rst[k] ne exp_div_rst[k]) + (got_pump_en[k] ne exp_pump_en[k]) + (got_rdata[k] ne exp_rdata[k]) + (got_idle[k] ne 0)
  let k = k + 1
end
let div_rst_fall_before_ref = t_div_rst_fall lt t_ref_first_rise
echo "div_rst_fall_before_ref = $&div_rst_fall_before_ref"
echo "outputs_unknown = $&unknown"
echo "smoke_failures = $&fails"
.endc
.end
