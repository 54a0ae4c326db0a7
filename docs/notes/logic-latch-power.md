# logic: latched calibration registers tripled the flow's power estimate

## Seen
`signoff sim build/logic/balro_logic.toml flow` (2026-12-22 00:59 UTC,
build/signoff/balro_logic.sim.flow/spec) on the RTL with TRIM_K, SETTLE and CAL_LEN latched
into copies and the automatic relock: setup 0.0937 ns, hold 0.0186 ns, 0 violations, but 5093
cells, 620.57 um2 and flow_power_mw = 1.46, against 4515 cells, 550 um2 and 0.55 mW in the CI
run of 29d4a37. OpenSTA put 1.11 mW of it in combinational cells.

## Cause
We ran the flow's synthesis alone (`make synth` of OpenROAD-flow-scripts on scratch copies of
rtl/, OpenSTA on 1_2_yosys.v with the typical Liberty, both clocks at 250 MHz, default activity,
2026-12-22 01:05 to 01:11 UTC):

| RTL | cells | power, mW |
|---|---|---|
| 9745655 | 3457 | 0.405 |
| copies read through a multiplexer on SInit, and the relock | 3936 | 1.26 |
| copies read straight from their flops, and the relock | 3642 | 0.554 |
| a write restarts calibration (no copies), and the relock | 3616 | 0.432 |

The multiplexer let the copies follow the registers during SInit. Its select comes from the
sequencer's state, to which OpenSTA's default activity gives a high toggle rate, and it fed the
count lengths, SETTLE and TRIM_K into the shifters, the multiplier and the comparators of
band_search, trim_cal and win_count. The estimate is an artefact of the default activity, since
the state changes a few times per calibration, but it is the figure the flow reports.

## Fix
M3 is met by a restart instead (logic-mid-calibration-writes.md), with no copies. The flow on
that RTL (`signoff sim build/logic/balro_logic.toml flow`, 2026-12-22 01:12 UTC, same folder)
gives setup 0.0942 ns, hold 0.0213 ns, 0 violations, 4715 cells, 573.9 um2 and 0.576 mW.
