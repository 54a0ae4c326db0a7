# trk_cmp: the tracking comparator

## Design
trk_cmp compares vctrl with a ladder tap once a reference cycle. Two instances sit in balro.sp:
Xcmph (in = vctrl, ref = vth) and Xcmpl (in = vtl, ref = vctrl), both clocked by refb. bias_gen
gives the taps vtl = 0.42 vdd and vth = 0.54 vdd by halving its two inner ladder segments, so
vlo, vmid, vhi and iref_cp are where they were (force bench at tt, 2026-12-22 18:49 UTC: 0.36,
0.48 and 0.60 vdd, iref 13.82 uA).

| port | direction | function |
|---|---|---|
| clk | in | refb; the decision is taken at its falling edge |
| in | in | compared input (vctrl, or vtl in Xcmpl) |
| ref | in | reference (vth, or vctrl in Xcmpl) |
| out | out | 1 when in > ref at the last decision, held until the next one |
| vdd, vss | supply | |

The core is a StrongARM with a pmos pair, because the inputs sit at 0.28 to 0.40 V where an nmos
pair has almost no overdrive at ss -40 C. A NOR latch holds the decision while the core is reset.

- A NAND of clk's inverse and a delayed copy (three inverters of 400 nm devices) makes a pulse of
  about 0.4 ns from the falling edge of clk. The core evaluates only inside it and is reset at its
  end, so the decision, its kick and the reset all fall in the low half of the reference, away
  from the rising edge where the detector and the pump act on vctrl.
- The pair (16 fins at 120 nm, sigma(Vt) 2.2 mV by Pelgrom's law) and the latch (8 fins at
  60 nm) are sized by area for the offset row.
- Each input reaches its gate through 200 kOhm and 50 fF. The pair's channel charge comes and goes
  within the pulse, so vctrl and the tap see only a small part of it
  (docs/notes/trk-cmp-kick.md), and the kick no longer turns the tap's source resistance into an
  offset (docs/notes/trk-cmp-ref-offset.md). The filter's 10 ns delay is of no consequence, since
  the logic steps the code at most once every TRK_PERIOD cycles.

## Bench
bench/trkcmp (command bench `trkcmp`, rows trk_cmp_offset and trk_cmp_kick, both at every corner
and at -40 and 125 C). The comparator sits as Xcmph does: clk from ref_buffer, whose pin is driven
by a 4/4-fin inverter, in on vctrl with the loop filter, ref behind the vth tap's Thevenin
resistance. Every transistor gets a threshold offset from bench/mismatch.awk, seeds 1 to 20.
Each seed's threshold comes from a bisection in one ngspice run. Every step is an operating
point with clk high and one decision at the falling edge, and eight steps over +-40 mV resolve
0.31 mV. The kick is the peak-to-peak of vctrl over the last of six reference cycles, with both
comparators on one vctrl node (loop filter, no other driver than 100 MOhm) and vctrl at 0.38,
0.48 and 0.58 vdd. The largest of the three is reported.

## Results
Schematic, 20 seeds, `signoff sim signoff/balro.toml trkcmp --corner C` with the committed bench,
run one corner at a time on 2026-12-22: ff from 19:15, tt from 19:17 and ss from 19:19 UTC.
Earlier tt and ss runs with the kick deck at a 10 ps step (19:01 UTC) gave the same figures.

| corner | temp | offset abs(mean) + 3 sigma | mean | sigma | worst seed | kick | power | cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 11.57 mV | 0.02 mV | 3.85 mV | 10.47 mV | 0.026 mV | 1.20 uW | 112 |
| tt | 125 C | 16.17 mV | 0.59 mV | 5.19 mV | 14.22 mV | 0.050 mV | 1.49 uW | 108 |
| ss | -40 C | 11.44 mV | -0.06 mV | 3.79 mV | 10.16 mV | 0.016 mV | 0.89 uW | 115 |
| ss | 125 C | 15.22 mV | 0.53 mV | 4.90 mV | 13.59 mV | 0.031 mV | 1.12 uW | 113 |
| ff | -40 C | 11.87 mV | 0.06 mV | 3.94 mV | 10.78 mV | 0.046 mV | 1.67 uW | 110 |
| ff | 125 C | 17.69 mV | 0.67 mV | 5.67 mV | 15.16 mV | 0.088 mV | 2.05 uW | 114 |

Limits: offset 20 mV, kick 0.2 mV, power 10 uW (a comparator). The seed-free threshold is
within +-0.16 mV at every corner and temperature (the bisection's first step).

## Open
- The bench costs 220 to 228 CPU s a corner (both temperatures) on today's machine, over the
  150 s aimed at. Seven bisection steps (0.63 mV) or a shorter transient after the decision
  would bring it near 150 s.
- The sigma grows at 125 C (4.9 to 5.7 mV against 3.8 at -40 C), which leaves 2 to 4 mV of margin
  on the row there. A larger pair costs kick and decision time.
- The decision time and the pulse's end against the rising edge at ss -40 C are not printed as
  figures yet. The offset runs decided at every step at every corner.
- Gate leakage into vctrl through the input filter was not measured on its own.
- The offset is measured in Xcmph's place only. Xcmpl has the same filters on both inputs, so
  its kick is alike, but no run shows it.
