# loop: the ff stop 'trouble with node b0r' comes from the unloaded VCO buffer copies

## Seen
CI run of 2026-12-21, loop bench at ff (0.735 V, -40 C): the band stage's first VCO deck
(vcoq_b7_0p3528.sp: the VCO at band 7, 1 kOhm on each band pin, the divider in reset, 2.8 ps)
stopped 0.25 ns in:

    doAnalyses: TRAN:  Timestep too small; time = 2.49145e-10, timestep = 3.5e-24: trouble with node "b0r"

By hand (a copy of the deck in build/loop/ff1/, SPICE_USERINIT_DIR at the run's spice folder,
`ngspice -b`, 3 s a run), the stop does not depend on the band pins:
- 1 mOhm in place of each 1 kOhm: stops at 0.096 ns, 'b0r'; 0.5 fF wire load on each pin: 0.29 ns;
- band 6, band 0, band 1 (bit 0 off): stops at 0.37, 0.64, 0.42 ns, all 'b0r';
- gear in place of trap: 0.70 ns, 'b0r'; without the 1 GOhm shunts or without the ring's
  initial values: stops the same way;
- the Rb lines moved after the Xvco line: the same time (0.249145 ns), now 'trouble with node
  "xvco.vbp"'. ngspice names the first node, in the order the deck creates them, that has not
  converged: b0r was only the first node of the deck.
- with the divider left out the VCO alone stops (0.247 ns).
Every node saved at each step (`.save all`, `wrdata ... all`) shows where Newton fails: the
output of the VCO's dummy buffer Xdm (node nd) goes 0.744, 0.763, 0.392, then 14.0 V in its last
steps, and the clock tap ck (Xck's output) alternates by +-4 mV from one step to the next at its
rail (the trapezoidal rule's ringing).

## Cause
vco.sp puts an out_buffer on each ring node so the three nodes carry equal loads. The buffer's
last stage (60/48 fins) is sized for cload (30 fF); the copy on n3 (Xdm) drives only its wire
(about 0.45 fF) and the copy on n2 (Xck) only the prescaler's 4+3-fin clock input and a wire.
A 60-fin driver into femtofarads is a node with a time constant far under the step: the
trapezoidal rule does not damp it, it rings at every edge, and at ff -40 C (the fastest edges)
Newton's iterations fail on it. At 2.0 ps the deck runs through, which is why the model bench's
ring measurements use 2.0 ps at ff (measure-band-bit-step.md had the same stop and the same
wrong node name).

## Fix
Each buffer copy drives the load that out drives: `Cck ck vss {cload}` and `Cdm nd vss {cload}` in
vco.sp (about 0.1 mW each at 7 GHz). With both, the CI deck runs through at 2.8 ps (2 ns and
12 ns); with ck loaded and nd not, it stops at 0.55 ns; with nd loaded and ck not, at 0.29 ns
(decks build/loop/ff1/v.sp, v12.sp, w.sp, t.sp).
vco.sp is not the loop helper's file: the fix is proposed to its owner, and the loop helper's
runs use it from a copy of the blocks (build/loop/blocks, config build/loop/balro.toml,
BALRO_LEVELS). Once vco.sp carries it, the model bench's ring step at ff (bench/measure.sh,
2.0 ps) can go back to 2.8 ps.

## Repeat
The decks and the CI run's header and netlist are kept in build/loop/ (not committed):

    export SPICE_USERINIT_DIR=$PWD/build/loop/ci/spice
    cd build/loop/ff1 && ngspice -b a.sp    # stops at 0.249 ns, 'b0r'
    ngspice -b o.sp                         # the Rb lines after Xvco: same time, 'xvco.vbp'
    ngspice -b v.sp                         # cload on ck and nd: runs through
