# Jitter: the stage's .noise deck wired by hand broke when the ring gained a bias net

**Seen.** The model bench at ss (`signoff sim build/jitter/balro.toml model --corner ss`,
started 2026-12-21 04:18 UTC) stopped after 3 minutes in its ring table, band 3:
`Too many parameters for subcircuit type "ring_stage" (instance: xxvco.xs1)`. The ring's
blocks were being changed during the run: ring_stage gained a port (`vbn`, the output of a new
follower in ring_bias, whose ports became `vctrl vbn vbp vdd vss`), and the run mixed the
netlist copied at its start with the new blocks/vco.sp. The jitter part's .noise deck
(bench/jitter.sh) had its own instance lines, `Xb vctrl vbp vdd 0 ring_bias` and
`Xs in out vctrl vbp b0 b1 b2 b3 vdd 0 ring_stage`, typed after the old ports: with the new
blocks it would have stopped in the same way, and a stage wired by hand can also drift from the
VCO silently (a bias net left out or swapped).

**Cause.** The deck repeated the VCO's wiring instead of taking it from the level file.

**Fix.** `jitter_ring_wiring` (bench/jitter.sh) copies the ring_bias line and the ring_stage line
whose output is n1 from blocks/vco.sp (or `$MEAS_LEVELS/vco.sp`), with n3 -> in, n1 -> out,
vss -> 0, and fails when either is missing. With the new ring it writes
`Xb vctrl vbn vbp vdd 0 ring_bias` and `Xs in out vctrl vbn vbp b0 b1 b2 b3 vdd 0 ring_stage`;
the standalone jitter bench then ran through (`signoff sim build/jitter/balro.toml jitter
--corner ss`, 04:32 UTC, 341 s). The ring_bias devices, now driving two bias nets, stay one
shared source (model/noise.h).

**Repeat.** Put the two old instance lines back in `jitter_ring_noise_deck` and run the
standalone jitter bench at ss on the blocks with the `vbn` port: ngspice stops on the
ring_stage instance.
