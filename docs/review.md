# Design review: findings and the tests or runs that show them

The plan's review (findings R1 to R15, in the design review of the plan) and a second review of the
plan (cases S1 to S4) each name a failing case and a fix. This table names, for each, the test or
run of this project that shows it and its state. States: **shown** (the named test or run exists
and passed, figure and run given), **partly** (a part is shown, the rest is named), **planned**
(the part that shows it is not built yet; it stands in signoff/pending), **open** (built, and
the run shows a miss; listed in signoff/pending or below).

Figures here come from schematic runs unless marked; each names the command that made it.

| id | finding (short) | test or run | state |
|---|---|---|---|
| R1 | ring range too narrow for the corners; prescaler to the ring's top | osc bench rows range_low, range_high, band_overlap at tt, ss, ff x -40/125 C; div bench at the corner's top frequency | partly: osc at tt 25 C fmax 11.81 GHz, fmin 2.35 GHz, overlap 55.2% (`signoff sim signoff/balro.toml osc --corner tt --at temp=25`); the CI rows per corner are in the README; ss -40 C overlap open (ring note); prescaler divides to 18 GHz at tt/ss/ff (div notes) |
| R2 | PFD reset polarity; a flat charge curve would still show a zero | pfd bench: slope, sign, dead zone, reset width | partly: RESETN = NAND2(up, dn), up = INV(QN); slope 46.8 uA, +-5 ps move the charge with the right sign, dead zone 0 (`signoff sim signoff/balro.toml pfd --corner tt`); reset overlap 68 ps at tt, over the 30..45 ps target: open (pfd note; pending `pfd-reset-width`) |
| R3 | loop-gain window; Kvco count length | model bench: bandwidth and peaking over N and corners, trim quantised; test at gain 0.76 and 1.32 | planned (model; pending). The filter was rescaled to the measured Kvco (loop-kvco-filter note) |
| R4 | monitor 1% flag latency with fixed windows | model and logic bench, sliding sum | planned (logic, model) |
| R5 | static phase error from mirror mismatch | pfdcp over 20 seeds at 3 corners; leakage at ss 125 C | partly: pump mirrors sized by area (sigma(up-dn)/I 1.9% at trim 8 by Pelgrom's law, the pump's header); pump bench mismatch 0.23% tt, 1.37% ss, 0.15% ff, off leakage 0.17 nA at ss (`signoff sim signoff/balro.toml pump --corner X`); the 20-seed pfdcp bench: planned |
| R6 | cal_fail at rail codes | logic bench | planned (logic) |
| R7 | one-sided band search | model: lock-point vctrl per N and corner | planned (logic, model); see also S4 |
| R8 | settling judged against zero | loop bench figures relative to the settled value | shown in the measurement code (balro_meas pe: settle and peak from the mean of the last 8 cycles; tests in meas/tests); the model-transistor plot is planned |
| R9 | force path leaves Cp behind | force bench: vctrl and vcp forced, settle to 1 mV | shown: vctrl_force holds both vctrl and vcp (T-switches, about 585 Ohm at tt); both within 1 mV after 320.75 ns at tt (force bench, see S1); off leakage 0.062 nA at tt (vctrl and vcp together) |
| R10 | dead reference never flagged, pump droops | model and logic bench | planned (logic) |
| R11 | fb-domain flops with a synchronous reset | Icarus reset test with fb still | planned (logic bench); div_rst is driven from rst_n alone already |
| R12 | watchdog samples a ref toggle as it changes | logic bench, 10,000 locked cycles | planned (logic) |
| R13 | early/late sampler offset of a kit DFF | monfe at +-10, +-20 ps at 3 corners | partly: el_sampler is a symmetric arbiter (mutual exclusion) with a capture flop; elsamp bench sign_errors 0 at +-5/10/20 ps, offset -0.25 / -0.33 / -0.21 ps at tt / ss / ff (`signoff sim signoff/balro.toml elsamp --corner X`); the monfe bench row: planned |
| R14 | planted fault 2 would not fail band_overlap | osc metric: a pair out of order scores -100 | shown in benches/osc.sp (the metric); the fault entry itself: planned |
| R15 | CI time of the whole transistor loop | loop bench run time per corner, CI wall time | shown: the whole loop on transistors ran at about 26 s per simulated ns at tt (first-cut blocks), so the loop bench splits (loop-runtime note); loop bench 26.8 min at ss and about 35 min at tt, whole CI 36 min (CI run of 2026-12-20; README, run time) |
| S1 | the ladder's resistance leaves the Kvco count unsettled | force bench: the whole path's resistance and settle time | fixed in the circuit: a 5 kOhm ladder (taps about 1.2 kOhm); the force bench at tt with the rescaled filter (Cp + C2 = 36.5 pF) gives r_force_ohm = 1735, tau 63.4 ns, t_settle_ns = 320.75 (vctrl and vcp within 1 mV), settle_cycles = 81 (`signoff sim signoff/balro.toml force --corner tt`); the ss and ff figures were run with the first-cut filter only (force note). The sequencer that waits settle_cycles is planned (pending `review-s1-settle`); a row of the configuration is not possible (pending `review-s1-row`, tool:) |
| S2 | a reference dead at reset is never flagged | logic bench: reference dead from reset | partly: div_rst comes from rst_n alone (balro_ctrl), so the divider runs without the reference; the watchdog and its case are planned (pending `review-s2-dead-at-reset`) |
| S3 | lock stays set while the loop slips cycles | logic bench: accumulated count error | planned (pending `review-s3-slip`): lock detection accumulates (count - 32P) from the start of lock detection; lock clears and lol sets when the total passes +-2 |
| S4 | band search never counts band 0 | logic bench: band 0 case | planned (pending `review-s4-band0`): the fifth count goes to B, every rejected code's count is stored; B+1 is then always counted except at B = 15 |
