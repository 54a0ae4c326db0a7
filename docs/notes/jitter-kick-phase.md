# Jitter: a kick's phase read against the cycle that the kick itself had stretched

**Seen.** The first build of the ISF measurement (model/isf.cpp, `measure_isf`) failed its own
test of known answer (`make model-test`, test_noise, case `measure_isf: kick phases`): on a
synthetic ring with 24 planted kicks whose phases were known exactly, the measured phases were
off by up to 0.00097 of a cycle (the test allows 1e-6). An earlier form of the same synthetic
signal, which left out the shift that earlier kicks had already given the node's edges, was
off by 0.016 of a cycle and moved the ISF's DC term by 10%.

**Cause.** The kick's phase x was taken as (t_kick - r0) / (r1 - r0), r0 and r1 the kicked
node's rising crossings around the kick. A kick moves r1 by its own phase shift, so the
denominator was the stretched (or shortened) cycle, not the ring's period; the error grows with
the kick's phase and its shift (about 0.2 ps in 100 ps for 1 fC in the synthetic ring).

**Fix.** The phase is read over the period fitted from the output's edges around the kick
(the fit's slope b, model/isf.h): x = (t_kick - r0) / b. The synthetic signal now carries the
shift of every earlier kick, as a real ring does. Both checks pass (58 tests of test_noise).

**Repeat.** In model/isf.cpp, `measure_isf`, call `cycle_phase(node_rise, p.t)` without the
period and run `make model-test`: the case `measure_isf: kick phases` fails with 0.000968.
