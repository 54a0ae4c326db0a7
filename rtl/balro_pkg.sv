// balro_pkg: constants shared by the Balro control logic (architecture, section 3).
//
// Register map (16-bit registers, 4-bit address, written on we at ref_clk):
//   0 CTRL       [4:0] N (16..28, clamped), [5] EN (loop enable, gates pump_en);
//                [15:6] reserved (recal and overrides come with the sequencer)
//   1 STATUS     read-only: [0] lock, [1] lol, [2] dead_ref, [3] cal_fail
//   2 MON_COUNT  reserved for the monitor (reads 0 in this cut)
//   3 MON_PHASE  reserved for the monitor (reads 0 in this cut)
//   4 FERR_THRESH reserved for the monitor (reads 0 in this cut)
//   5 TRIM_K     [15:0] K of the trim rule trim = round(K*P/dK) - 8
//   6 BAND_TRIM  [3:0] band, [7:4] trim; [15:8] reserved
//   7 ID         read-only identification
// Until a register is first written it reads its default: N, band and trim from the strap
// pins, the rest from the constants below. Every flop therefore resets to 0, which is also
// the state a Verilated model powers up in (it sees no reset edge if rst_n starts low).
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

  // Division ratio N = 4P + S, limited to the specified 16..28.
  localparam logic [4:0] NMin = 5'd16;
  localparam logic [4:0] NMax = 5'd28;

  // Default K (first cut, from the plan's numbers): Kvco/N = 180 MHz/V over vhi - vlo =
  // 0.24*vdd = 0.168 V moves the 128-cycle prescaler count by dK = 128*P*0.121 = 15.5*P,
  // and trim 8 (8 + trim = 16) then needs K = 16 * 15.5 = 248.
  localparam logic [DataW-1:0] TrimKDefault = 16'd248;

  // Identification: 'BA' for Balro, version 01.
  localparam logic [DataW-1:0] IdValue = 16'hBA01;

  // Clamp a division ratio into NMin..NMax.
  function automatic logic [4:0] clamp_n(logic [4:0] n);
    if (n < NMin) begin
      return NMin;
    end else if (n > NMax) begin
      return NMax;
    end
    return n;
  endfunction

endpackage
