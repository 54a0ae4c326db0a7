# loop: 'timestep too small' with the co-simulated logic at a 2.8 ps step

## Seen
The whole transistor loop deck of bench/loop (first run: reference held low, 5.2 ns, tt), with
the logic co-simulated through d_cosim and a maximum step of 2.8 ps (50 steps a cycle at 7 GHz):

    doAnalyses: TRAN:  Timestep too small; time = 4.6805e-09, timestep = 3.5e-24: cause unrecorded.

(with `method=gear` it stopped earlier, at 2.587 ns). The same deck ran through with a 1 ps step
(258 s for 5.2 ns), and with 2.8 ps when the d_cosim instance and its bridges were replaced by
fixed sources (135 s). Runs: copies of build/signoff/balro.sim.loop/spec/loop/tt/first.sp in a
run folder, `ngspice -b`.

## Cause
The adc_bridge models had in_low = in_high = vdd/2: one threshold with no band. Each analog input
(ref, fb, the Gray bits, el) that crosses it schedules a digital event at the crossing; with a
single threshold the bridge's event and the analog step that found the crossing could not be
reconciled and the step was cut to nothing (the log names no node: 'cause unrecorded').

## Fix
adc_bridge thresholds at 0.3*vdd and 0.7*vdd (the logic's input levels). The same deck then ran
through at 2.8 ps (134 s for 5.2 ns, the same time as without the logic).

## Seen again, and what stands now
With the 0.3/0.7 thresholds, the transistor run of bench/loop at tt (`signoff sim
signoff/balro.toml loop --corner tt`, tran.sp) still stopped once, 14.0 ns into the run, as fb
rose for the fourth time ('Timestep too small; time = 1.40003e-08 ... cause unrecorded'); the
three feedback edges before it had passed. The loop was correcting (111, 105, about 95 and 88 ps
of phase error). Not found yet which bridged input (fb, the Gray bits at the prescaler's rate, el)
sets it off. Since balro_ctrl's first cut reads none of fb, gray and el, the loop decks now give
the logic a steady 0 on those inputs and bridge ref and rst_n only; the watchdog and the monitor
need those inputs, so the cause must be found with them (signoff/pending: cosim-inputs).

## With the inputs bridged again (design review L9)
bench/loop now bridges fb, g4..g0 and el into the logic (adc_bridge, 0.3/0.7 vdd, 10 ps delays;
the new balro_ctrl reads them: lock detection, watchdog, monitor). Runs at tt
(`signoff sim build/loop/balro.toml loop --corner tt` and `... loopfull --corner tt`, run folders
build/signoff/loop.sim.*/spec/*/tt):
- the whole transistor deck (tran.sp of loopfull, 2.8 ps) stopped 3.1 ns after the release:
  'Timestep too small; time = 1.51289e-08 ... cause unrecorded'; run again at 2.604 ps;
- the behavioural settling deck (settle.sp, 2.8 ps) stopped at 48.99 ns, 'cause unrecorded', and
  ran through at 2.604 ps; at 5 ps it stopped at 2.33 ns with all inputs bridged, with the Gray
  bits tied instead ('cause unrecorded') and with fb and el tied instead ('trouble with node
  xip.up'), so the bridges alone do not set it off.
Not found yet. The retry at a 7% shorter step stays, and loop_retries counts it.

## Found (L14, 2026-12-21)
The remaining stops are not the bridges: at the tt settling run's stop (182.219 ns, reproduced by
hand) no bridged input is near a threshold and no event is due; the nodes that ring step to step
are the monitor counter's unloaded stack nodes. Cause, fix and runs: loop-stops.md.
