// rst_sync: reset synchroniser. Asserts asynchronously with rst_ni and releases on the
// second rising edge of clk_i, so the clocked flops of that domain leave reset on a clock
// edge (recovery and removal timed). Both flops reset to 0.
module rst_sync (
  input  logic clk_i,
  input  logic rst_ni,
  output logic rst_no
);

  logic [1:0] sync_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sync_q <= 2'b00;
    end else begin
      sync_q <= {sync_q[0], 1'b1};
    end
  end

  assign rst_no = sync_q[1];

endmodule
