// balro_ctrl: control logic of the Balro clock multiplier (architecture, section 3).
// Clocked by the reference ref_clk_i; the watchdog runs on fb_i with an asynchronous reset.
//
//   cnt_front   gray_i (two flops, to binary, differenced: prescaler pulses a ref cycle) and
//               el_i (two flops)
//   seq         sequencer: force, fsel, pump enable, which band and trim drive the pins, and
//               re-acquisition after a loss of lock
//   band_search binary band search with the fifth count at B and the nearer of B and B + 1
//   trim_cal    Kvco counts at vlo and vhi, the pump trim and cal_fail (from counts only)
//   lock_detect lock and sticky loss of lock, on 32-cycle counts from the loop's release
//   monitor     MON_COUNT, MON_PHASE and the frequency flag (sliding 256-cycle sum)
//   watchdog    stopped-reference detection in the fb domain: pump hold and dead_ref
//   trk         the ring's fine trim ftrim, stepped from the two vctrl comparators in lock
//   regs        the register block (map in balro_pkg)
//
// Outputs that must work with the reference stopped are not taken through ref-clocked
// flops alone (design review R10, R11, S2):
//   div_rst_o  = NOT rst_ni    (the divider, and with it fb and the watchdog, run from reset)
//   pump_en_o  = rst_ni AND EN AND (OVR OR the sequencer's pump enable) AND NOT hold (fb domain)
//   dead_ref_o = the watchdog's flag, straight from the fb domain
//   lock_o     = lock AND NOT dead_ref (a lock flag frozen in a stopped domain is void)
// Under OVR (strap_ovr_i, or CTRL.OVR once written) force_en_o is 0 and the pump is enabled
// from the release of rst_ni, with band and trim from BAND_TRIM (the straps until written).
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
  input  logic        strap_ovr_i,
  input  logic        trk_hi_i,
  input  logic        trk_lo_i,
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
  output logic [6:0]  ftrim_o,
  output logic [15:0] rdata_o
);

  import balro_pkg::*;

  // Reference-domain reset: asserted with rst_ni, released on the 2nd ref edge.
  logic rst_ref_n;
  rst_sync u_rst_sync (
    .clk_i  (ref_clk_i),
    .rst_ni (rst_ni),
    .rst_no (rst_ref_n)
  );

  // ---- counts ----
  logic [4:0] delta;
  logic       el_s;
  cnt_front u_cnt_front (
    .clk_i   (ref_clk_i),
    .rst_ni  (rst_ref_n),
    .gray_i  (gray_i),
    .el_i    (el_i),
    .delta_o (delta),
    .el_o    (el_s)
  );

  // ---- registers ----
  logic [4:0]  n;
  logic        en, ovr, ovr_next, recal, cal_wr, lol_clr;
  logic [15:0] trim_k, ferr_thr, mon_count, mon_phase;
  logic [3:0]  reg_band, reg_trim, bs_settle;
  logic [7:0]  settle;
  logic [3:0]  bs_log, kv_log;
  logic [2:0]  state;
  logic        lock, lol, dead_fb, dead_s, cal_fail, ferr, busy, relock;
  logic [6:0]  trk_code;
  logic        trk_en, trk_ovr, trk_sat, trk_clr;
  logic [2:0]  trk_ramp;
  logic [15:0] trk_period;

  regs u_regs (
    .clk_i        (ref_clk_i),
    .rst_ni       (rst_ref_n),
    .strap_n_i    (strap_n_i),
    .strap_band_i (strap_band_i),
    .strap_trim_i (strap_trim_i),
    .strap_ovr_i  (strap_ovr_i),
    .addr_i       (addr_i),
    .wdata_i      (wdata_i),
    .we_i         (we_i),
    .rdata_o      (rdata_o),
    .lock_i       (lock_o),
    .lol_i        (lol),
    .dead_ref_i   (dead_s),
    .cal_fail_i   (cal_fail),
    .ferr_i       (ferr),
    .busy_i       (busy),
    .state_i      (state),
    .mon_count_i  (mon_count),
    .mon_phase_i  (mon_phase),
    .band_i       (band_o),
    .trim_i       (trim_o),
    .relock_i     (relock),
    .ftrim_i      (ftrim_o),
    .trk_sat_i    (trk_sat),
    .n_o          (n),
    .en_o         (en),
    .ovr_o        (ovr),
    .ovr_next_o   (ovr_next),
    .trim_k_o     (trim_k),
    .band_o       (reg_band),
    .trim_o       (reg_trim),
    .settle_o     (settle),
    .bs_log_o     (bs_log),
    .kv_log_o     (kv_log),
    .bs_settle_o  (bs_settle),
    .ferr_thr_o   (ferr_thr),
    .recal_o      (recal),
    .cal_wr_o     (cal_wr),
    .lol_clr_o    (lol_clr),
    .trk_code_o   (trk_code),
    .trk_en_o     (trk_en),
    .trk_ovr_o    (trk_ovr),
    .trk_ramp_o   (trk_ramp),
    .trk_period_o (trk_period)
  );

  // Calibrating or acquiring (STATUS.busy).
  assign busy = (state != SRun);

  // Divider ratio: N = 4P + S.
  assign p_o = n[4:2];
  assign s_o = n[1:0];

  // ---- watchdog (fb domain) and its acknowledge ----
  logic hold_fb, ack;
  watchdog u_watchdog (
    .ref_clk_i  (ref_clk_i),
    .rst_ref_ni (rst_ref_n),
    .fb_i       (fb_i),
    .rst_ni     (rst_ni),
    .ack_i      (ack),
    .hold_o     (hold_fb),
    .dead_o     (dead_fb)
  );

  sync2 #(.Width(1)) u_dead_sync (
    .clk_i  (ref_clk_i),
    .rst_ni (rst_ref_n),
    .d_i    (dead_fb),
    .q_o    (dead_s)
  );

  // ---- sequencer and calibration ----
  logic       force_off, pump, band_sel, trim_sel;
  logic [1:0] fsel, tc_fsel;
  logic       bs_start, bs_done, tc_start, tc_done, tc_fail;
  logic       ld_en, ld_clr, mon_arm, mon_clr;
  logic [3:0] bs_band, tc_trim;

  seq u_seq (
    .clk_i       (ref_clk_i),
    .rst_ni      (rst_ref_n),
    .ovr_i       (ovr_next),
    .en_i        (en),
    .recal_i     (recal),
    .cal_wr_i    (cal_wr),
    .dead_i      (dead_s),
    .lock_i      (lock),
    .settle_i    (settle),
    .bs_done_i   (bs_done),
    .tc_done_i   (tc_done),
    .tc_fsel_i   (tc_fsel),
    .tc_fail_i   (tc_fail),
    .state_o     (state),
    .force_off_o (force_off),
    .fsel_o      (fsel),
    .pump_o      (pump),
    .band_sel_o  (band_sel),
    .trim_sel_o  (trim_sel),
    .bs_start_o  (bs_start),
    .tc_start_o  (tc_start),
    .ld_en_o     (ld_en),
    .ld_clr_o    (ld_clr),
    .mon_arm_o   (mon_arm),
    .mon_clr_o   (mon_clr),
    .cal_fail_o  (cal_fail),
    .ack_o       (ack),
    .relock_o    (relock),
    .trk_clr_o   (trk_clr)
  );

  band_search u_band_search (
    .clk_i      (ref_clk_i),
    .rst_ni     (rst_ref_n),
    .start_i    (bs_start),
    .p_i        (p_o),
    .len_log2_i (bs_log),
    .settle_i   (bs_settle),
    .delta_i    (delta),
    .band_o     (bs_band),
    .done_o     (bs_done)
  );

  trim_cal u_trim_cal (
    .clk_i      (ref_clk_i),
    .rst_ni     (rst_ref_n),
    .start_i    (tc_start),
    .p_i        (p_o),
    .kv_log2_i  (kv_log),
    .settle_i   (settle),
    .trim_k_i   (trim_k),
    .delta_i    (delta),
    .fsel_o     (tc_fsel),
    .trim_o     (tc_trim),
    .cal_fail_o (tc_fail),
    .done_o     (tc_done)
  );

  // ---- monitor and lock ----
  monitor u_monitor (
    .clk_i       (ref_clk_i),
    .rst_ni      (rst_ref_n),
    .delta_i     (delta),
    .el_i        (el_s),
    .p_i         (p_o),
    .ferr_thr_i  (ferr_thr),
    .arm_i       (mon_arm),
    .clr_i       (mon_clr),
    .mon_count_o (mon_count),
    .mon_phase_o (mon_phase),
    .ferr_o      (ferr)
  );

  lock_detect u_lock_detect (
    .clk_i       (ref_clk_i),
    .rst_ni      (rst_ref_n),
    .en_i        (ld_en),
    .clr_i       (ld_clr || recal),
    .lol_clr_i   (lol_clr || recal),
    .p_i         (p_o),
    .delta_i     (delta),
    .lock_o      (lock),
    .lol_o       (lol)
  );

  // ---- fine-trim tracking ----
  trk u_trk (
    .clk_i      (ref_clk_i),
    .rst_ni     (rst_ref_n),
    .trk_hi_i   (trk_hi_i),
    .trk_lo_i   (trk_lo_i),
    .run_i      ((state == SRun) && lock && !dead_s),
    .hold_i     (dead_s),
    .clr_i      (trk_clr),
    .en_i       (trk_en),
    .ovr_i      (trk_ovr),
    .ovr_code_i (trk_code),
    .ramp_i     (trk_ramp),
    .period_i   (trk_period),
    .code_o     (ftrim_o),
    .sat_o      (trk_sat)
  );

  // ---- pins ----
  assign band_o     = (!ovr && band_sel) ? bs_band : reg_band;
  assign trim_o     = (!ovr && trim_sel) ? tc_trim : reg_trim;
  assign force_en_o = !ovr && !force_off;
  assign fsel_o     = ovr ? FselVmid : fsel;
  assign pump_en_o  = rst_ni && en && (ovr || pump) && !hold_fb;
  assign div_rst_o  = !rst_ni;
  assign lock_o     = lock && !dead_fb;
  assign lol_o      = lol;
  assign dead_ref_o = dead_fb;
  assign cal_fail_o = cal_fail;

endmodule
