# measure: the band bits stop the ring run (larger steps at tt; 2.8 ps at ff)

## Seen
1. tt, by hand: the ring deck of measure-ring-step.md (band 8, bits through 1 kOhm from their
   levels, the global wire load on each bit), run with `tran 5p 8n` and `tran 4p 8n`, stops at
   the first ring edges:

       doAnalyses: TRAN:  Timestep too small; time = 2.29463e-10, timestep = 6.25e-24: trouble with node "b0"
       (4 ps: time = 1.48016e-10)

   With each bit driven by a transistor inverter (4 + 4 fins) in place of the 1 kOhm, the 5 ps
   run stops the same way. At 3.5, 2.8, 2.0 and 1.4 ps it runs through.
2. ff (0.735 V, -40 C), the model bench's measurements (signoff sim build/measure/balro.toml
   model --corner ff, BALRO_MEASURE_ONLY=1, 2026-12-21 00:04 UTC): the ring table's first deck
   (band 0, 2.8 ps) stops 88 ps in, 'trouble with node "b0"'. The same deck with the bits held
   at their levels by the sources (no 1 kOhm) stops 65 ps in at 'trouble with node
   "xvco.vbp"'; with 1 GOhm shunts as well, the same; with n3 also given an initial value, at b0
   again (90 ps); at 2.4 ps it stops 469 ps in at b0. At 2.0 ps and at 1.4 ps it runs through
   (scratch decks from the run folder's ring_b0.sp, `tran STEP 3n`).

## Cause
b0 holds the gates of the three bank switches of bit 0 (48 fins each) behind the driver's
resistance, a node with a time constant of a few picoseconds; the bank's bottom node x0 follows
the ring node through the 26 fF bank capacitor and kicks b0 through the switch's gate
capacitance at every edge. The trapezoidal rule rings on such a node when the step is longer
(the same kind of node as the reference net in loop-trap-ringing.md). At ff the ring runs up to
15 GHz, so 2.8 ps is only 24 steps a cycle at band 0, and the edges are the fastest of all
corners.

## Fix
- The model bench keeps 2.8 ps at tt and ss (the loop bench's step) and uses 2.0 ps at ff
  (bench/measure.sh, meas_init). The lower bands therefore can't take 50 steps a cycle to save
  time; the ring table costs 17 to 20 minutes a corner.
- If a ring, settle, cin or divider deck still stops at a band-bit node, meas_sim_bits holds the
  bits at their levels for the rest of that corner's decks and says so in the parameter file.
  Holding them moves the ring: at tt, band 0, vmid, 6..8 ns, 9.42481 GHz with 1 kOhm against
  9.41289 GHz held (-0.13%; with 1 kOhm the kick-back holds b0 about 1.8 mV below ground, which
  turns the off switches further off). At ff with 2.0 ps no deck needed it (see the ff file).

## Later (2026-12-21): the cause was not the band bits
The node that ngspice names is the first unconverged node in the deck's order; b0 is created
first. The stiff nodes are the outputs of the VCO's buffer copies on the clock tap and the dummy,
whose 60/48-fin last stages drive femtofarads (loop-ff-buffer-load.md). With cload on both, the
loop bench's ff VCO deck runs at 2.8 ps. Until vco.sp carries that load, the 2.0 ps step at ff and
meas_sim_bits stay.
