// tb_reset: reset test of balro_ctrl in Icarus (review R11, S2; specification: 'passes a reset
// test in Icarus that fails on any unknown output').
//
// rst_ni starts unknown and is then driven low (an asynchronous reset acts on its edge; a
// reset that is low from time 0 would never be seen), held for 20 ns, and released. fb_i is
// held still throughout (the divider's output under div_rst), gray_i, el_i and the tracking
// comparators at 0, the
// register port idle. The reference either runs (250 MHz, +REF_RUNNING) or is stopped low.
// At four instants (in reset; 2 ns, 40 ns and 400 ns after the release) every output bit is
// checked, rdata_o at each of the 16 addresses; the test prints
//   unknown_at_<when> = bits that are X or Z at that instant
//   case_unknown = their sum
// +STRAP_OVR ties strap_ovr_i high (no calibration: force off, pump enabled at the release).
// +SELFTEST_X drives strap_band_i to X: band_o, which passes it through in reset, must then
// show unknown bits (the counting's own check; never part of the reset figure).
`timescale 1ps / 1ps
module tb_reset;

  logic        ref_clk, rst_n, fb, el, we;
  logic [4:0]  gray;
  logic [3:0]  addr;
  logic [15:0] wdata;
  logic [4:0]  strap_n;
  logic [3:0]  strap_band, strap_trim;
  logic        strap_ovr;
  logic        trk_hi, trk_lo;

  logic [3:0]  band, trim;
  logic [2:0]  p;
  logic [1:0]  s, fsel;
  logic        force_en, pump_en, div_rst, lock, lol, dead_ref, cal_fail;
  logic [15:0] rdata;
  logic [6:0]  ftrim;

  balro_ctrl dut (
    .ref_clk_i    (ref_clk),
    .rst_ni       (rst_n),
    .fb_i         (fb),
    .gray_i       (gray),
    .el_i         (el),
    .addr_i       (addr),
    .wdata_i      (wdata),
    .we_i         (we),
    .strap_n_i    (strap_n),
    .strap_band_i (strap_band),
    .strap_trim_i (strap_trim),
    .strap_ovr_i  (strap_ovr),
    .trk_hi_i     (trk_hi),
    .trk_lo_i     (trk_lo),
    .band_o       (band),
    .trim_o       (trim),
    .p_o          (p),
    .s_o          (s),
    .force_en_o   (force_en),
    .fsel_o       (fsel),
    .pump_en_o    (pump_en),
    .div_rst_o    (div_rst),
    .lock_o       (lock),
    .lol_o        (lol),
    .dead_ref_o   (dead_ref),
    .cal_fail_o   (cal_fail),
    .ftrim_o      (ftrim),
    .rdata_o      (rdata)
  );

  bit ref_running, selftest_x;
  int total;

  // Reference: 250 MHz (4 ns) when running, else held low.
  initial begin
    ref_clk = 1'b0;
    if (ref_running) begin
      forever #2000 ref_clk = ~ref_clk;
    end
  end

  // Unknown bits among the outputs other than rdata.
  function automatic int unknown_pins();
    logic [28:0] v;
    int c;
    v = {ftrim, band, trim, p, s, force_en, fsel, pump_en, div_rst, lock, lol, dead_ref, cal_fail};
    c = 0;
    for (int i = 0; i < 29; i++) begin
      if (v[i] !== 1'b0 && v[i] !== 1'b1) c++;
    end
    return c;
  endfunction

  // Unknown bits of rdata at every address (addr_i is combinational into rdata_o).
  task automatic unknown_rdata(output int c);
    c = 0;
    for (int a = 0; a < 16; a++) begin
      addr = 4'(a);
      #1;
      for (int i = 0; i < 16; i++) begin
        if (rdata[i] !== 1'b0 && rdata[i] !== 1'b1) c++;
      end
    end
    addr = 4'd0;
  endtask

  task automatic check(input string when);
    int c_pins, c_rd;
    c_pins = unknown_pins();
    unknown_rdata(c_rd);
    $display("unknown_at_%s = %0d", when, c_pins + c_rd);
    total += c_pins + c_rd;
  endtask

  initial begin
    ref_running = $test$plusargs("REF_RUNNING");
    selftest_x  = $test$plusargs("SELFTEST_X");
    total = 0;
    rst_n = 1'bx;
    fb = 1'b0;
    el = 1'b0;
    gray = 5'd0;
    we = 1'b0;
    addr = 4'd0;
    wdata = 16'd0;
    strap_n = 5'd28;
    strap_band = selftest_x ? 4'bxxxx : 4'd8;
    strap_trim = 4'd8;
    strap_ovr = $test$plusargs("STRAP_OVR");
    trk_hi = 1'b0;
    trk_lo = 1'b0;
    #1000 rst_n = 1'b0;
    #19000 check("in_reset");
    rst_n = 1'b1;
    #2000 check("release_2ns");
    #38000 check("release_40ns");
    #360000 check("release_400ns");
    $display("case_unknown = %0d", total);
    $finish;
  end

endmodule
