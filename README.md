# Balro: a 4.0 to 7.0 GHz integer-N clock multiplier on ASAP7

Balro multiplies a 250 MHz reference by N = 16..28 (N = 4P + S) to clock a switch ASIC's
network-on-chip at 4.0 to 7.0 GHz in 250 MHz steps. It carries a built-in monitor of output
frequency and phase error that the fabric's test controller reads through a register port. It is a
pre-layout design on the ASAP7 predictive FinFET models (low-threshold devices) at 0.7 V +-5%,
-40 to 125 C.

The oscillator is a current-starved three-stage ring whose every stage node carries a 4-bit binary
switched-capacitor bank, so that coarse bands absorb process and temperature while the control
voltage tunes finely. The logic calibrates the band and the pump current at start-up and then
closes the loop. The datasheet is docs/datasheet.md.

## Block diagram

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

| folder | what it holds |
|---|---|
| blocks/ | one hand-written SPICE subcircuit a leaf block; vco.sp, divider.sp and the analog top balro.sp |
| rtl/ | balro_ctrl and its modules; balro_cosim packs it for ngspice's d_cosim |
| model/ | the event-driven loop model (C++ around the Verilated logic), its noise part and tests |
| bench/ | the benches (command benches and plain decks), the measurement library measure.sh, make fragments |
| meas/ | the measurement code (C++) and its tests |
| flow/ | the logic through OpenROAD-flow-scripts on asap7 |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | test inputs (tests/cases), planted faults (tests/faults), the Icarus reset test |
| docs/ | datasheet, design review table, run records (runs.md), design notes, plots |
| plots/ | the gnuplot scripts of the datasheet's plots (`make plots`) |

## Results

Every row of the specification and the project's own rows, from the CI run of e9ef96a (`.ci/run`
on a clean clone with an empty HOME, 2026-12-23 03:42 UTC, alone on this 8-core machine: SIGNOFF
PASS, 39 of 39 rows and 4 of 4 faults). The blocks and the RTL have not changed since. "Schematic"
is a transistor-level run with estimated wire loads; "model" is the loop model with parameters
measured on the schematic at the same corner; "layout" is the logic's routed layout. Nothing
analog comes from a layout. Corner figures are tt / ss / ff.

| row | limit | figure (tt / ss / ff) | from | state |
|---|---|---|---|---|
| range_low | fmin <= 4.0 GHz | 2.474, 2.097 / 1.640, 1.402 / 3.680, 3.092 GHz (-40, 125 C) | schematic | met |
| range_high | fmax >= 7.0 GHz | 13.14, 11.38 / 9.328, 8.192 / 17.90, 15.32 GHz (-40, 125 C) | schematic | met |
| band_overlap | >= 20% | 46.02, 53.95 / 38.75, 49.34 / 53.07, 58.91% (-40, 125 C) | schematic | met |
| bandwidth_low, bandwidth_high | 8..16 MHz, N = 16..28 | 11.95..13.18 / 11.08..12.78 / 10.66..13.79 MHz | model | met |
| peaking | <= 2 dB | 1.32 / 1.17 / 1.72 dB | model | met |
| cold_start | <= 5 us at ss | 4.33 us | model | met |
| jitter, jitter_stretch | <= 5 ps (4 ps) at ss | 1.42 ps, an estimate from .noise and the ring's impulse sensitivity | model | met |
| monitor_accuracy | <= 0.25% | 0.071 / 0.071 / 0.074% | model | met |
| monitor_dead_ref | <= 16 fb cycles | 13 / 13 / 13 | model | met |
| monitor_freq_flag | <= 256 cycles | 185 / 185 / 185 | model | met |
| monitor_no_false_flag | 0 | 0 / 0 / 0 | model | met |
| monitor_front_count, monitor_front_sign | 0, 0 | 0, 0 at every corner | schematic | met |
| static_phase_error | <= 12 ps, 20 seeds | 5.89 / 6.16 / 5.77 ps (mean 0.79 / 0.05 / 0.90 ps, sigma 2.01 / 2.43 / 1.78 ps) | schematic, 20 Pelgrom seeds | met |
| lock_tt, lock_corners | <= 20 ps | 6.75 / 7.36 / 5.71 ps over the last 8 of 48 cycles | schematic (whole loop) | met |
| ref_spur | <= -32 dBc at ss | -60.1 dBc (tt -57.7, ff -56.6) | schematic (whole loop) | met |
| power | <= 12 mW at tt | 3.31 mW (ss 2.16, ff 4.89; the logic not included) | schematic (whole loop) | met |
| model_settling, model_peak_error | <= 20% | 6.78 / 11.88 / 4.87%, 6.64 / 8.61 / 5.38% | model against the whole loop | met |
| logic_bench, logic_cases, logic_reset | 0, >= 10, 0 | 0 failures, 43 cases, 0 unknown bits | RTL | met |
| flow_setup, flow_hold, flow_violations | >= 0, >= 0, 0 | 0.094 ns (slow), 0.018 ns (fast), 0; 5453 cells, 664 um2, 0.67 mW | layout of the logic | met |
| force_settle (own) | <= 120 cycles | 84 / 113 / 61 | schematic | met |
| div_count, div_margin (own) | 0, >= 10% | 0, 25% at all six corner and temperature pairs | schematic | met |
| static_pe_3sigma (own, M9) | <= 12 ps | 7.27 / 8.08 / 6.67 ps, abs(mean) + 3 sigma at the worst window point, 20 seeds | schematic, 20 Pelgrom seeds | met |
| bandwidth and peaking at the lowest- and highest-Icp seed (own, M1) | 8..16 MHz, <= 2 dB | lowest: 11.52..12.66 / 10.79..12.43 / 10.19..13.14 MHz, 1.76 dB at ff; highest: 12.14..13.38 / 11.23..12.96 / 10.86..14.04 MHz, 1.70 dB at ff | model on the seeds' pump tables (DC, 20 seeds) | met |
| trk_cmp_offset, trk_cmp_kick (own) | <= 20 mV, <= 0.2 mV | 11.57, 16.17 / 11.44, 15.22 / 11.87, 17.69 mV; 0.026, 0.050 / 0.016, 0.031 / 0.046, 0.088 mV (-40, 125 C) | schematic, 20 Pelgrom seeds (the comparator's own bench; it is not in the top yet) | met |
| duty_stretch | <= 3% (stretch) | 1.48 / 1.41 / 1.11%, 20 seeds | schematic | met |
| area | reported | 4214 um2 (estimate) | model (from the netlist) | reported |

With every wire load doubled (`make wireloads`, the layout's stand-in on ASAP7, at ss; run on
c2c4139, 2026-12-22 18:03..20:40 UTC, schematic and model) every row is still met:

| row | wlf = 1 | wlf = 2 |
|---|---|---|
| range_low / range_high / band_overlap | 1.640 / 8.199 GHz / 38.66% | 1.639 / 8.129 GHz / 39.45% |
| static_phase_error / static_pe_3sigma | 6.16 / 8.09 ps | 6.26 / 9.87 ps |
| bandwidth_low / bandwidth_high / peaking | 11.08 / 12.78 MHz / 1.167 dB | 11.52 / 12.75 MHz / 1.143 dB |
| div_count, div_margin, monitor_front_count, monitor_front_sign | 0, 25%, 0, 0 | 0, 25%, 0, 0 |
| cold_start / jitter | 4.328 us / 1.424 ps | 4.328 us / 1.425 ps |

The planted faults are all caught (CI run of e9ef96a): pump_mirror_half by bandwidth_high (26.9 /
23.7 / 29.5 MHz), bank_bit3_1x by band_overlap (-100% at all six pairs), band_search_keep_low by
logic_bench (15 failures), flow_sdc_ns by flow_setup (-1.73 ns).

Open items stand in signoff/pending, which CI prints: the ring's
fine trim (three recorded attempts missed its reach, gain or step
targets, docs/notes/ring-fine-trim.md, ring-fine-trim-2.md, ring-fine-trim-3.md), and with it the temperature ramp rows (design review M2,
P1 to P4: the tracking comparator is designed and measured and the logic's tracker is in the IP;
the ring has no trim input yet), and CI's CPU budget. Until the ring tracks, band and trim are held
from calibration, so a change of temperature between its ends at any corner, or of supply across
its range (at ff, -40 C, from 0.735 V to 0.665 V: failing), can take vctrl out of the pump's
window; a loop that loses lock there re-acquires by itself (datasheet, section 11).

## Two commands

On a fresh machine of this kind, from the project root:

    make loop CORNER=tt N=28     # builds what it needs, then the whole loop on transistors at tt
    make test                    # builds and runs the tests (balro_meas, the model, the logic's lint, balro_margins)

`make loop` runs bench loop: every analog block on transistors, the logic co-simulated, 48
reference cycles after a 10 degree step from the calibrated band and trim (2,547 CPU s, 44 minutes,
at tt in the CI run of e9ef96a beside the other benches; `BALRO_CYCLES=110` runs long enough for
the lock flag). Other targets: `make blocks CORNER=ff` (the
model's parameter file from block simulations), `make model CORNER=ff`, `make wireloads`, `make
crossings`, `make flow` and `make flow-png`, `make plots`, and `make signoff` (what CI runs).
The measurements that CI runs in a short form keep their long form as a target, with the runs that
compare the two in their notes: `make model-long CORNER=C` (docs/notes/model-bench-cost.md),
`make pfdcp-long CORNER=C` (docs/notes/pfdcp-bench-cost.md) and `make osc-long CORNER=C`
(docs/notes/osc-bench-step.md). Two benches take block measurements from the committed parameter
files (tests/cases, made by `make blocks`) when those were made from the same inputs, and measure
them in the bench otherwise: `make loop-measured CORNER=C` (docs/notes/loop-committed-params.md)
and `make model-measured CORNER=C` (docs/notes/model-ring-group-committed.md).

## Tools

- `signoff`, the machine's sign-off command (`signoff help`). It is the project's sign-off, and its
  last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every
  failure stands in signoff/pending.
- ngspice 45 (with d_cosim and vlnggen), Verilator, Icarus Verilog, g++, make and the ASAP7 kit under
  $PDK_ROOT.
- OpenROAD-flow-scripts in $FLOW_HOME with Yosys (read_slang built in) and OpenROAD; a Python with
  the klayout module in $PYTHON_EXE for the layout's picture.
- gnuplot 6 (Debian's gnuplot-nox) for the datasheet's plots and their test.

## CI

`.ci/run` installs what it uses (apt packages too), builds, runs `make test`, then `signoff run
signoff/balro.toml -j $(nproc)`, whole, and prints signoff/pending and the sign-off's wall and CPU
seconds.

`.ci/run` first times the fixed reference deck bench/speed_ref.sp (a ring of kit inverters that
reads no project block and is never edited) and prints its CPU seconds as the machine's speed,
then the sign-off's CPU in that unit. The budget is 11,000 CPU s at the speed of 2026-12-22, when
the reference cost 69 s: 159.4 reference units (design review P5, pending `ci-time`).

The CI run after the stop of 2026-12-22, on CI's own machine (the tree of that stop): make test
passed, the reference deck cost 36 CPU s there, and the spec stage passed 39 of 39 items in
5,738 s wall; the fault stage did not finish inside CI's 7,200 s, so nothing of that stop landed.
Three cuts followed, each with its long form kept as a make target and its runs in a note:

- the osc bench at a 75th of the period a step, at most 2 ps (1.34 times less CPU at ss -40 C,
  every figure within 0.13% of the long form; `make osc-long`; docs/notes/osc-bench-step.md);
- the loop bench's calibration from the committed parameter file of its corner when its inputs
  key agrees (tests/cases/params_CORNER.txt, made anew by the blocks bench on 2314fb9; the
  calibration to the VCO's input capacitance took 4.4 instead of 16.5 minutes at tt and the rows
  moved by 0.03 ps and 0.02 dB; `make loop-measured`; docs/notes/loop-committed-params.md);
- the ring table at the other temperature end and the temperature ramp out of the sign-off's
  model bench while they gate no row (`make ramp CORNER=ss` runs the ramp on the committed file;
  they come back with the ramp rows of the tracking).

Tried and dropped: a larger maximum step on the whole loop (4 ps cost the same, 5 ps stopped at
70 ps), trtol (the same points), KLU on the osc deck (slower), and four flow settings (30%
utilisation, ROUTING_LAYER_ADJUSTMENT 0.7, routing up to M9, the router's own pin access), whose
first router iterations left as many violations.

The CI run after the stop of 2026-12-23 05:40 UTC (the tree of cfb2397) passed on CI's machine in
6,234 s and landed. A fourth cut followed: the model bench takes its ring group (ring table,
settle, input charge, divider delay) from the committed parameter files when their ring key
agrees, under fault 1 too (`make model-measured`; docs/notes/model-ring-group-committed.md).

The clean-clone CI run of 48ca775 (2026-12-23 22:43..23:32 UTC, alone on this 8-core machine,
`-j 8`, an empty HOME, CI=true): make test passed and the reference deck cost 30 CPU s. The spec
stage passed 39 of 39 items in 2,221 s, the fault stage caught all 4 faults in 615 s, and the last
line read SIGNOFF PASS. The sign-off took 2,837 s wall and 13,527 CPU s, 450.9 reference units
against a budget of 159.4, and CI took 2,945 s wall in all. The budget is not met (pending
ci-time). The same benches on f88f3a1 an hour before (documents apart, the same tree) cost
12,684 CPU s at a reference of 33 s, 384.4 units, with the same table of figures value for value:
the unit figure of one run is only as good as the reference timed before it.

| bench | tt | ss | ff | CI of e9ef96a (tt / ss / ff) |
|---|---|---|---|---|
| model | 135 | 227 | 132 | 810 / 1013 / 1005 |
| model under fault 1 | 128 | 218 | 129 | 855 / 1017 / 884 |
| pfdcp (20 seeds) | 364 | 448 | 439 | 691 / 900 / 673 |
| monfe | 312 | 257 | 410 | 657 / 578 / 828 |
| duty (20 seeds) | 157 | 169 | 162 | 212 / 205 / 199 |
| div (-40 C, 125 C) | 246, 255 | 247, 253 | 244, 248 | 355, 405 / 411, 409 / 435, 496 |
| loop | 1475 | 1181 | 1794 | 2547 / 1993 / 3293 |
| trkcmp (20 seeds; -40 C, 125 C) | 61, 53 | 52, 60 | 55, 55 | 79, 114 / 119, 115 / 107, 111 |
| flow (once, 2 threads) | 1111 | | | 2057 |
| flow under fault 4 | 1049 | | | 2178 |
| logic (once) | 39 | | | 46 |
| logic under fault 3 | 25 | | | |

osc is a deck and prints no CPU of its own. The whole loop's transient alone (about 6,500 CPU s
for the three corners in the CI run of e9ef96a) and the flow's two runs (about 4,200 s) cost about
160 reference units between them, the whole budget, before any other bench (pending ci-time).

Each command bench prints its own CPU seconds (cpu_s). The run records of every bench and the
earlier CI runs are in docs/runs.md; the design reviews' findings and the runs that show them in
docs/review.md; one note for each design failure in docs/notes/.
