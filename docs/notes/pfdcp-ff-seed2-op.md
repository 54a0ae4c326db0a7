# pfdcp: seed 2 at ff has no operating point

Seen: `signoff sim signoff/balro.toml pfdcp --corner ff` (2026-12-21 06:10 UTC, own-flop PFD):
seed 1 gave zeros of 1.8 ps at most; seed 2 stopped at once, 'Transient op failed, timestep too
small; initial timepoint: trouble with node "ref"', at the bench's step and again at its 0.5 ps
rerun step, so the bench exits 1 and static_phase_error has no figure at ff. The same deck with
`.options rshunt=1e12` fails the same way (hand run of tran_s2.sp in /tmp).

A trial (not kept in the bench): the 0.5 ps deck started from `uic` (no operating point; vctrl
and vcp from .ic, every other node from 0 V) runs, and gives zeros of 106 ps mean, 122 ps worst at
seed 2 (`BALRO_PFDCP_SEEDS=2`, run folder build/lead/pfdcp_ff2). That figure is not trusted: from
0 V the bias generator's start-up at -40 C is slow (docs/notes/bias-startup-slow.md) and the two
cycles the bench leaves out may not cover it. The fallback was removed again; the bench fails
plainly at that seed.

Cause: not found. Next: the operating point of seed 2's draws at ff -40 C block by block (ref
generator stage and ref_buffer first, then bias_gen with its start-up, the pump's servo), with a
.nodeset from seed 1's operating point; or a supply ramp from 0 with every state node given.
