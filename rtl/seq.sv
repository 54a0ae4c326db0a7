// seq: start-up sequencer, calibration hand-over and re-acquisition of balro_ctrl.
module seq (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        ovr_i,        // OVR as it will be after this edge
  input  logic        en_i,         // CTRL.EN: the host has not opened the loop
  input  logic        recal_i,
  input  logic        cal_wr_i,     // TRIM_K, SETTLE or CAL_LEN written at this edge
  input  logic        dead_i,
  input  logic        lock_i,
  input  logic [7:0]  settle_i,
  input  logic        bs_done_i,
  input  logic        tc_done_i,
  input  logic [1:0]  tc_fsel_i,
  input  logic        tc_fail_i,
  output logic [2:0]  state_o,
  output logic        force_off_o,
  output logic [1:0]  fsel_o,
  output logic        pump_o,
  output logic        band_sel_o,   // band_o from band_search (else the register default)
  output logic        trim_sel_o,   // trim_o from trim_cal (else the register default)
  output logic        bs_start_o,
  output logic        tc_start_o,
  output logic        ld_en_o,
  output logic        ld_clr_o,
  output logic        mon_arm_o,
  output logic        mon_clr_o,
  output logic        cal_fail_o,
  output logic        ack_o,
  output logic        relock_o,
  output logic        trk_clr_o     // fine-trim code to its middle
);

  import balro_pkg::*;

  seq_state_e state_q;
  logic [7:0] timer_q;
  logic       force_off_q, pump_q, band_sel_q, trim_sel_q;
  logic [1:0] fsel_q;
  logic       bs_start_q, tc_start_q, ld_clr_q, mon_clr_q;
  logic       arm_q, fail_q, ack_q, trk_clr_q;

  // Re-acquisition
  logic        lock_q;      // lock_i a cycle ago
  logic        watch_q;     // lock low in SRun: act when wait_q reaches the limit
  logic        attempt_q;   // SRun entered by a re-acquisition, no lock since
  logic [11:0] wait_q;      // cycles since the release or the last lock edge (saturates)
  logic [1:0]  tries_q;     // attempts since lock last held HoldCycles (3: given up)
  logic        relock_q;
  logic [11:0] limit;
  assign limit = attempt_q ? AcqTimeout : RelockWait;

  logic [7:0] init_wait;
  assign init_wait = (settle_i < InitMinCycles) ? InitMinCycles : settle_i;

  logic dead_event;   // first cycle of a dead reference seen in this domain
  assign dead_event = dead_i && !ack_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= SInit;
      timer_q     <= '0;
      force_off_q <= 1'b0;
      fsel_q      <= FselVmid;
      pump_q      <= 1'b0;
      band_sel_q  <= 1'b0;
      trim_sel_q  <= 1'b0;
      bs_start_q  <= 1'b0;
      tc_start_q  <= 1'b0;
      ld_clr_q    <= 1'b0;
      mon_clr_q   <= 1'b0;
      arm_q       <= 1'b0;
      fail_q      <= 1'b0;
      ack_q       <= 1'b0;
      lock_q      <= 1'b0;
      watch_q     <= 1'b0;
      attempt_q   <= 1'b0;
      wait_q      <= '0;
      tries_q     <= '0;
      relock_q    <= 1'b0;
      trk_clr_q   <= 1'b0;
    end else begin
      bs_start_q <= 1'b0;
      tc_start_q <= 1'b0;
      ld_clr_q   <= 1'b0;
      mon_clr_q  <= 1'b0;
      relock_q   <= 1'b0;
      trk_clr_q  <= 1'b0;
      ack_q      <= dead_i;
      lock_q     <= lock_i;
      timer_q    <= timer_q + 8'd1;
      if (wait_q != '1) begin
        wait_q <= wait_q + 12'd1;
      end

      // Monitor arming: from the first lock in SRun, until SRun is left or restarted.
      if (state_q == SRun && lock_i && !arm_q) begin
        arm_q     <= 1'b1;
        mon_clr_q <= 1'b1;
      end

      if (ovr_i && (state_q != SRun || recal_i || dead_event)) begin
        // Override: loop closed with the register band and trim; (re)start lock detection.
        state_q     <= SRun;
        force_off_q <= 1'b1;
        fsel_q      <= FselVmid;
        pump_q      <= 1'b1;
        band_sel_q  <= 1'b0;
        trim_sel_q  <= 1'b0;
        fail_q      <= 1'b0;
        ld_clr_q    <= 1'b1;
        arm_q       <= 1'b0;
        watch_q     <= 1'b0;
        attempt_q   <= 1'b0;
        tries_q     <= '0;
        trk_clr_q   <= recal_i || state_q != SRun;
      end else if (recal_i || (dead_event && state_q != SRun && state_q != SAcq) ||
                   (cal_wr_i && (state_q == SBand || state_q == SKvco))) begin
        // Cold start again (new N, RECAL, OVR cleared, or a dead reference or a calibration
        // register written mid-calibration).
        state_q     <= SInit;
        timer_q     <= '0;
        force_off_q <= 1'b0;
        fsel_q      <= FselVmid;
        pump_q      <= 1'b0;
        trim_sel_q  <= 1'b0;
        fail_q      <= 1'b0;
        arm_q       <= 1'b0;
        watch_q     <= 1'b0;
        trk_clr_q   <= 1'b1;
        if (recal_i) begin
          attempt_q <= 1'b0;
          tries_q   <= '0;
        end
      end else if (dead_event) begin
        // Re-acquire with the band and trim found (R10).
        state_q     <= SAcq;
        timer_q     <= '0;
        force_off_q <= 1'b0;
        fsel_q      <= FselVmid;
        pump_q      <= 1'b0;
        arm_q       <= 1'b0;
        watch_q     <= 1'b0;
      end else if (state_q == SRun && !ovr_i && en_i && watch_q && !lock_i && wait_q >= limit &&
                   tries_q != 2'd3) begin
        // Re-acquire: SAcq twice, then a cold start.
        relock_q    <= 1'b1;
        trk_clr_q   <= 1'b1;
        tries_q     <= tries_q + 2'd1;
        attempt_q   <= 1'b1;
        watch_q     <= 1'b0;
        timer_q     <= '0;
        force_off_q <= 1'b0;
        fsel_q      <= FselVmid;
        pump_q      <= 1'b0;
        arm_q       <= 1'b0;
        if (tries_q == 2'd2) begin
          state_q    <= SInit;
          trim_sel_q <= 1'b0;
          fail_q     <= 1'b0;
        end else begin
          state_q <= SAcq;
        end
      end else begin
        unique case (state_q)
          SInit: begin
            if (timer_q >= init_wait) begin
              bs_start_q <= 1'b1;
              band_sel_q <= 1'b1;
              state_q    <= SBand;
            end
          end
          SBand: begin
            if (bs_done_i) begin
              tc_start_q <= 1'b1;
              state_q    <= SKvco;
            end
          end
          SKvco: begin
            fsel_q <= tc_fsel_i;
            if (tc_done_i) begin
              trim_sel_q <= 1'b1;
              fail_q     <= tc_fail_i;
              fsel_q     <= FselVmid;
              timer_q    <= '0;
              state_q    <= SAcq;
            end
          end
          SAcq: begin
            if (timer_q >= settle_i) begin
              force_off_q <= 1'b1;
              pump_q      <= 1'b1;
              wait_q      <= '0;
              watch_q     <= attempt_q;
              state_q     <= SRun;
            end
          end
          SRun: begin
            if (lock_i != lock_q) begin
              // Lock edge: a rise ends the attempt, a fall starts the wait.
              wait_q    <= '0;
              watch_q   <= !lock_i;
              attempt_q <= 1'b0;
            end else if (lock_i && wait_q == HoldCycles) begin
              tries_q <= '0;
            end
            if (!en_i) begin
              wait_q <= '0;
            end
          end
          default: begin
            state_q   <= SInit;
            trk_clr_q <= 1'b1;
          end
        endcase
      end
    end
  end

  assign state_o     = state_q;
  assign force_off_o = force_off_q;
  assign fsel_o      = fsel_q;
  assign pump_o      = pump_q;
  assign band_sel_o  = band_sel_q;
  assign trim_sel_o  = trim_sel_q;
  assign bs_start_o  = bs_start_q;
  assign tc_start_o  = tc_start_q;
  assign ld_en_o     = (state_q == SRun);
  assign ld_clr_o    = ld_clr_q;
  assign mon_arm_o   = arm_q;
  assign mon_clr_o   = mon_clr_q;
  assign cal_fail_o  = fail_q;
  assign ack_o       = ack_q;
  assign relock_o    = relock_q;
  assign trk_clr_o   = trk_clr_q;

endmodule
