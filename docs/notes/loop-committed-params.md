# loop: the calibration's block measurements from the committed parameter file

The loop bench calibrates its part before the whole-loop transient: band, pump trim and lock
vctrl come from the model's calibration (balro_model calibrate) on block measurements of the
corner, the same measurements the model bench makes (bench/measure.sh). It made them itself,
about 12 of the 58 minutes of the bench at tt in the CI run of 2dde8d8, at every corner, while
`make blocks` already writes them, for every band, into tests/cases/params_CORNER.txt. CI's
budget is short (design review P5), so the bench now takes that file when it was made from the
same inputs.

## Design
- bench/measure.sh writes a line `# Inputs: md5 KEY` into every parameter file. The key is the md5
  of the corner's header (models, temperature, supply, wire and corner parameters), the kit's
  model files and ngspice's version (since 2026-12-23, with the model bench's ring group), the cells
  less the netlist's first line (which names the bench), the level files vco.sp, divider.sp and
  balro.sp, bench/measure.sh itself, the ring table's form and N.
- The loop bench computes the key of its own run for the short form and N and takes the
  committed file of its corner when the keys agree. The same key means the same decks on the same
  models, so the same figures. Any other case (a changed block, a crossing's corner, another N,
  `BALRO_LOOP_MEASURE=1`) runs the measurements in the bench as before, and band_table.txt says
  which was done. The bench prints loop_params_committed (1 or 0).
- The committed file holds every band in the short form of the ring table (prescaler load, the
  model bench's form) where the bench measured the bands that calibration visits in the long
  form (divider load). Calibration picks the same band and trim, and the preset is still found by
  secant steps on the transistor VCO. The model comparison (agree rows) now runs on the short
  form, as the model bench's rows do.
- The long form stays: `make loop-measured CORNER=C`.
- The files must be made again whenever a block, a level file or bench/measure.sh changes. Until
  they are, the key differs and the bench measures, so a stale file is never used.

## Runs (schematic)
The parameter files: `signoff sim signoff/balro.toml blocks --corner C` with BALRO_PARAMS_OUT, as
`make blocks CORNER=C` runs it, on 2314fb9, 2026-12-23 01:36..02:12 UTC, tt, ss and ff at once
beside other runs. They replace files made on c9f60e4 that still held the loop filter before its
change (cp 34.8 pF, c2 1.74 pF against 36.5 and 1.48 pF now).

| loop bench at tt | measured (CI run of 2dde8d8, 2026-12-22) | committed file (2026-12-23 01:57..02:51 UTC) |
|---|---|---|
| band, trim | 3, 9 | 3, 9 |
| calibrate's lock vctrl | 0.34177 V | 0.341827 V |
| preset vctrl | 0.341700 V | 0.341714 V |
| lock_pe_ps | 6.774 | 6.751 |
| spur_dbc | -57.69 | -57.71 |
| power_mw | 3.306 | 3.306 |
| settle_ns, peak_pe_ps | 125.7, 16.26 | 129.0, 16.79 |
| agree_settle_pct, agree_peak_pct | 5.16, 4.85 | 6.78, 6.64 |
| calibration to the VCO's input capacitance | 16.5 min | 4.4 min |
| cpu_s | 3372 | 3206 |

Both ran beside other runs (eight benches at once in the CI run, up to eleven processes here),
so the CPU seconds compare loosely; the whole-loop transient took 35 minutes there and 43 here.
The rows hold with the same margins (lock_pe limit 20 ps, spur -32 dBc, power 12 mW, agree 20%).
The agreement figures moved by 1.6 and 1.8 points because the model's ring table is now the
short form.
