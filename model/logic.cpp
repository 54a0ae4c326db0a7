// logic.cpp: the Verilated balro_ctrl (built from rtl/*.sv into build/model/vobj by
// model/model.mk) behind Logic (see logic.h).
#include "logic.h"

#include "Vbalro_ctrl.h"
#include "verilated.h"

namespace balro {

struct Logic::Impl {
    VerilatedContext ctx;
    Vbalro_ctrl top{&ctx, "balro_ctrl"};
};

Logic::Logic() : d_(std::make_unique<Impl>()) {}

Logic::~Logic() { d_->top.final(); }

LogicOut Logic::eval(const LogicIn& in) {
    Vbalro_ctrl& t = d_->top;
    t.ref_clk_i = in.ref_clk;
    t.rst_ni = in.rst_n;
    t.fb_i = in.fb;
    t.gray_i = in.gray & 31u;
    t.el_i = in.el;
    t.addr_i = in.addr & 15u;
    t.wdata_i = in.wdata & 0xFFFFu;
    t.we_i = in.we;
    t.strap_n_i = in.straps.n & 31u;
    t.strap_band_i = in.straps.band & 15u;
    t.strap_trim_i = in.straps.trim & 15u;
    t.strap_ovr_i = in.straps.ovr;
    t.trk_hi_i = in.trk_hi;
    t.trk_lo_i = in.trk_lo;
    t.eval();
    LogicOut o;
    o.band = t.band_o;
    o.trim = t.trim_o;
    o.p = t.p_o;
    o.s = t.s_o;
    o.force_en = t.force_en_o;
    o.fsel = t.fsel_o;
    o.pump_en = t.pump_en_o;
    o.div_rst = t.div_rst_o;
    o.lock = t.lock_o;
    o.lol = t.lol_o;
    o.dead_ref = t.dead_ref_o;
    o.cal_fail = t.cal_fail_o;
    o.rdata = t.rdata_o;
    o.ftrim = t.ftrim_o;
    return o;
}

}  // namespace balro
