// test_model.cpp: tests of the loop model against answers known in closed form or by an
// independent recursion. Usage: test_model CASES_DIR (tests/cases, which holds the synthetic
// parameter file params_synthetic_tt.txt: made-up numbers). Ends with `N passed, M failed`.
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "bench.h"
#include "divider.h"
#include "filter.h"
#include "force.h"
#include "interp.h"
#include "linear.h"
#include "loop.h"
#include "params.h"
#include "pfd.h"
#include "ramp.h"
#include "pump.h"
#include "ring.h"

#include "../../tests/check.h"

namespace {

using namespace balro;
constexpr double kPi = 3.14159265358979323846;
using balro_test::check;
using balro_test::g_fail;
using balro_test::g_miss;
using balro_test::g_pass;
using balro_test::near;

// Expects a ParamError whose message holds `needle`.
void param_error(const std::string& text, const std::string& needle, const std::string& what) {
    try {
        parse_params(text, "case");
        check(false, what + ": no error");
    } catch (const ParamError& e) {
        check(std::string(e.what()).find(needle) != std::string::npos,
              what + ": message '" + e.what() + "' lacks '" + needle + "'");
    }
}

std::string read(const std::string& path) {
    std::ifstream f(path);
    std::ostringstream s;
    s << f.rdbuf();
    return s.str();
}

// Text with every line whose first word is `key` (and, if given, second word `idx`) removed.
std::string drop(const std::string& text, const std::string& key, const std::string& idx = "") {
    std::istringstream in(text);
    std::string line, out;
    while (std::getline(in, line)) {
        std::istringstream ls(line);
        std::string k, i;
        ls >> k >> i;
        if (k == key && (idx.empty() || i == idx)) continue;
        out += line + "\n";
    }
    return out;
}

// A loop of exactly known gain: a straight-line ring (f = f0 + K (v - v0) in every band), a
// pump flat in vctrl and equal up and down, no leakage. Made-up round numbers.
// N = 28, band 8, trim 8, no calibration (the loop bench's start)
Straps ovr_straps() {
    Straps s;
    s.n = 28;
    s.band = 8;
    s.trim = 8;
    s.ovr = true;
    return s;
}

std::string linear_params(double f0, double kvco, double v0, double icp) {
    std::ostringstream s;
    s.precision(12);
    s << "corner linear\nvdd 0.7\ntemp 25\nfref 250e6\nwin_lo_v 0.196\nwin_hi_v 0.476\n"
      << "vlo_v 0.252\nvmid_v 0.336\nvhi_v 0.42\nforce_r_ohm 1700\nforce_settle_s 160e-9\n"
      << "rp_ohm 3000\ncp_f 34.8e-12\nc2_f 1.74e-12\nring_cin_f 50e-15\n"
      << "pfd_reset_s 68e-12\npfd_delay_s 40e-12\ndiv_delay_s 60e-12\nleak_a 0\n"
      << "area_est_um2 1\n";
    std::vector<double> v;
    for (int k = 0; k < 9; ++k) v.push_back(0.15 + 0.05 * k);
    s << "ring_vpts 9";
    for (double x : v) s << " " << x;
    s << "\npump_vpts 9";
    for (double x : v) s << " " << x;
    s << "\n";
    for (int b = 0; b < 16; ++b) {
        s << "ring_f " << b;
        for (double x : v) s << " " << f0 + kvco * (x - v0);
        s << "\n";
    }
    for (const char* k : {"icp_up", "icp_dn"})
        for (int t = 0; t < 16; ++t) {
            s << k << " " << t;
            for (int i = 0; i < 9; ++i) s << " " << icp;
            s << "\n";
        }
    return s.str();
}

// ---- filter ----------------------------------------------------------------------------------
void test_filter() {
    FilterNet n;
    n.rp = 3000;
    n.cp = 34.8e-12;
    n.c2 = 1.79e-12;
    const double ct = n.cp + n.c2, tau = n.rp * n.cp * n.c2 / ct;
    FilterDrive d;
    d.i = 40e-6;
    const double v0 = 0.3;
    const FilterSegment seg(n, d, v0, v0);
    for (double t : {10e-12, 1e-9, 5e-9, 40e-9}) {
        // current step into vctrl from rest: v(t) = v0 + I t / Ct + I Rp Cp^2 / Ct^2 (1 - e^(-t/tau))
        const double want = v0 + d.i * t / ct +
                            d.i * n.rp * n.cp * n.cp / (ct * ct) * (1 - std::exp(-t / tau));
        double vc, vp;
        seg.at(t, vc, vp);
        near(vc, want, 1e-9 * want, "filter current step vctrl at t = " + std::to_string(t));
        // charge: Cp vp + C2 vc = Ct v0 + I t
        near(n.cp * vp + n.c2 * vc, ct * v0 + d.i * t, 1e-24 + 1e-9 * ct * v0,
             "filter charge at t = " + std::to_string(t));
    }
    // force: both nodes relax together to vf with tau = R (Cp + C2)
    const FilterSegment fs(n, force_drive(n, 1700, 0.42, 0.0), 0.25, 0.25);
    for (double t : {20e-9, 61.7e-9, 200e-9}) {
        double vc, vp;
        fs.at(t, vc, vp);
        const double want = 0.42 + (0.25 - 0.42) * std::exp(-t / (1700 * ct));
        near(vc, want, 1e-9, "force relax vctrl at t = " + std::to_string(t));
        near(vp, want, 1e-9, "force relax vcp at t = " + std::to_string(t));
    }
    // the sign of the step matters: a negative current lowers vctrl by the same amount
    const FilterSegment neg(n, FilterDrive{-40e-6, 0, 0, 0}, v0, v0);
    near(neg.vc(5e-9) - v0, -(seg.vc(5e-9) - v0), 1e-12, "filter step is odd in the current");
}

// ---- pieces ---------------------------------------------------------------------------------
void test_pieces() {
    // PFD: reference 30 ps ahead: up = 30 ps + reset, dn = reset; fb ahead: the mirror
    for (int order = 0; order < 2; ++order) {
        Pfd p(40e-12, 68e-12);
        const double ta = 1e-9, tb = 1e-9 + 30e-12;
        if (order == 0) { p.ref_edge(ta); p.fb_edge(tb); } else { p.fb_edge(ta); p.ref_edge(tb); }
        double t_up_r = -1, t_up_f = -1, t_dn_r = -1, t_dn_f = -1;
        bool up = false, dn = false;
        for (int k = 0; k < 10 && p.next_event() < 1; ++k) {
            const double t = p.next_event();
            p.fire(t);
            if (p.up() != up) (p.up() ? t_up_r : t_up_f) = t;
            if (p.dn() != dn) (p.dn() ? t_dn_r : t_dn_f) = t;
            up = p.up();
            dn = p.dn();
        }
        const double wu = t_up_f - t_up_r, wd = t_dn_f - t_dn_r;
        const std::string o = order ? " (fb first)" : " (ref first)";
        near(wu, order ? 68e-12 : 98e-12, 1e-18, "pfd up width" + o);
        near(wd, order ? 98e-12 : 68e-12, 1e-18, "pfd dn width" + o);
        near(order ? t_dn_r : t_up_r, ta + 40e-12, 1e-18, "pfd delay" + o);
    }
    near(pump_charge(40e-6, 98e-12, 40e-6, 68e-12), 40e-6 * 30e-12, 1e-24, "pump charge q");

    // divider: every (P, S) period holds N = 4P + S ring cycles and P pulses
    for (unsigned p = 4; p <= 7; ++p)
        for (unsigned s = 0; s <= 3; ++s) {
            Divider d;
            d.release(0.5, p, s);
            const double c0 = d.next_target();
            check(d.reach(p, s) == +1, "divider first edge rises");
            const double tf = d.next_target();
            check(d.reach(p, s) == -1, "divider fall");
            const double c1 = d.next_target();
            near(c1 - c0, 4 * p + s, 0, "divider period N for P=" + std::to_string(p) +
                                            " S=" + std::to_string(s));
            near(tf - c0, Divider::pulse_offset(p - 3, p, s), 0, "divider fall at pulse P-3");
            near(double(d.pulses(c1 - 0.5)), p, 0, "divider pulses in one period");
            d.reach(p, s);
            near(double(d.pulses(c1 + 0.1)), p + 1, 0, "divider pulses after the next start");
        }
    for (unsigned c = 0; c < 64; ++c) {
        const unsigned g0 = Divider::gray(c), g1 = Divider::gray(c + 1);
        const unsigned x = g0 ^ g1;
        check(x != 0 && (x & (x - 1)) == 0, "gray code: one bit a step at " + std::to_string(c));
    }

    // interpolation: through the points; a straight line's slope; monotone between points
    const std::vector<double> x = {0.1, 0.2, 0.3, 0.4}, y = {1, 3, 5, 7}, yq = {1, 1.1, 5, 5.2};
    MonotoneCubic line(x, y), bump(x, yq);
    near(line(0.25), 4, 1e-12, "cubic on a line");
    near(line.slope(0.33), 20, 1e-9, "cubic slope on a line");
    near(line(0.5), 9, 1e-12, "cubic extrapolates by the end tangent");
    near(bump(0.3), 5, 1e-12, "cubic through a point");
    double prev = -1e9;
    bool mono = true;
    for (int k = 0; k <= 300; ++k) {
        const double v = bump(0.1 + 0.3 * k / 300);
        mono = mono && v >= prev - 1e-12;
        prev = v;
    }
    check(mono, "cubic stays monotone through a step");
    near(interp_linear_clamped(x, yq, 0.0), 1, 0, "linear held below the grid");
    near(interp_linear_clamped(x, yq, 0.35), 5.1, 1e-12, "linear between points");

    // worst: unequal values in both orders
    near(worst_max({1, 3}), 3, 0, "worst_max (1, 3)");
    near(worst_max({3, 1}), 3, 0, "worst_max (3, 1)");
    near(worst_min({1, 3}), 1, 0, "worst_min (1, 3)");
    near(worst_min({3, 1}), 1, 0, "worst_min (3, 1)");
    near(worst_abs({-4, 2}), 4, 0, "worst_abs (-4, 2)");
    near(worst_abs({2, -4}), 4, 0, "worst_abs (2, -4)");
    near(worst_signed({-4, 2}), -4, 0, "worst_signed (-4, 2)");
    near(worst_signed({2, -4}), -4, 0, "worst_signed (2, -4)");
    near(worst_signed({3, -1}), 3, 0, "worst_signed (3, -1)");
    near(worst_signed({-1, 3}), 3, 0, "worst_signed (-1, 3)");
}

// ---- linearised loop ------------------------------------------------------------------------
// Design review R3: the loop gain may lie in 0.76..1.32 of nominal, and at every rfac/cfac pair
// f-3dB must stay in 8..16 MHz with peaking <= 2 dB. Nominal: f-3dB 11.5 MHz with the tt filter
// (blocks/loop_filter.sp: Rp 3 kOhm, Cp 36.5 pF, C2 1.48 pF, and the running ring's 45 fF) at
// Kvco 10.8 GHz/V, N = 28. Icp*Rp holds over rfac (Rb and Rp are one kind), so Icp goes as
// 1/rfac. The first filter (Cp 34.8 pF, C2 1.74 pF) peaked 2.11 dB at gain 0.76 at rfac 0.85,
// cfac 0.90 (docs/notes/model-gain-window-ff.md).
void test_gain_window() {
    LoopGain g;
    g.rp = 3000;
    g.cp = 36.5e-12;
    g.c2 = 1.48e-12 + 45e-15;
    g.kvco = 10.8e9;
    g.n = 28;
    g.tref = 4e-9;
    double lo = 5e-6, hi = 200e-6;
    for (int it = 0; it < 60; ++it) {
        g.icp = 0.5 * (lo + hi);
        if (analyse(g).f3db > 11.5e6) hi = g.icp; else lo = g.icp;
    }
    const double icp0 = g.icp;
    const double pairs[][2] = {{1, 1}, {0.85, 0.90}, {1.15, 1.10}, {0.85, 1.10}, {1.15, 0.90}};
    for (const auto& pr : pairs) {
        for (double k : {0.76, 1.32}) {
            LoopGain h = g;
            h.rp = 3000 * pr[0];
            h.icp = icp0 / pr[0] * k;
            h.cp = 36.5e-12 * pr[1];
            h.c2 = 1.48e-12 * pr[1] + 45e-15;
            const ClosedLoop c = analyse(h);
            std::ostringstream w;
            w << "gain " << k << " at rfac " << pr[0] << ", cfac " << pr[1] << ": f-3dB "
              << c.f3db * 1e-6 << " MHz, peaking " << c.peaking_db << " dB";
            const bool ok = c.f3db >= 8e6 && c.f3db <= 16e6 && c.peaking_db <= 2;
            check(ok, w.str());
        }
    }
}

void test_linear() {
    // C2 -> 0 and no sampling delay: the classic second-order loop,
    //   wn^2 = Icp Kvco / (N Cp), zeta = Rp Cp wn / 2,
    //   w3dB = wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1))
    LoopGain g;
    g.icp = 40e-6;
    g.rp = 3000;
    g.cp = 34.8e-12;
    g.c2 = 1e-22;
    g.kvco = 10e9;
    g.n = 28;
    g.tref = 0;
    const double wn = std::sqrt(g.icp * g.kvco / (g.n * g.cp));
    const double z = g.rp * g.cp * wn / 2;
    const double a = 1 + 2 * z * z;
    const double f3 = wn * std::sqrt(a + std::sqrt(a * a + 1)) / (2 * kPi);
    const ClosedLoop c = analyse(g);
    near(c.f3db, f3, 1e-4 * f3, "second-order loop f-3dB");
    // its peaking: |H| max from the closed form over a fine grid
    double pk = 0;
    for (int k = 0; k <= 20000; ++k) {
        const double w = wn * std::pow(100.0, (k - 10000) / 10000.0);
        const std::complex<double> s(0, w);
        pk = std::max(pk, std::abs((2 * z * wn * s + wn * wn) / (s * s + 2 * z * wn * s + wn * wn)));
    }
    near(c.peaking_db, 20 * std::log10(pk), 1e-3, "second-order loop peaking");
    // the delay e^(-sT/2) costs phase margin: more peaking, never less
    g.c2 = 1.74e-12;
    const ClosedLoop c0 = analyse(g);
    g.tref = 4e-9;
    const ClosedLoop c1 = analyse(g);
    check(c1.peaking_db > c0.peaking_db, "sampling delay raises peaking");
    check(c1.pm_deg < c0.pm_deg, "sampling delay lowers phase margin");
}

// ---- parameter file ---------------------------------------------------------------------------
void test_params(const std::string& text) {
    try {
        const Params p = parse_params(text, "synthetic");
        check(p.ring_f.size() == 16 && p.icp_up.size() == 16, "synthetic file reads whole");
    } catch (const std::exception& e) {
        check(false, std::string("synthetic file: ") + e.what());
    }
    param_error(drop(text, "rp_ohm"), "rp_ohm", "missing rp_ohm");
    param_error(drop(text, "leak_a"), "leak_a", "missing leak_a");
    param_error(drop(text, "icp_dn", "7"), "icp_dn", "missing icp_dn trim 7");
    param_error(drop(text, "ring_f"), "ring_f", "no ring table");
    param_error(text + "cp_f 3.48e-11\n", "given twice", "key given twice");
    param_error(drop(text, "cp_f") + "cp_f 34.8p\n", "cp_f", "garbled number");
    param_error(drop(text, "vdd") + "vdd\n", "vdd", "key without value");
    param_error(text + "ring_f 3 1e9 2e9\n", "ring_f", "table row given twice");
    param_error(drop(text, "ring_f", "3") + "ring_f 3 1e9 2e9\n", "ring_f", "short ring row");
    param_error(text + "bogus 1\n", "bogus", "unknown key");
    param_error(drop(text, "c2_f") + "c2_f -1e-12\n", "c2_f", "negative capacitor");
    const Params p = parse_params(text, "synthetic");
    near(force_level(p, 0), p.vmid_v, 0, "force fsel 00 -> vmid");
    near(force_level(p, 1), p.vlo_v, 0, "force fsel 01 -> vlo");
    near(force_level(p, 2), p.vhi_v, 0, "force fsel 10 -> vhi");
    near(force_level(p, 3), p.vmid_v, 0, "force fsel 11 -> vmid");
    bool threw = false;
    try {
        load_params("/nonexistent/params.txt");
    } catch (const ParamError&) {
        threw = true;
    }
    check(threw, "missing parameter file fails");
}

// ---- the event loop --------------------------------------------------------------------------
// A locked loop counts P prescaler pulses a reference cycle, 32 P in any 32 cycles, and the
// logic's lock flag rises.
void test_count(const Params& p) {
    for (unsigned n : {28u, 19u}) {
        Straps s;
        s.n = n;
        Loop loop(p, s, 0.0);
        const ColdStart cs = cold_start(loop);
        check(cs.locked, "cold start locks at N = " + std::to_string(n));
        loop.run_cycles(300);
        const auto& c = loop.cycles();
        const unsigned P = n / 4;
        auto bin = [](unsigned g) { unsigned b = 0; for (; g; g >>= 1) b ^= g; return b; };
        bool each = true, win = true;
        for (std::size_t k = c.size() - 200; k < c.size(); ++k) {
            const unsigned d = (bin(c[k].gray) - bin(c[k - 1].gray)) & 31u;
            each = each && d == P;
        }
        for (std::size_t k = c.size() - 200; k + 32 < c.size(); ++k) {
            unsigned sum = 0;
            for (std::size_t j = k + 1; j <= k + 32; ++j)
                sum += (bin(c[j].gray) - bin(c[j - 1].gray)) & 31u;
            win = win && sum == 32 * P;
        }
        check(each, "locked: P pulses each reference cycle, N = " + std::to_string(n));
        check(win, "locked: 32 P pulses in every 32 cycles, N = " + std::to_string(n));
        // the fb edges: one a reference period, N ring cycles apart
        const Cycle& a = c[c.size() - 101];
        const Cycle& b = c[c.size() - 1];
        near(double(b.fb_edges - a.fb_edges), 100, 0, "locked: one fb edge a cycle");
        near((b.ring_cycles - a.ring_cycles) / 100, n, 1e-4, "locked: N ring cycles a cycle");
        check(loop.out().lock, "lock flag stands, N = " + std::to_string(n));
    }
}

// The monitor's MON_COUNT read with the ring open loop off the count's grid: within the count's
// resolution, 1 / (256 P) (one pulse; two at most, for the sampled ends of the window).
void test_monitor(const Params& p) {
    for (unsigned n : {28u, 17u}) {
        for (double rel : {+0.0123, -0.0071}) {
            const double e = mon_open_err_pct(p, n, rel);
            near(e, 0, 100.0 * 2 / (256.0 * (n / 4)),
                 "MON_COUNT reading at N = " + std::to_string(n) + ", " +
                     std::to_string(rel * 100) + "% (percent)");
            check(e > 0, "MON_COUNT reading off the grid is not exact by accident");
        }
    }
}

// The band search starts at the MSB code: the band pins never show band 0 (the ring's top, which
// the divider would then see) at the search's start or anywhere in a calibration whose result is
// not band 0 (pending band-search-start: for one reference cycle they did).
void test_band_search_start(const Params& p) {
    for (unsigned n : {19u, 24u}) {
        Straps s;
        s.n = n;
        Loop loop(p, s, 0.0);
        const ColdStart cs = cold_start(loop);
        check(cs.locked && cs.band != 0, "cold start locks away from band 0, N = " + std::to_string(n));
        long zeros = 0;
        for (const Cycle& c : loop.cycles()) zeros += c.out.band == 0 ? 1 : 0;
        near(double(zeros), 0, 0, "reference cycles with band 0 on the pins, N = " + std::to_string(n));
    }
}

// A pump wired with its sign flipped must not lock, from a cold start or from a phase step.
void test_sign_flip(const Params& p) {
    for (int sign : {+1, -1}) {
        Straps s;
        s.n = 28;
        Loop loop(p, s, 0.0);
        loop.set_pump_sign(sign);
        const ColdStart cs = cold_start(loop);
        check(cs.locked == (sign > 0),
              std::string("cold start ") + (sign > 0 ? "locks" : "must not lock") +
                  " with pump sign " + std::to_string(sign));
    }
    Straps s;
    s.n = 28;
    s.band = 8;
    s.trim = 9;
    s.ovr = true;
    Loop loop(p, s, 0.3445);
    loop.set_pump_sign(-1);
    loop.start_phase_step(20e-12);
    loop.run_cycles(150);
    double worst = 0;
    long missing = 0;
    for (std::size_t k = 1; k + 1 < loop.cycles().size(); ++k) {
        const double pe = loop.cycles()[k].pe;
        if (std::isnan(pe)) ++missing; else worst = std::max(worst, std::fabs(pe));
    }
    check(missing > 0 || worst > 500e-12, "flipped pump: the phase error runs away");
}

// The event loop against an independent recursion of the same sampled loop: a straight-line
// ring and a flat pump, locked, then the reference steps by -20 ps. Each cycle the pump puts
// q = Icp pe into C2 + Cin; the filter relaxes (exact exponential); the ring gains
// integral Kvco dv dt cycles, which moves the next fb edge by -that / f. Known answer: the
// recursion, to 0.1 ps (0.5% of the step; the pump's charge flows over its pulse, not at the edge).
void test_recursion() {
    const double fref = 250e6, T = 1 / fref, n = 28, f0 = n * fref, kv = 10e9, v0 = 0.34;
    const double icp = 45e-6;
    const Params p = parse_params(linear_params(f0, kv, v0, icp), "linear");
    const Straps s = ovr_straps();
    Loop loop(p, s, v0);
    loop.start_phase_step(0.0);
    loop.run_cycles(200);
    const double pre = loop.cycles()[loop.cycles().size() - 2].pe;
    const std::size_t first = loop.cycles().size();
    loop.shift_ref(-20e-12);
    loop.run_cycles(62);
    // recursion
    const double rp = p.rp_ohm, cp = p.cp_f, c2 = p.c2_f + p.ring_cin_f, ct = cp + c2;
    const double tau = rp * cp * c2 / ct;
    double y = 20e-12, x = 0;  // pe; the fast mode's voltage on vctrl above the slow one
    double vslow = 0;          // common (charge) voltage above v0
    double worst = 0;
    for (int k = 0; k < 60; ++k) {
        const double got = loop.cycles()[first + k].pe - pre;
        worst = std::max(worst, std::fabs(got - y));
        const double q = icp * y;
        // vctrl = vslow + x: the charge raises vslow by q / Ct and x by q (1/C2 - 1/Ct)
        vslow += q / ct;
        x += q * (1 / c2 - 1 / ct);
        // over T: integral of (vslow + x e^(-t/tau)) dt
        const double integ = vslow * T + x * tau * (1 - std::exp(-T / tau));
        x *= std::exp(-T / tau);
        y -= kv * integ / f0;
    }
    std::printf("recursion worst %.4g ps\n", worst * 1e12);
    near(worst, 0, 0.1e-12, "phase step against the sampled-loop recursion (worst, s)");
}

// A ring table without the band the search visits: MissingBand, with its number.
void test_missing_band(const std::string& text) {
    const Params p = parse_params(drop(text, "ring_f", "8"), "no band 8");
    Straps s;
    s.n = 28;
    Loop loop(p, s, 0.0);
    int band = -1;
    try {
        cold_start(loop);
    } catch (const MissingBand& e) {
        band = e.band;
    }
    check(band == 8, "missing band 8 is named (got " + std::to_string(band) + ")");
}

// The detector's measured zero: the skew's formula with unequal currents, and a loop that settles
// at the zero given (+3 ps and -2 ps, equal currents: no other offset), a short det_zero refused.
void test_det_zero() {
    near(pfd_skew(40e-6, 41e-6, 50e-12, 2e-12), -0.75e-12, 1e-18, "skew for a 2 ps zero (s)");
    near(pfd_skew(41e-6, 40e-6, 50e-12, 0), -50e-12 / 41, 1e-18, "skew for a 0 ps zero, up stronger (s)");
    const double fref = 250e6, f0 = 28 * fref, v0 = 0.34;
    for (double z : {3e-12, -2e-12}) {
        std::ostringstream extra;
        extra << "det_zero " << z << " 8 " << v0 << "\n";
        const Params p = parse_params(linear_params(f0, 10e9, v0, 45e-6) + extra.str(), "zero");
        const Straps s = ovr_straps();
        Loop loop(p, s, v0);
        loop.start_phase_step(20e-12);
        loop.run_cycles(800);
        const double pe = loop.cycles()[loop.cycles().size() - 2].pe;
        near(pe, z, 0.05e-12, "loop settles at the detector's zero " + std::to_string(z * 1e12) + " ps (s)");
    }
    bool threw = false;
    try { parse_params(linear_params(f0, 10e9, v0, 45e-6) + "det_zero 3e-12 8\n", "short"); }
    catch (const ParamError&) { threw = true; }
    check(threw, "det_zero without its vctrl refused");
}

// balro_model step --fpre-hz: the control voltage for a frequency, on a straight ring
// (f = f0 + kvco (v - v0)) at both sides of v0, and a frequency the band cannot reach refused.
void test_vctrl_for() {
    const double f0 = 7e9, kv = 10e9, v0 = 0.34;
    const Params p = parse_params(linear_params(f0, kv, v0, 45e-6), "linear");
    near(vctrl_for(p, 3, f0 + kv * 0.012), v0 + 0.012, 1e-9, "vctrl for f0 + 120 MHz (V)");
    near(vctrl_for(p, 3, f0 - kv * 0.05), v0 - 0.05, 1e-9, "vctrl for f0 - 500 MHz (V)");
    bool threw = false;
    try { vctrl_for(p, 3, f0 + kv * 1.0); } catch (const std::runtime_error&) { threw = true; }
    check(threw, "a frequency above the band's top refused");
}

// The other temperature end: the blend is linear between the two tables, the ramp's lock point
// at each end is where the blended line gives N*fref, and history dropped keeps the counts.
void test_ring_alt() {
    const double f0 = 7e9, kv = 10e9, v0 = 0.34, k_alt = 1.2;
    std::string text = linear_params(f0, kv, v0, 45e-6);
    std::ostringstream alt;
    alt.precision(12);
    alt << "ring_alt_temp -40\n";
    for (int b = 0; b < 16; ++b) {
        alt << "ring_alt_f " << b;
        for (int k = 0; k < 9; ++k) alt << " " << k_alt * (f0 + kv * (0.15 + 0.05 * k - v0));
        alt << "\n";
    }
    const Params p = parse_params(text + alt.str(), "alt");
    check(p.has_ring_alt && p.ring_alt_temp == -40 && p.ring_alt_f.size() == 16, "other end read");
    Ring r(p);
    r.set_blend(0.5);
    near(r.f(3, 0.3), (1 + k_alt) / 2 * (f0 + kv * (0.3 - v0)), 1e3, "blend 0.5: mean of the ends (Hz)");
    near(r.kvco(3, 0.3), (1 + k_alt) / 2 * kv, 1e3, "blend 0.5: mean slope (Hz/V)");
    param_error(text + "ring_alt_temp -40\n", "come together", "other end's temperature alone");
    param_error(text + "ring_alt_temp 125\nring_alt_f 3 1 2 3\n", "values for 9", "short row at the other end");
    bool threw = false;
    try { Ring(parse_params(text, "own")).set_blend(1); } catch (const std::logic_error&) { threw = true; }
    check(threw, "a blend without the other end refused");

    const RampRun own = temperature_ramp(p, 28, false, 2000e3);
    check(own.locked && own.lol_cycles == 0, "ramp from the own end: locked, no lol");
    near(own.vctrl_max, v0, 3e-3, "ramp from the own end: vctrl there (V)");
    near(own.vctrl_min, v0 + (28 * 250e6 / k_alt - f0) / kv, 3e-3, "ramp: vctrl at the other end (V)");
    const RampRun from_alt = temperature_ramp(p, 28, true, 2000e3);
    check(from_alt.locked && from_alt.lol_cycles == 0, "ramp from the other end: locked, no lol");
    near(from_alt.vctrl_max, v0, 3e-3, "ramp from the other end: vctrl at the own end (V)");

    Loop L(p, Straps{28, 3, 8, true}, v0);
    L.set_rst_n(true);
    L.run_cycles(300);
    const long fb0 = L.fb_count();
    L.forget_history();
    check(L.cycles().size() < 3, "history dropped");
    L.run_cycles(100);
    near(static_cast<double>(L.fb_count() - fb0), 100, 1, "fb edges counted on after the drop");
}

// A whole table passes; one without band 8 and band 15 is refused, naming both.
void test_all_bands(const std::string& text) {
    bool threw = false;
    try { require_all_bands(parse_params(text, "whole")); } catch (const ParamError&) { threw = true; }
    check(!threw, "a table of 16 bands is whole");
    std::string what;
    try {
        require_all_bands(parse_params(drop(drop(text, "ring_f", "15"), "ring_f", "8"), "short"));
    } catch (const ParamError& e) {
        what = e.what();
    }
    check(what.find("bands 8 15 missing") != std::string::npos, "bands 8 and 15 named (got '" + what + "')");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: test_model CASES_DIR\n";
        return 2;
    }
    const std::string path = std::string(argv[1]) + "/params_synthetic_tt.txt";
    const std::string text = read(path);
    if (text.empty()) {
        std::cerr << "test_model: cannot read " << path << "\n";
        return 1;
    }
    try {
        test_filter();
        test_pieces();
        test_linear();
        test_gain_window();
        test_params(text);
        const Params p = parse_params(text, path);
        test_count(p);
        test_band_search_start(p);
        test_sign_flip(p);
        test_monitor(p);
        test_recursion();
        test_missing_band(text);
        test_all_bands(text);
        test_det_zero();
        test_vctrl_for();
        test_ring_alt();
    } catch (const std::exception& e) {
        std::cout << "FAIL exception: " << e.what() << "\n";
        ++g_fail;
    }
    std::cout << g_pass << " passed, " << g_fail << " failed, " << g_miss << " listed misses\n";
    return g_fail ? 1 : 0;
}
