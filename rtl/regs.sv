// regs: the register block of balro_ctrl (map in balro_pkg). Written on we_i at the rising
// edge of clk_i (ref_clk); rdata_o is the addressed register, combinational from addr_i.
//
// A register that has not been written since reset reads its default: CTRL takes N from
// strap_n_i (clamped to 16..28), EN = 1 and OVR from strap_ovr_i; BAND_TRIM takes
// strap_band_i and strap_trim_i; the others their constants in balro_pkg. The defaults reach
// the outputs with no clock running: only the written flags are flops, and they reset
// asynchronously to 0.
//
// recal_o is high during a CTRL write (we_i, combinational, so the sequencer and lock_detect
// act on the same edge that loads the new N) with RECAL = 1, with an N different from the one
// in force, or with OVR going from 1 to 0: the sequencer then runs the cold start again. lol_clr_o and
// the sticky ferr_seen, relock and trk_sat clear on a STATUS write with bit 1, 5, 7 or 11 set.
// cal_wr_o is high during a write to TRIM_K, SETTLE or CAL_LEN (combinational, as recal_o):
// the sequencer restarts a calibration whose counts it would corrupt.
module regs (
  input  logic        clk_i,
  input  logic        rst_ni,
  // strap pins: reset values
  input  logic [4:0]  strap_n_i,
  input  logic [3:0]  strap_band_i,
  input  logic [3:0]  strap_trim_i,
  input  logic        strap_ovr_i,
  // register port
  input  logic [3:0]  addr_i,
  input  logic [15:0] wdata_i,
  input  logic        we_i,
  output logic [15:0] rdata_o,
  // status and monitor, read through STATUS, MON_COUNT, MON_PHASE, BAND_TRIM
  input  logic        lock_i,
  input  logic        lol_i,
  input  logic        dead_ref_i,
  input  logic        cal_fail_i,
  input  logic        ferr_i,
  input  logic        busy_i,
  input  logic [2:0]  state_i,
  input  logic [15:0] mon_count_i,
  input  logic [15:0] mon_phase_i,
  input  logic [3:0]  band_i,
  input  logic [3:0]  trim_i,
  input  logic        relock_i,      // the sequencer started a re-acquisition
  input  logic [6:0]  ftrim_i,       // fine-trim code on the pins
  input  logic        trk_sat_i,     // the tracker asked for a step beyond 0 or 127
  // register contents
  output logic [4:0]  n_o,
  output logic        en_o,
  output logic        ovr_o,
  output logic        ovr_next_o,    // OVR after this edge (the sequencer's next state)
  output logic [15:0] trim_k_o,
  output logic [3:0]  band_o,        // BAND_TRIM (used when OVR = 1)
  output logic [3:0]  trim_o,
  output logic [7:0]  settle_o,
  output logic [3:0]  bs_log_o,      // 4..6
  output logic [3:0]  kv_log_o,      // 6..8
  output logic [3:0]  bs_settle_o,
  output logic [15:0] ferr_thr_o,
  output logic        recal_o,
  output logic        cal_wr_o,
  output logic        lol_clr_o,
  output logic [6:0]  trk_code_o,    // TRK override code
  output logic        trk_en_o,
  output logic        trk_ovr_o,
  output logic [2:0]  trk_ramp_o,
  output logic [15:0] trk_period_o
);

  import balro_pkg::*;

  // Stored values and their written flags (all reset to 0).
  logic        ctrl_wr_q, trim_k_wr_q, bt_wr_q, settle_wr_q, len_wr_q, thr_wr_q;
  logic [4:0]  n_q;
  logic        en_q, ovr_q;
  logic [15:0] trim_k_q, thr_q;
  logic [3:0]  band_q, trim_q;
  logic [7:0]  settle_q;
  logic [3:0]  bs_log_q, kv_log_q;
  logic [3:0]  bs_settle_q;
  logic        lol_clr_q, ferr_seen_q, relock_seen_q;
  logic [7:0]  relock_cnt_q;
  logic        trk_wr_q, trk_per_wr_q, trk_en_q, trk_ovr_q, trk_sat_q;
  logic [6:0]  trk_code_q;
  logic [2:0]  trk_ramp_q;
  logic [15:0] trk_period_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ctrl_wr_q   <= 1'b0;
      trim_k_wr_q <= 1'b0;
      bt_wr_q     <= 1'b0;
      settle_wr_q <= 1'b0;
      len_wr_q    <= 1'b0;
      thr_wr_q    <= 1'b0;
      n_q         <= '0;
      en_q        <= 1'b0;
      ovr_q       <= 1'b0;
      trim_k_q    <= '0;
      thr_q       <= '0;
      band_q      <= '0;
      trim_q      <= '0;
      settle_q    <= '0;
      bs_log_q    <= '0;
      kv_log_q    <= '0;
      bs_settle_q <= '0;
      lol_clr_q     <= 1'b0;
      ferr_seen_q   <= 1'b0;
      relock_seen_q <= 1'b0;
      relock_cnt_q  <= '0;
      trk_wr_q      <= 1'b0;
      trk_per_wr_q  <= 1'b0;
      trk_en_q      <= 1'b0;
      trk_ovr_q     <= 1'b0;
      trk_sat_q     <= 1'b0;
      trk_code_q    <= '0;
      trk_ramp_q    <= '0;
      trk_period_q  <= '0;
    end else begin
      lol_clr_q <= 1'b0;
      if (ferr_i) begin
        ferr_seen_q <= 1'b1;
      end
      if (trk_sat_i) begin
        trk_sat_q <= 1'b1;
      end
      if (relock_i) begin
        relock_seen_q <= 1'b1;
        if (relock_cnt_q != '1) begin
          relock_cnt_q <= relock_cnt_q + 8'd1;
        end
      end
      if (we_i) begin
        unique case (addr_i)
          AddrCtrl: begin
            ctrl_wr_q <= 1'b1;
            n_q       <= clamp_n(wdata_i[4:0]);
            en_q      <= wdata_i[5];
            ovr_q     <= wdata_i[7];
          end
          AddrStatus: begin
            lol_clr_q <= wdata_i[1];
            if (wdata_i[5]) begin
              ferr_seen_q <= 1'b0;
            end
            if (wdata_i[7] && !relock_i) begin
              relock_seen_q <= 1'b0;
            end
            if (wdata_i[11] && !trk_sat_i) begin
              trk_sat_q <= 1'b0;
            end
          end
          AddrFerrThr: begin
            thr_wr_q <= 1'b1;
            thr_q    <= wdata_i;
          end
          AddrTrimK: begin
            trim_k_wr_q <= 1'b1;
            trim_k_q    <= wdata_i;
          end
          AddrBandTrim: begin
            bt_wr_q <= 1'b1;
            band_q  <= wdata_i[3:0];
            trim_q  <= wdata_i[7:4];
          end
          AddrSettle: begin
            settle_wr_q <= 1'b1;
            settle_q    <= wdata_i[7:0];
          end
          AddrCalLen: begin
            len_wr_q    <= 1'b1;
            bs_log_q    <= clamp_log(wdata_i[3:0], 4'd4, 4'd6);
            kv_log_q    <= clamp_log(wdata_i[7:4], 4'd6, 4'd8);
            bs_settle_q <= wdata_i[11:8];
          end
          AddrRelock: begin
            relock_cnt_q <= relock_i ? 8'd1 : 8'd0;   // an attempt in the same cycle still counts
          end
          AddrTrk: begin
            trk_wr_q   <= 1'b1;
            trk_code_q <= wdata_i[6:0];
            trk_en_q   <= wdata_i[7];
            trk_ovr_q  <= wdata_i[8];
            trk_ramp_q <= wdata_i[11:9];
          end
          AddrTrkPer: begin
            trk_per_wr_q <= 1'b1;
            trk_period_q <= wdata_i;
          end
          default: ; // read-only or unused: writes are ignored
        endcase
      end
    end
  end

  // Register contents: the stored value once written, else the default.
  assign n_o         = ctrl_wr_q   ? n_q         : clamp_n(strap_n_i);
  assign en_o        = ctrl_wr_q   ? en_q        : 1'b1;
  assign ovr_o       = ctrl_wr_q   ? ovr_q       : strap_ovr_i;
  assign trim_k_o    = trim_k_wr_q ? trim_k_q    : TrimKDefault;
  assign band_o      = bt_wr_q     ? band_q      : strap_band_i;
  assign trim_o      = bt_wr_q     ? trim_q      : strap_trim_i;
  assign settle_o    = settle_wr_q ? settle_q    : SettleDefault;
  assign bs_log_o    = len_wr_q    ? bs_log_q    : BsLogDefault;
  assign kv_log_o    = len_wr_q    ? kv_log_q    : KvLogDefault;
  assign bs_settle_o = len_wr_q    ? bs_settle_q : BsSettleDefault;
  assign ferr_thr_o  = thr_wr_q    ? thr_q       : FerrThrDefault;
  assign ovr_next_o  = (we_i && (addr_i == AddrCtrl)) ? wdata_i[7] : ovr_o;
  assign recal_o     = we_i && (addr_i == AddrCtrl) &&
                       (wdata_i[6] || (clamp_n(wdata_i[4:0]) != n_o) || (ovr_o && !wdata_i[7]));
  assign cal_wr_o    = we_i && ((addr_i == AddrTrimK) || (addr_i == AddrSettle) ||
                                  (addr_i == AddrCalLen));
  assign lol_clr_o   = lol_clr_q;
  assign trk_code_o   = trk_wr_q     ? trk_code_q   : TrkCodeMid;
  assign trk_en_o     = trk_wr_q     ? trk_en_q     : TrkEnDefault;
  assign trk_ovr_o    = trk_wr_q     && trk_ovr_q;
  assign trk_ramp_o   = trk_wr_q     ? trk_ramp_q   : TrkRampDefault;
  assign trk_period_o = trk_per_wr_q ? trk_period_q : TrkPeriodDefault;

  // Read port.
  always_comb begin
    unique case (addr_i)
      AddrCtrl:     rdata_o = {8'd0, ovr_o, 1'b0, en_o, n_o};
      AddrStatus:   rdata_o = {4'd0, trk_sat_q, state_i, relock_seen_q, busy_i, ferr_seen_q, ferr_i,
                               cal_fail_i, dead_ref_i, lol_i, lock_i};
      AddrMonCount: rdata_o = mon_count_i;
      AddrMonPhase: rdata_o = mon_phase_i;
      AddrFerrThr:  rdata_o = ferr_thr_o;
      AddrTrimK:    rdata_o = trim_k_o;
      AddrBandTrim: rdata_o = {8'd0, trim_i, band_i};
      AddrId:       rdata_o = IdValue;
      AddrSettle:   rdata_o = {8'd0, settle_o};
      AddrCalLen:   rdata_o = {4'd0, bs_settle_o, kv_log_o, bs_log_o};
      AddrRelock:   rdata_o = {8'd0, relock_cnt_q};
      AddrTrk:      rdata_o = {4'd0, trk_ramp_o, trk_ovr_o, trk_en_o, ftrim_i};
      AddrTrkPer:   rdata_o = trk_period_o;
      default:      rdata_o = '0; // 13..15: unused
    endcase
  end

endmodule
