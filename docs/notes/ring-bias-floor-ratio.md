# ring: ring_bias corrected the floor imbalance 1.67 times over

## Seen
Design review L5: ring_bias copied the stage's always-on floor devices (ring_stage Nfn 120,
Nfp 168 fins) at 1/24 (5 and 7 fins) but its tuned devices (Nsn 200, Nsp 280 fins) at 1/40 (5
and 7 fins). The diode then carries (Irn + Irfn - Irfp), and the stage's pmos tuned current is
40 times that, so the stage's pull-up is its pull-down plus 0.67 x (nmos floor - pmos floor): the
floor difference is corrected 1.67 times over, and the error is largest where the floors carry
the current (window bottom).

The osc bench (bench/osc.sp) now prints the stage's source and sink currents at mid-swing from
DC copies of ring_bias and ring_stage on the bench's vctrl (irise_*_ua, ifall_*_ua and
rf_*_pct = 100*(irise/ifall - 1), at 0.28*vdd = lo and 0.68*vdd = hi), and the duty of ring
node n1 in every band (duty_lo_bNN_pct, duty_hi_bNN_pct, duty_err_lo_pct, duty_err_hi_pct).
Both versions were run with the same bench, schematic, one corner and temperature a run. The
1/24 version from a configuration whose `schematic` points at a copy of blocks/ holding it
(`signoff sim CONFIG osc --corner C --at temp=T`); the 1/8 version with a copy of
signoff/balro.toml under another `name` (the same command). rf in %, duty errors in % of a period:

| corner | rf_lo 1/24 | rf_lo 1/8 | rf_hi 1/24 | rf_hi 1/8 | duty_err_lo 1/24 | 1/8 | duty_err_hi 1/24 | 1/8 |
|---|---|---|---|---|---|---|---|---|
| ss 125 C | +5.64 | +2.05 | -19.59 | -18.52 | 2.86 | 2.69 | 1.32 | 1.38 |
| ss -40 C | +0.54 | -0.36 | -18.92 | -15.90 | 1.29 | 1.25 | 0.79 | 0.66 |
| tt 125 C | +8.76 | +5.63 | -18.33 | -16.80 | 2.68 | 2.53 | 1.07 | 1.15 |
| tt -40 C | +4.13 | +3.48 | -18.44 | -14.83 | 1.24 | 1.21 | 0.91 | 0.75 |
| ff 125 C | +13.61 | +11.15 | -15.67 | -13.48 | 2.61 | 2.50 | 0.96 | 1.07 |
| ff -40 C | +9.07 | +8.68 | -17.36 | -13.03 | 1.21 | 1.19 | 0.97 | 0.76 |

## Cause
Floor copies and tuned copies at different ratios (1/24 against 1/40). 1/40 cannot be used for
the floors: 168/40 is not a whole number of fins.

## Fix
Every copy at 1/8, the smallest ratio that makes all four whole (the fins' common divisor is
8): tuned 25 and 35 fins, floors 15 and 21 fins (table above, columns 1/8). The over-correction
is gone: at the window bottom |rf| falls by 0.2 to 3.6 points at every corner, most where the
floors differ most (ss and tt, 125 C).

The rows range_low, range_high and band_overlap still meet at all six (fmin 1.54 to 3.59 GHz,
fmax 8.09 to 17.6 GHz, overlap 49.0 to 67.0%; 1/24: 1.56 to 3.59, 8.04 to 17.2, 44.3 to 64.0).

Cost: the bias branch carries five times the current of the 1/40 copy. osc_power_mw (the vco at
7 GHz) rose by 0.16 mW at ss 125 C (1.58 -> 1.74), 0.27 at tt 125 C, 0.24 at tt -40 C, 0.36 at
ff 125 C and 0.36 at ff -40 C (3.54 -> 3.90); at ss -40 C the band holding 7 GHz nearest the
window's middle moved from 0 to 1, so 1.46 -> 1.93 mW is not a like pair. The architecture's
table gives ring_bias 0.2 mW; the vco stays far inside the 12 mW of the whole loop.
A 1/40 copy with whole fins needs the stage's pmos floor at 160 fins (3 and 4 fin copies).

The osc bench at tt and ff, -40 C, had no operating point at some bands before this change
(docs/notes/ring-osc-bench-start.md). With the DC copies added to the bench, both converged at
every band, with either ring_bias. Why is not known: Newton's path changed; the start is not
made robust by design, and the bench may fail there again after an unrelated change.

## Still open
- The floor term was the smaller part: the window bottom keeps up to +11% (ff 125 C) and the
  window top -13..-19% at every corner. The replica's devices run saturated (Vds = Vgs in the
  diode, Vds = vbp in the nmos copies), while the stage's starving devices sit behind the core
  inverter at a few tens of mV; tuned devices and floors, at different overdrive, do not keep
  their ratio between the two. One trial without an amplifier did not help: core-device copies
  (50 and 40 fins, held on) in series between the diode and the nmos copies, vbp at their
  junction, gave rf_lo +13.5% and rf_hi -14.8% at ff 125 C (own configuration, schematic). The
  next candidate is a half-stage replica whose mid node a servo on vbp holds at vdd/2, at the
  cost of an amplifier's noise on vbp.
- The duty error at n1 hardly moved (2.86 -> 2.69% worst, band 0, ss 125 C): it comes mainly
  from something other than the starving currents (largest in band 0, the lightest load).

## Window top: cause and fix (issue 7)
**Seen.** rf_hi = -18.52% at ss 125 C (the 1/8 version above), and about -13..-19% at every
corner, with rf_lo near 0: the pull-up falls short where the tuned share is strongest.

**Cause.** The replica's pmos copy was a plain diode: its Vds is its own Vsg, 0.32 V at the
window bottom and 0.43 V at the top (ss 125 C), while the stage's pmos starving device, in series
with the core pmos that drives the node, sits at about 0.19..0.22 V at mid-swing. The nmos copies
run at Vds = vbp (0.34 -> 0.24 V), close to the stage's nmos (0.24 -> 0.19 V). Operating points
from an own DC deck (ring_bias and two ring_stage copies whose outputs are held at vdd/2 by
sources, as the osc bench's DC copies; `op` at vctrl = 0.28, 0.48, 0.68 vdd, run with `ngspice -b`
and signoff's start-up file), ss 0.665 V 125 C,
with the ring of this issue (two tuned nmos):

| vctrl/vdd | vbp | stage pmos Vds | replica pmos Vds (plain diode) | stage nmos Vds | replica nmos Vds |
|---|---|---|---|---|---|
| 0.28 | 0.341 | 0.222 | 0.324 | 0.239 | 0.341 |
| 0.48 | 0.287 | 0.207 | 0.378 | 0.217 | 0.287 |
| 0.68 | 0.236 | 0.192 | 0.429 | 0.192 | 0.236 |

At the top the pmos copy sees 2.2x the stage's Vds; near the edge of saturation the stage's pmos
gives less than its copy, and the pull-up falls short. It is not the core inverter: the core pmos
at 400 -> 560 fins moved rf_hi by 2..4 points only. Sizes move it little: the pmos tuned device
at 1.4x -> 2.0x -> 2.6x the nmos fins gave 4..5 points each; the diode 14% smaller, 2..3 points;
a pmos floor at 2x over-corrects the bottom when hot (+22% at ff 125 C) (DC sweeps of a stage's
source and sink current: the same deck, `op` at vctrl = 0.28..0.68 vdd in steps of 0.05 vdd, with
the sizes varied; ss and ff at both temperature ends and tt 25 C).

**Tried: the replica at the stage's Vds.** A copy of the core pmos (Nrc, 50 fins = 1/8 of 400,
gate at vss as when the stage pulls up) between the pmos copy and vbp gives the copy the stage's
Vds. A stage's source against sink current at mid-swing, same DC deck, rf = Iu/Id - 1 in %:

| pair | 0.28 vdd before / with Nrc | 0.48 vdd before / with Nrc | 0.68 vdd before / with Nrc |
|---|---|---|---|
| ss 125 C | -2 / +7.8 | -10.5 / -0.8 | -18 / -9.8 |
| ss -40 C | -9 / +2.2 | -12.8 / -1.4 | -17 / -7.0 |
| ff 125 C | +3 / +13.2 | -6.0 / +4.2 | -12 / -3.3 |
| ff -40 C | -5 / +6.0 | -8.8 / +2.7 | -13 / -2.0 |
| tt -40 C | - / +3.7 | - / +0.2 | - / -4.9 |
| tt 125 C | - / +9.8 | - / +0.9 | - / -7.4 |

('before': the plain diode; 'with Nrc': Nrc added; the same DC deck.) The DC balance
at mid-window came within 4.2%, but the ring's duty moved away from 50%: the osc bench at ss 125 C
(`signoff sim CONFIG osc --corner ss --at temp=125`, CONFIG = signoff/balro.toml under another name, schematic, the ring of this
issue) gave duty_err_lo_pct 2.73 -> 3.19 and duty_err_hi_pct 1.87 -> 2.24, with ring node n1 high
for 53.2% of a period in band 0 at the window bottom (52.7% without Nrc). In the running ring the
pull-up is already the faster edge: the DC source and sink currents at mid-swing with the output
held are not what sets the edges' delays (the core devices, the starving devices' inner nodes sp
and sn and the inverter's threshold count as much). Nrc was not kept.

**State.** The window-top DC imbalance stays; its cause is the replica pmos's Vds, as above. The
figure to balance is the duty at the ring nodes, not the DC current: n1 is high for 49.8..52.7% of
a period at ss 125 C (every band, both window ends), most in band 0 at the window bottom, where the
DC currents are equal (rf_lo -2%), so a balance by duty would weaken the pull-up, moving rf further
negative. That is a change of the stage's pmos share, to be judged on the duty at all six pairs;
not done here. The osc bench on the committed ring (docs/notes/ring-tuning-flat-foot.md, same runs):

| pair | rf_lo_pct | rf_hi_pct | duty of n1, % (min..max over bands and window ends) | duty_err_lo_pct | duty_err_hi_pct |
|---|---|---|---|---|---|
| ss 125 C | -1.98 | -18.02 | 49.79..52.73 | 2.73 | 1.87 |
| ss -40 C | -9.42 | -17.25 | 49.43..51.21 | 1.21 | 0.96 |
| ff 125 C | +3.06 | -12.33 | 49.85..52.29 | 2.29 | 1.53 |
| ff -40 C | -5.25 | -12.71 | 49.41..50.95 | 0.95 | 0.74 |
| tt 125 C | -0.11 | -15.90 | 49.72..52.45 | 2.45 | 1.63 |
| tt -40 C | -7.58 | -15.33 | 49.37..51.08 | 1.08 | 0.84 |

Against the 1/8 table above: duty_err_lo 2.69 -> 2.73 (ss 125 C), 1.25 -> 1.21 (ss -40 C), 2.53 ->
2.45 (tt 125 C); duty_err_hi 1.38 -> 1.87 (ss 125 C), 1.15 -> 1.63 (tt 125 C), 0.76 -> 0.74 (ff -40
C). All within the stretch row's 3%, which counts mismatch besides (not run here).
