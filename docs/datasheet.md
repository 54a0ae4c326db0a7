# Balro: 4.0 to 7.0 GHz integer-N clock multiplier with frequency and phase monitor (ASAP7)

*Datasheet, draft of 2026-12-22. Pre-layout: every analog figure comes from the schematic (with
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
  at least 36% overlap between adjacent bands at every corner and temperature end (schematic,
  run CI-6952cbe).
- Three-state PFD of two resettable flops (own transistor flops), charge pump copied from one
  reference through replica mirrors, Icp = Iu (8 + trim) with a 4-bit trim; passive second-order
  filter (Rp 3 kOhm, Cp 36.5 pF, C2 1.48 pF).
- Start-up calibration in logic: binary band search by counting, Kvco count between two forced
  control voltages, pump trim that holds the loop gain (bandwidth 10.85 to 13.26 MHz over N and
  the three corners, model, run CI-c69a30e).
- Cold start from reset to lock flag 4.33 us at N = 28, slow corner (model, run CI-c69a30e).
- Automatic re-acquisition after a loss of lock, with a status bit and a count (RTL).
- Monitor: output frequency over 256 reference cycles (worst error 0.074%, model, run CI-6952cbe),
  early-minus-late phase count over 256 cycles, a 1% frequency-error flag (185 cycles), a
  stopped-reference flag within 13 divider cycles (model, run CI-6952cbe); prescaler-rate Gray counter and
  early/late sampler on transistors.
- Override strap and register: band and trim from pins or a register, no calibration.
- 16-bit register port of eleven registers; straps set N, band, trim and override at reset.
- Estimated random jitter 1.45 ps rms (1 to 125 MHz, 7 GHz, slow corner; an estimate from .noise
  and the ring's impulse sensitivity, model, run CI-c69a30e).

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
the ports of `balro_ctrl`, on the same supply (routed on asap7: F-1).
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
N 16 to 28. The benches feed the reference through 1 kOhm with 20 ps edges. Resistors and
capacitors are ideal elements scaled by rfac and cfac (the kit has none).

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
| 11 | TRK | [6:0] fine-trim code: a read gives the code on ft6..ft0, a write sets the override code; [7] TRK_EN, tracking enabled; [8] TRK_OVR, the pins carry the written code (the tracker resumes from it when TRK_OVR is cleared); [11:9] TRK_RAMP, log2 of the reference cycles over which one step is dithered from the old code to the new one (0: a raw step) | 0x0EC0 (code 64, TRK_EN = 1, TRK_OVR = 0, TRK_RAMP = 7) | R/W |
| 12 | TRK_PERIOD | [15:0] least reference cycles between two tracking steps, counted from lock | 1024 (0x0400, provisional) | R/W |

## 7. Calibration and lock sequence

As written in the RTL, at the register defaults
(SETTLE = 120, band-search counts of 32 cycles after a settle of 4, Kvco counts of 128), counted
in reference cycles (4 ns) from the release of rst_ni. The cycles at which the states are entered
are those the logic bench prints for its cold-start cases (run CI-6952cbe: init 1, band 123, kvco 316,
acq 833, run 954, lock 1050 or 1082).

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
spoiled count; section 8, cold_start). A failed calibration still goes on to acquire and run with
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

Conditions as in section 5, N = 28 (7.0 GHz) unless the condition says otherwise. min and max are
the least and the greatest figure over the corners (and temperature ends) that the row was run at;
typ is the tt figure (both tt temperature ends where the row runs at both). A row run at one
corner other than tt shows its figure on its limit's side. Source: **schematic** (a transistor
bench of the blocks, estimated wire loads), **model** (the event-driven loop model on parameters
measured on the schematic at the same corner), **RTL** (the logic's bench) or **flow** (the
logic's routed layout). The run keys are in section 10.

| parameter | condition | min | typ | max | unit | limit | source | run |
|---|---|---|---|---|---|---|---|---|
| range_low: lowest output frequency reached | band 15, vctrl 0.28 vdd; every corner at -40 and 125 C | 1.402 (ss 125 C) | 2.475 (-40 C), 2.098 (125 C) | 3.680 (ff -40 C) | GHz | <= 4.0 | schematic | CI-c69a30e |
| range_high: highest output frequency reached | band 0, vctrl 0.68 vdd; every corner at -40 and 125 C | 8.199 (ss 125 C) | 13.17 (-40 C), 11.40 (125 C) | 17.97 (ff -40 C) | GHz | >= 7.0 | schematic | CI-c69a30e |
| band_overlap: least overlap of adjacent bands | share of the smaller span over 0.28..0.68 vdd; every corner at -40 and 125 C | 38.65 (ss -40 C) | 45.95 (-40 C), 53.91 (125 C) | 58.87 (ff 125 C) | % | >= 20 | schematic | CI-c69a30e |
| bandwidth_low: least closed-loop -3 dB bandwidth | N = 16..28 after calibration and trim | 10.85 (ff) | 12.20 | 12.20 (tt) | MHz | >= 8 | model | CI-c69a30e |
| bandwidth_high: greatest closed-loop -3 dB bandwidth | N = 16..28 after calibration and trim | 12.84 (ss) | 13.26 | 13.26 (tt) | MHz | <= 16 | model | CI-c69a30e |
| peaking: greatest closed-loop peaking | N = 16..28 after calibration and trim | 1.28 (ss) | 1.43 | 1.85 (ff) | dB | <= 2 | model | CI-c69a30e |
| cold_start: reset released to lock flag | N = 28, ss | | | 4.33 | us | <= 5 | model | CI-c69a30e |
| jitter: integrated random jitter, an estimate | 1 to 125 MHz, 7.0 GHz, ss; from .noise and the ring's impulse sensitivity (ngspice has no periodic noise analysis) | | | 1.45 | ps rms | <= 5 | model | CI-c69a30e |
| jitter_stretch | as jitter (stretch goal) | | | 1.45 | ps rms | <= 4 (stretch) | model | CI-c69a30e |
| monitor_accuracy: worst error of the frequency read | 256 reference cycles, N = 16..28 | 0.071 (tt, ss) | 0.071 | 0.074 (ff) | % | <= 0.25 | model | CI-c69a30e |
| monitor_dead_ref: last reference edge to the stopped-reference flag | every corner | 13 | 13 | 13 | fb cycles | <= 16 | model | CI-c69a30e |
| monitor_freq_flag: 1% frequency error to its flag | begun at any point of a counting window; every corner | 185 | 185 | 185 | ref cycles | <= 256 | model | CI-c69a30e |
| monitor_no_false_flag: flags while locked with no error | every N, every corner | 0 | 0 | 0 | flags | 0 | model | CI-c69a30e |
| monitor_front_count: Gray count read wrong by the reference domain | ring at band 0, window top, whole divider at N = 27, 8 reference cycles | 0 | 0 | 0 | counts | 0 | schematic | CI-c69a30e |
| monitor_front_sign: early/late decisions of the wrong sign | fb at -20, -10, +10, +20 ps | 0 | 0 | 0 | decisions | 0 | schematic | CI-c69a30e |
| static_phase_error: worst static phase error before trim | 20 fixed-seed mismatch samples, vctrl 0.28, 0.48, 0.68 vdd | 5.70 (ff) | 5.94 | 6.20 (ss) | ps | <= 12 | schematic | CI-c69a30e |
| lock_tt: largest phase error over the last 8 of 48 cycles | N = 28, tt, from the calibrated band and trim, preset vctrl, 10 degree step | | 6.60 | | ps | <= 20 | schematic (whole loop) | CI-c69a30e |
| lock_corners: the same at every corner | as lock_tt | 5.25 (ff) | 6.60 | 7.78 (ss) | ps | <= 20 | schematic (whole loop) | CI-c69a30e |
| ref_spur: reference spur, last 16 of 48 cycles | 7.0 GHz, ss (tt and ff for information) | -61.2 (ss) | -59.4 | -58.4 (ff) | dBc | <= -32 at ss | schematic (whole loop) | CI-c69a30e |
| power: supply power of every transistor block in lock | 7.0 GHz, tt (ss and ff for information); logic not included | 2.16 (ss) | 3.31 | 4.89 (ff) | mW | <= 12 at tt | schematic (whole loop) | CI-c69a30e |
| model_settling: model against transistors, settling time | phase step of 10 degrees, N = 28 | 5.89 (tt) | 5.89 | 8.88 (ss) | % | <= 20 | model against the whole loop | CI-c69a30e |
| model_peak_error: model against transistors, peak error | as model_settling | 4.86 (tt) | 4.86 | 7.05 (ss) | % | <= 20 | model against the whole loop | CI-c69a30e |
| logic_bench: failures of the self-checking bench | closed around the model, with a case where calibration can't succeed | | 0 | | failures | 0 | RTL | CI-c69a30e |
| logic_cases: cases the bench ran | | | 33 | | cases | >= 10 | RTL | CI-c69a30e |
| logic_reset: output bits unknown after reset | Icarus | | 0 | | bits | 0 | RTL | CI-c69a30e |
| flow_setup: worst setup slack of the routed logic | slow and fast corners, 5% derate, ref 250 MHz, fb 1.2 GHz | | 0.094 | | ns | >= 0 | layout of the logic (flow) | CI-c69a30e |
| flow_hold: worst hold slack of the routed logic | slow and fast corners, 5% derate | | 0.019 | | ns | >= 0 | layout of the logic (flow) | CI-c69a30e |
| flow_violations: routing, placement and DRC violations | DRC, antenna, unrouted, max slew, cap, fanout | | 0 | | violations | 0 | layout of the logic (flow) | CI-c69a30e |
| duty_stretch: output duty cycle's distance from 50% | 7 GHz, 20 fixed-seed mismatch samples (stretch) | 1.11 (ff) | 1.48 | 1.41 (ss) | % | <= 3 (stretch) | schematic | CI-c69a30e |
| area: estimated active and capacitor area | reported, never binding | | 4070 | | um2 | reported | model (from the netlist) | CI-c69a30e |
| force_settle (own row): force path settle after the largest step | vctrl and vcp within 1 mV, vlo to vhi | 59 (ff) | 81 | 109 (ss) | ref cycles | <= 120 | schematic | CI-c69a30e |
| div_count (own row): divider periods miscounted | N = 16, 19, 27, 28 from 2.5 GHz to 1.25x the ring's top; the real ring at vctrl = vdd in band 0 and the bands for N = 16, 28; every corner at -40 and 125 C | 0 | 0 | 0 | periods | 0 | schematic | CI-c69a30e |
| div_margin (own row): input frequency counted right over the ring's top | tested at 1.1x and 1.25x the ring's top (band 0, vctrl = vdd); every corner at -40 and 125 C | 25 | 25 | 25 | % | >= 10 | schematic | CI-c69a30e |
| static_pe_3sigma (own row, design review M9): abs(mean) + 3 sigma of the static phase error | 20 fixed-seed mismatch samples, the worst of vctrl 0.28, 0.48, 0.68 vdd | 6.75 (ff) | 7.30 | 8.12 (ss) | ps | <= 12 | schematic | CI-c69a30e |
| bandwidth_low_icp_lo / _hi (own rows, M1): least bandwidth with the pump table of the lowest / highest-Icp seed | N = 16..28 after calibration and trim; seeds' Icp by DC runs | 10.37 / 11.05 (ff) | 11.73 / 12.41 | | MHz | >= 8 | model | CI-c69a30e |
| bandwidth_high_icp_lo / _hi (own rows, M1): greatest bandwidth, same seeds | as above | | 12.76 / 13.46 | 12.76 / 13.46 (tt) | MHz | <= 16 | model | CI-c69a30e |
| peaking_icp_lo / _hi (own rows, M1): greatest peaking, same seeds | as above | | | 1.90 / 1.83 (ff) | dB | <= 2 | model | CI-c69a30e |

Jitter by source (model, ss, run CI-6952cbe, the total 1.51 ps then; 1.45 ps in CI-c69a30e after the blocks' changes, shares not rerun; an estimate): ring_bias 0.94, Rp 0.86, ring 0.73, pump 0.33,
bias_gen 0.09, reference 0.04, divider 0.02 ps rms (root sum of squares 1.51 ps); not in it: the
divider's gates before the fb driver, the PFD's flops, the external reference's own noise.

### Ring VCO tuning (tuning bench, schematic)

Per corner at its own supply and temperature: the output frequency of every band at nine control
voltages 0.28..0.68 vdd (plots in section 9).

| corner | band 15 at 0.28 vdd | band 0 at 0.68 vdd | bands holding 4.0 GHz | bands holding 7.0 GHz | local Kvco over vlo..vhi: band 15; band 0 | run |
|---|---|---|---|---|---|---|
| tt 0.70 V 25 C | 2.280 GHz | 12.54 GHz | 7, 8, 9, 10 | 2, 3, 4 | 2.78..3.20; 10.6..12.3 GHz/V | T-tt |
| ss 0.665 V 125 C | 1.402 GHz | 8.410 GHz | 3, 4, 5 | 0, 1 | 1.93..2.22; 7.92..9.22 GHz/V | T-ss |
| ff 0.735 V -40 C | 3.680 GHz | 18.31 GHz | 14, 15 | 6, 7, 8, 9 | 3.94..4.91; 14.0..17.1 GHz/V | T-ff |

The local Kvco is the slope between adjacent points from 0.33 to 0.63 vdd (plots/tuning.awk's
kvco_cal). The osc bench (section 8, range rows, run CI-6952cbe) measures the same ring at the temperature
ends: at ss 125 C it gives the same two frequencies (1.402 and 8.409 GHz), at ff -40 C 3.680 and
18.28 GHz (18.31 here), and at tt its -40 and 125 C figures bracket the 25 C ones above. Every
corner covers 4.0 and 7.0 GHz in at least two bands.
The T runs predate the start of the bank's plates at their running level
(docs/notes/osc-bench-early-window.md): their fastest bands' tops read up to 2.6% high, and the
plots in section 9 carry the same start. The range rows of the table above come from the osc
bench with the plates started.

## 9. Plots

Each plot is drawn by gnuplot (plots/*.gp) from a run's output, and its title names the run;
`make plots` (bench/plots.mk) remakes them from the run folders it is given.

**Tuning curves of all 16 bands, tt 0.70 V 25 C** (schematic, `signoff sim signoff/balro.toml
tuning --corner tt` on 06fedc6, 2026-12-22 18:34..18:59 UTC): output frequency against vctrl/vdd
over the pump's window 0.28..0.68 vdd, and the local gain between adjacent points. The dotted lines
mark 4.0 and 7.0 GHz. This run starts the bank's plates at their running level, so band 0 reaches
12.28 GHz at 0.68 vdd where run T-tt read 12.54 GHz, and its local gain over vlo..vhi reads
10.5..12.1 GHz/V (T-tt 10.6..12.3). Band 15 reads as in T-tt (2.280 GHz, 2.78..3.20 GHz/V).

![Tuning curves, tt](plots/tuning_tt.png)

**Tuning curves, ss 0.665 V 125 C** (schematic, the tuning bench's ss deck as `signoff sim
signoff/balro.toml tuning --corner ss` wrote it on 06fedc6, run by hand with ngspice, 2026-12-22
19:28..20:00 UTC, because the bench's 30-minute limit would have stopped it). Band 0 reaches
8.200 GHz at 0.68 vdd where run T-ss read 8.410 GHz, with a local gain over vlo..vhi of
7.79..9.07 GHz/V (T-ss 7.92..9.22). Band 15 reads as in T-ss (1.402 GHz, 1.93..2.22 GHz/V).

![Tuning curves, ss](plots/tuning_ss.png)

**Tuning curves, ff 0.735 V -40 C** (schematic, `signoff sim signoff/balro.toml tuning --corner
ff` on a51c52a, 2026-12-22 20:02..20:25 UTC). Band 0 reaches 18.00 GHz at 0.68 vdd where run T-ff
read 18.31 GHz, with a local gain over vlo..vhi of 13.8..16.9 GHz/V (T-ff 14.0..17.1). Band 15
reads as in T-ff (3.680 GHz, 3.94..4.91 GHz/V).

![Tuning curves, ff](plots/tuning_ff.png)

**Lock transient at tt, ss and ff** (runs LB-tt, LB-ss, LB-ff: the loop bench, N = 28; drawn by
`make plots`). The phase error at the detector against reference cycles after a 10 degree step,
from the calibrated band and trim (band 3 trim 13 at tt, band 0 trim 12 at ss, band 7 trim 13 at
ff) and a preset control voltage: the whole loop on transistors, the logic co-simulated
('transistors'), and the model from the same phase error and ring frequency ('model'). Lock
7.79 / 9.58 / 5.91 ps over the last 8 cycles; the model agrees within 0.19 / 1.82 / 0.95% on
settling time and 1.52 / 6.35 / 1.06% on peak error (tt / ss / ff). The lock flag needs about 100
cycles (three 32-cycle counts) and does not rise in these 48; run LT-tt, 110 cycles, raised it at
cycle 100.

![Lock transient at tt: transistors and model](plots/lock_tt.png)

![Lock transient at ss: transistors and model](plots/lock_ss.png)

![Lock transient at ff: transistors and model](plots/lock_ff.png)

**Phase noise by source, ss** (model, an estimate; the model runs of 2026-12-21 from 05:13 UTC,
docs/runs.md, section "Jitter estimate").

![Phase noise by source, ss](plots/phase_noise_ss_model.png)

**Cold start, ss, N = 28** (the model of 425d944, 2026-12-22 19:32 UTC, on the ss parameters
measured by `make blocks CORNER=ss` on c9f60e4, 2026-12-22 03:02 UTC): ring frequency, control
voltage and band code from power-up to lock. The dotted line marks the lock flag's rise.

![Cold start, ss](plots/cold_start_ss_model.png)

**Layout of the logic** (F-1: balro_ctrl routed on asap7, 4515 cells, 550 um2; power 0.55 mW at 250 MHz with OpenSTA's default activity, over the plan's 0.5 mW logic budget).

![Routed logic](plots/layout_balro_ctrl.png)

## 10. Runs

| key | run |
|---|---|
| CI-c69a30e | CI run of c69a30e: `.ci/run` on a clean clone with an empty HOME, alone on the 8-core machine, 2026-12-22 03:29..04:39 UTC (`signoff run signoff/balro.toml -j 8`): SIGNOFF PASS, spec 37 of 37 items (2829 s), faults 4 of 4 (1285 s), wall 4200 s, sign-off CPU 18306 s (over the budget on a machine whose ngspice ran about four times slower than the day before; docs/runs.md). The parameter table's figures come from it |
| CI-29d4a37 | CI run of 29d4a37: `.ci/run` on a clean clone with an empty HOME, alone on the 8-core machine, 2026-12-21 21:44..22:03 UTC (`signoff run signoff/balro.toml -j 8`): SIGNOFF PASS, spec 30 of 30 items (559 s), faults 4 of 4 (516 s), wall 1151 s, sign-off CPU 4713 s. Every figure of the parameter table comes from it |
| CI-6039ab0 | CI run of 6039ab0: `.ci/run` on a clean clone with an empty HOME, 2026-12-21 from 12:50 UTC (`signoff run signoff/balro.toml -j 8`): spec check PASS, 30 of 30 items, 3494 s; the faults and verdict: docs/runs.md, section "CI run". the parameter table's figures of the draft before |
| CI-6952cbe | CI run of 6952cbe: `.ci/run` on a clean clone, 2026-12-21 06:34 UTC (`signoff run signoff/balro.toml -j 8`, spec check 2146 s). Its blocks are those of f98a25e and of the tree of this draft (the later commits changed benches, the model's code, tests and comments; no block's circuit). docs/runs.md, section "CI run" |
| CI-f98a25e | CI run of f98a25e: `.ci/run` in a clean clone, 2026-12-21 from 10:42 UTC (`signoff run signoff/balro.toml -j 8`, on a machine also carrying the helpers' single runs). Spec check: 15 of 30 items passed in 4823 s; every figure it gave equals CI-6952cbe's or the L runs' to the digits printed; no loop retry at any corner (loop bench 3122 s at tt, 2934 s at ss, 2928 s at ff). Timed out: the model bench at ff (60 minutes), monfe at ff (15 minutes, after its count part had printed 0), pfdcp at every corner (45 minutes). Missed: model_peak_error at ff (57.4%). The fault checks and the verdict: pending at the time of this draft |
| LB-tt, LB-ss, LB-ff | `signoff sim <config> loop --corner tt / ss / ff` on 92315fc (the loop bench: the whole loop on transistors for 48 cycles after the step, and the model from the same start), 2026-12-21 19:15..19:35 UTC, three corners side by side; docs/runs.md, "The loop bench" |
| LT-tt | `BALRO_CYCLES=110 signoff sim <config> loop --corner tt` on 92315fc's bench, 19:33..19:47 UTC: lock flag at cycle 100, lock_pe 2.22 ps over the last 8 cycles; docs/runs.md |
| M-tt | `signoff sim signoff/balro.toml monfe --corner tt` on aabc4bb (354 s); docs/runs.md, "Monitor front end" |
| F-1 | `signoff sim <config> flow` (bench/flow: OpenROAD-flow-scripts on asap7, flow/config.mk) on 13a3988 with the flow files of 8539ed2, 2026-12-21 12:32..12:42 UTC, 565 s: the layout of the logic (flow) |
| D-tt, D-ss, D-ff | `signoff sim <config> duty --corner C` (bench/duty, 20 seeds), helper runs of 2026-12-21 11:16..11:28 UTC on the blocks of f98a25e |
| P-ff | `signoff sim <config> pfdcp --corner ff` on 8539ed2's bench (itl1 5000; the servo's nodeset in the rerun), 2026-12-21 from 12:31 UTC: see docs/runs.md, "Detector and pump over mismatch" |
| T-tt, T-ss, T-ff | `signoff sim signoff/balro.toml tuning --corner tt`, then `ss`, then `ff` (one at a time, each corner at its own supply and temperature), 2026-12-21: tt 10:44..11:04 UTC on dcda36e, clean tree; ss 11:04..11:25 on dcda36e; ff 11:25..11:43 on 82e0e37. dcda36e and 82e0e37 carry the blocks of f98a25e (their changes: ring_bias's comments, a ring_bias bench, the model's option parser and the C++ tests' helpers); during ss and ff other helpers had uncommitted edits elsewhere in the tree (the flow, the duty and pfdcp benches), none in the files the tuning bench reads (blocks/, bench/tuning.sp, signoff/). Schematic, 16 bands x 9 points, about 20 minutes a corner on a machine loaded by CI |

## 11. Open items

From the project's list of pending rows and open parts, and the runs above:
- Every row of the specification and every own row is met in CI-c69a30e (schematic and model; the
  logic on its routed layout). The analog part has no layout: on ASAP7 its wire loads are
  estimates, and `make wireloads` doubles them. With them doubled the detector-and-pump bench at
  ss read 8.03 ps (abs(mean) + 3 sigma 11.53 ps) after the detector's resize; the whole wire-load
  table has not been run on this design yet.
- Temperature drift while locked (design review M2): the model's ramp on the schematic's ring
  tables at both temperature ends shows vctrl leaving the pump's window at N = 28 at ss (0.173 V
  cold after calibration hot, 0.461 V hot after calibration cold, window 0.186..0.452 V), and at
  ff a part calibrated at one end peaks up to 2.00 dB at the other with its trim unchanged (CI of
  9d0a39d; the same by `make ramp` on the parameter files of 2314fb9, 2026-12-23, model). The tracking path is a fine trim of the ring's current stepped by the logic from two
  clocked comparators on vctrl. The comparator (trk_cmp, rows trk_cmp_offset and trk_cmp_kick) is
  designed and measured, and the logic's tracker (registers TRK and TRK_PERIOD) is in the IP; the
  comparators join the top with the ring's fine trim, which is not in the ring yet, because its three recorded attempts missed their reach, gain or step targets (docs/notes/ring-fine-trim.md, ring-fine-trim-2.md, ring-fine-trim-3.md).
  Until it is, the code on ftrim_o has no effect, and a part that drifts far enough loses lock and
  re-acquires by itself (section 7).
- The detector's slope (the pump current seen by the loop) read 5.85% (sigma, 20 seeds) at ff in
  the CI run of c69a30e against 1.47% for the DC pump current. The spread was the pfdcp bench's
  time resolution across the pump's switching (docs/notes/pfdcp-slope-spread-ff.md). With the
  bench mended it reads 1.28 / 1.00 / 1.69% at tt / ss / ff (helper runs of 2026-12-22,
  schematic), not yet in a CI run.
- At the ff filter the loop's gain window is 0.835..1.335 of nominal, not 0.76..1.32 (model test);
  the calibrated part's peaking is 1.85 dB at ff.
- At the crossings: every bench met its rows at the four crossings on the design before the
  detector's, pump's and bias_gen's changes, but for pfdcp and the early/late sampler at ss -40 C,
  which had no operating point; with their decks mended both meet their rows there on this design
  (7.37 ps static phase error, 8.77 ps abs(mean) + 3 sigma; sign errors 0; runs of 2026-12-22
  04:43..04:52 UTC). The other crossings of the changed blocks were not rerun.
- The ring's DC pull-up falls 12 to 18% short of its pull-down at the window top (design review
  L5); the output's duty over 20 mismatch seeds stays within 1.5% of 50% (CI-c69a30e).
