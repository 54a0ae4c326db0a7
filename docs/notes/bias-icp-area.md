# bias_gen: Icp spread 9.4% over the mismatch seeds, sized down to 1.2% by area

## Seen
The pfdcp bench read Icp at trim 8 spreading 12.8% (one sigma) over the 20 seeds
(docs/notes/pfdcp-icp-spread.md). Nothing calibrates Icp, so the spread enters the loop
bandwidth whole. To see it at DC we run bench/icp_seeds.sh (now part of the model bench): bias_gen
feeding the pump, every transistor drawn as pfdcp draws it, trim 8, vctrl at 0.48 vdd, the mean
of the up and down currents. The block as it was (commit 9745655) gave at tt:

| draws in | sigma(Icp) | Icp range |
|---|---|---|
| bias_gen and pump | 9.40% | 35.48..48.83 uA (mean 41.50) |
| bias_gen only | 9.34% | |
| pump only | 1.39% | |

Run: `meas_icp_seeds` by hand outside signoff on the tt header and the pfdcp netlist of
`signoff sim build/icp/balro_icp.toml pfdcp --corner tt` (BALRO_PFDCP_SEEDS=1), 2026-12-22
00:50 UTC, folder build/icp/hand/run_base_tt; the pump-only and bias-only rows are the same decks
with the other block's delvtrand set to zero. Schematic. The draws match pfdcp's (mm_s1.draws).

## Cause
bias_gen sets Icp through two devices that were sized for headroom, not for matching:

- the 1:4 output mirror (2 and 8 fins at 200 nm, sigma(Vt) 4.7 and 2.4 mV, gm/I about 9 /V);
- the OTA's pair and load (2 fins at 40 nm, 10.6 mV each), whose offset adds to the 0.25 V that
  the OTA holds across Rb.

In the kit a long pmos is weak: the current follows fins per length, and 2 fins at 2 um does not
carry 3.5 uA below Vsg = vdd. So length alone cannot buy area. The mirror's Vsg also sets the OTA's
output g, which must stay above the load's saturation voltage at ss -40 C.

## Fix
- Output mirror 1:1 at 72 fins, 1.5 um (48 fins/um): Vsg 0.42 V, sigma(Vt) 0.29 mV each. For the
  same spread a 1:1 mirror needs about two thirds of the area of a 1:4 one, at 10 uA more current.
- Rb 93.3k -> 18k: iref_cp 13.6 uA at tt, 1.28x the old 10.6 uA (see the trim below).
- OTA pair 48 fins at 0.8 um (weak inversion, 0.48 mV), load 16 fins at 1 um (0.75 mV, gm/I under
  the pair's), tail 18 fins at 1.5 um (3.5 uA). Offset about 1.15 mV, 0.46% of Icp.
- Cc removed: the gates on g (162 fins at 1.5 um) give the dominant pole.
- Start-up sense Nk 4 -> 16 fins. At ss -40 C the 4-fin device left sb at 0.27 V, and Nsu pulled x
  off vlo by 8.1 mV in the old block and 7.0 mV in bg1 (3% of Icp). With 16 fins sb sits at
  0.03 V there.

Trials on the way (same DC decks, 20 seeds, sigma at tt / ss / ff):

| trial | change | sigma(Icp) | seen |
|---|---|---|---|
| bg1 | 1:1 72 fins 1.5 um, pair 26 fins 0.8 um, Cc 0.1 pF | 1.27 / 1.06 / 1.49% | power-up to 1%: 44 ns at ss 125 C (old block 27 ns) |
| bg4 | bg1 with Cc 0.02 pF and the tail doubled (7 uA) | | tail Vsd 0.08 V at ss -40 C |
| bg5 | bg1 without Cc | | power-up 31 ns at ss 125 C |
| bg6 | bg5, pair 48 fins, Nk 16 fins (committed) | 1.24 / 1.02 / 1.47% | tail Vsd 0.13 V or more |

With bg6 the bias-only draws give 0.54 / 0.50 / 0.58% and the pump-only draws 1.13 / 0.94 /
1.33% (tt / ss / ff, 02:19 UTC), so the pump's own mirrors now set the spread. The DC runs are in
build/icp/hand/run_bg6_{tt,ss,ff} (2026-12-22 01:06 UTC). Operating points and power-up (all nodes at 0, vdd ramped in 2 ns, then a +20 mV vdd step) with
bias_gen feeding the pump at trim 8 at tt, ss, ff, ss -40 C, ff 125 C 0.665 V, by hand, same
morning.

| corner | Vsd of M2 | tail Vsd | g | x - vlo | power-up to 1% | overshoot |
|---|---|---|---|---|---|---|
| tt | 0.32 V | 0.18 V | 0.28 V | -0.9 mV | 15 ns | 0.2% |
| ss 125 C | 0.29 V | 0.21 V | 0.25 V | -2.8 mV | 31 ns | 0.0% |
| ff -40 C | 0.36 V | 0.17 V | 0.31 V | -0.1 mV | 8 ns | 2.9% |
| ss -40 C | 0.27 V | 0.13 V | 0.23 V | -2.0 mV | 10 ns | 2.7% |
| ff 125 C 0.665 V | 0.32 V | 0.22 V | 0.27 V | -0.6 mV | 32 ns | 0.1% |

## Trim re-centred
Calibrated parts sat at trim 12..14 (K = 512), so the trim had two or three steps left above.
With the unit current 1.28x (Icp at trim 8 and vmid 41.75 -> 53.43 uA at tt, by hand op),
512 / 1.28 = 400 keeps K * Iu. But a trim step is now 1/16 of Icp near the middle, not 1/20, and
at ff the N = 16 part rounds down to trim 7: Icp 61.3 uA against 63.9 uA before, peaking 1.92 dB
(1.87 before) and 1.97 dB with the lowest seed's pump. We took K = 416 (TrimKDefault,
kTrimKDefault), which holds that part at trim 8. The model on the parameter files of the three
model runs below, rebuilt at each K in a copy of the tree (build/icp/ktree, 01:41..01:44 UTC):

| K | tt bw MHz, peaking dB | ss | ff | ff, lowest seed's pump | mean trim tt / ss / ff |
|---|---|---|---|---|---|
| 400 | 11.87..12.72, 1.45 | 11.05..12.36, 1.29 | 10.15..13.14, 1.92 | 9.73..12.58, 1.97 | 8.4 / 7.5 / 8.2 |
| 416 | 12.20..13.26, 1.43 | 11.19..12.84, 1.28 | 10.85..13.14, 1.85 | 10.38..12.58, 1.90 | 9.1 / 8.2 / 8.9 |
| 432 | 12.64..13.77, 1.41 | 11.90..13.18, 1.24 | 11.57..14.00, 1.78 | 11.10..13.35, 1.82 | |
| 448 | 13.43..14.40, 1.37 | 12.54..14.00, 1.21 | 11.57..14.87, 1.78 | 11.10..14.23, 1.82 | |

The pump at the higher current, bench pump with its ideal iref at 13.8 uA (a copy of
bench/pump.sp, `signoff sim build/icp/balro_icp_pump.toml pump --corner C`, 01:07 UTC):
mismatch_pct_max 0.12 / 0.36 / 0.12% at tt / ss / ff, against 0.23 / 1.37 / 0.15% at 10.8 uA;
at 16.9 uA (iref at ff) 0.08%.

## Runs after the fix
pfdcp, `signoff sim build/icp/balro_icp.toml pfdcp --corner C`, all 20 seeds, schematic:

| corner | run | pfdcp_slope_sigma_pct | min..max uA | static_pe_ps |
|---|---|---|---|---|
| tt | 01:07..01:12 UTC, build/icp/pfdcp_tt_run | 1.69 | 57.10..60.93 | 5.50 |
| ss | 01:39..01:45 UTC, build/icp/pfdcp_ss_run | 1.38 | 46.70..49.06 | 8.70 |
| ff | 01:46..01:52 UTC, build/icp/pfdcp_ff_run | 2.41 | 71.19..78.83 | 4.45 |

The slope reads 10 to 11% above the DC Icp of the same seed (model bench, icp_seeds_ua.txt), and
that ratio itself spreads: 1.078..1.132 at tt and 1.076..1.162 at ff (seed 10, the highest, reads
78.83 uA against 67.82 uA at DC). At ff this term, about 1.9% (sigma), is most of the 2.41%: the DC
spread there is 1.47%, of which bias_gen's share is about 0.6%. It does not follow the draws of the
pump's servo or dump amplifiers (correlation under 0.15 for each pair and load at ff); its cause
is not found, and it lies outside bias_gen, so a smaller share from this block would not buy much.

Model bench, `signoff sim build/icp/balro_icp.toml model --corner C` with K = 416, schematic
block measurements and the model (the K = 400 runs of 01:12..01:39 UTC, build/icp/model_C_run,
gave the parameter files of the table above):

| corner | run | trims | bw MHz | peaking dB | icp_sigma_pct | lowest seed: bw, peaking | highest seed: bw, peaking | cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | 01:52..01:59 UTC, build/icp/model2_tt_run | 8..10 | 12.20..13.26 | 1.43 | 1.24 | 11.73..12.76, 1.46 | 12.40..13.45, 1.42 | 421 |
| ss | 02:00..02:09 UTC, build/icp/model2_ss_run | 7..9 | 11.19..12.84 | 1.28 | 1.02 | 10.92..12.51, 1.30 | 11.33..13.00, 1.27 | 536 |
| ff | 02:09..02:18 UTC, build/icp/model2_ff_run | 8..9 | 10.85..13.14 | 1.85 | 1.47 | 10.38..12.58, 1.90 | 11.04..13.38, 1.83 | 474 |

The force bench at tt (`signoff sim build/icp/balro_icp.toml force --corner tt`, 02:19..02:31
UTC, build/signoff/balro_icp.sim.force) reads iref_ua 13.82 into its 8-fin diode, bias_power_mw
0.121, t_start_ns 7.9 and settle_cycles 81, with the taps at 0.3600 / 0.4800 / 0.6000 of vdd.

Before the change the same rows read 11.72..12.57 / 10.89..12.38 / 10.59..13.21 MHz with peaking
up to 1.87 dB at ff. Jitter at ss reads 1.45 ps (1.50 ps in the CI run of 29d4a37). The area
estimate stays at 4068 um2: the devices grow from 19.1 to 28.8 um2 and Cc's 0.1 pF goes. The seed
decks cost 18 to 23 s of the bench's run (icp_seeds in measure_times.txt) and the two extra model
runs 3 to 4 s each, on a machine shared with five other helpers; cpu_s above is that of a loaded
machine (96 to 120 s in the quiet CI run of 29d4a37).
