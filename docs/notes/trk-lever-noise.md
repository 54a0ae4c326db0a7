# trk_lever: the lever's bias chain makes the stage current five times as noisy

## Seen
Bench trk_lever_noise at the seven pairs (first round, 2026-12-22 07:00 UTC): lever C's sink
current was 5.2 to 6.0 times as noisy as today's, relative to the current, over 10 kHz..10 MHz
(119 to 212 ppm against 20.5 to 40.9 ppm). With lvt devices it was 5.3 times (148 ppm against
27.8 ppm at tt 25 C, hand deck build/lever2/hand/nz_c.sp, 07:10 UTC).

## Cause
The device contributions of the same .noise run, integrated over 10 kHz..10 MHz and taken
relative to the sink current at tt 25 C, put three quarters of the noise power in the chain's
thermal noise: the lever diodes Nnl, Npl and Npc (52, 50 and 52 ppm each), the followers Nft
and Nfm (50, 46 ppm), their loads (32, 30 ppm, plus 34 and 32 ppm of flicker) and the pair (46,
24 ppm). The chain runs at 35 to 140 uA, and its relative noise reaches every stage through
mirror ratios of 32 and 34 and the steep steering. Today's stage, at 4.1 mA, gives 28 ppm.

Bias currents alone do not close the gap. A chain's relative thermal noise falls only with the
square root of its current, and a tail four times larger gave 120 ppm in the first round. A
filter on the gates does, but kT/C sets its size. With the pole inside 10 kHz..10 MHz, the noise
left on the gate integrates to about kT/C, which needs nanofarads for a few microvolts. With the
pole below the band, the part left in it falls with the ratio of pole to capacitance.

## Fix
ring_bias_trk feeds vln and vlp through 1 MOhm into 100 pF (the pole at 1.6 kHz at tt). At tt
25 C the lever's stage current is then 0.98 times as noisy as today's (hand deck, 07:16 UTC).
1 MOhm into 20 pF gave 1.69 times and 100 kOhm into 100 pF 1.37 times. The cost is Kvco at the
loop's frequencies, which loses the lever's share (the note "The tracking lever: a steered copy
of the stage current" has the figures at the seven pairs).
