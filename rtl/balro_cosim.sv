// balro_cosim: balro_ctrl packed for ngspice's d_cosim (Verilator, `ngspice vlnggen`).
//
// d_cosim sees the Verilated top's ports in the order of the generated C++ header, which
// sorts them by C type (8-, 16-, 32-, 64-bit), keeping the source order only within one
// type. ngspice 45's Verilator shim also sets and reads bits with int shifts
// (1 << bit), so a vector wider than 32 bits is corrupted. Hence two input and two output
// vectors, each 17..32 bits wide (all one C type, uint32), declared in the order below;
// rtl/rtl.mk checks that order in the generated header after every build.
//
// In the SPICE instance, the input bracket lists loop_i[24] .. loop_i[0], then
// bus_i[20] .. bus_i[0]; the output bracket lists loop_o[24] .. loop_o[0], then
// bus_o[19] .. bus_o[0] (each vector from its MSB down). Node by node:
//
//   input  (46 nodes)
//     loop_i  24 trk_hi   23 trk_lo   22 strap_ovr
//             21 ref_clk   20 rst_n   19 fb   18..14 gray[4:0]   13 el
//             12..8 strap_n[4:0]   7..4 strap_band[3:0]   3..0 strap_trim[3:0]
//     bus_i   20 we   19..16 addr[3:0]   15..0 wdata[15:0]
//   output (45 nodes)
//     loop_o  24..18 ftrim[6:0]   17..14 band[3:0]   13..10 trim[3:0]   9..7 p[2:0]   6..5 s[1:0]
//             4 force_en   3..2 fsel[1:0]   1 pump_en   0 div_rst
//     bus_o   19 lock   18 lol   17 dead_ref   16 cal_fail   15..0 rdata[15:0]
//
// strap_ovr (1: no calibration, band and trim from the straps, pump on at the release of
// rst_n, lock detection running) was added as the MSB of loop_i, so the bracket gains one
// node at its very start and every other bit keeps its index. The tracking comparators and the
// fine-trim code were added the same way, above every older bit.
//
// This wrapper is for co-simulation only; synthesis takes balro_ctrl.
module balro_cosim (
  input  logic [24:0] loop_i,
  input  logic [20:0] bus_i,
  output logic [24:0] loop_o,
  output logic [19:0] bus_o
);

  balro_ctrl u_ctrl (
    .ref_clk_i    (loop_i[21]),
    .rst_ni       (loop_i[20]),
    .fb_i         (loop_i[19]),
    .gray_i       (loop_i[18:14]),
    .el_i         (loop_i[13]),
    .strap_n_i    (loop_i[12:8]),
    .strap_band_i (loop_i[7:4]),
    .strap_trim_i (loop_i[3:0]),
    .strap_ovr_i  (loop_i[22]),
    .trk_hi_i     (loop_i[24]),
    .trk_lo_i     (loop_i[23]),
    .we_i         (bus_i[20]),
    .addr_i       (bus_i[19:16]),
    .wdata_i      (bus_i[15:0]),
    .band_o       (loop_o[17:14]),
    .trim_o       (loop_o[13:10]),
    .p_o          (loop_o[9:7]),
    .s_o          (loop_o[6:5]),
    .force_en_o   (loop_o[4]),
    .fsel_o       (loop_o[3:2]),
    .pump_en_o    (loop_o[1]),
    .div_rst_o    (loop_o[0]),
    .lock_o       (bus_o[19]),
    .lol_o        (bus_o[18]),
    .dead_ref_o   (bus_o[17]),
    .cal_fail_o   (bus_o[16]),
    .ftrim_o      (loop_o[24:18]),
    .rdata_o      (bus_o[15:0])
  );

endmodule
