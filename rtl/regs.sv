// regs: the register block of balro_ctrl (map in balro_pkg). Written on we_i at the rising
// edge of clk_i (ref_clk); rdata_o is the addressed register, combinational from addr_i.
//
// A register that has not been written since reset reads its default: CTRL takes N from
// strap_n_i (clamped to 16..28) with EN = 1, BAND_TRIM takes strap_band_i and strap_trim_i,
// TRIM_K takes TrimKDefault. The defaults reach the outputs with no clock running: only the
// written flags are flops, and they reset asynchronously to 0.
module regs (
  input  logic        clk_i,
  input  logic        rst_ni,
  // strap pins: reset values
  input  logic [4:0]  strap_n_i,
  input  logic [3:0]  strap_band_i,
  input  logic [3:0]  strap_trim_i,
  // register port
  input  logic [3:0]  addr_i,
  input  logic [15:0] wdata_i,
  input  logic        we_i,
  output logic [15:0] rdata_o,
  // status, read through STATUS
  input  logic        lock_i,
  input  logic        lol_i,
  input  logic        dead_ref_i,
  input  logic        cal_fail_i,
  // register contents
  output logic [4:0]  n_o,
  output logic        en_o,
  output logic [15:0] trim_k_o,
  output logic [3:0]  band_o,
  output logic [3:0]  trim_o
);

  import balro_pkg::*;

  // Stored values and their written flags (all reset to 0).
  logic       ctrl_wr_q, trim_k_wr_q, bt_wr_q;
  logic [4:0] n_q;
  logic       en_q;
  logic [15:0] trim_k_q;
  logic [3:0] band_q, trim_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ctrl_wr_q   <= 1'b0;
      trim_k_wr_q <= 1'b0;
      bt_wr_q     <= 1'b0;
      n_q         <= '0;
      en_q        <= 1'b0;
      trim_k_q    <= '0;
      band_q      <= '0;
      trim_q      <= '0;
    end else if (we_i) begin
      case (addr_i)
        AddrCtrl: begin
          ctrl_wr_q <= 1'b1;
          n_q       <= clamp_n(wdata_i[4:0]);
          en_q      <= wdata_i[5];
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
        default: ; // read-only or reserved: writes are ignored
      endcase
    end
  end

  // Register contents: the stored value once written, else the default.
  assign n_o      = ctrl_wr_q   ? n_q      : clamp_n(strap_n_i);
  assign en_o     = ctrl_wr_q   ? en_q     : 1'b1;
  assign trim_k_o = trim_k_wr_q ? trim_k_q : TrimKDefault;
  assign band_o   = bt_wr_q     ? band_q   : strap_band_i;
  assign trim_o   = bt_wr_q     ? trim_q   : strap_trim_i;

  // Read port.
  always_comb begin
    case (addr_i)
      AddrCtrl:     rdata_o = {10'd0, en_o, n_o};
      AddrStatus:   rdata_o = {12'd0, cal_fail_i, dead_ref_i, lol_i, lock_i};
      AddrTrimK:    rdata_o = trim_k_o;
      AddrBandTrim: rdata_o = {8'd0, trim_o, band_o};
      AddrId:       rdata_o = IdValue;
      // The monitor's registers come with the monitor; they read 0 in this cut.
      AddrMonCount, AddrMonPhase, AddrFerrThr: rdata_o = '0;
      default:      rdata_o = '0; // 8..15: unused
    endcase
  end

endmodule
