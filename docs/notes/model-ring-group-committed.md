# model: the ring group from the committed parameter file

The model bench measured the VCO and the divider at every run: the ring table of all 16 bands,
the ring's settle from a start, its input charge and the divider's delay. At tt that was 472 of
the bench's 810 CPU s in the CI run of e9ef96a (2026-12-23), and 689 s with the settle, charge
and delay. The bench ran once more at each corner under fault 1 (the pump's mirror at half its
fins), which leaves the VCO and the divider as they are. `make blocks` already writes the same
measurements, from the same decks, into tests/cases/params_CORNER.txt, so the bench now takes
them from there when they came from the same inputs.

## Design
- bench/measure.sh writes the four measurements as one group in the parameter file, between
  `# Ring group: md5 KEY` and `# Ring group end`. The figures that the bench prints from them
  (ring_settle_ns, ring_vbp_settle_ns, and the settle run's band) are kept on a
  `# ring_group_vars` line of the group.
- The key (meas_ring_key) is the md5 of the corner's header, the kit's model files and
  ngspice's version, the cells that vco.sp and divider.sp instantiate (followed down to the
  cells those instantiate) with the netlist's lines outside any cell, vco.sp, divider.sp,
  bench/measure.sh, the ring table's form and N. The pump, bias_gen, the pfd and the other cells
  are not in it, so fault 1's copy of the tree keeps the group, and the pump, the pfd, the force
  path, the leakage and the 20 seeds' pump currents are measured in the bench as before.
- The bench copies the group from the committed file of its corner when the file holds it under
  this run's key. Any other case (a changed ring, divider or kit, a crossing's corner, the long
  form, `BALRO_MODEL_MEASURE=1`) runs the four measurements in the bench. The bench prints
  model_ring_group_committed (1 or 0).
- `make blocks` (BALRO_MEASURE_ONLY=1) always measures, because it writes the committed files.
  The long form stays: `make model-measured CORNER=C`.
- The loop bench's whole-file key (docs/notes/loop-committed-params.md) gained the kit's files
  and ngspice's version at the same time.

## Runs (schematic)
- The parameter files: `signoff sim signoff/balro.toml blocks --corner C --out
  build/runs/blocks_C` with BALRO_PARAMS_OUT, as `make blocks CORNER=C` runs it, on cfb2397 with
  this change not yet committed (the files say cfb2397-dirty; committed as 4ff7410), 2026-12-23
  07:30..07:57 UTC, tt, ss and ff at once beside two tuning runs. Every
  value line of the three files equals the files made on 2314fb9 (the circuits did not change);
  the files differ in their header, the group's marks and the order of the divider's lines.
- Model bench at tt, `signoff sim signoff/balro.toml model --corner tt --out build/runs/model_tt`,
  07:58..08:04 UTC, the group from the committed file: every figure equals the CI run of
  e9ef96a's model bench at tt to the printed digits (measure_s 230 against 798 there, cpu_s 240
  against 810 there; the two ran on differently loaded machines, so the CPU seconds compare only
  roughly).
- The loop bench's key, computed from the CI run of e9ef96a's loop header and cells at tt and ss,
  equals the new files' `# Inputs` lines.
- The release run on cb972d3 (`signoff run signoff/balro.toml --release -j 8`, clean clone,
  2026-12-23 08:01..09:23 UTC, alone on the machine) took the group from the committed files at
  every corner and under fault 1: its table of figures (spec/values.csv, 123 values of 39 rows)
  equals the CI run of e9ef96a's line for line, and fault 1 still fails bandwidth_high. The model
  bench cost 224 / 435 / 250 CPU s at tt / ss / ff and 212 / 386 / 244 under fault 1, against
  810 / 1013 / 1005 and 855 / 1017 / 884 in the CI run of e9ef96a.
