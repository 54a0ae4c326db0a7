# trk_amp bench: 'timestep too small' at every logic edge

## Seen
The first trk_amp bench (bench/trk_amp.sp, eleven trk_amp instances, `signoff sim
build/trk/balro_trk.toml trk_amp --corner tt`, 2026-12-22) stopped at the release of trk_rst
(600 ns) with 'Timestep too small ... trouble with node rst'. A single instance with ideal
sources stopped there too, and so did its phase generator alone. The smallest case was two
chained 2-fin inverters driven by a 1 ns ramp at tt: they stop in their transition with the
default step control, and also with a maximum step of 100, 50, 20 or 5 ps, with method=gear, and
with abstol, vntol, gmin, rshunt or itl4 changed. They run with a maximum step of 3 ps or less.

The other benches run at a maximum step of 1 ps and last a few hundred nanoseconds. The
integrator needs microseconds (128 ns phases, a reset of up to 0.5 us), and a 1 ps step made
1.2 us of one phase generator take 320 s.

Two more stops on the way:
- The operating point had no solution with `.ic` on the summing node and vtrk of an instance
  (Ctrk charged beyond the amplifier's swing), nor with reltol = 1e-5, nor with reltol = 1e-4 and
  vntol = 1e-8 together.
- Preset switches as ngspice `sw` elements (ron 10 Ohm) made the first 100 ns take over 300 s.
- At -40 C (tt, ss and ff) the operating point had no solution at all, every node NaN.

## Cause
Not found in the circuit: it is the step control of ngspice 45 with the kit's BSIM-CMG (OSDI)
once a step larger than a few picoseconds has been taken into an edge. The known-here page
already says that ASAP7 may need a step of 1 ps or less.

## Fix
- `.options trtol=1 chgtol=1e-18` in the bench: a tight local truncation error makes the step
  small through every edge and large between them. The two inverters then ran through with 1308
  time points, and one trk_amp over 3.2 us in 5.3 s.
- The preset is a smooth conductance (a B source of 10 mS times the preset pulse) that reaches
  the summing node by its flattened name (`xr0.vsum`), not `.ic` and not `sw`.
- No operating point: the supply ramps up in 5 ns and the run starts with `uic`. `rshunt=1e10`
  (the largest that gave an operating point at ss -40 C) was tried first and dropped, because it
  added about 0.12 nA into each summing node at tt (the devices' inner nodes on that net get
  their own shunt) and moved the offset by 7 mV.
- vmid is the ladder tap's Thevenin source (0.48 vdd behind 1.25 kOhm) instead of a bias_gen,
  whose operating point failed beside the instances.

The rates measured with these options agree with the capacitor ratio within 4% (docs/notes/
trk-amp.md), so the tolerance is not loose where it matters.
