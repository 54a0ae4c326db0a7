// trk: steps the ring's fine trim toward the window's middle from the two vctrl comparators.
module trk (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        trk_hi_i,      // vctrl above vth (asynchronous)
  input  logic        trk_lo_i,      // vctrl below vtl (asynchronous)
  input  logic        run_i,         // SRun and locked
  input  logic        hold_i,        // dead reference seen
  input  logic        clr_i,         // cold start or relock
  input  logic        en_i,
  input  logic        ovr_i,
  input  logic [6:0]  ovr_code_i,
  input  logic [2:0]  ramp_i,        // log2 of the ramp length
  input  logic [15:0] period_i,
  output logic [6:0]  code_o,
  output logic        sat_o          // a step asked beyond 0 or 127
);

  import balro_pkg::*;

  // ---- comparator synchronisers ----
  logic hi, lo;
  sync2 #(.Width(2)) u_cmp_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    ({trk_hi_i, trk_lo_i}),
    .q_o    ({hi, lo})
  );

  // ---- state ----
  // Every code flop holds the code XOR 64, so that its reset value 0 is the middle code.
  // A Verilated model powers up with every flop at 0 and may never see a reset edge.
  logic [6:0]  target_q, from_q, pin_q;
  logic        active_q;
  logic [6:0]  phase_q, acc_q;
  logic [15:0] since_q;
  logic        sat_q;

  logic [6:0] target;
  assign target = target_q ^ TrkCodeMid;

  // ---- step decision ----
  logic ready, up, down, ask, at_end;
  assign ready  = run_i && en_i && !ovr_i && !active_q && (since_q >= period_i);
  assign up     = hi && !lo;
  assign down   = lo && !hi;
  assign ask    = ready && (up || down);
  assign at_end = (up && target == 7'd127) || (down && target == 7'd0);

  logic [6:0] next_code;
  assign next_code = up ? target + 7'd1 : target - 7'd1;

  // ---- ramp accumulator ----
  // Over a ramp of L = 2^ramp_i cycles the accumulator adds k + 1 in cycle k (modulo L) and
  // the pins carry the new code on its carry, so their mean moves linearly from the old code
  // to the new one and cycle L - 1 always carries.
  logic [7:0] ramp_len, acc_sum;
  logic       carry, ramp_last;
  assign ramp_len  = 8'd1 << ramp_i;
  assign acc_sum   = {1'b0, acc_q} + {1'b0, phase_q} + 8'd1;
  assign carry     = acc_sum >= ramp_len;
  assign ramp_last = ({1'b0, phase_q} + 8'd1) >= ramp_len;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      target_q <= '0;
      from_q   <= '0;
      pin_q    <= '0;
      active_q <= 1'b0;
      phase_q  <= '0;
      acc_q    <= '0;
      since_q  <= '0;
      sat_q    <= 1'b0;
    end else begin
      sat_q <= 1'b0;

      if (clr_i) begin
        target_q <= '0;
        from_q   <= '0;
        pin_q    <= '0;
        active_q <= 1'b0;
        phase_q  <= '0;
        acc_q    <= '0;
        since_q  <= '0;
      end else if (ovr_i) begin
        // Override: the tracker takes the written code, so it resumes from there.
        target_q <= ovr_code_i ^ TrkCodeMid;
        from_q   <= ovr_code_i ^ TrkCodeMid;
        pin_q    <= ovr_code_i ^ TrkCodeMid;
        active_q <= 1'b0;
        since_q  <= '0;
      end else if (!hold_i) begin
        if (!run_i) begin
          since_q <= '0;
        end else if (since_q != '1) begin
          since_q <= since_q + 16'd1;
        end

        if (active_q) begin
          phase_q <= phase_q + 7'd1;
          acc_q   <= carry ? 7'(acc_sum - ramp_len) : acc_sum[6:0];
          pin_q   <= carry ? target_q : from_q;
          if (ramp_last) begin
            active_q <= 1'b0;
          end
        end

        if (ask && at_end) begin
          sat_q <= 1'b1;
        end else if (ask) begin
          from_q   <= target_q;
          target_q <= next_code ^ TrkCodeMid;
          since_q  <= 16'd1;
          if (ramp_i == 3'd0) begin
            pin_q <= next_code ^ TrkCodeMid;
          end else begin
            active_q <= 1'b1;
            phase_q  <= '0;
            acc_q    <= '0;
          end
        end
      end
    end
  end

  assign code_o = pin_q ^ TrkCodeMid;
  assign sat_o  = sat_q;

endmodule
