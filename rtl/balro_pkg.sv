// balro_pkg: constants shared by the Balro control logic (architecture, section 3).
//
// Register map (16-bit registers, 4-bit address, written on we at the rising ref_clk edge):
//   0 CTRL       [4:0] N (16..28, clamped), [5] EN (loop enable, gates pump_en),
//                [6] RECAL (write 1: run the cold start again; reads 0),
//                [7] OVR (no calibration: band and trim from BAND_TRIM, loop closed at once).
//                A write that changes N, or clears OVR, also re-runs the cold start.
//                Defaults: N from strap_n_i, EN = 1, OVR from strap_ovr_i.
//   1 STATUS     [0] lock, [1] lol (sticky; write 1 clears), [2] dead_ref, [3] cal_fail,
//                [4] ferr (monitor frequency flag, as last evaluated), [5] ferr_seen (sticky;
//                write 1 clears), [6] busy (calibrating or acquiring), [7] relock (sticky;
//                write 1 clears: the sequencer re-acquired by itself after a loss of lock),
//                [10:8] sequencer state (seq_state_e), [11] trk_sat (sticky; write 1 clears:
//                the tracker asked for a step beyond code 0 or 127)
//   2 MON_COUNT  prescaler count over the last 256 ref cycles (sliding, every 32 cycles);
//                frequency = MON_COUNT * N * fref / (256 * P)
//   3 MON_PHASE  early minus late over the last complete 256-cycle window (signed)
//   4 FERR_THRESH frequency flag threshold, fraction of 256*P in units of 2^-16
//                (default 328 = 0.50%): flag when |sum - 256*P| * 2^16 > 256*P * FERR_THRESH
//   5 TRIM_K     [15:0] K of the trim rule trim = clamp(round(K*P/dK) - 8, 0, 15),
//                dK counted over 128 cycles
//   6 BAND_TRIM  [3:0] band, [7:4] trim used when OVR = 1 (defaults: the strap pins);
//                reads the band and trim the outputs carry now
//   7 ID         read-only identification
//   8 SETTLE     [7:0] force settle wait after each force step, ref cycles (default SettleDefault)
//   9 CAL_LEN    [3:0] log2 of the band-search count length (default 5: 32 cycles; 4..6),
//                [7:4] log2 of the Kvco count length (default 7: 128 cycles; 6..8),
//                [11:8] band-search settle after each band change, ref cycles (default 4)
//  10 RELOCK     [7:0] re-acquisitions the sequencer started by itself since reset (saturates
//                at 255); a write of any value clears it
//  11 TRK        [6:0] fine-trim code (reads the code on the ftrim pins; a write sets the
//                override code, default 64), [7] TRK_EN (default 1), [8] TRK_OVR (default 0:
//                when 1 the pins carry the written code), [11:9] TRK_RAMP (log2 of the
//                reference cycles over which a step is dithered from the old code to the
//                new one; 0 = a raw step; default 4)
//  12 TRK_PERIOD [15:0] least reference cycles between two tracking steps
//                (default TrkPeriodDefault)
// Until a register is first written it reads its default. Every flop resets to 0, which is
// also the state a Verilated model powers up in (it sees no reset edge if rst_n starts low):
// a default that is not 0 is a multiplexer on a 'written' flag that resets to 0.
// A write to TRIM_K, SETTLE or CAL_LEN during the band search or the Kvco step restarts the
// cold start, which then runs with the value written. In any other state the value is read
// when next needed: TRIM_K and CAL_LEN at the next cold start, SETTLE also at the next wait of
// SAcq.
package balro_pkg;

  localparam int unsigned AddrW = 4;
  localparam int unsigned DataW = 16;

  localparam logic [AddrW-1:0] AddrCtrl     = 4'd0;
  localparam logic [AddrW-1:0] AddrStatus   = 4'd1;
  localparam logic [AddrW-1:0] AddrMonCount = 4'd2;
  localparam logic [AddrW-1:0] AddrMonPhase = 4'd3;
  localparam logic [AddrW-1:0] AddrFerrThr  = 4'd4;
  localparam logic [AddrW-1:0] AddrTrimK    = 4'd5;
  localparam logic [AddrW-1:0] AddrBandTrim = 4'd6;
  localparam logic [AddrW-1:0] AddrId       = 4'd7;
  localparam logic [AddrW-1:0] AddrSettle   = 4'd8;
  localparam logic [AddrW-1:0] AddrCalLen   = 4'd9;
  localparam logic [AddrW-1:0] AddrRelock   = 4'd10;
  localparam logic [AddrW-1:0] AddrTrk      = 4'd11;
  localparam logic [AddrW-1:0] AddrTrkPer   = 4'd12;

  // Division ratio N = 4P + S, limited to the specified 16..28.
  localparam logic [4:0] NMin = 5'd16;
  localparam logic [4:0] NMax = 5'd28;

  // Default K. Trim makes (8 + trim) * dK = K * P, with dK the 128-cycle prescaler count
  // from vlo to vhi: dK = 128 * P * Kvco * (vhi - vlo) / (N * fref). The first cut took the
  // architecture's 10.8 GHz/V at 7 GHz (tt, band 3, N = 28) and vhi - vlo = 0.168 V:
  // dK = 33.2 * P and K = 16 * 33.2 = 531. The model bench on the measured parameter files
  // (tests/cases/params_{tt,ss,ff}.txt) then gave bandwidths over N = 16..28 of 9.0..15.5 MHz
  // at tt, 8.7..15.3 at ss and 12.2..16.45 at ff (over 16: the lock point's local Kvco lies
  // above the vlo..vhi secant at ff). K = 512 gives 8.42..14.47 (tt), 8.69..14.59 (ss) and
  // 11.27..15.22 MHz (ff), peaking <= 1.82 dB (docs/notes/model-trim-k.md). The unit current
  // was then raised 1.28x (bias_gen's Rb) so that calibrated parts sit near trim 8, not 12..14.
  // 512 / 1.28 = 400 keeps K * Iu, but the coarser step rounded ff's N = 16 down to 1.92 dB of
  // peaking; K = 416 keeps it at 1.85 dB (docs/notes/bias-icp-area.md).
  localparam logic [DataW-1:0] TrimKDefault = 16'd416;

  // Default force settle (S1). The force bench at tt, with the rescaled filter
  // (Cp + C2 = 36.5 pF), puts vctrl and vcp within 1 mV 320.75 ns after the largest step
  // (vlo -> vhi): 81 ref cycles. At ss it was run with the first-cut filter only, where ss
  // took 213.0 / 160.8 = 1.32 times tt; 81 * 1.32 = 107 cycles is the expected ss figure.
  // 120 cycles leaves 12% over that. Cold start then takes (seq.sv header) 4 * 120 + 474
  // = 954 cycles to the loop's release, and <= 1250 (5 us) leaves 296 cycles for the
  // acquisition and the three lock counts (96).
  localparam logic [7:0] SettleDefault = 8'd120;

  // Count lengths and the band-search settle (architecture, section 3).
  localparam logic [3:0] BsLogDefault    = 4'd5;   // band search: 32 cycles a count
  localparam logic [3:0] KvLogDefault    = 4'd7;   // Kvco: 128 cycles a count
  localparam logic [3:0] BsSettleDefault = 4'd4;   // band change -> count start

  // Frequency flag threshold: 0.5% of 256*P, in units of 2^-16 (0.005 * 65536 = 327.7).
  localparam logic [DataW-1:0] FerrThrDefault = 16'd328;

  // Smallest force settle the sequencer waits after reset, whatever SETTLE says: the bias
  // generator's start-up (architecture, section 3: 'reset, bias' 16 cycles).
  localparam logic [7:0] InitMinCycles = 8'd16;

  // Re-acquisition after a loss of lock (seq.sv). The frequency flag rises within 193 cycles
  // of a 1% error's start, and a loss of lock never comes before that start, so waiting
  // RelockWait cycles lets the monitor report before re-acquisition disarms it; a loop that
  // relocks by itself within the wait is left alone. An attempt that has not locked
  // AcqTimeout cycles after its release failed (a release locks in 96 + 32 k cycles), and
  // lock held for HoldCycles ends a series of attempts.
  localparam logic [11:0] RelockWait = 12'd256;
  localparam logic [11:0] AcqTimeout = 12'd512;
  localparam logic [11:0] HoldCycles = 12'd4095;

  // Tracking defaults. The ramp of 128 cycles holds a step's phase error under 50 ps in the model with
  // a stand-in g(code) (docs/notes/trk-step-phase-error.md); the period is provisional.
  localparam logic        TrkEnDefault     = 1'b1;
  localparam logic [2:0]  TrkRampDefault   = 3'd7;
  localparam logic [6:0]  TrkCodeMid       = 7'd64;
  localparam logic [15:0] TrkPeriodDefault = 16'd1024;

  // Identification: 'BA' for Balro, version 02 (calibration logic).
  localparam logic [DataW-1:0] IdValue = 16'hBA02;

  // Force level select (blocks/vctrl_force.sp): 00 vmid, 01 vlo, 10 vhi.
  localparam logic [1:0] FselVmid = 2'b00;
  localparam logic [1:0] FselVlo  = 2'b01;
  localparam logic [1:0] FselVhi  = 2'b10;

  // Sequencer states; SInit is 0, the reset state.
  typedef enum logic [2:0] {
    SInit = 3'd0,   // vctrl and vcp forced to vmid, pump off, waiting the settle
    SBand = 3'd1,   // band search running (force vmid)
    SKvco = 3'd2,   // Kvco counts at vlo and vhi and the trim (trim_cal drives fsel)
    SAcq  = 3'd3,   // force vmid with the new band and trim, waiting the settle
    SRun  = 3'd4    // force off, pump on, lock detection and monitor running
  } seq_state_e;   // 5..7 unused

  // Clamp a division ratio into NMin..NMax.
  function automatic logic [4:0] clamp_n(logic [4:0] n);
    if (n < NMin) begin
      return NMin;
    end else if (n > NMax) begin
      return NMax;
    end
    return n;
  endfunction

  // Clamp a log2 count length into lo..hi.
  function automatic logic [3:0] clamp_log(logic [3:0] v, logic [3:0] lo, logic [3:0] hi);
    if (v < lo) begin
      return lo;
    end else if (v > hi) begin
      return hi;
    end
    return v;
  endfunction

  // 5-bit Gray code to binary.
  function automatic logic [4:0] gray2bin(logic [4:0] g);
    logic [4:0] b;
    b[4] = g[4];
    for (int i = 3; i >= 0; i--) begin
      b[i] = b[i+1] ^ g[i];
    end
    return b;
  endfunction

endpackage
