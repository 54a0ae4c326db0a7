# Balro: 4.0 to 7.0 GHz integer-N clock multiplier with frequency and phase monitor (ASAP7)

*Datasheet, draft of 2026-12-23. Pre-layout: every analog figure comes from the schematic (with
estimated wire loads) or from the loop model fitted to it; nothing comes from an extracted layout.
Each figure names the run that made it (section 10, "Runs"). A figure that no named run gave says
'pending' or 'not run'.*

## 1. What it is

Balro multiplies a 250 MHz reference by N = 16..28 (N = 4P + S) into a 4.0 to 7.0 GHz clock in
250 MHz steps, for the network-on-chip fabric of a switch ASIC. Its oscillator is a current-starved
three-stage ring whose every stage node carries a 4-bit binary switched-capacitor bank: sixteen
coarse bands absorb process and temperature, and the control voltage tunes finely inside a band. A
SystemVerilog controller, clocked by the reference, calibrates the band and the charge pump's
current at start-up, closes the loop, flags lock and loss of lock, and runs a built-in monitor of
output frequency and phase error that the fabric's test controller reads through a 16-bit register
port; a watchdog on the divider's output flags a stopped reference. It is designed on the ASAP7
predictive FinFET models (low-threshold devices) for 0.7 V +-5% and -40 to 125 C.

## 2. Features

- Output 4.0 to 7.0 GHz in 250 MHz steps from a 250 MHz reference; N = 16..28 by pulse swallow
  (TSPC 4/5 prescaler, P = 4..7, S = 0..3).
- Ring VCO, three current-starved stages, a 4-bit binary bank on each stage node: 16 bands with
  at least 38.7% overlap between adjacent bands at every corner and temperature end (schematic,
  run CI-e9ef96a).
- Three-state PFD of two resettable flops (own transistor flops), charge pump copied from one
  reference through replica mirrors, Icp = Iu (8 + trim) with a 4-bit trim; passive second-order
  filter (Rp 3 kOhm, Cp 36.5 pF, C2 1.48 pF).
- Start-up calibration in logic: binary band search by counting, Kvco count between two forced
  control voltages, pump trim that holds the loop gain (bandwidth 10.66 to 13.79 MHz over N and
  the three corners, model, run CI-e9ef96a).
- Cold start from reset to lock flag 4.33 us at N = 28, slow corner (model, run CI-e9ef96a).
- Automatic re-acquisition after a loss of lock, with a status bit and a count (RTL, run
  CI-e9ef96a).
- Monitor: output frequency over 256 reference cycles (worst error 0.074%), early-minus-late phase
  count over 256 cycles, a 1% frequency-error flag (185 cycles), a stopped-reference flag within
  13 divider cycles (model, run CI-e9ef96a); prescaler-rate Gray counter and early/late sampler
  on transistors.
- Override strap and register: band and trim from pins or a register, no calibration.
- 16-bit register port of thirteen registers; straps set N, band, trim and override at reset.
- Estimated random jitter 1.42 ps rms (1 to 125 MHz, 7 GHz, slow corner; an estimate from .noise
  and the ring's impulse sensitivity, model, run CI-e9ef96a).
- Temperature tracking in the logic (registers TRK and TRK_PERIOD). It has no effect in this
  release, because the ring has no fine-trim input yet (section 11).

## 3. Block diagram

```
 ref ─ref_buf──┬───────────────► pfd ──up/dn──► pump ──► vctrl ──► vco: 3 x ring_stage  ──► out_buffer ──► out
               │                  ▲              ▲  ▲      │ loop_filter  (4-bit bank each)     (30 fF)
               │                  │ fb      trim │  │iref  │ Rp, Cp, C2       │ band[3:0]
               │                  │              │  bias_gen ─ vctrl_force ───┤ ck
               │   ┌─ pulse_swallow (P, S) ◄──── prescaler45 (4/5) ◄──────────┘
               │   │          │ mc ───────────────►│  └─ pck ─► mon_counter (5-bit Gray)
               │   └── fb ────┴──► el_sampler (early/late, arbiter)
               ▼
            balro_ctrl (SystemVerilog, clocked by ref; watchdog clocked by fb): sequencer, band
            search, Kvco count and trim, lock and loss-of-lock, monitor, watchdog, register port
```

The analog top is the SPICE subcircuit `balro` (thirteen leaf blocks); the logic is the module
`balro_ctrl`. They meet on the nets of section 4.2.

## 4. Pins

Levels: every digital pin swings 0 to vdd (CMOS, vdd = 0.665 to 0.735 V); the logic's pins are
the ports of `balro_ctrl`, on the same supply (routed on asap7, run CI-e9ef96a).
Directions are seen from the IP. The same reference clocks the analog top (pin ref) and the logic
(ref_clk_i).

### 4.1 Pins of the IP

| name | direction | type | level | description |
|---|---|---|---|---|
| ref (ref_clk_i) | in | digital (clock) | 0..vdd, 250 MHz | reference clock: the analog top's input buffer (one gate; the PFD and the early/late sampler behind it) and the logic's clock |
| out | out | analog (clock) | 0..vdd, 4.0 to 7.0 GHz | multiplied clock, rail to rail into cload = 30 fF |
| en | in | digital | 0..vdd | bias enable of bias_gen (1 = on); the benches tie it to vdd |
| vdd | in | supply | 0.665..0.735 V | supply of every analog block and of the logic |
| vss | in | supply | 0 V | ground |
| rst_ni | in | digital | 0..vdd | asynchronous reset, active low; the reference domain releases it on the 2nd ref edge; `div_rst` follows it |
| strap_n_i[4:0] | in | digital (static) | 0..vdd | N at reset (CTRL's default), clamped to 16..28 |
| strap_band_i[3:0] | in | digital (static) | 0..vdd | band at reset (BAND_TRIM's default), used under override |
| strap_trim_i[3:0] | in | digital (static) | 0..vdd | trim at reset (BAND_TRIM's default), used under override |
| strap_ovr_i | in | digital (static) | 0..vdd | override at reset: 1 = no calibration, band and trim from BAND_TRIM, loop closed at the release |
| addr_i[3:0] | in | digital | 0..vdd | register address |
| wdata_i[15:0] | in | digital | 0..vdd | register write data |
| we_i | in | digital | 0..vdd | write enable, sampled at ref's rising edge |
| rdata_o[15:0] | out | digital | 0..vdd | register read data, combinational from addr_i |
| lock_o | out | digital | 0..vdd | lock flag (three good 32-cycle counts); forced low while the reference is dead |
| lol_o | out | digital | 0..vdd | loss of lock, sticky (cleared by writing STATUS bit 1) |
| dead_ref_o | out | digital | 0..vdd | stopped reference, straight from the fb domain |
| cal_fail_o | out | digital | 0..vdd | calibration failed (from the counts only) |

### 4.2 Nets between the analog top and the logic

| name (analog top / logic) | direction (from the analog top) | type | level | description |
|---|---|---|---|---|
| fb / fb_i | out | digital (clock) | 0..vdd, 250 MHz in lock | divider output, the PFD's second input; clocks the watchdog |
| el / el_i | out | digital | 0..vdd | early/late bit, 1 when fb's rising edge came before ref's; one decision a reference cycle |
| g4..g0 / gray_i[4:0] | out | digital | 0..vdd | 5-bit Gray count of prescaler pulses (prescaler rate), read by the reference domain |
| b3..b0 / band_o[3:0] | in | digital | 0..vdd | band code, 0 = no bank capacitance (fastest), 15 = slowest |
| t3..t0 / trim_o[3:0] | in | digital | 0..vdd | pump trim, Icp = Iu (8 + trim) |
| p2..p0 / p_o[2:0] | in | digital | 0..vdd | P of N = 4P + S (N[4:2]) |
| s1, s0 / s_o[1:0] | in | digital | 0..vdd | S of N = 4P + S (N[1:0]) |
| div_rst / div_rst_o | in | digital | 0..vdd | divider and monitor-counter reset (= NOT rst_ni) |
| pump_en / pump_en_o | in | digital | 0..vdd | pump enable: rst_ni AND EN AND (override OR the sequencer's pump) AND NOT the watchdog's hold |
| force_en / force_en_o | in | digital | 0..vdd | holds vctrl and the filter's Cp node at a level during calibration |
| fsel1, fsel0 / fsel_o[1:0] | in | digital | 0..vdd | force level: 00 vmid (0.48 vdd), 01 vlo (0.36 vdd), 10 vhi (0.60 vdd) |
| trk_hi / trk_hi_i | out | digital | 0..vdd | tracking comparator: vctrl above vth (0.54 vdd), decided in the reference's low half; held low until the comparators go into the top with the ring's fine trim (section 11) |
| trk_lo / trk_lo_i | out | digital | 0..vdd | tracking comparator: vctrl below vtl (0.42 vdd); held low as trk_hi |
| (none) / ftrim_o[6:0] | in | digital | 0..vdd | fine-trim code, 64 at reset; the ring has no fine-trim input yet (section 11) |

In the benches the logic's outputs reach the band pins through 1 kOhm (the logic's output
resistance, bench loop).

## 5. Operating conditions

| condition | tt | ss | ff |
|---|---|---|---|
| process (ASAP7 BSIM-CMG models, low-threshold devices) | TT | SS | FF |
| supply vdd | 0.70 V | 0.665 V | 0.735 V |
| temperature of the corner | 25 C | 125 C | -40 C |
| temperature ends (range and divider rows) | -40 and 125 C | -40 and 125 C | -40 and 125 C |
| resistor factor rfac / capacitor factor cfac | 1.00 / 1.00 | 1.15 / 1.10 | 0.85 / 0.90 |
| wire load: local / global net (times cfac) | 0.15 / 0.5 fF | 0.15 / 0.5 fF | 0.15 / 0.5 fF |
| output load cload | 30 fF | 30 fF | 30 fF |
| reference | 250 MHz | 250 MHz | 250 MHz |
| mismatch (one-sigma Vt of a two-fin 20 nm device, Pelgrom's area law) | 15 mV | 15 mV | 15 mV |

Recommended range: vdd 0.665 to 0.735 V, junction temperature -40 to 125 C, reference 250 MHz,
N 16 to 28. Band and trim are calibrated at start-up and held, so a later change of supply across
its range, or of temperature between its ends, can take vctrl out of the pump's window, outside
which no row is measured; a loop that loses lock there re-acquires by itself (section 11). The
benches feed the reference through 1 kOhm with 20 ps edges. Resistors and capacitors are ideal
elements scaled by rfac and cfac (the kit has none).

## 6. Register map

16-bit registers, 4-bit address. A write takes effect at the rising edge of ref with we_i high;
a read is combinational. A register that has not been written since reset reads its default;
writes to read-only or unused addresses are ignored; addresses 13 to 15 read 0. A write to
TRIM_K, SETTLE or CAL_LEN while the band search or the Kvco count runs restarts the cold start,
which then uses the value written, so a host that configures the part at boot gets its values in
the first calibration. Written at any other time, the value is used when next needed (TRIM_K and
CAL_LEN at the next cold start, SETTLE also at the next acquisition).

| addr | name | fields | reset value | access |
|---|---|---|---|---|
| 0 | CTRL | [4:0] N (16..28, clamped); [5] EN, loop enable (gates pump_en); [6] RECAL, write 1 to run the cold start again (reads 0); [7] OVR, no calibration: band and trim from BAND_TRIM, loop closed at once. A write that changes N, or clears OVR, also runs the cold start again | N = strap_n_i (clamped), EN = 1, OVR = strap_ovr_i | R/W ([6] W) |
| 1 | STATUS | [0] lock; [1] lol (sticky, write 1 clears); [2] dead_ref; [3] cal_fail; [4] ferr (frequency flag as last evaluated); [5] ferr_seen (sticky, write 1 clears); [6] busy (calibrating or acquiring); [7] relock (sticky, write 1 clears: the sequencer re-acquired by itself after a loss of lock); [10:8] sequencer state (0 init, 1 band search, 2 Kvco count and trim, 3 acquire, 4 run); [11] trk_sat (sticky, write 1 clears: the tracker asked for a step beyond fine-trim code 0 or 127) | 0x0040 (busy, state 0) while calibrating; under OVR the state is 4 from the first ref edge after the release | R ([1], [5], [7], [11] W1C) |
| 2 | MON_COUNT | [15:0] prescaler count over the last 256 reference cycles, a sliding sum updated every 32 cycles; f_out = MON_COUNT * N * fref / (256 * P) | 0 | R |
| 3 | MON_PHASE | [15:0] early minus late over the last complete 256-cycle window, signed | 0 | R |
| 4 | FERR_THRESH | [15:0] frequency flag threshold as a fraction of 256 P in units of 2^-16: flag when \|sum - 256 P\| * 2^16 > 256 P * FERR_THRESH | 328 (0x0148, 0.50%) | R/W |
| 5 | TRIM_K | [15:0] K of the trim rule trim = clamp(round(K P / dK) - 8, 0, 15), dK counted over 128 cycles | 416 (0x01A0) | R/W |
| 6 | BAND_TRIM | write: [3:0] band, [7:4] trim used under OVR; read: [3:0] band and [7:4] trim that the pins carry now | straps (strap_band_i, strap_trim_i) | R/W |
| 7 | ID | [15:0] identification: 'BA' for Balro, version 02 | 0xBA02 | R |
| 8 | SETTLE | [7:0] wait after each force step, reference cycles | 120 (0x0078) | R/W |
| 9 | CAL_LEN | [3:0] log2 of the band-search count length (4..6, clamped); [7:4] log2 of the Kvco count length (6..8, clamped); [11:8] band-search settle after each band change, cycles | 0x0475 (32-cycle counts, 128-cycle counts, 4 cycles) | R/W |
| 10 | RELOCK | [7:0] re-acquisitions the sequencer started by itself since reset, saturating at 255; a write of any value clears it | 0 | R/W (write clears) |
| 11 | TRK | [6:0] fine-trim code: a read gives the code on ftrim_o, a write sets the override code; [7] TRK_EN, tracking enabled; [8] TRK_OVR, the pins carry the written code (the tracker resumes from it when TRK_OVR is cleared); [11:9] TRK_RAMP, log2 of the reference cycles over which one step is dithered from the old code to the new one (0: a raw step) | 0x0EC0 (code 64, TRK_EN = 1, TRK_OVR = 0, TRK_RAMP = 7) | R/W |
| 12 | TRK_PERIOD | [15:0] least reference cycles between two tracking steps, counted from lock | 1024 (0x0400, provisional) | R/W |

## 7. Calibration and lock sequence

The sequence below is the one written in the RTL, at the register defaults (SETTLE = 120,
band-search counts of 32 cycles after a settle of 4, Kvco counts of 128). Cycles are reference
cycles (4 ns) counted from the release of rst_ni. The cycles at which the states are entered are
those that the logic bench prints for its six cold-start cases at tt, ss and ff, N = 16 and 28
(RTL closed around the model, run CI-e9ef96a): init 1, band 123, kvco 316, acq 833, run 954, and
lock 1050 (ss N = 16, ff N = 16 and 28) or 1082 (tt N = 16 and 28, ss N = 28).

| step | what | cycles | from cycle | to cycle |
|---|---|---|---|---|
| reset release | the reference domain's reset synchroniser (2 edges) | 1 | 0 | 1 |
| init | vctrl and vcp forced to vmid, pump off, divider running; wait max(SETTLE, 16) (+2: timer compare, start) | 122 | 1 | 123 |
| band search | for each of the 4 bits from the MSB: set it, settle 4, count prescaler pulses over 32 cycles, keep the bit when the count is above 32 P (too fast); a fifth count at the result B; keep the nearer of B and B + 1 to 32 P | 193 | 123 | 316 |
| Kvco count and trim | force vlo, wait SETTLE, count 128 (c_lo); force vhi, wait SETTLE, count 128 (c_hi); dK = c_hi - c_lo; trim = clamp(round(K P / dK) - 8, 0, 15) by 15 comparisons; cal_fail (from the counts only) when 128 P lies outside [c_lo - dK/3, c_hi + dK/3] (the counts extrapolated to the window 0.28..0.68 vdd) or dK is below 128 P / 32 or not positive | 517 | 316 | 833 |
| acquire | force vmid with the new band and trim, wait SETTLE | 121 | 833 | 954 |
| run | force off, pump on (the loop's release); lock detection and, from the first lock, the monitor run | - | 954 | - |
| lock flag | three consecutive 32-cycle counts from the release with \|count - 32 P\| <= 1 and their running sum within +-2 | 96 + 32 k | 954 | 1050 + 32 k |

The release comes 4 SETTLE + 474 cycles after reset (954 at the default), and the earliest lock
flag 96 cycles later (1050 cycles = 4.2 us); k is the number of 32-cycle counts that the
acquisition spoils. A cold start at N = 28 took 4.33 us at ss in the model (1082 cycles: one
spoiled count; section 8, cold_start, run CI-e9ef96a). A failed calibration still goes on to acquire and run with
the band and trim found. Lock within 1250 cycles (5 us) leaves 6 spoiled counts at SETTLE = 120.

The fine-trim code ftrim is 64 from reset. It is set to 64 again at the start of every cold start
and every re-acquisition after a loss of lock (within two cycles of the event), so calibration and
acquisition see the ring at its middle code. No step is taken before lock.
Other events:
- Loss of lock: in lock, a 32-cycle count off by more than 1, or the running sum past +-2, clears
  lock and sets lol (sticky). If lock has not come back 256 cycles later (the frequency flag has
  reported by then), the sequencer re-acquires by itself: twice from 'acquire' with the band and
  trim it has, then once with a whole cold start. An attempt fails when it has not locked 512
  cycles after its release, or loses lock again before holding it 4096 cycles. After three
  attempts the sequencer waits, lol and relock standing, until lock holds 4096 cycles or the host
  starts a cold start. Each attempt sets STATUS.relock and counts in RELOCK. Nothing is attempted
  under OVR or with EN = 0.
- A write of TRIM_K, SETTLE or CAL_LEN during the band search or the Kvco count: the cold start
  runs again from init with the value written (design review M3).
- A write of a new N, RECAL, or OVR cleared: the cold start runs again from init.
- Stopped reference: the watchdog (fb domain) gates the pump after 2 fb cycles with no reference
  edge (holdover) and raises dead_ref at most 13 fb cycles after the last reference edge; when the
  reference runs again the reference domain acknowledges it and the loop re-acquires from
  'acquire' with the band and trim it had (from 'init' if it stopped during calibration).
- Override (OVR = 1): no calibration; the pump is on from the release of rst_ni, band and trim
  from BAND_TRIM; lock detection runs.
- Tracking: in run while locked and TRK_EN, the logic steps ftrim by one toward the window's middle
  when a comparator reports vctrl past its tap (trk_hi, vctrl above vth: up; trk_lo, vctrl below
  vtl: down), at most once every TRK_PERIOD cycles, each step dithered over 2^TRK_RAMP cycles. A
  stopped reference freezes the code, and the re-acquisition that follows keeps it.
  In this release the comparators are not in the analog top and the ring has no fine-trim input
  (section 11), so trk_hi and trk_lo stay low and the code stays at 64.
- Monitor: armed at the first lock; the frequency flag compares the sliding 256-cycle sum with
  256 P every 32 cycles (threshold FERR_THRESH).

## 8. Electrical characteristics

Conditions are as in section 5, at N = 28 (7.0 GHz) unless the condition says otherwise. min and
max are the least and the greatest figure over the corners (and temperature ends) at which the row
was run. typ is the tt figure (both tt temperature ends where the row runs at both). A row run at
one corner other than tt shows its figure on its limit's side. The sources are **schematic** (a
transistor bench of the blocks, estimated wire loads), **model** (the event-driven loop model on
parameters measured on the schematic at the same corner), **RTL** (the logic's bench) and
**flow** (the logic's routed layout). Every figure of the table comes from run CI-e9ef96a
(section 10).

| parameter | condition | min | typ | max | unit | limit | source | run |
|---|---|---|---|---|---|---|---|---|
| range_low: lowest output frequency reached | band 15, vctrl 0.28 vdd; every corner at -40 and 125 C | 1.402 (ss 125 C) | 2.474 (-40 C), 2.097 (125 C) | 3.680 (ff -40 C) | GHz | <= 4.0 | schematic | CI-e9ef96a |
| range_high: highest output frequency reached | band 0, vctrl 0.68 vdd; every corner at -40 and 125 C | 8.192 (ss 125 C) | 13.14 (-40 C), 11.38 (125 C) | 17.90 (ff -40 C) | GHz | >= 7.0 | schematic | CI-e9ef96a |
| band_overlap: least overlap of adjacent bands | share of the smaller span over 0.28..0.68 vdd; every corner at -40 and 125 C | 38.75 (ss -40 C) | 46.02 (-40 C), 53.95 (125 C) | 58.91 (ff 125 C) | % | >= 20 | schematic | CI-e9ef96a |
| bandwidth_low: least closed-loop -3 dB bandwidth | N = 16..28 after calibration and trim | 10.66 (ff) | 11.95 | 11.95 (tt) | MHz | >= 8 | model | CI-e9ef96a |
| bandwidth_high: greatest closed-loop -3 dB bandwidth | N = 16..28 after calibration and trim | 12.78 (ss) | 13.18 | 13.79 (ff) | MHz | <= 16 | model | CI-e9ef96a |
| peaking: greatest closed-loop peaking | N = 16..28 after calibration and trim | 1.17 (ss) | 1.32 | 1.72 (ff) | dB | <= 2 | model | CI-e9ef96a |
| cold_start: reset released to lock flag | N = 28, ss | | | 4.33 | us | <= 5 | model | CI-e9ef96a |
| jitter: integrated random jitter, an estimate | 1 to 125 MHz, 7.0 GHz, ss; from .noise and the ring's impulse sensitivity (ngspice has no periodic noise analysis) | | | 1.42 | ps rms | <= 5 | model | CI-e9ef96a |
| jitter_stretch | as jitter (stretch goal) | | | 1.42 | ps rms | <= 4 (stretch) | model | CI-e9ef96a |
| monitor_accuracy: worst error of the frequency read | 256 reference cycles, N = 16..28 | 0.071 (tt, ss) | 0.071 | 0.074 (ff) | % | <= 0.25 | model | CI-e9ef96a |
| monitor_dead_ref: last reference edge to the stopped-reference flag | every corner | 13 | 13 | 13 | fb cycles | <= 16 | model | CI-e9ef96a |
| monitor_freq_flag: 1% frequency error to its flag | begun at any point of a counting window; every corner | 185 | 185 | 185 | ref cycles | <= 256 | model | CI-e9ef96a |
| monitor_no_false_flag: flags while locked with no error | every N, every corner | 0 | 0 | 0 | flags | 0 | model | CI-e9ef96a |
| monitor_front_count: Gray count read wrong by the reference domain | ring at band 0, window top, whole divider at N = 27, 8 reference cycles | 0 | 0 | 0 | counts | 0 | schematic | CI-e9ef96a |
| monitor_front_sign: early/late decisions of the wrong sign | fb at -20, -10, +10, +20 ps | 0 | 0 | 0 | decisions | 0 | schematic | CI-e9ef96a |
| static_phase_error: worst static phase error before trim | 20 fixed-seed mismatch samples, vctrl 0.28, 0.48, 0.68 vdd | 5.77 (ff) | 5.89 | 6.16 (ss) | ps | <= 12 | schematic | CI-e9ef96a |
| lock_tt: largest phase error over the last 8 of 48 cycles | N = 28, tt, from the calibrated band and trim, preset vctrl, 10 degree step | | 6.75 | | ps | <= 20 | schematic (whole loop) | CI-e9ef96a |
| lock_corners: the same at every corner | as lock_tt | 5.71 (ff) | 6.75 | 7.36 (ss) | ps | <= 20 | schematic (whole loop) | CI-e9ef96a |
| ref_spur: reference spur, last 16 of 48 cycles | 7.0 GHz, ss (tt and ff for information) | -60.1 (ss) | -57.7 | -56.6 (ff) | dBc | <= -32 at ss | schematic (whole loop) | CI-e9ef96a |
| power: supply power of every transistor block in lock | 7.0 GHz, tt (ss and ff for information); logic not included | 2.16 (ss) | 3.31 | 4.89 (ff) | mW | <= 12 at tt | schematic (whole loop) | CI-e9ef96a |
| model_settling: model against transistors, settling time | phase step of 10 degrees, N = 28 | 4.87 (ff) | 6.78 | 11.88 (ss) | % | <= 20 | model against the whole loop | CI-e9ef96a |
| model_peak_error: model against transistors, peak error | as model_settling | 5.38 (ff) | 6.64 | 8.61 (ss) | % | <= 20 | model against the whole loop | CI-e9ef96a |
| logic_bench: failures of the self-checking bench | closed around the model, with a case where calibration can't succeed | | 0 | | failures | 0 | RTL | CI-e9ef96a |
| logic_cases: cases the bench ran | | | 43 | | cases | >= 10 | RTL | CI-e9ef96a |
| logic_reset: output bits unknown after reset | Icarus | | 0 | | bits | 0 | RTL | CI-e9ef96a |
| flow_setup: worst setup slack of the routed logic | slow and fast corners, 5% derate, ref 250 MHz, fb 1.2 GHz | | 0.094 (slow) | | ns | >= 0 | layout of the logic (flow) | CI-e9ef96a |
| flow_hold: worst hold slack of the routed logic | slow and fast corners, 5% derate | | 0.018 (fast) | | ns | >= 0 | layout of the logic (flow) | CI-e9ef96a |
| flow_violations: routing, placement and DRC violations | DRC, antenna, unrouted, max slew, cap, fanout | | 0 | | violations | 0 | layout of the logic (flow) | CI-e9ef96a |
| duty_stretch: output duty cycle's distance from 50% | 7 GHz, 20 fixed-seed mismatch samples (stretch) | 1.11 (ff) | 1.48 | 1.48 (tt) | % | <= 3 (stretch) | schematic | CI-e9ef96a |
| area: estimated active and capacitor area | reported, never binding | | 4214 | | um2 | reported | model (from the netlist) | CI-e9ef96a |
| force_settle (own row): force path settle after the largest step | vctrl and vcp within 1 mV, vlo to vhi | 61 (ff) | 84 | 113 (ss) | ref cycles | <= 120 | schematic | CI-e9ef96a |
| div_count (own row): divider periods miscounted | N = 16, 19, 27, 28 from 2.5 GHz to 1.25x the ring's top; the real ring at vctrl = vdd in band 0 and the bands for N = 16, 28; every corner at -40 and 125 C | 0 | 0 | 0 | periods | 0 | schematic | CI-e9ef96a |
| div_margin (own row): input frequency counted right over the ring's top | tested at 1.1x and 1.25x the ring's top (band 0, vctrl = vdd); every corner at -40 and 125 C | 25 | 25 | 25 | % | >= 10 | schematic | CI-e9ef96a |
| static_pe_3sigma (own row, design review M9): abs(mean) + 3 sigma of the static phase error | 20 fixed-seed mismatch samples, the worst of vctrl 0.28, 0.48, 0.68 vdd | 6.67 (ff) | 7.27 | 8.08 (ss) | ps | <= 12 | schematic | CI-e9ef96a |
| bandwidth_low_icp_lo / _hi (own rows, M1): least bandwidth with the pump table of the lowest / highest-Icp seed | N = 16..28 after calibration and trim; seeds' Icp by DC runs | 10.19 / 10.86 (ff) | 11.52 / 12.14 | | MHz | >= 8 | model | CI-e9ef96a |
| bandwidth_high_icp_lo / _hi (own rows, M1): greatest bandwidth, same seeds | as above | | 12.66 / 13.38 | 13.14 / 14.04 (ff) | MHz | <= 16 | model | CI-e9ef96a |
| peaking_icp_lo / _hi (own rows, M1): greatest peaking, same seeds | as above | | 1.35 / 1.31 | 1.76 / 1.70 (ff) | dB | <= 2 | model | CI-e9ef96a |
| trk_cmp_offset (own row): abs(mean) + 3 sigma of the tracking comparator's threshold | 20 fixed-seed mismatch samples; every corner at -40 and 125 C; the comparator is not in the analog top in this release | 11.44 (ss -40 C) | 11.57 (-40 C), 16.17 (125 C) | 17.69 (ff 125 C) | mV | <= 20 | schematic | CI-e9ef96a |
| trk_cmp_kick (own row): peak-to-peak kick on vctrl of both tracking comparators | loop filter as load, vctrl 0.38, 0.48, 0.58 vdd; every corner at -40 and 125 C | 0.016 (ss -40 C) | 0.026 (-40 C), 0.050 (125 C) | 0.088 (ff 125 C) | mV | <= 0.2 | schematic | CI-e9ef96a |

The logic's routed layout in the same run has 5453 cells and 664 um2 of standard cells, and draws
0.67 mW at 250 MHz with OpenSTA's default activity (flow, CI-e9ef96a). This is above the plan's
0.5 mW budget for the logic. With the transistor blocks' 3.31 mW at tt (schematic) the IP draws
about 3.98 mW, against the 12 mW of the power row.

Jitter by source (model, ss, run CI-e9ef96a, an estimate): ring_bias 0.88, Rp 0.84, ring 0.69,
pump 0.28, bias_gen 0.05, reference 0.04 and divider 0.02 ps rms, 1.42 ps as their root sum of
squares. The closed loop's phase noise at 7.0 GHz reads -101.2, -100.3 and -123.7 dBc/Hz at 1, 10
and 100 MHz, and the free-running ring -82.5 dBc/Hz at 1 MHz. Not in the estimate are the
divider's gates before the fb driver, the PFD's flops and the external reference's own noise.

The detector's slope (the pump current that the loop sees) is 54.7 / 44.8 / 68.0 uA at
tt / ss / ff, and it spreads by 1.29 / 1.00 / 1.69% (sigma, 20 seeds; pfdcp bench, schematic, run
CI-e9ef96a).

### Ring VCO tuning (tuning bench, schematic)

Each corner is run at its own supply and temperature. The bench measures the output frequency of
every band at nine control voltages from 0.28 to 0.68 vdd (plots in section 9).

| corner | band 15 at 0.28 vdd | band 0 at 0.68 vdd | bands holding 4.0 GHz | bands holding 7.0 GHz | local Kvco over vlo..vhi: band 15; band 0 | run |
|---|---|---|---|---|---|---|
| tt 0.70 V 25 C | 2.280 GHz | 12.28 GHz | 7, 8, 9, 10 | 2, 3, 4 | 2.78..3.20; 10.5..12.1 GHz/V | TU-tt |
| ss 0.665 V 125 C | 1.402 GHz | 8.200 GHz | 3, 4, 5 | 0 | 1.93..2.22; 7.79..9.07 GHz/V | TU-ss |
| ff 0.735 V -40 C | 3.680 GHz | 18.00 GHz | 14, 15 | 6, 7, 8, 9 | 3.94..4.91; 13.8..16.9 GHz/V | TU-ff |

The local Kvco is the slope between adjacent points from 0.33 to 0.63 vdd (plots/tuning.awk's
kvco_cal). At ss 125 C only band 0 holds 7.0 GHz inside the pump's window, because band 1 reaches
6.957 GHz at 0.68 vdd. Calibration picks band 0 there and locks at vctrl = 0.306 V, inside the
window (loop and logic benches, run CI-e9ef96a). At tt and ff, and for 4.0 GHz at ss, at least two
bands hold each frequency.

The osc bench (range rows above, run CI-e9ef96a) measures the same ring at the temperature ends.
At ss 125 C it gives 1.402 and 8.192 GHz, and at ff -40 C 3.680 and 17.90 GHz, within 0.6% of the
tuning runs. Its tt figures at -40 and 125 C bracket the 25 C ones above.

### Doubled wire loads and the crossings

`make wireloads` repeats the slow-corner benches with every wire load doubled (wlf = 2), which
stands in for the layout's wires on ASAP7. `make crossings` runs each block's shortest bench at
ss -40 C, at ff 125 C with 0.665 V, and with the passives at the end opposite to the process.
Both were run on c2c4139 (runs WL and XR, schematic, and model for the model rows), and every row
was met in every case. The rows nearest their limits read as follows.

| row | wlf = 1 | wlf = 2 | worst of the four crossings |
|---|---|---|---|
| range_high / band_overlap | 8.199 GHz / 38.66% | 8.129 GHz / 39.45% | 9.210 GHz (ss, passives fast) / 38.66% (ss -40 C) |
| static_phase_error / static_pe_3sigma | 6.16 / 8.09 ps | 6.26 / 9.87 ps | 7.31 / 8.76 ps (ss -40 C) |
| bandwidth_low / bandwidth_high / peaking | 11.08 / 12.78 MHz / 1.167 dB | 11.52 / 12.75 MHz / 1.143 dB | not run |
| force settle (cycles, the sequencer waits 120) | 113 | 113 | 114 (ss -40 C) |

c2c4139 predates bias_gen's two tracking taps (vtl and vth with their wire loads, 9145e88) and
the tracking comparator, which is not in the top. Neither make target has been run since.

## 9. Plots

Each plot is drawn by gnuplot (plots/*.gp) from a run's output, and its title names the run.
`make plots` (bench/plots.mk) remakes them from the run folders it is given.

The three tuning runs below were made on 06fedc6 (tt, and the ss deck) and a51c52a (ff). Since
then the files that the tuning bench reads (blocks/ring_stage.sp, ring_bias.sp, out_buffer.sp,
vco.sp and bench/tuning.sp) have changed in comments only: ring_stage.sp's opening lines
(f225d40) and one comment line of bench/tuning.sp (425d944). The curves therefore show the ring
of this release. The runs start the bank's plates at their running level.

**Tuning curves of all 16 bands, tt 0.70 V 25 C** (schematic, run TU-tt). The upper panel shows
the output frequency against vctrl/vdd over the pump's window 0.28..0.68 vdd, and the lower panel
the local gain between adjacent points. The dotted lines mark 4.0 and 7.0 GHz. Band 0 runs from
9.19 to 12.28 GHz and band 15 from 2.280 to 3.092 GHz.

![Tuning curves, tt](plots/tuning_tt.png)

**Tuning curves, ss 0.665 V 125 C** (schematic, run TU-ss). Band 0 runs from 6.01 to 8.20 GHz
and band 15 from 1.402 to 1.939 GHz. Band 1 stops at 6.957 GHz, just under the 7.0 GHz line.

![Tuning curves, ss](plots/tuning_ss.png)

**Tuning curves, ff 0.735 V -40 C** (schematic, run TU-ff). Band 0 runs from 13.63 to 18.00 GHz
and band 15 from 3.680 to 4.941 GHz.

![Tuning curves, ff](plots/tuning_ff.png)

**Lock transient at tt, ss and ff** (loop bench, N = 28, run CI-e9ef96a; drawn by `make
plots-lock`). The plots show the phase error at the detector against reference cycles after a
10 degree step. The whole loop runs on transistors with the logic co-simulated ('transistors'),
and the model runs from the same phase error and ring frequency ('model'). Both start from the
band and trim that calibration found (band 3 at tt, band 0 at ss, band 7 at ff, trim 9 at every
corner; the loop bench took calibration's block measurements from the committed parameter files)
and from a preset control voltage. The error falls from about 110 ps through zero near cycle 9 and
undershoots to -16 / -13 / -18 ps near cycle 17 (tt / ss / ff). Over the last 8 cycles it stays
within 6.75 / 7.36 / 5.71 ps. The model agrees within 6.78 / 11.88 / 4.87% on settling time and
6.64 / 8.61 / 5.38% on peak error. The lock flag needs three good 32-cycle counts after the
release, so it does not rise in these 48 cycles. In the logic bench's cold starts it rose 96 or
128 cycles after the release (RTL on the model, run CI-e9ef96a).

![Lock transient at tt: transistors and model](plots/lock_tt.png)

![Lock transient at ss: transistors and model](plots/lock_ss.png)

![Lock transient at ff: transistors and model](plots/lock_ff.png)

**Phase noise by source, ss 0.665 V 125 C** (model bench, run CI-e9ef96a, 2026-12-23 04:03 UTC;
an estimate; drawn by `make plots-phase-noise`). Closed loop at 7 GHz, N = 28, band 0 and trim 9.
ring_bias and Rp lead up to about 20 MHz. Above it ring_bias leads, with the ring about 2 dB
under it and Rp falling away. The pump lies 7 to 10 dB under the leaders below 10 MHz, and
bias_gen, the reference buffer and the fb driver lie 25 dB or more under the total. The total
reads -101.2 dBc/Hz at 1 MHz and -123.7 dBc/Hz at 100 MHz.

![Phase noise by source, ss](plots/phase_noise_ss_model.png)

**Cold start, ss, N = 28** (model, run CS-ss). The plot shows the ring frequency, the control
voltage and the band code from power-up to lock, and the dotted line marks the lock flag's rise.
The band search steps down from band 8 to band 0, the Kvco count forces vlo and vhi, and the loop
is released at about 3.8 us. The cold start takes 4.33 us from the release of reset to the lock
flag (section 8, model, run CI-e9ef96a).

![Cold start, ss](plots/cold_start_ss_model.png)

**Layout of the logic** (flow, run CI-e9ef96a). The PNG shows balro_ctrl routed on asap7 with
5453 cells and 664 um2 of standard cells, setup slack 0.094 ns, hold slack 0.018 ns and no
violation. It was drawn by `make flow-png` from that run's routed GDS.

![Routed logic](plots/layout_balro_ctrl.png)

## 10. Runs

The figures can be remade from a checkout. `make loop CORNER=ss N=28` runs the whole loop on
transistors with the logic co-simulated, `make blocks CORNER=ff` runs the block benches and writes
the model's parameter file, and `make model CORNER=ff` runs the loop model around the Verilated
logic. `make wireloads` and `make crossings` give the margins of section 8, `make ramp CORNER=ss`
the temperature ramp, `make plots` the plots of section 9, and `make signoff` runs what CI runs.

| key | run |
|---|---|
| CI-e9ef96a | CI run of e9ef96a: `.ci/run` on a clean clone, alone on the 8-core machine, 2026-12-23 03:42..05:28 UTC (`signoff run signoff/balro.toml -j 8`). make test passed. SIGNOFF PASS, spec 39 of 39 items (4,343 s), faults 4 of 4 (1,744 s). The sign-off took 6,089 s wall and 28,504 CPU s, 425.4 units of the reference deck (67 CPU s in that run). The loop bench took calibration's block measurements from the committed parameter files (tests/cases, made by the blocks bench on 2314fb9). The blocks and the RTL have not changed since e9ef96a. Every figure of the parameter table comes from it |
| REL-cb972d3 | `signoff run signoff/balro.toml --release -j 8` on a clean clone of cb972d3, 2026-12-23 08:01..09:23 UTC, alone on the 8-core machine: SIGNOFF PASS, exit 0, spec 39 of 39 items, faults 4 of 4, 4,838 s wall, 22,450 CPU s. Its table of figures equals CI-e9ef96a's value for value (the model bench's ring group and the loop bench's calibration came from the committed parameter files, made on the same blocks) |
| TU-tt | `signoff sim signoff/balro.toml tuning --corner tt` on 06fedc6, 2026-12-22 18:34..18:59 UTC, schematic, 16 bands x 9 points |
| TU-ss | the tuning bench's ss deck as `signoff sim signoff/balro.toml tuning --corner ss` wrote it on 06fedc6, run by hand with ngspice, 2026-12-22 19:28..20:00 UTC, schematic. It was run by hand because the bench's 30-minute limit would have stopped it |
| TU-ff | `signoff sim signoff/balro.toml tuning --corner ff` on a51c52a, 2026-12-22 20:02..20:25 UTC, schematic |
| CS-ss | `make plots-cold-start` (balro_model calibrate at N = 28 built from 4ff7410), 2026-12-23 08:00 UTC, model, on tests/cases/params_ss.txt, which the blocks bench made on cfb2397 with the ring group's change to bench/measure.sh then uncommitted (the file says cfb2397-dirty), 2026-12-23 07:30 UTC. Its value lines equal those of the file made on 2314fb9 that CI-e9ef96a's loop bench used |
| WL | `make wireloads` (osc, div, pfdcp, monfe and model at ss with wlf = 1 and 2) on c2c4139, 2026-12-22 18:03..20:40 UTC, schematic and model; the run records, section "Wire loads (make wireloads) and the crossings (make crossings)" |
| XR | `make crossings` on c2c4139 in two halves side by side, 2026-12-22 18:03..20:25 UTC, schematic; the same section of the run records |
| RA-ss, RA-ff | `make ramp CORNER=ss` and `make ramp CORNER=ff` (the model's temperature ramp on the committed parameter files of 2314fb9), 2026-12-23 from 03:15 UTC, model |
| FT-3 | the third fine-trim attempt (branch h-ring3), hand decks of the ring at ss -40 C, ss 125 C and ff -40 C, 2026-12-23 01:47..03:41 UTC, schematic; the note "ring: fine trim of the stage current, third attempt (slices for every bit)" |

## 11. Open items

These items stand in signoff/pending, and CI prints them. Every row of the specification and every
own row is met in run CI-e9ef96a, and the release run REL-cb972d3 reads SIGNOFF PASS with the same
figures. The project cuts no release while the items below are open.

- **ssc-mode**: the spread-spectrum mode with its depth monitor, the specification's later work,
  is not built.

- **fine-trim**: the ring has no fine trim (ft0..ft6) yet. Three attempts have been recorded, and
  each missed one of its reach, gain or step targets. The third comes closest (run FT-3). At
  ss -40 C it holds code 64 within 1% of the ring of this release and Kvco/f within 4.8% at band 0
  and 1.3% at band 15, but it reaches only +18.6% at band 0's window top and +20.2% at its bottom
  against the +21% needed, and its step 31 to 32 is +0.52% against at most 0.5%. At ss 125 C and
  ff -40 C its Kvco/f at band 0 moves by up to +9.0 / -8.1% (limit 5%), and at ff -40 C code 64
  lies 2.93% off at band 0's window bottom. Its ring deck costs 4.7 times the CPU of the ring of
  this release.
- **temp-tracking**: there are no temperature ramp rows yet, because they need the fine trim.
  Without tracking, a part calibrated at one temperature end and taken to the other can leave the
  pump's window at every corner, tt included. At ss, N = 28, vctrl reaches 0.173 V at -40 C after
  calibration at 125 C (window bottom 0.186 V) and 0.461 V at 125 C after calibration at -40 C
  (window top 0.452 V) (run RA-ss). At ff, N = 22, the far end peaks at 2.001 dB with the trim
  unchanged, over the peaking row's 2 dB (run RA-ff). A supply that moves across its range after
  calibration does the same: at ff, -40 C, a part calibrated at 0.735 V and run at 0.665 V cannot
  reach 5.5 or 7.0 GHz in its held band inside the window (failing; both cases from issue 29's runs:
  codes from the RTL's cold start around the model, the ring on transistors, schematic, at the new
  condition; docs/notes/held-codes-supply-temperature.md). The tracking comparator is designed and
  meets its rows (trk_cmp_offset, trk_cmp_kick, run CI-e9ef96a), and the logic's tracker is in the
  IP. The comparators join the analog top together with the ring's fine trim. Until then trk_hi and
  trk_lo are low and the code on ftrim_o has no effect, so a part whose supply or temperature takes
  vctrl out of the window can lose lock; it then re-acquires by itself, the last attempt a whole
  cold start (section 7). The model's ramp and the ring table at the other temperature end are left
  out of the sign-off until the ramp rows come in, and `make ramp` runs them.
- **ci-time**: the sign-off's CPU must stay within 11,000 s at the machine speed of 2026-12-22,
  which is 159.4 units of the reference deck (design review P5). Run CI-e9ef96a cost 425.4 units
  (28,504 CPU s), and the CI run of b3f4766 (2026-12-23, after the model bench's ring group moved
  to the committed parameter files) 595.0 units at a faster reference (26,773 CPU s), so the
  budget is not met. The whole loop's transient at three corners and the flow's two runs alone
  cost about the whole budget (README, CI).
