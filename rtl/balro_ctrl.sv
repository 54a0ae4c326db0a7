// balro_ctrl: control logic of the Balro clock multiplier (architecture, section 3).
// Clocked by the reference ref_clk_i; the fb domain (watchdog) comes with a later cut.
//
// First cut: the register block alone. At reset N, band and trim come from the strap pins
// (a PLL user wires them to the codes the part should start with); afterwards from the
// registers. p_o = N >> 2 and s_o = N & 3 (N = 4P + S). The calibration path is idle:
// force_en_o = 0, fsel_o = 0, and lock_o, lol_o, dead_ref_o, cal_fail_o are driven 0.
//
// Outputs that must work with the reference stopped are not taken through ref-clocked
// flops (design review R10, R11):
//   div_rst_o = NOT rst_ni            (a dead reference must not hold the divider in reset)
//   pump_en_o = rst_ni AND CTRL.EN    (EN defaults to 1 with no clock: see regs)
//
// Later cuts add, in this module: seq (start-up sequencer: drives force_en, fsel, pump_en,
// band and trim), band_search, trim_cal, lock_detect, monitor, and watchdog (fb domain,
// asynchronous reset), with the two-flop crossings of gray_i and el_i.
module balro_ctrl (
  input  logic        ref_clk_i,
  input  logic        rst_ni,
  input  logic        fb_i,
  input  logic [4:0]  gray_i,
  input  logic        el_i,
  input  logic [3:0]  addr_i,
  input  logic [15:0] wdata_i,
  input  logic        we_i,
  input  logic [4:0]  strap_n_i,
  input  logic [3:0]  strap_band_i,
  input  logic [3:0]  strap_trim_i,
  output logic [3:0]  band_o,
  output logic [3:0]  trim_o,
  output logic [2:0]  p_o,
  output logic [1:0]  s_o,
  output logic        force_en_o,
  output logic [1:0]  fsel_o,
  output logic        pump_en_o,
  output logic        div_rst_o,
  output logic        lock_o,
  output logic        lol_o,
  output logic        dead_ref_o,
  output logic        cal_fail_o,
  output logic [15:0] rdata_o
);

  // Reference-domain reset: asserted with rst_ni, released on the 2nd ref edge.
  logic rst_ref_n;

  rst_sync u_rst_sync (
    .clk_i  (ref_clk_i),
    .rst_ni (rst_ni),
    .rst_no (rst_ref_n)
  );

  // Status flags (lock_detect, watchdog and trim_cal drive them in a later cut).
  logic lock, lol, dead_ref, cal_fail;
  assign lock     = 1'b0;
  assign lol      = 1'b0;
  assign dead_ref = 1'b0;
  assign cal_fail = 1'b0;

  // Register block.
  logic [4:0]  n;
  logic        en;
  logic [15:0] trim_k;

  regs u_regs (
    .clk_i        (ref_clk_i),
    .rst_ni       (rst_ref_n),
    .strap_n_i    (strap_n_i),
    .strap_band_i (strap_band_i),
    .strap_trim_i (strap_trim_i),
    .addr_i       (addr_i),
    .wdata_i      (wdata_i),
    .we_i         (we_i),
    .rdata_o      (rdata_o),
    .lock_i       (lock),
    .lol_i        (lol),
    .dead_ref_i   (dead_ref),
    .cal_fail_i   (cal_fail),
    .n_o          (n),
    .en_o         (en),
    .trim_k_o     (trim_k),
    .band_o       (band_o),
    .trim_o       (trim_o)
  );

  // Divider ratio: N = 4P + S.
  assign p_o = n[4:2];
  assign s_o = n[1:0];

  // Calibration path idle in this cut.
  assign force_en_o = 1'b0;
  assign fsel_o     = 2'b00;

  // Straight from rst_ni, so both work with the reference stopped.
  assign pump_en_o = rst_ni & en;
  assign div_rst_o = ~rst_ni;

  assign lock_o     = lock;
  assign lol_o      = lol;
  assign dead_ref_o = dead_ref;
  assign cal_fail_o = cal_fail;

  // Inputs and values whose users (watchdog, monitor, lock_detect, trim_cal) come later.
  logic unused_later;
  assign unused_later = ^{fb_i, gray_i, el_i, trim_k};

endmodule
