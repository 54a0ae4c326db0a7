// bench.cpp: the model bench's procedures (see bench.h).
#include "bench.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <stdexcept>

#include "force.h"
#include "pump.h"
#include "ring.h"
#include "../meas/figures.h"
#include "../meas/wave.h"

namespace balro {

namespace {
constexpr double kPi = 3.14159265358979323846;
}

const unsigned kStatusFerrBit = 4;

double worst_max(const std::vector<double>& v) {
    if (v.empty()) throw std::invalid_argument("worst of an empty list");
    double w = v[0];
    for (double x : v) w = std::max(w, x);
    return w;
}

double worst_min(const std::vector<double>& v) {
    if (v.empty()) throw std::invalid_argument("worst of an empty list");
    double w = v[0];
    for (double x : v) w = std::min(w, x);
    return w;
}

double worst_abs(const std::vector<double>& v) {
    if (v.empty()) throw std::invalid_argument("worst of an empty list");
    double w = 0;
    for (double x : v) w = std::max(w, std::fabs(x));
    return w;
}

double worst_signed(const std::vector<double>& v) {
    if (v.empty()) throw std::invalid_argument("worst of an empty list");
    double w = v[0];
    for (double x : v)
        if (std::fabs(x) > std::fabs(w)) w = x;
    return w;
}

ColdStart cold_start(Loop& loop) {
    ColdStart r;
    loop.run_cycles(kResetCycles);
    loop.set_rst_n(true);
    const double t_rel = loop.t_release();
    for (long k = 1; k <= kColdBudget; ++k) {
        loop.run_cycles(1);
        if (loop.out().cal_fail) {
            r.cal_fail = true;
            r.cycles = k;
            break;
        }
        if (loop.out().lock) {
            r.locked = true;
            r.cycles = k;
            r.lock_us = (loop.time() - t_rel) * 1e6;
            break;
        }
    }
    r.band = loop.out().band;
    r.trim = loop.out().trim;
    return r;
}

LockPoint lock_point(Loop& loop, unsigned n) {
    loop.run_cycles(kSettleCycles);
    const auto& c = loop.cycles();
    if (c.size() < 32) throw std::runtime_error("lock point: fewer than 32 reference edges");
    double v = 0;
    for (std::size_t k = c.size() - 32; k < c.size(); ++k) v += c[k].vctrl;
    v /= 32;
    const Params& p = loop.params();
    const Pump pump(p);
    LockPoint lp;
    lp.n = n;
    lp.band = loop.out().band;
    lp.trim = loop.out().trim;
    lp.vctrl = v;
    lp.gain.icp = 0.5 * (pump.i_up(lp.trim, v) + pump.i_dn(lp.trim, v));
    lp.gain.rp = p.rp_ohm;
    lp.gain.cp = p.cp_f;
    lp.gain.c2 = p.c2_f + p.ring_cin_f;
    lp.gain.kvco = loop.kvco(v);
    lp.gain.n = n;
    lp.gain.tref = 1.0 / p.fref;
    lp.lin = analyse(lp.gain);
    return lp;
}

StepCheck step_check(Loop& loop, const LockPoint& lp) {
    // error before the step: mean of the 16 comparisons before the last edge (whose pe is
    // filled in half a period later)
    loop.run_cycles(17);
    const auto& c = loop.cycles();
    double pre = 0;
    for (std::size_t k = c.size() - 17; k + 1 < c.size(); ++k) pre += c[k].pe;
    pre /= 16;
    if (!std::isfinite(pre)) throw std::runtime_error("step check: no phase error before the step");
    const std::size_t first = c.size();
    loop.shift_ref(kCheckStep);
    loop.run_cycles(kCheckCycles + 2);
    std::vector<double> e;  // e_k = -(pe_k - pe_pre) / step: 1 at the step, 0 settled
    for (std::size_t k = first; k < first + kCheckCycles; ++k) {
        if (!std::isfinite(c[k].pe)) throw std::runtime_error("step check: a cycle without fb edge");
        e.push_back(-(c[k].pe - pre) / kCheckStep);
    }
    const double T = loop.tref();
    // 1 - H(f) = sum_k (e_k - e_(k-1)) exp(-j 2 pi f k T), e_(-1) = 0
    auto h_mag = [&](double f) {
        std::complex<double> d(0, 0);
        double prev = 0;
        for (std::size_t k = 0; k < e.size(); ++k) {
            d += (e[k] - prev) * std::exp(std::complex<double>(0, -2 * kPi * f * k * T));
            prev = e[k];
        }
        return std::abs(1.0 - d);
    };
    const double f_lo = 1e5, f_hi = 0.5 / T;
    const int pts = 600;
    double best = 0, fbest = f_lo;
    for (int k = 0; k <= pts; ++k) {
        const double f = f_lo * std::pow(f_hi / f_lo, double(k) / pts);
        const double m = h_mag(f);
        if (m > best) { best = m; fbest = f; }
    }
    StepCheck r;
    r.peaking_db = 20 * std::log10(std::max(best, 1.0));
    const double lim = 1 / std::sqrt(2.0);
    double prev = fbest, fx = -1;
    for (int k = 0; k <= pts; ++k) {
        const double f = f_lo * std::pow(f_hi / f_lo, double(k) / pts);
        if (f <= fbest) continue;
        if (h_mag(f) < lim) {
            double a = prev, b = f;
            for (int it = 0; it < 60; ++it) {
                const double m = 0.5 * (a + b);
                if (h_mag(m) >= lim) a = m; else b = m;
            }
            fx = 0.5 * (a + b);
            break;
        }
        prev = f;
    }
    if (fx < 0) throw std::runtime_error("step check: the event model's |H| never falls to -3 dB");
    r.f3db = fx;
    r.bw_diff_pct = 100 * (r.f3db - lp.lin.f3db) / lp.lin.f3db;
    r.peak_diff_db = r.peaking_db - lp.lin.peaking_db;
    return r;
}

double force_settle(const Params& p) {
    FilterNet net;
    net.rp = p.rp_ohm;
    net.cp = p.cp_f;
    net.c2 = p.c2_f + p.ring_cin_f;
    const FilterSegment seg(net, force_drive(net, p.force_r_ohm, p.vhi_v, 0.0), p.vlo_v, p.vlo_v);
    // both nodes approach vhi monotonically: bisection on the last time either is 1 mV away
    auto off = [&](double t) {
        double vc, vp;
        seg.at(t, vc, vp);
        return std::max(std::fabs(vc - p.vhi_v), std::fabs(vp - p.vhi_v));
    };
    double a = 0, b = 1e-9;
    for (int k = 0; k < 60 && off(b) > 1e-3; ++k) b *= 2;
    for (int k = 0; k < 200; ++k) {
        const double m = 0.5 * (a + b);
        if (off(m) > 1e-3) a = m; else b = m;
    }
    return b;
}

double mon_freq_err_pct(Loop& loop, unsigned n) {
    loop.run_cycles(600);  // two whole monitor windows of 256 and more
    const auto& c = loop.cycles();
    if (c.size() < 257) throw std::runtime_error("monitor: fewer than 257 reference edges");
    const Cycle& a = c[c.size() - 257];
    const Cycle& b = c.back();
    const double f_true = (b.ring_cycles - a.ring_cycles) / (b.t_ref - a.t_ref);
    const unsigned count = loop.read_reg(RegMap::kMonCount);
    const unsigned p = n / 4;
    const double fref = loop.params().fref;
    // frequency = count N fref / (256 P)
    const double f_read = count * double(n) * fref / (256.0 * p);
    return 100 * std::fabs(f_read - f_true) / f_true;
}

const double kMonOpenRel[4] = {-0.0173, -0.0061, +0.0037, +0.0191};

double mon_open_err_pct(const Params& p, unsigned n, double rel) {
    Straps s;
    s.n = n;
    s.ovr = true;
    Loop loop(p, s, p.vmid_v);
    const double f = (1 + rel) * n * p.fref;
    loop.set_ring_override(f);
    loop.run_cycles(kResetCycles);
    loop.set_rst_n(true);
    loop.run_cycles(kMonOpenCycles);
    const unsigned count = loop.read_reg(RegMap::kMonCount);
    // frequency = count N fref / (256 P)
    const double f_read = count * double(n) * p.fref / (256.0 * (n / 4));
    return 100 * std::fabs(f_read - f) / f;
}

long mon_stop_cycles(Loop& loop) {
    const double t_last = loop.ref_rises().back();  // run_cycles stops just after a rising edge
    loop.set_ref_alive(false);
    const double step = loop.tref() / 8;
    const auto& fb = loop.fb_rises();
    for (long k = 0; k < kStopBudget * 8; ++k) {
        loop.run_until(loop.time() + step);
        if (loop.out().dead_ref) {
            long cnt = 0;
            for (double t : fb)
                if (t > t_last && t <= loop.time()) ++cnt;
            return cnt;
        }
    }
    return -1;
}

long mon_ferr_latency(const Params& p, unsigned n, long offset, double rel_err) {
    Straps s;
    s.n = n;
    Loop loop(p, s, 0.0);
    if (!cold_start(loop).locked) return -1;
    loop.run_cycles(kSettleCycles + offset);
    loop.set_ring_override((1 + rel_err) * n * p.fref);
    for (long k = 1; k <= kFerrBudget; ++k) {
        loop.run_cycles(1);
        if (loop.read_reg(RegMap::kStatus) >> kStatusFerrBit & 1u) return k;
    }
    return -1;
}

long mon_false_flags(Loop& loop, long cycles, double jitter, std::uint64_t seed) {
    loop.set_ref_offsets(jitter, seed);
    long flags = 0;
    bool ferr = loop.read_reg(RegMap::kStatus) >> kStatusFerrBit & 1u;
    LogicOut prev = loop.out();
    for (long k = 0; k < cycles; ++k) {
        loop.run_cycles(1);
        const bool f = loop.read_reg(RegMap::kStatus) >> kStatusFerrBit & 1u;
        const LogicOut& o = loop.out();
        flags += (f && !ferr) + (o.dead_ref && !prev.dead_ref) + (o.lol && !prev.lol) +
                 (!o.lock && prev.lock);
        ferr = f;
        prev = o;
    }
    loop.set_ref_offsets(0, seed);
    return flags;
}

double vctrl_for(const Params& p, unsigned band, double f) {
    const Ring ring(p);
    double lo = 0, hi = p.vdd;
    if (!(ring.f(band, lo) <= f && f <= ring.f(band, hi)))
        throw std::runtime_error("the ring's table does not reach " + std::to_string(f) +
                                 " Hz in band " + std::to_string(band));
    for (int k = 0; k < 60; ++k) {
        const double mid = 0.5 * (lo + hi);
        (ring.f(band, mid) < f ? lo : hi) = mid;
    }
    return 0.5 * (lo + hi);
}

StepRun phase_step(const Params& p, unsigned n, unsigned band, unsigned trim, double vpre,
                   double pe0, long cycles) {
    Straps s;
    s.n = n;
    s.band = band;
    s.trim = trim;
    s.ovr = true;
    Loop loop(p, s, vpre);
    loop.start_phase_step(pe0);
    loop.run_cycles(cycles);
    const meas::PhaseError e = meas::phase_error(loop.ref_rises(), loop.fb_rises(), 8);
    StepRun r;
    r.t_ref = e.t_ref;
    r.pe = e.pe;
    r.first_pe = e.first_pe;
    r.lock_pe = e.lock_pe;
    r.settled_pe = e.settled_pe;
    r.settle = e.settle;
    r.peak_pe = e.peak_pe;
    const auto& c = loop.cycles();
    for (std::size_t k = 1; k < c.size(); ++k) {
        if (!c[k].out.pump_en) ++r.pump_off_cycles;
        if (r.lock_cycle < 0 && c[k].out.lock) r.lock_cycle = static_cast<long>(k);
    }
    return r;
}

}  // namespace balro
