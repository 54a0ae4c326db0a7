# logic: the sequencer's steps and events

The sequencer (seq.sv) used to carry this account in its file header. Design review P6 asked for
a one-line header, so the account is kept here.

## Cold start
Cold start runs with OVR = 0. The cycles below count reference cycles after the release of
rst_n at the defaults (SETTLE = 120, band-search counts of 32 after a settle of 4, Kvco counts
of 128). The logic bench prints the cycle each state is entered (`steps` in its cold-start
cases).

| step | what happens | cycles | entered at |
|---|---|---|---|
| reset release | rst_sync's two flops, then SInit's first cycle | 1 | 1 |
| SInit | vctrl and vcp forced to vmid, pump off, wait max(SETTLE, 16) plus 2 (timer compare, start) | 122 | 123 |
| SBand | 5 counts of (4 settle + 1 start + 32 + 1 done), then the choice | 193 | 316 |
| SKvco | force vlo, SETTLE, count 128, then force vhi, SETTLE, count 128 (2 × (120 + 1 + 128 + 1)), trim in 15 cycles, hand-over | 517 | 833 |
| SAcq | force vmid with the new band and trim, wait SETTLE | 121 | 954 |
| SRun | force off, pump on (the release); lock after three good 32-cycle counts, plus 32 for every count the acquisition spoils | 96 + 32 k | 1050 + 32 k |

In general the release comes 4 × SETTLE + 474 cycles after rst_n. Lock within 1250 cycles
(5 µs) then leaves (1250 − 1050) / 32 = 6 spoiled counts at SETTLE = 120, and SETTLE may go up
to 162 with one spoiled count. Every wait after a force step is SETTLE (review S1).

With OVR = 1 (strap_ovr_i or CTRL.OVR) there is no calibration. The sequencer goes straight to
SRun, and balro_ctrl masks force_en and opens pump_en from the release of rst_n, so the pump is
on from the first comparison.

## Events
- recal_i (a CTRL write with RECAL, a new N, or OVR cleared) restarts the cold start at SInit.
  Under OVR it restarts lock detection instead.
- A write to TRIM_K, SETTLE or CAL_LEN during the band search or the Kvco step (cal_wr_i)
  restarts the cold start, so that every count and the trim use the values written (review
  M3). In any other state the value is read when next needed.
- A dead reference (dead_i, the watchdog's flag through the ref domain's synchroniser, seen
  when the reference runs again) is acknowledged through ack_o, which is held while dead_i
  stands. The loop then re-acquires: SAcq from SRun or SAcq, because the band and trim still
  stand, and SInit from a calibration step, whose counts spanned the dead time.
- A failed calibration (cal_fail) still goes on to SAcq and SRun with the band and trim found.
  The loop tries, and lock stays clear if the frequency is out of its reach.

## Re-acquisition after a loss of lock
A loss of lock in SRun with OVR = 0 starts a re-acquisition when lock has not come back within
RelockWait cycles.

- The first two attempts take SAcq with the band and trim standing. A reference phase or
  frequency step, a supply kick or a slip leaves the band right, and SAcq relocks in
  SETTLE + 97 + 32 k cycles where a cold start needs 4 SETTLE + 570 + 32 k.
- An attempt fails when it has not locked AcqTimeout cycles after its release, or loses lock
  again before holding it for HoldCycles.
- The third attempt is a cold start, since two failed ones mean the band or trim no longer fits
  (vctrl drifted out of the pump's window with temperature, review M2).
- After that the sequencer stays in SRun without acting, with lol and relock standing, until
  lock holds HoldCycles on its own or the host starts a cold start. At most three attempts
  follow a lock.

Every attempt pulses relock_o (STATUS.relock and the RELOCK count). While EN = 0 the host has
opened the loop, so the wait is held at its start. A dead reference keeps its own path and is
not counted.

## Fine trim
The sequencer pulses trk_clr_o on every cold start and every re-acquisition after a loss of
lock, and the tracker (trk.sv) puts the fine-trim code back to 64, so calibration and SAcq see
the ring they were measured on. A re-acquisition after a dead reference keeps the code, since
the temperature has not moved with the reference stopped. The tracker steps only in SRun while
locked.

## Reset
Every output is a flop, and every flop resets to 0, which is SInit: force on
(force_off_q = 0), fsel vmid, pump off, band and trim from the register defaults.
