# Balro: a 4.0 to 7.0 GHz integer-N clock multiplier on ASAP7

Balro multiplies a 250 MHz reference by N = 16..28 (N = 4P + S) to clock a switch ASIC's
network-on-chip at 4.0 to 7.0 GHz in 250 MHz steps, and carries a built-in monitor of frequency
and phase error that the fabric's test controller reads. It is a pre-layout design on the ASAP7
predictive FinFET models (low-threshold devices) at 0.7 V +-5%, -40 to 125 C.

Its distinguishing technique: a current-starved three-stage ring whose every stage node carries a
4-bit binary switched-capacitor bank, so that coarse bands absorb process and temperature while
the control voltage tunes finely.

## Block diagram

```
 ref 250 MHz ──┬───────────────► pfd ──up/dn──► pump ──► vctrl ──► vco: 3 x ring_stage  ──► out_buffer ──► out
               │                  ▲              ▲  ▲      │ loop_filter  (4-bit bank each)     (30 fF)
               │                  │ fb      trim │  │iref  │ Rp, Cp, C2       │ band[3:0]
               │                  │              │  bias_gen ─ vctrl_force ───┤ ck
               │   ┌─ pulse_swallow (P, S) ◄──── prescaler45 (4/5) ◄──────────┘
               │   │          │ mc ───────────────►│  └─ pck ─► mon_counter (5-bit Gray)
               │   └── fb ────┴──► el_sampler (early/late, arbiter)
               ▼
            balro_ctrl (SystemVerilog, clocked by ref): band, trim, P, S, force, pump and divider
            enables, lock and monitor flags, register port
```

Leaf blocks, one hand-written SPICE subcircuit a file, are in `blocks/` (ring_stage, ring_bias,
bias_gen, pump, vctrl_force, loop_filter, pfd, prescaler45, pulse_swallow, out_buffer,
mon_counter, el_sampler); the levels above are `blocks/vco.sp`, `blocks/divider.sp` and the
analog top `blocks/balro.sp`. The logic is in `rtl/`, the loop bench in `bench/loop`, the block
benches in `benches/`, the measurement code (C++, with its tests) in `meas/`.

## Needed tools
- `signoff`, the machine's sign-off command (`signoff help`): it is the project's sign-off. Its
  last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that every
  failure stands in `signoff/pending`.
- ngspice 45 (with d_cosim and its Verilator script vlnggen), Verilator, g++ and make, and the
  ASAP7 kit under $PDK_ROOT.

## Two commands
On a fresh machine of this kind (from the project root):

    make loop CORNER=tt N=28     # builds what it needs, then the loop bench at the typical corner
    make test                    # builds and runs the tests (C++ measurement code)

CI (`.ci/run`) installs what it uses, builds, runs `make test`, then `signoff run
signoff/balro.toml -j 8`, whole, and prints `signoff/pending`.

## Results

Every row of the specification, with its figure, where it comes from (schematic, model or
layout), the run that made it, and its state: **met** (holds in CI at every corner the row names)
or **pending** (listed in `signoff/pending` with its reason). Nothing here comes from a layout:
the analog part is pre-layout (schematic with estimated wire loads). Figures of CI come from one
whole run of `.ci/run` on a clean clone on 2026-12-20 (the run the table calls "CI"); development
figures name their command.

| row | limit | figure | from | run | state |
|---|---|---|---|---|---|
| range_low | fmin <= 4.0 GHz | 1.63 (ss -40), 1.56 (ss 125), 2.31 (tt 125), 3.36 (ff 125) GHz; tt and ff at -40 C void | schematic | CI, bench osc | pending: operating point at -40 C |
| range_high | fmax >= 7.0 GHz | 8.63 (ss -40), 8.04 (ss 125), 11.27 (tt 125), 15.31 (ff 125) GHz; tt and ff at -40 C void | schematic | CI, bench osc | pending: as range_low |
| band_overlap | >= 20% | 47.3 (ss -40), 44.3 (ss 125), 52.7 (tt 125), 59.8 (ff 125) %; tt and ff at -40 C void | schematic | CI, bench osc | pending: as range_low |
| bandwidth_low, bandwidth_high, peaking | 8..16 MHz, <= 2 dB | none | model | model not built | pending |
| cold_start | <= 5 us at ss | none | model | model not built | pending |
| jitter (and jitter_stretch) | <= 5 ps (4 ps) at ss | none | model | model not built | pending (stretch: not measured) |
| monitor_accuracy, _dead_ref, _freq_flag, _no_false_flag | 0.25%, 16, 256 cycles, 0 flags | none | model | model and monitor logic not built | pending |
| monitor_front_count, monitor_front_sign | 0, 0 | none (development benches: gray_errors 0 and sign_errors 0 at tt, ss, ff) | schematic | monfe bench not built | pending |
| static_phase_error | <= 12 ps over 20 seeds | none (pfd bench without mismatch: zero at -0.03 ps, tt) | schematic | pfdcp bench not built | pending |
| lock_tt | <= 20 ps at tt | transistor run: 28 VCO edges in each of 10 feedback periods, phase error 109.4 to 37.2 ps, vctrl +1.46 mV; settling run: lock_pe_ps 10.9 ps (largest over the last 8 of 64 cycles; settled at -10.4 ps, settle_ns 117, spur -65.0 dBc) | transistor run + settling run (split) | transistor run: CI run; settling run: run folder copy of the bench's settling part after the start fix (see run time) | met in the run named; the CI run of 2026-12-20 before the start fix had refused the settling run (loop-settle-start note); the landing CI prints the row |
| lock_corners | <= 20 ps at every corner | ss 13.5 ps (before the start fix); tt see lock_tt; ff no figure | split runs | CI run (ss before the start fix) | pending: ff gives no figure |
| ref_spur | <= -32 dBc at ss | -65.4 dBc (ss) | settling run (behavioural VCO carries the control ripple) | CI run, ss (before the start fix) | met in that run; the ss settling run has not been run since the start fix |
| power | <= 12 mW at tt | 2.53 mW (tt); 1.84 mW at ss | transistor run (every block on transistors, 10 cycles at 7 GHz) | CI run, tt (the transistor run is unchanged by the start fix) | met |
| model_settling, model_peak_error | <= 20% | none | model against transistors | model not built | pending |
| logic_bench, logic_cases, logic_reset | 0, >= 10, 0 | none | logic | logic bench not built | pending |
| flow_setup, flow_hold, flow_violations | >= 0, >= 0, 0 | none | layout of the logic | flow not built | pending |
| duty_stretch | <= 3% (stretch) | none | schematic | duty bench not built | stretch, not measured |
| area | reported | none | model | model not built | reported row, not measured |


### The loop bench runs in two parts (split)
The whole loop on transistors ran at about 26 s per simulated ns at tt with the first-cut blocks
(932 devices; docs/notes/loop-runtime.md), so 48 reference cycles or more would take far over 30
minutes a corner. The loop bench takes the split that the specification allows (bench/loop,
header):
- **transistor run**: the whole loop, every analog block on transistors (VCO, divider, pump, PFD,
  filter, bias, force switch, monitor counter, early/late sampler), with the logic co-simulated
  through d_cosim on Verilator, from the band and preset vctrl that the bench measures at the
  corner, the reference 10 degrees (111 ps) ahead of the first feedback edge, for 10 reference
  cycles. The bench fails unless every feedback period holds N = 28 VCO edges and the loop
  corrects with the right sign (vctrl rises and the phase error falls). Power comes from here.
- **settling run**: the same top (blocks/balro.sp), deck and logic with the VCO and the divider
  behavioural, fitted at the corner to the transistor VCO (quadratic f(vctrl) in the chosen band,
  its vctrl input capacitance), every other block on transistors, for 64 reference cycles from the
  same start. lock_pe_ps and the reference spur come from here.

The logic's clock and rst_n reach d_cosim as digital signals from the bench's reference generator,
and fb, the Gray count and el as a steady 0 (balro_ctrl's first cut reads none of them): bridging
analog nets into d_cosim made ngspice stop (docs/notes/loop-cosim-timestep.md; pending
`cosim-inputs`). A loop run that stops with 'timestep too small' is run again at a 7% shorter
maximum step, twice at most (docs/notes/loop-trap-ringing.md); the bench prints how often.

### Run time (R15)
| run | time | what |
|---|---|---|
| whole loop on transistors, first-cut blocks, tt | about 26 s per simulated ns at a 2.8 ps step, 50 s at 1 ps (932 devices) | run folder decks, docs/notes/loop-runtime.md |
| loop bench, ss | 1608 s (26.8 min): band stage, transistor run (10 cycles), settling run (64 cycles) | CI run, loop_run_s |
| loop bench, tt | about 35 min to the end of its settling run, with one retry of the transistor run (36.2 ns into it at 2.8 ps; through at 2.6 ps) | CI run (figures of the settling run refused: loop-settle-start note) |
| loop bench, ff | stops in its band stage, 0.3 ns into the first VCO run | CI run (pending: lock_corners) |
| settling run alone, tt, after the start fix | 1716 s (28.6 min) for the band stage and the settling run, with one retry (the first attempt stopped 105 ns in at 2.8 ps; through at 2.6 ps) | run folder copy of the bench (settling part) |
| whole CI (.ci/run, -j 8) | 2156 s (36 min) | CI run |


## Design notes and review
- docs/notes/: one note for each design failure met (what was seen, with the run; cause; fix).
- docs/review.md: the design reviews' findings (R1 to R15, S1 to S4), the test or run that shows
  each, and its state.
- signoff/pending: every unmet row and every part not built yet, printed by CI.
