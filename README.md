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

Every row of the specification, with its figure, where it comes from (schematic, model or layout),
the run that made it, and its state. **met** rows hold in CI at every corner the row names;
**pending** rows stand in `signoff/pending` with their reason. Nothing here comes from a layout:
ASAP7 analog is pre-layout (schematic with estimated wire loads).

RESULTS_TABLE

### How the loop bench runs (split)
The whole loop on transistors ran at about 26 s per simulated ns at tt with the first-cut blocks
(932 devices; docs/notes/loop-runtime.md), so 48 reference cycles or more would take far over 30
minutes a corner. The loop bench therefore takes the split that the specification allows
(bench/loop header):
- a **transistor run**: the whole loop, every analog block on transistors (the VCO, divider,
  pump, PFD, filter, bias, force switch, monitor counter, early/late sampler) with the logic
  co-simulated through d_cosim on Verilator, started from the band and preset vctrl measured at
  the corner, with the reference 10 degrees ahead of the first feedback edge, for 10 reference
  cycles. The bench fails unless every feedback period holds N VCO edges and the loop corrects
  with the right sign (vctrl rises, the phase error falls). Power comes from this run.
- a **settling run**: the same top (blocks/balro.sp), deck and logic, with the VCO and the
  divider behavioural, fitted at the corner to the transistor VCO (quadratic f(vctrl) in the
  chosen band, vctrl input capacitance), every other block on transistors, for 64 reference
  cycles from the same start. lock_pe_ps and the reference spur come from this run.

RUNTIME_TABLE

