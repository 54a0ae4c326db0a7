// logic.h: rtl/balro_ctrl.sv, Verilated, behind a plain interface (no Verilator header here).
// The event loop sets every input and evaluates after each event; the outputs it returns
// drive the analog parts from that instant on.
#pragma once

#include <memory>

#include "loop.h"

namespace balro {

struct LogicIn {
    bool ref_clk = false, rst_n = false, fb = false, el = false, we = false;
    bool trk_hi = false, trk_lo = false;  // tracking comparators: vctrl above vth, below vtl
    unsigned gray = 0, addr = 0, wdata = 0;
    Straps straps;
};

class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;
    // Applies the inputs, evaluates (edges of ref_clk, fb and rst_n take effect), returns outputs.
    LogicOut eval(const LogicIn& in);

private:
    struct Impl;
    std::unique_ptr<Impl> d_;
};

}  // namespace balro
