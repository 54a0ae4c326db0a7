// band_search: binary search of the ring's band (architecture, section 3; review R7, S4).
//
// Bands run from 0 (no bank capacitance: fastest) to 15 (slowest). With vctrl forced to vmid
// (the sequencer holds it), for each bit from the MSB: set it, wait settle_i cycles, count
// prescaler pulses over 2^len_log2_i cycles (32 by default); a count above the target
// P * 2^len_log2_i means the ring is still too fast, so the bit stays. The search ends at B,
// the last code found too fast (0 if none was).
//
// S4: the fifth count is spent on B itself (band 0 is otherwise never counted), and the count
// of every trial code is kept. B + 1 is always one of the rejected trials (B + 1 is B with its
// trailing ones cleared and its lowest 0 bit k set, which is exactly the code tried, and
// rejected, at bit k), so its count is at hand with no sixth count. The result is the nearer
// of B and B + 1 to the target (B on a tie); at B = 15 there is no B + 1 and B is kept.
//
// The pins show the MSB trial from the start cycle on (never the last result or band 0).
//
// Cycles: 5 * (4 settle + 1 start + 32 count + 1 done) = 190 at the defaults, and one to
// choose (the sequencer's step is 193 cycles with its hand-overs: seq.sv header).
module band_search (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        start_i,
  input  logic [2:0]  p_i,
  input  logic [3:0]  len_log2_i,   // clamped 4..6 by regs
  input  logic [3:0]  settle_i,
  input  logic [4:0]  delta_i,
  output logic [3:0]  band_o,       // the code on trial, then the result
  output logic        done_o
);

  localparam int unsigned CntW = 11;  // 64 cycles * 31 pulses < 2^11

  typedef enum logic [1:0] {
    BsIdle   = 2'd0,
    BsSettle = 2'd1,
    BsCount  = 2'd2,
    BsChoose = 2'd3
  } bs_state_e;

  bs_state_e       state_q;
  logic [3:0]      code_q;        // code on the band pins
  logic [3:0]      found_q;       // bits kept so far (B at the end)
  logic [1:0]      bit_q;         // bit on trial
  logic            final_q;       // the fifth count (at B) is running
  logic [3:0]      timer_q;
  logic            done_q;
  logic [CntW-1:0] trial_cnt_q [4];  // count of the code tried at each bit
  logic [CntW-1:0] cnt_b_q;          // the fifth count, at B

  logic            cnt_start, cnt_done;
  logic [CntW-1:0] cnt;
  logic [CntW-1:0] target;

  assign target = CntW'({p_i, 6'd0}) >> (4'd6 - len_log2_i);  // P * 2^len

  win_count #(.CntW(CntW)) u_cnt (
    .clk_i      (clk_i),
    .rst_ni     (rst_ni),
    .start_i    (cnt_start),
    .len_log2_i (len_log2_i),
    .delta_i    (delta_i),
    .done_o     (cnt_done),
    .count_o    (cnt)
  );

  // Distance of a count from the target.
  function automatic logic [CntW-1:0] distance(logic [CntW-1:0] c, logic [CntW-1:0] t);
    return (c > t) ? (c - t) : (t - c);
  endfunction

  // Lowest 0 bit of B: the bit whose rejected trial was the code B + 1 (B < 15).
  function automatic logic [1:0] lowest_zero(logic [2:0] b);
    if (!b[0]) begin
      return 2'd0;
    end else if (!b[1]) begin
      return 2'd1;
    end else if (!b[2]) begin
      return 2'd2;
    end
    return 2'd3;
  endfunction

  logic [3:0] kept;   // found_q with the trial's bit, when the count says too fast
  assign kept = (cnt > target) ? (found_q | (4'd1 << bit_q)) : found_q;

  assign cnt_start = (state_q == BsSettle) && (timer_q == 4'd0);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= BsIdle;
      code_q  <= '0;
      found_q <= '0;
      bit_q   <= '0;
      final_q <= 1'b0;
      timer_q <= '0;
      done_q  <= 1'b0;
      cnt_b_q <= '0;
      for (int i = 0; i < 4; i++) begin
        trial_cnt_q[i] <= '0;
      end
    end else if (start_i) begin
      // (Re)start at the MSB, whatever the state (a recalibration may come mid-search).
      found_q <= '0;
      bit_q   <= 2'd3;
      final_q <= 1'b0;
      code_q  <= 4'b1000;
      timer_q <= settle_i;
      done_q  <= 1'b0;
      state_q <= BsSettle;
    end else begin
      done_q <= 1'b0;
      unique case (state_q)
        BsIdle: ;
        BsSettle: begin
          if (timer_q == 4'd0) begin
            state_q <= BsCount;   // cnt_start pulses in this cycle
          end else begin
            timer_q <= timer_q - 4'd1;
          end
        end
        BsCount: begin
          if (cnt_done) begin
            timer_q <= settle_i;
            if (final_q) begin
              cnt_b_q <= cnt;
              state_q <= BsChoose;
            end else begin
              trial_cnt_q[bit_q] <= cnt;
              found_q <= kept;
              state_q <= BsSettle;
              if (bit_q == 2'd0) begin
                final_q <= 1'b1;
                code_q  <= kept;
              end else begin
                bit_q  <= bit_q - 2'd1;
                code_q <= kept | (4'd1 << (bit_q - 2'd1));
              end
            end
          end
        end
        BsChoose: begin
          if (found_q != 4'd15 &&
              distance(trial_cnt_q[lowest_zero(found_q[2:0])], target) < distance(cnt_b_q, target)) begin
            code_q <= found_q + 4'd1;
          end else begin
            code_q <= found_q;
          end
          done_q  <= 1'b1;
          state_q <= BsIdle;
        end
        default: state_q <= BsIdle;
      endcase
    end
  end

  // In the start cycle code_q still holds the last result (0 after reset): the pins show the
  // MSB trial code at once, so band 0 (the ring's top) never reaches the divider at the start.
  assign band_o = start_i ? 4'b1000 : code_q;
  assign done_o = done_q;

endmodule
