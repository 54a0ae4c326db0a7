// ramp.cpp: a temperature ramp while locked (see ramp.h).
#include "ramp.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "bench.h"
#include "loop.h"

namespace balro {

namespace {
constexpr long kLockBudget = 5000;   // reference cycles for the cold start
constexpr long kSettle = 500;        // after lock, before the ramp
constexpr long kHold = 2000;         // at the far end, and after the return
constexpr long kBlendCycles = 16;    // blend update interval
constexpr long kForgetCycles = 20000;
}  // namespace

RampRun temperature_ramp(const Params& p, unsigned n, bool from_alt, double rate_c_per_s) {
    if (!p.has_ring_alt) throw std::runtime_error("ramp: the parameter file has no ring_alt table");
    if (!(rate_c_per_s > 0)) throw std::runtime_error("ramp: the rate must be positive");
    const double span = std::fabs(p.ring_alt_temp - p.temp);
    const double w0 = from_alt ? 1.0 : 0.0, w1 = 1.0 - w0;

    Loop L(p, Straps{n, 8, 8, false}, p.vmid_v);
    L.set_ring_blend(w0);
    L.set_rst_n(true);
    RampRun r;
    r.locked = L.run_until_lock(kLockBudget);
    r.band = L.out().band;
    r.trim = L.out().trim;
    if (!r.locked) return r;
    L.run_cycles(kSettle);
    L.forget_history();

    const long leg = std::max<long>(1, std::lround(span / rate_c_per_s * p.fref));
    r.vctrl_min = r.vctrl_max = L.vctrl();
    long since_forget = 0;
    std::size_t seen = 0;  // cycles of L.cycles() whose phase error has been read
    const double half = 0.5 / p.fref;
    auto observe = [&](long k) {
        const auto& cyc = L.cycles();
        while (seen < cyc.size() && L.time() >= cyc[seen].t_ref + half) {
            // no fb edge within half a period counts as half a period
            const double e = std::isnan(cyc[seen].pe) ? half : std::fabs(cyc[seen].pe);
            r.pe_max = std::max(r.pe_max, e);
            ++seen;
        }
        r.vctrl_min = std::min(r.vctrl_min, L.vctrl());
        r.vctrl_max = std::max(r.vctrl_max, L.vctrl());
        if (L.out().lol) r.lol_cycles += k;
        if (!L.out().lock) r.unlocked_cycles += k;
        r.cycles += k;
        since_forget += k;
        if (since_forget >= kForgetCycles) {
            L.forget_history();  // drops exactly the cycles whose phase error is final
            seen = 0;
            since_forget = 0;
        }
    };
    auto ramp = [&](double from, double to) {
        for (long k = 0; k < leg; k += kBlendCycles) {
            const long step = std::min(kBlendCycles, leg - k);
            L.set_ring_blend(from + (to - from) * static_cast<double>(k) / leg);
            L.run_cycles(step);
            observe(step);
        }
        L.set_ring_blend(to);
    };
    auto hold = [&](long cycles) {
        for (long k = 0; k < cycles; k += kBlendCycles) {
            const long step = std::min(kBlendCycles, cycles - k);
            L.run_cycles(step);
            observe(step);
        }
    };
    ramp(w0, w1);
    hold(kHold);
    const LockPoint far = lock_point(L, n);
    observe(kSettleCycles);
    r.bw_far = far.lin.f3db;
    r.peaking_far = far.lin.peaking_db;
    r.vctrl_far = far.vctrl;
    ramp(w1, w0);
    hold(kHold);
    return r;
}

}  // namespace balro
