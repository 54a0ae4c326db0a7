# monfe: the kit flop went missing from the netlist

Seen: the CI run of 6952cbe (2026-12-21 06:34 UTC): monfe failed at tt, ss and ff at once,
'unknown subckt: xs0 ... dffasrhqnx1_asap7_75t_l'.

Cause: the bench's samplers are the kit's DFFASRHQNx1 (what sync2's first stage maps to). signoff
writes a kit cell into the bench's netlist only when a block instantiates it; the PFD used it
until this commit, and its own flops took it out.

Fix: bench/monfe writes kit_dff.spice in its run folder from the kit's own netlist
($PDK_ROOT/asap7/netlist/asap7sc7p5t_28_L.sp): the cell and its parasitic subcircuits, written as
signoff writes kit cells (device names with N, no w, l in lower case), unless the netlist
already holds the cell; it fails when the kit file or the cell is missing.
