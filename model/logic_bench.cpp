// logic_bench.cpp: the self-checking bench of the control logic (rtl/balro_ctrl.sv, Verilated)
// with its loops closed around the event-driven model (loop.h). Bench `logic` of the plan
// (architecture section 4; review R4, R6, R10, R12, S2, S3, S4, M2, M3), run by bench/logic.
// The tracking cases (trk_*) drive the logic alone (Direct), with the comparator levels set
// by the case.
//
//   logic_bench --params CORNER=FILE [--params CORNER=FILE ...] [--note CORNER=TEXT ...]
//               [--only NAME]
//
// Every case prints one line `case NAME: pass|FAIL  details`; the bench ends with
//   bench_cases = N
//   bench_failures = N
// A case that fails stays in and is counted. A corner given with --note (bench/logic's word
// that the corner's own file was missing and another stood in) fails its cases whatever the
// run gave, and the line says so. Exit status: 0 when the bench ran (whatever it found), 2 on
// a bad argument, an unreadable parameter file or a model error.
//
// The cases use the first corner named (tt when given) where no corner is named below.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <map>
#include <string>
#include <vector>

#include "logic.h"
#include "loop.h"
#include "params.h"
#include "ring.h"

namespace {

using balro::Logic;
using balro::LogicIn;
using balro::Loop;
using balro::LogicOut;
using balro::Params;
using balro::Ring;
using balro::Straps;

// Register addresses and fields (rtl/balro_pkg.sv).
constexpr unsigned kCtrl = 0, kStatus = 1, kMonCount = 2, kMonPhase = 3, kFerrThr = 4,
                   kTrimK = 5, kBandTrim = 6, kId = 7, kSettle = 8, kCalLen = 9, kRelock = 10,
                   kTrk = 11, kTrkPeriod = 12;
constexpr unsigned kCtrlEn = 1u << 5, kCtrlRecal = 1u << 6, kCtrlOvr = 1u << 7;
constexpr unsigned kStLol = 1u << 1, kStFerr = 1u << 4, kStFerrSeen = 1u << 5,
                   kStRelock = 1u << 7, kStTrkSat = 1u << 11;
constexpr unsigned kTrkEn = 1u << 7, kTrkOvr = 1u << 8, kTrkRampShift = 9;
constexpr unsigned kTrkMid = 64, kTrkPeriodDefault = 1024, kTrkRampDefault = 7;
constexpr unsigned kIdValue = 0xBA02, kTrimKDefault = 416, kSettleDefault = 120,
                   kFerrThrDefault = 328, kCalLenDefault = 0x0475;
enum SeqState : unsigned { kSInit = 0, kSBand = 1, kSKvco = 2, kSAcq = 3, kSRun = 4 };

// Limits the cases hold the logic to.
constexpr long kColdStartCycles = 1250;  // 5 us at 250 MHz (specification: cold start)
constexpr long kDeadFbCycles = 16;       // specification: stopped reference within 16 fb cycles
constexpr long kHoldFbCycles = 6;        // R10: fb edges after the last ref rise (watchdog.sv)
constexpr double kDroopMaxV = 0.040;     // R10: plan about 20 mV; twice that
constexpr long kFerrCycles = 256;        // specification: 1% error flagged within 256 cycles
constexpr long kSlipLolCycles = 500;     // S3: lol within two slips of one cycle in 250
constexpr long kResetCycles = 4;         // reference slots in reset before the release

struct Corner {
    std::string name;
    Params p;
    std::string note;  // non-empty: the corner's own file was missing
};

struct Result {
    std::string name;
    bool pass;
    std::string detail;
};

std::string fmt(const char* f, double a) {
    char b[64];
    std::snprintf(b, sizeof b, f, a);
    return b;
}

unsigned state_of(Loop& L) { return (L.read_reg(kStatus) >> 8) & 7u; }

// ---- what the logic should find, from the parameter file --------------------------------

// Band search rule (band_search.sv) on exact frequencies at vmid: B = the last band still too
// fast (0 if none), then the nearer of B and B + 1. alt: the other of the two (a count within
// two pulses of a tie may pick it).
struct BandPick {
    unsigned band, alt;
    bool near_tie;
};

BandPick expected_band(const Params& p, const Ring& r, unsigned n) {
    const double target = n * p.fref;
    unsigned b = 0;
    for (unsigned bit = 8; bit != 0; bit >>= 1)
        if (r.f(b | bit, p.vmid_v) > target) b |= bit;
    if (b == 15) return {15, 15, false};
    const double d0 = std::fabs(r.f(b, p.vmid_v) - target);
    const double d1 = std::fabs(r.f(b + 1, p.vmid_v) - target);
    const double count_hz = target / (32.0 * (n / 4));  // one pulse of a 32-cycle count
    const bool tie = std::fabs(d0 - d1) < 2 * count_hz;
    return (d1 < d0) ? BandPick{b + 1, b, tie} : BandPick{b, b + 1, tie};
}

// Trim rule (trim_cal.sv): trim = clamp(round(K P / dK) - 8, 0, 15), dK the 128-cycle count
// from vlo to vhi.
// The Kvco count difference dK (prescaler pulses, vhi count minus vlo count over 128 cycles) that
// the table gives in `band` at N.
double expected_dk(const Params& p, const Ring& r, unsigned band, unsigned n) {
    const unsigned pp = n / 4;
    return 128.0 * pp * (r.f(band, p.vhi_v) - r.f(band, p.vlo_v)) / (n * p.fref);
}

double expected_trim_x(const Params& p, const Ring& r, unsigned band, unsigned n, unsigned k) {
    return k * (n / 4) / expected_dk(p, r, band, n) - 8.0;
}

// ---- cold start -------------------------------------------------------------------------

struct ColdStart {
    bool locked = false;
    long release_slot = 0;
    long step_cycle[5] = {-1, -1, -1, -1, -1};  // cycle each state was last entered
    int restarts = 0;                           // SInit entered again during the run
    long lock_cycle = -1;
    double lock_us = NAN;
    unsigned band = 0, trim = 0;
    bool cal_fail = false, lol = false, dead = false;
    double v_lock = NAN;
};

// The sequencer's states as they were entered while a case ran a loop.
struct Trace {
    std::string states;          // e.g. "4 3 4"
    long lost = -1, left = -1;   // cycle lock fell, cycle SRun was first left
    long lock = -1;              // cycle lock rose after SRun was left
    bool init_seen = false;
};

// A register write made `after` cycles into a sequencer state.
struct MidWrite {
    unsigned addr = 0, data = 0, state = kSKvco;
    long after = 0;
};

// Releases reset (after kResetCycles slots in reset when at time 0) and runs until lock or
// max_cycles; records the cycle each sequencer state was entered. With w, makes that write
// (it takes the slot of one cycle) the first time its state has lasted w->after cycles.
ColdStart run_cold_start(Loop& L, long max_cycles, bool release = true,
                         const MidWrite* w = nullptr) {
    ColdStart c;
    if (release) {
        L.run_cycles(kResetCycles);
        L.set_rst_n(true);
    }
    c.release_slot = L.slot();
    const double t0 = release ? L.t_release() : L.time();
    unsigned last = 99;
    bool written = false;
    for (long k = 1; k <= max_cycles; ++k) {
        if (w && !written && last == w->state && k - 1 - c.step_cycle[last] == w->after) {
            L.write_reg(w->addr, w->data);
            written = true;
        } else {
            L.run_cycles(1);
        }
        const unsigned st = state_of(L);
        if (st != last && st == kSInit && last != 99) ++c.restarts;
        if (st != last && st < 5) c.step_cycle[st] = k;  // the latest entry
        last = st;
        const LogicOut& o = L.out();
        c.cal_fail = c.cal_fail || o.cal_fail;
        c.lol = c.lol || o.lol;
        c.dead = c.dead || o.dead_ref;
        if (o.lock) {
            c.locked = true;
            c.lock_cycle = k;
            c.lock_us = (L.time() - t0) * 1e6;
            break;
        }
    }
    c.band = L.out().band;
    c.trim = L.out().trim;
    c.v_lock = L.vctrl();
    return c;
}

std::string steps_text(const ColdStart& c) {
    std::string s = "steps (cycle entered after release):";
    const char* nm[5] = {"init", "band", "kvco", "acq", "run"};
    for (int i = 0; i < 5; ++i) s += std::string(" ") + nm[i] + " " + std::to_string(c.step_cycle[i]);
    s += ", lock " + std::to_string(c.lock_cycle);
    return s;
}

// ---- the logic alone --------------------------------------------------------------------

// balro_ctrl driven directly, one reference cycle at a time, for the tracking cases: fb at the
// reference's rate, a prescaler count of `pulses` a cycle (P: a locked ring) and the two
// comparator levels as the case sets them. With the reference dead only fb runs.
class Direct {
public:
    explicit Direct(Straps s) : pulses_(s.n / 4) { in_.straps = s; }

    void release() {
        for (long k = 0; k < kResetCycles; ++k) cycle();
        in_.rst_n = true;
    }

    void cycle() {
        if (ref_alive_) {
            in_.ref_clk = true;
            eval();
        }
        in_.fb = true;
        eval();
        if (ref_alive_) {
            in_.ref_clk = false;
            eval();
        }
        count_ = (count_ + pulses_) & 31u;
        in_.gray = count_ ^ (count_ >> 1);
        in_.fb = false;
        in_.we = false;
        eval();
        ++cycles_;
    }

    void write(unsigned addr, unsigned data) {
        in_.we = true;
        in_.addr = addr;
        in_.wdata = data;
        cycle();
    }

    unsigned read(unsigned addr) {
        in_.addr = addr;
        eval();
        return out_.rdata;
    }

    // Cycles to lock, or -1 after max_cycles.
    long run_until_lock(long max_cycles) {
        for (long k = 1; k <= max_cycles; ++k) {
            cycle();
            if (out_.lock) return k;
        }
        return -1;
    }

    void set_cmp(bool hi, bool lo) {
        in_.trk_hi = hi;
        in_.trk_lo = lo;
    }
    void set_pulses(unsigned p) { pulses_ = p; }
    void set_ref_alive(bool alive) { ref_alive_ = alive; }
    unsigned state() { return (read(kStatus) >> 8) & 7u; }
    unsigned code() const { return out_.ftrim; }
    const LogicOut& out() const { return out_; }
    long cycles() const { return cycles_; }

private:
    void eval() { out_ = logic_.eval(in_); }

    Logic logic_;
    LogicIn in_;
    LogicOut out_;
    unsigned count_ = 0, pulses_;
    bool ref_alive_ = true;
    long cycles_ = 0;
};

// ---- the bench --------------------------------------------------------------------------

class Bench {
public:
    explicit Bench(std::vector<Corner> corners) : corners_(std::move(corners)) {}

    void run(const std::string& only) {
        only_ = only;
        for (const Corner& c : corners_) {
            guard("cold_start_" + c.name + "_n28", c, [&] { case_cold_start(c, 28); });
            guard("cold_start_" + c.name + "_n16", c, [&] { case_cold_start(c, 16); });
        }
        const Corner& m = main_corner();
        guard("band0_only", m, [&] { case_band0(m); });
        guard("ring_scale_sweep", m, [&] { case_scale_sweep(m); });
        guard("cal_fail_slow_ring", m, [&] { case_cal_fail(m); });
        guard("cal_fail_flat_ring", m, [&] { case_cal_fail_flat(m); });
        guard("dead_ref_from_reset", m, [&] { case_dead_from_reset(m); });
        guard("dead_ref_in_lock", m, [&] { case_dead_in_lock(m); });
        guard("dead_ref_in_calibration", m, [&] { case_dead_in_calibration(m); });
        guard("slip_1_in_250", m, [&] { case_slip(m); });
        guard("ferr_plus_1pct_n28", m, [&] { case_ferr(m, 28, +0.01); });
        guard("ferr_minus_1pct_n28", m, [&] { case_ferr(m, 28, -0.01); });
        guard("ferr_plus_1pct_n16", m, [&] { case_ferr(m, 16, +0.01); });
        guard("ferr_minus_1pct_n16", m, [&] { case_ferr(m, 16, -0.01); });
        guard("locked_10k_pm20ps", m, [&] { case_locked_10k(m); });
        guard("monitor_readout", m, [&] { case_monitor_readout(m); });
        guard("change_n_28_to_20", m, [&] { case_change_n(m); });
        guard("every_n_no_false_flag", m, [&] { case_every_n(m); });
        guard("strap_ovr_start", m, [&] { case_ovr_start(m); });
        guard("registers", m, [&] { case_registers(m); });
        guard("cal_len_mid_kvco", m, [&] { case_cal_len_write(m); });
        guard("settle_mid_kvco", m, [&] { case_settle_write(m); });
        guard("trim_k_mid_kvco", m, [&] { case_trim_k_write(m); });
        guard("dead_ref_in_lock_calibrated", m, [&] { case_dead_in_lock_calibrated(m); });
        guard("relock_after_ring_upset", m, [&] { case_relock(m); });
        guard("ref_steps_no_relock", m, [&] { case_ref_steps(m); });
        guard("relock_storm_bound", m, [&] { case_relock_bound(m); });
        guard("no_relock_with_en_off", m, [&] { case_en_off(m); });
        guard("trk_saturate_top", m, [&] { case_trk_saturate(m, true); });
        guard("trk_saturate_bottom", m, [&] { case_trk_saturate(m, false); });
        guard("trk_override", m, [&] { case_trk_override(m); });
        guard("trk_disable", m, [&] { case_trk_disable(m); });
        guard("trk_mid_after_cold_start", m, [&] { case_trk_cold_start(m); });
        guard("trk_mid_after_relock", m, [&] { case_trk_relock(m); });
        guard("trk_dead_ref_freeze", m, [&] { case_trk_dead_ref(m); });
        guard("trk_period_write", m, [&] { case_trk_period_write(m); });
        guard("trk_step_rate", m, [&] { case_trk_step_rate(m); });
        guard("trk_ramp_dither", m, [&] { case_trk_ramp(m); });
        int fails = 0;
        for (const Result& r : results_) fails += r.pass ? 0 : 1;
        std::printf("bench_cases = %zu\n", results_.size());
        std::printf("bench_failures = %d\n", fails);
    }

private:
    std::vector<Corner> corners_;
    std::vector<Result> results_;
    std::string only_;
    // Lock state of the main corner's cold start at N = 28 (for the cases that start locked).
    bool have_lock_ = false;
    unsigned lock_band_ = 0, lock_trim_ = 0;
    double lock_v_ = 0;
    // The same at N = 16.
    bool have_lock16_ = false;
    unsigned lock16_band_ = 0, lock16_trim_ = 0;
    double lock16_v_ = 0;

    const Corner& main_corner() const {
        for (const Corner& c : corners_)
            if (c.name == "tt") return c;
        return corners_.front();
    }

    bool wanted(const std::string& name) const { return only_.empty() || only_ == name; }

    // Runs one case; a model error (a band missing from the ring table, a loop that cannot
    // start) fails that case with its message instead of stopping the bench.
    template <class F>
    void guard(const std::string& name, const Corner& c, F run_case) {
        const std::size_t before = results_.size();
        try {
            run_case();
        } catch (const std::exception& e) {
            if (results_.size() == before) report(name, c, false, std::string("the model stopped: ") + e.what());
        }
    }

    // judged_on_corner = false: the case's result does not depend on the corner's numbers
    // (the register block), so a missing corner file does not fail it.
    void report(const std::string& name, const Corner& c, bool pass, std::string detail,
                bool judged_on_corner = true) {
        if (judged_on_corner && !c.note.empty()) {
            detail += "; " + c.note;
            pass = false;
        }
        results_.push_back({name, pass, detail});
        std::printf("case %s: %s  %s\n", name.c_str(), pass ? "pass" : "FAIL", detail.c_str());
        std::fflush(stdout);
    }

    // The main corner's lock point at N = 28 (band, trim, settled vctrl), from a cold start.
    bool lock_point(const Corner& c) {
        if (have_lock_) return true;
        Loop L(c.p, Straps{28, 8, 8, false}, c.p.vmid_v);
        ColdStart cs = run_cold_start(L, 3 * kColdStartCycles);
        if (!cs.locked) return false;
        L.run_cycles(400);  // settle further
        lock_band_ = L.out().band;
        lock_trim_ = L.out().trim;
        lock_v_ = L.vctrl();
        have_lock_ = true;
        return true;
    }

    // The main corner's lock point at N = 16.
    bool lock_point16(const Corner& c) {
        if (have_lock16_) return true;
        Loop L(c.p, Straps{16, 8, 8, false}, c.p.vmid_v);
        ColdStart cs = run_cold_start(L, 3 * kColdStartCycles);
        if (!cs.locked) return false;
        L.run_cycles(400);
        lock16_band_ = L.out().band;
        lock16_trim_ = L.out().trim;
        lock16_v_ = L.vctrl();
        have_lock16_ = true;
        return true;
    }

    // A loop started locked: OVR strap with the lock point's band and trim, vctrl preset.
    // Returns false if lock does not come within 600 cycles; then runs until the monitor
    // has eight windows since lock (the flag is armed and evaluated).
    bool start_locked(Loop& L) {
        L.run_cycles(kResetCycles);
        L.set_rst_n(true);
        if (!L.run_until_lock(600)) return false;
        L.run_cycles(8 * 32 + 40);
        return L.out().lock;
    }

    // Cold start at one corner and N (R6, R7, S1, S4; specification: cold start <= 5 us).
    void case_cold_start(const Corner& c, unsigned n) {
        const std::string name = "cold_start_" + c.name + "_n" + std::to_string(n);
        if (!wanted(name)) return;
        Loop L(c.p, Straps{n, 8, 8, false}, c.p.vmid_v);
        Ring ring(c.p);
        ColdStart cs = run_cold_start(L, 2 * kColdStartCycles);
        const BandPick want = expected_band(c.p, ring, n);
        const double tx = expected_trim_x(c.p, ring, cs.band, n, kTrimKDefault);
        // dK is counted to +-2 pulses (two 128-cycle counts, +-1 each), so x + 8 = K P / dK is
        // known to +-2 / dK of itself: +-0.2 in x at dK near 200, +-0.45 at dK near 95 (N = 16
        // in a slow band; the old fixed +-0.2 held only for the larger counts).
        const double dx = (tx + 8.0) * 2.0 / expected_dk(c.p, ring, cs.band, n);
        const double t_lo = std::clamp(std::floor(tx - dx + 0.5), 0.0, 15.0);
        const double t_hi = std::clamp(std::floor(tx + dx + 0.5), 0.0, 15.0);
        const bool band_ok = cs.band == want.band || (want.near_tie && cs.band == want.alt);
        const bool trim_ok = cs.trim >= t_lo - 1e-9 && cs.trim <= t_hi + 1e-9;
        const bool in_win = cs.v_lock >= c.p.win_lo_v && cs.v_lock <= c.p.win_hi_v;
        // S1: the default SETTLE covers the force path's measured settle at this corner.
        const long settle_need = static_cast<long>(std::ceil(c.p.force_settle_s * c.p.fref));
        const bool settle_ok = settle_need <= static_cast<long>(kSettleDefault);
        const bool pass = cs.locked && cs.lock_cycle <= kColdStartCycles && !cs.cal_fail &&
                          !cs.lol && !cs.dead && band_ok && trim_ok && in_win && settle_ok;
        std::string d = "lock " + std::string(cs.locked ? "yes" : "no") + fmt(" %.3f us", cs.lock_us) +
                        ", band " + std::to_string(cs.band) + " (expected " +
                        std::to_string(want.band) + (want.near_tie ? " or " + std::to_string(want.alt) : "") +
                        "), trim " + std::to_string(cs.trim) + fmt(" (expected %.2f", tx) + fmt(" +- %.2f rounded)", dx) +
                        fmt(", vctrl at lock %.4f V", cs.v_lock) +
                        fmt(" (window %.3f..", c.p.win_lo_v) + fmt("%.3f)", c.p.win_hi_v) +
                        ", cal_fail " + std::to_string(cs.cal_fail) + ", lol " + std::to_string(cs.lol) +
                        ", force settle " + std::to_string(settle_need) + " cycles (SETTLE " +
                        std::to_string(kSettleDefault) + ")" + "; " + steps_text(cs);
        report(name, c, pass, d);
        if (c.name == main_corner().name && n == 28 && cs.locked && !have_lock_) {
            L.run_cycles(400);
            lock_band_ = L.out().band;
            lock_trim_ = L.out().trim;
            lock_v_ = L.vctrl();
            have_lock_ = true;
        }
    }

    // S4: a part that can only use band 0. The ring is scaled so that band 1 at the window's
    // top stays below the target while band 0 reaches it at v*, half way between the lowest
    // vctrl where band 0 beats band 1's top (+1%) and the window's top: band 0 at vmid is then
    // slower than the target, every trial is rejected, and only the fifth count (at B = 0)
    // and the count kept for B + 1 = 1 decide.
    void case_band0(const Corner& c) {
        const std::string name = "band0_only";
        if (!wanted(name)) return;
        const unsigned n = 28;
        Ring ring(c.p);
        const double target = n * c.p.fref;
        const double f1_top = ring.f(1, c.p.win_hi_v);
        double v_beat = c.p.win_hi_v;
        for (int i = 0; i <= 200; ++i) {
            const double v = c.p.vmid_v + (c.p.win_hi_v - c.p.vmid_v) * i / 200.0;
            if (ring.f(0, v) > 1.01 * f1_top) {
                v_beat = v;
                break;
            }
        }
        const double v_star = 0.5 * (v_beat + c.p.win_hi_v);
        const double k = target / ring.f(0, v_star);
        Loop L(c.p, Straps{n, 8, 8, false}, c.p.vmid_v);
        L.set_ring_scale(k);
        ColdStart cs = run_cold_start(L, 2 * kColdStartCycles);
        const bool b1_reaches = k * ring.f(1, c.p.win_hi_v) >= target;
        const bool pass = !b1_reaches && cs.locked && cs.lock_cycle <= kColdStartCycles &&
                          cs.band == 0 && !cs.cal_fail && !cs.lol;
        report(name, c, pass,
               fmt("ring scale %.4f", k) + fmt(" (band 0 at the target at %.4f V)", v_star) +
                   ", band " + std::to_string(cs.band) + " (expected 0; band 1 " +
                   (b1_reaches ? "could" : "cannot") + " reach the target in the window), lock " +
                   (cs.locked ? "yes" : "no") + fmt(" %.3f us", cs.lock_us) +
                   fmt(", vctrl at lock %.4f V", cs.v_lock) + ", cal_fail " +
                   std::to_string(cs.cal_fail) + "; " + steps_text(cs));
    }

    // Parts slower and faster than the table (ring scale 0.8, 0.9, 1.1, 1.25) at N = 16 and 28,
    // with the reference's edges moved +-20 ps through the whole cold start: each locks within
    // 5 us with the band the rule gives for that part, and no cal_fail where the lock point lies
    // 20 mV or more inside the pump's window.
    void case_scale_sweep(const Corner& c) {
        const std::string name = "ring_scale_sweep";
        if (!wanted(name)) return;
        const double ks[4] = {0.8, 0.9, 1.1, 1.25};
        std::string bad, each;
        for (unsigned n : {16u, 28u}) {
            for (double k : ks) {
                Loop L(c.p, Straps{n, 8, 8, false}, c.p.vmid_v);
                L.set_ring_scale(k);
                L.set_ref_offsets(20e-12, 7 + n);
                ColdStart cs = run_cold_start(L, 2 * kColdStartCycles);
                Ring ring(c.p);
                ring.set_scale(k);
                const BandPick want = expected_band(c.p, ring, n);
                const bool band_ok = cs.band == want.band || (want.near_tie && cs.band == want.alt);
                const bool inside = cs.v_lock >= c.p.win_lo_v + 0.02 && cs.v_lock <= c.p.win_hi_v - 0.02;
                const std::string tag = "N" + std::to_string(n) + fmt("x%.2f", k);
                if (!cs.locked || cs.lock_cycle > kColdStartCycles) bad += " " + tag + ":lock";
                if (!band_ok) bad += " " + tag + ":band" + std::to_string(cs.band) + "/" + std::to_string(want.band);
                if (inside && cs.cal_fail) bad += " " + tag + ":cal_fail";
                each += " " + tag + ":b" + std::to_string(cs.band) + fmt("@%.3fV", cs.v_lock) +
                        (cs.cal_fail ? "(cal_fail)" : "");
            }
        }
        report(name, c, bad.empty(), (bad.empty() ? std::string("all locked with the rule's band") : "misses:" + bad) + ";" + each);
    }

    // R6: the ring 10% slower than band 0 can reach at the window's top: cal_fail from the
    // counts (never from the band code). Whether the loop then locks is printed, not judged:
    // the model's pump keeps its current beyond the window, the circuit's does not.
    void case_cal_fail(const Corner& c) {
        const std::string name = "cal_fail_slow_ring";
        if (!wanted(name)) return;
        const unsigned n = 28;
        Ring ring(c.p);
        const double k = n * c.p.fref / (1.10 * ring.f(0, c.p.win_hi_v));
        Loop L(c.p, Straps{n, 8, 8, false}, c.p.vmid_v);
        L.set_ring_scale(k);
        ColdStart cs = run_cold_start(L, 2 * kColdStartCycles);
        const bool fail_seen = L.out().cal_fail || cs.cal_fail;
        const bool pass = fail_seen;
        report(name, c, pass,
               fmt("ring scale %.4f", k) + ", cal_fail " + std::to_string(fail_seen) + ", lock " +
                   (cs.locked ? "yes" : "no") + fmt(" (vctrl %.4f V", cs.v_lock) +
                   fmt(", window top %.3f)", c.p.win_hi_v) + ", band " + std::to_string(cs.band) +
                   ", trim " + std::to_string(cs.trim) + "; " + steps_text(cs));
    }

    // R6, the floor: a ring that does not tune (held at N fref whatever band and vctrl):
    // dK = 0 gives cal_fail.
    void case_cal_fail_flat(const Corner& c) {
        const std::string name = "cal_fail_flat_ring";
        if (!wanted(name)) return;
        Loop L(c.p, Straps{28, 8, 8, false}, c.p.vmid_v);
        L.set_ring_override(28 * c.p.fref);
        ColdStart cs = run_cold_start(L, 2 * kColdStartCycles);
        const bool fail_seen = L.out().cal_fail || cs.cal_fail;
        report(name, c, fail_seen,
               "cal_fail " + std::to_string(fail_seen) + ", band " + std::to_string(cs.band) +
                   ", trim " + std::to_string(cs.trim) + ", lock " + (cs.locked ? "yes" : "no") +
                   "; " + steps_text(cs));
    }

    // S2: the reference dead from reset. The divider and the watchdog run on fb alone:
    // dead_ref within 16 fb cycles of the release, pump off; when the reference starts, the
    // flag is acknowledged and the cold start locks.
    void case_dead_from_reset(const Corner& c) {
        const std::string name = "dead_ref_from_reset";
        if (!wanted(name)) return;
        Loop L(c.p, Straps{28, 8, 8, false}, c.p.vmid_v);
        L.set_ref_alive(false);
        L.run_cycles(kResetCycles);
        L.set_rst_n(true);
        const long fb0 = L.fb_count();
        long fb_at_flag = -1;
        bool pump_seen = false;
        const double step = L.tref() / 4;
        for (int k = 0; k < 4 * 40; ++k) {
            L.run_until(L.time() + step);
            pump_seen = pump_seen || L.out().pump_en;
            if (L.out().dead_ref && fb_at_flag < 0) fb_at_flag = L.fb_count() - fb0;
        }
        const bool flag_held = L.out().dead_ref;
        L.set_ref_alive(true);
        ColdStart cs = run_cold_start(L, 2 * kColdStartCycles, false);
        const bool cleared = !L.out().dead_ref;
        const bool pass = fb_at_flag >= 0 && fb_at_flag <= kDeadFbCycles && flag_held &&
                          !pump_seen && cs.locked && cs.lock_cycle <= kColdStartCycles && cleared;
        report(name, c, pass,
               "dead_ref after " + std::to_string(fb_at_flag) + " fb cycles from the release (limit " +
                   std::to_string(kDeadFbCycles) + "), held " + std::to_string(flag_held) +
                   ", pump_en seen " + std::to_string(pump_seen) + "; reference started: lock " +
                   (cs.locked ? "yes" : "no") + fmt(" %.3f us", cs.lock_us) + ", dead_ref cleared " +
                   std::to_string(cleared));
    }

    // R10: the reference stops in lock for 100 slots and returns. Flag latency and pump hold in
    // fb cycles after the last reference edge, the droop of vctrl, and re-lock.
    void case_dead_in_lock(const Corner& c) {
        const std::string name = "dead_ref_in_lock";
        if (!wanted(name)) return;
        if (!lock_point(c)) {
            report(name, c, false, "no lock point: the cold start did not lock");
            return;
        }
        Loop L(c.p, Straps{28, lock_band_, lock_trim_, true}, lock_v_);
        if (!start_locked(L)) {
            report(name, c, false, "the preset loop did not lock");
            return;
        }
        std::string d;
        const bool pass = dead_in_lock(L, d);
        report(name, c, pass, d);
    }

    // A cold start at N = 28 that must lock, then 400 cycles in lock; false (reported) if not.
    bool settled_lock(Loop& L, const std::string& name, const Corner& c) {
        if (!run_cold_start(L, 2 * kColdStartCycles).locked) {
            report(name, c, false, "the cold start did not lock");
            return false;
        }
        L.run_cycles(400);
        return true;
    }

    // The same after a cold start (OVR = 0): holdover and dead_ref as above, and the return
    // takes the dead reference's own path (SAcq), which is no relock: RELOCK stays 0.
    void case_dead_in_lock_calibrated(const Corner& c) {
        const std::string name = "dead_ref_in_lock_calibrated";
        if (!wanted(name)) return;
        Loop L(c.p, Straps{28, 8, 8, false}, c.p.vmid_v);
        if (!settled_lock(L, name, c)) return;
        std::string d;
        bool pass = dead_in_lock(L, d);
        const unsigned count = L.read_reg(kRelock);
        const bool bit = (L.read_reg(kStatus) & kStRelock) != 0;
        pass = pass && count == 0 && !bit && state_of(L) == kSRun;
        report(name, c, pass,
               d + ", RELOCK " + std::to_string(count) + ", STATUS.relock " + std::to_string(bit) +
                   ", state " + std::to_string(state_of(L)));
    }

    // Stops the reference of a locked loop for 100 slots and brings it back: flag latency and
    // pump hold in fb cycles after the last reference edge, the droop of vctrl, and re-lock.
    bool dead_in_lock(Loop& L, std::string& detail) {
        const double v_kill = L.vctrl();
        L.set_ref_alive(false);
        const double t_last_ref = L.ref_rises().back();
        const auto fb_after = [&](double t_end) {
            long n = 0;
            for (double t : L.fb_rises())
                if (t > t_last_ref && t <= t_end) ++n;
            return n;
        };
        long fb_flag = -1, fb_hold = -1;
        double droop = 0;
        const double step = L.tref() / 8;
        for (int k = 0; k < 8 * 100; ++k) {
            L.run_until(L.time() + step);
            if (fb_hold < 0 && !L.out().pump_en) fb_hold = fb_after(L.time());
            if (fb_flag < 0 && L.out().dead_ref) fb_flag = fb_after(L.time());
        }
        droop = L.vctrl() - v_kill;
        const bool lock_void = !L.out().lock;
        L.set_ref_alive(true);
        long relock = -1;
        bool cleared = false;
        for (long k = 1; k <= kColdStartCycles; ++k) {
            L.run_cycles(1);
            cleared = cleared || !L.out().dead_ref;
            if (L.out().lock) {
                relock = k;
                break;
            }
        }
        detail = "dead_ref after " + std::to_string(fb_flag) + " fb cycles (limit " +
                 std::to_string(kDeadFbCycles) + "), pump held after " + std::to_string(fb_hold) +
                 " fb cycles (limit " + std::to_string(kHoldFbCycles) + ")" +
                 fmt(", vctrl droop %.1f mV over the dead time", droop * 1e3) +
                 fmt(" (limit %.0f)", kDroopMaxV * 1e3) + ", lock void while dead " +
                 std::to_string(lock_void) + ", re-lock " + std::to_string(relock) +
                 " cycles after the reference returned";
        return fb_flag >= 0 && fb_flag <= kDeadFbCycles && fb_hold >= 0 && fb_hold <= kHoldFbCycles &&
               std::fabs(droop) <= kDroopMaxV && lock_void && cleared && relock > 0;
    }

    // R10 during calibration: the reference stops for 60 slots in the middle of the band
    // search. dead_ref within 16 fb cycles; when the reference returns the sequencer starts the
    // cold start again (the counts spanned the dead time) and locks with the expected band.
    void case_dead_in_calibration(const Corner& c) {
        const std::string name = "dead_ref_in_calibration";
        if (!wanted(name)) return;
        Loop L(c.p, Straps{28, 8, 8, false}, c.p.vmid_v);
        L.run_cycles(kResetCycles);
        L.set_rst_n(true);
        long k = 0;
        while (state_of(L) != kSBand && k < 400) {
            L.run_cycles(1);
            ++k;
        }
        L.run_cycles(60);  // in the middle of the band search
        const unsigned st_kill = state_of(L);
        L.set_ref_alive(false);
        const double t_last_ref = L.ref_rises().back();
        long fb_flag = -1;
        for (int j = 0; j < 8 * 60; ++j) {
            L.run_until(L.time() + L.tref() / 8);
            if (fb_flag < 0 && L.out().dead_ref) {
                fb_flag = 0;
                for (double t : L.fb_rises())
                    if (t > t_last_ref) ++fb_flag;
            }
        }
        L.set_ref_alive(true);
        ColdStart cs = run_cold_start(L, 2 * kColdStartCycles, false);
        Ring ring(c.p);
        const BandPick want = expected_band(c.p, ring, 28);
        const bool band_ok = cs.band == want.band || (want.near_tie && cs.band == want.alt);
        const bool restarted = cs.step_cycle[kSInit] > 0 && cs.step_cycle[kSBand] > 0;
        const bool pass = st_kill == kSBand && fb_flag >= 0 && fb_flag <= kDeadFbCycles &&
                          restarted && cs.locked && cs.lock_cycle <= kColdStartCycles && band_ok &&
                          !cs.cal_fail && !L.out().dead_ref;
        report(name, c, pass,
               "stopped in state " + std::to_string(st_kill) + " (band search 1), dead_ref after " +
                   std::to_string(fb_flag) + " fb cycles, cold start again " + std::to_string(restarted) +
                   ", lock " + (cs.locked ? "yes" : "no") + " " + std::to_string(cs.lock_cycle) +
                   " cycles after the reference returned, band " + std::to_string(cs.band) +
                   " (expected " + std::to_string(want.band) + "); " + steps_text(cs));
    }

    // S3: in lock, the ring forced to slip one cycle in 250 (every single 32-cycle count
    // within +-1 at P = 7): lock must clear and lol set. Then STATUS bit 1 written clears lol.
    void case_slip(const Corner& c) {
        const std::string name = "slip_1_in_250";
        if (!wanted(name)) return;
        if (!lock_point(c)) {
            report(name, c, false, "no lock point: the cold start did not lock");
            return;
        }
        Loop L(c.p, Straps{28, lock_band_, lock_trim_, true}, lock_v_);
        if (!start_locked(L)) {
            report(name, c, false, "the preset loop did not lock");
            return;
        }
        const bool lol_before = L.out().lol;
        L.set_ring_override(28 * c.p.fref * (1.0 - 1.0 / 250.0));
        long at = -1;
        for (long k = 1; k <= kSlipLolCycles; ++k) {
            L.run_cycles(1);
            if (L.out().lol && !L.out().lock) {
                at = k;
                break;
            }
        }
        L.write_reg(kStatus, kStLol);
        L.run_cycles(1);  // the clear reaches lock_detect one edge after the write
        const bool cleared = !L.out().lol;
        const bool pass = !lol_before && at > 0 && cleared;
        report(name, c, pass,
               "lol set and lock cleared " + std::to_string(at) + " cycles after the slip began (limit " +
                   std::to_string(kSlipLolCycles) +
                   "; each 32-cycle count short by 32 P / 250 = 0.9 pulses, within +-1 alone), lol before " +
                   std::to_string(lol_before) +
                   ", cleared by the STATUS write " + std::to_string(cleared));
    }

    // R4: a 1% frequency error begun at eight offsets spread over a 32-cycle window: the
    // flag (STATUS.ferr) within 256 cycles at each; the worst latency. At N = 28 (P = 7) and
    // N = 16 (P = 4, where a count is coarsest against the threshold).
    void case_ferr(const Corner& c, unsigned n, double err) {
        const std::string name =
            std::string(err > 0 ? "ferr_plus_1pct" : "ferr_minus_1pct") + "_n" + std::to_string(n);
        if (!wanted(name)) return;
        if (!(n == 16 ? lock_point16(c) : lock_point(c))) {
            report(name, c, false, "no lock point: the cold start did not lock");
            return;
        }
        const unsigned band = n == 16 ? lock16_band_ : lock_band_;
        const unsigned trim = n == 16 ? lock16_trim_ : lock_trim_;
        const double v0 = n == 16 ? lock16_v_ : lock_v_;
        long worst = 0;
        bool all = true, false_before = false;
        std::string each;
        for (int off = 0; off < 32; off += 4) {
            Loop L(c.p, Straps{n, band, trim, true}, v0);
            if (!start_locked(L)) {
                all = false;
                each += " " + std::to_string(off) + ":nolock";
                continue;
            }
            L.run_cycles(off + 1);
            false_before = false_before || (L.read_reg(kStatus) & (kStFerr | kStFerrSeen)) != 0;
            L.set_ring_override(n * c.p.fref * (1.0 + err));
            long at = -1;
            for (long k = 1; k <= 2 * kFerrCycles; ++k) {
                L.run_cycles(1);
                if (L.read_reg(kStatus) & kStFerr) {
                    at = k;
                    break;
                }
            }
            each += " " + std::to_string(off) + ":" + std::to_string(at);
            if (at < 0 || at > kFerrCycles) all = false;
            worst = std::max(worst, at < 0 ? 2 * kFerrCycles + 1 : at);
        }
        const bool pass = all && !false_before;
        report(name, c, pass,
               "worst latency " + std::to_string(worst) + " cycles (limit " + std::to_string(kFerrCycles) +
                   "); offset:cycles" + each + "; a flag before the error " +
                   std::to_string(false_before));
    }

    // R12: 10,000 locked cycles with every reference edge moved by a seeded uniform +-20 ps:
    // no dead_ref, no pump hold, no lol, lock held, no frequency flag; and the monitor's
    // readout: MON_COUNT = 256 P +- 1 (0.06% at P = 7), MON_PHASE's sign against the mean
    // phase error of the last 256 cycles.
    void case_locked_10k(const Corner& c) {
        const std::string name = "locked_10k_pm20ps";
        if (!wanted(name)) return;
        if (!lock_point(c)) {
            report(name, c, false, "no lock point: the cold start did not lock");
            return;
        }
        Loop L(c.p, Straps{28, lock_band_, lock_trim_, true}, lock_v_);
        if (!start_locked(L)) {
            report(name, c, false, "the preset loop did not lock");
            return;
        }
        L.set_ref_offsets(20e-12, 1);
        long bad_dead = 0, bad_hold = 0, bad_lock = 0, bad_lol = 0;
        for (long k = 0; k < 10000; ++k) {
            L.run_cycles(1);
            const LogicOut& o = L.out();
            bad_dead += o.dead_ref;
            bad_hold += !o.pump_en;
            bad_lock += !o.lock;
            bad_lol += o.lol;
        }
        const unsigned st = L.read_reg(kStatus);
        const bool ferr_seen = (st & kStFerrSeen) != 0;
        const long mon_count = static_cast<long>(L.read_reg(kMonCount));
        const int mon_phase = static_cast<int16_t>(L.read_reg(kMonPhase));
        double pe_sum = 0;
        long pe_n = 0;
        const auto& cy = L.cycles();
        for (std::size_t i = cy.size() > 300 ? cy.size() - 300 : 0; i + 44 < cy.size(); ++i)
            if (!std::isnan(cy[i].pe)) {
                pe_sum += cy[i].pe;
                ++pe_n;
            }
        const double pe_mean = pe_n ? pe_sum / pe_n : NAN;
        // el = 1 when fb is early (pe < 0): MON_PHASE > 0 goes with a negative mean pe.
        const bool phase_ok = std::fabs(pe_mean) < 5e-12 || (pe_mean < 0) == (mon_phase > 0);
        const bool count_ok = std::labs(mon_count - 256 * 7) <= 1;
        const bool pass = !bad_dead && !bad_hold && !bad_lock && !bad_lol && !ferr_seen &&
                          count_ok && phase_ok;
        report(name, c, pass,
               "cycles with dead_ref " + std::to_string(bad_dead) + ", pump held " +
                   std::to_string(bad_hold) + ", lock low " + std::to_string(bad_lock) + ", lol " +
                   std::to_string(bad_lol) + "; ferr_seen " + std::to_string(ferr_seen) +
                   "; MON_COUNT " + std::to_string(mon_count) + " (256 P = 1792), MON_PHASE " +
                   std::to_string(mon_phase) + fmt(" with mean pe %.2f ps", pe_mean * 1e12));
    }

    // The monitor's readout: the ring held (open loop) at N fref (1 + x) for x = -0.3%,
    // +0.2%, +1%; after 300 cycles MON_COUNT * N * fref / (256 P) against the ring's
    // frequency, within 1 / (256 P) + 0.01% (count quantisation; the specification's 0.25% is
    // the model bench's row).
    void case_monitor_readout(const Corner& c) {
        const std::string name = "monitor_readout";
        if (!wanted(name)) return;
        if (!lock_point(c)) {
            report(name, c, false, "no lock point: the cold start did not lock");
            return;
        }
        const double xs[3] = {-0.003, 0.002, 0.01};
        const unsigned n = 28, pp = 7;
        double worst = 0;
        std::string each;
        bool ok = true;
        for (double x : xs) {
            Loop L(c.p, Straps{n, lock_band_, lock_trim_, true}, lock_v_);
            if (!start_locked(L)) {
                ok = false;
                each += " nolock";
                continue;
            }
            const double f = n * c.p.fref * (1.0 + x);
            L.set_ring_override(f);
            L.run_cycles(300);
            const double est = L.read_reg(kMonCount) * n * c.p.fref / (256.0 * pp);
            const double e = est / f - 1.0;
            worst = std::max(worst, std::fabs(e));
            each += fmt(" %+.1f%%:", x * 100) + fmt("%+.3f%%", e * 100);
            if (std::fabs(e) > 1.0 / (256.0 * pp) + 1e-4) ok = false;
        }
        report(name, c, ok,
               fmt("worst readout error %.3f%%", worst * 100) +
                   fmt(" (limit %.3f%%); set:error", (1.0 / (256.0 * pp) + 1e-4) * 100) + each);
    }

    // A change of N (CTRL write) re-runs band search and trim, and the loop locks at the new N.
    void case_change_n(const Corner& c) {
        const std::string name = "change_n_28_to_20";
        if (!wanted(name)) return;
        Loop L(c.p, Straps{28, 8, 8, false}, c.p.vmid_v);
        ColdStart a = run_cold_start(L, 2 * kColdStartCycles);
        if (!a.locked) {
            report(name, c, false, "the first cold start (N = 28) did not lock");
            return;
        }
        L.run_cycles(50);
        L.write_reg(kCtrl, 20u | kCtrlEn);
        ColdStart b = run_cold_start(L, 2 * kColdStartCycles, false);
        Ring ring(c.p);
        const BandPick want = expected_band(c.p, ring, 20);
        const bool band_ok = b.band == want.band || (want.near_tie && b.band == want.alt);
        const double f_err = L.f_ring() / (20 * c.p.fref) - 1.0;
        const bool reran = b.step_cycle[kSBand] > 0 && b.step_cycle[kSKvco] > 0;
        const bool pass = b.locked && b.lock_cycle <= kColdStartCycles && reran && band_ok &&
                          L.out().p == 5 && L.out().s == 0 && std::fabs(f_err) < 0.002;
        report(name, c, pass,
               "N 28 band " + std::to_string(a.band) + " -> N 20 band " + std::to_string(b.band) +
                   " (expected " + std::to_string(want.band) + "), trim " + std::to_string(b.trim) +
                   ", band search and Kvco re-run " + std::to_string(reran) + ", lock " +
                   (b.locked ? "yes" : "no") + " " + std::to_string(b.lock_cycle) + " cycles after the write" +
                   fmt(", ring at lock %+.3f%% from 20 fref", f_err * 100) + "; " + steps_text(b));
    }

    // Every N from 16 to 28: cold start, then 1,000 locked cycles with the reference's edges
    // moved +-20 ps: lock within 5 us, vctrl at lock inside the pump's window (R7), and no
    // frequency flag, lol or dead_ref (R4: no error, no flag).
    void case_every_n(const Corner& c) {
        const std::string name = "every_n_no_false_flag";
        if (!wanted(name)) return;
        std::string bad, each;
        double v_min = 1e9, v_max = -1e9;
        long worst_lock = 0;
        for (unsigned n = 16; n <= 28; ++n) {
            Loop L(c.p, Straps{n, 8, 8, false}, c.p.vmid_v);
            ColdStart cs = run_cold_start(L, 2 * kColdStartCycles);
            worst_lock = std::max(worst_lock, cs.locked ? cs.lock_cycle : 2 * kColdStartCycles + 1);
            if (!cs.locked || cs.lock_cycle > kColdStartCycles || cs.cal_fail) {
                bad += " N" + std::to_string(n) + ":cold_start";
                continue;
            }
            v_min = std::min(v_min, cs.v_lock);
            v_max = std::max(v_max, cs.v_lock);
            if (cs.v_lock < c.p.win_lo_v || cs.v_lock > c.p.win_hi_v) bad += " N" + std::to_string(n) + ":vctrl";
            L.set_ref_offsets(20e-12, n);
            long flags = 0;
            for (int k = 0; k < 1000; ++k) {
                L.run_cycles(1);
                flags += L.out().lol || L.out().dead_ref || !L.out().lock;
            }
            flags += (L.read_reg(kStatus) & kStFerrSeen) ? 1 : 0;
            if (flags) bad += " N" + std::to_string(n) + ":flags" + std::to_string(flags);
            each += " " + std::to_string(n) + ":b" + std::to_string(cs.band) + "t" + std::to_string(cs.trim);
        }
        report(name, c, bad.empty(),
               (bad.empty() ? std::string("every N locked, no flag") : "misses:" + bad) +
                   "; worst lock " + std::to_string(worst_lock) + " cycles after the release" +
                   fmt(", vctrl at lock %.4f", v_min) + fmt("..%.4f V", v_max) + "; N:band,trim" + each);
    }

    // strap_ovr: no calibration; force off and the pump on from the release (before any
    // reference edge), band and trim from the straps, lock detection running.
    void case_ovr_start(const Corner& c) {
        const std::string name = "strap_ovr_start";
        if (!wanted(name)) return;
        if (!lock_point(c)) {
            report(name, c, false, "no lock point: the cold start did not lock");
            return;
        }
        Loop L(c.p, Straps{28, lock_band_, lock_trim_, true}, lock_v_);
        const bool force_in_reset = L.out().force_en;
        L.set_rst_n(true);  // before the first reference edge
        const LogicOut o0 = L.out();
        // The pump stays enabled from the release on (docs/notes/model-ovr-start-hold.md):
        // looked at four times a reference cycle over the first 64 cycles.
        long pump_off = 0;
        for (int k = 0; k < 4 * 64; ++k) {
            L.run_until(L.time() + L.tref() / 4);
            pump_off += !L.out().pump_en;
        }
        const bool locked = L.out().lock || L.run_until_lock(600);
        const long lock_at = L.slot();
        const unsigned st = state_of(L);
        const bool pass = !force_in_reset && o0.pump_en && pump_off == 0 && !o0.force_en &&
                          o0.band == lock_band_ &&
                          o0.trim == lock_trim_ && locked && st == kSRun && !L.out().cal_fail;
        report(name, c, pass,
               "force_en in reset " + std::to_string(force_in_reset) + ", at release: pump_en " +
                   std::to_string(o0.pump_en) + ", pump_en low at " + std::to_string(pump_off) +
                   " of 256 looks over the first 64 cycles, force_en " + std::to_string(o0.force_en) +
                   ", band " + std::to_string(o0.band) + ", trim " + std::to_string(o0.trim) +
                   "; lock " + (locked ? "yes" : "no") + " at slot " + std::to_string(lock_at) +
                   ", state " + std::to_string(st));
    }

    // M3: a register written during the cold start at N = 28, between the Kvco counts or in
    // the low count's settle. The write must restart the cold start once, which then locks
    // with the value in force (`check` judges it against the undisturbed cold start and
    // describes what it saw), and the register read back the value. Written back to its
    // default in lock, it must leave the loop alone (SRun and lock held over 300 cycles), and
    // a RECAL then give the undisturbed band, trim and step lengths again.
    template <class Check>
    void case_mid_cal_write(const Corner& c, const std::string& name, const MidWrite& w,
                            unsigned readback, unsigned default_value, Check check) {
        if (!wanted(name)) return;
        Loop ref(c.p, Straps{28, 8, 8, false}, c.p.vmid_v);
        const ColdStart a = run_cold_start(ref, 2 * kColdStartCycles);
        Loop L(c.p, Straps{28, 8, 8, false}, c.p.vmid_v);
        const ColdStart b = run_cold_start(L, 3 * kColdStartCycles, true, &w);
        std::string effect;
        const bool took = a.locked && b.locked && b.restarts == 1 && !b.cal_fail && check(a, b, effect);
        const unsigned got = L.read_reg(w.addr);
        L.run_cycles(50);
        L.write_reg(w.addr, default_value);
        long left = 0, unlocked = 0;
        for (int k = 0; k < 300; ++k) {
            L.run_cycles(1);
            left += state_of(L) != kSRun;
            unlocked += !L.out().lock;
        }
        L.write_reg(kCtrl, 28u | kCtrlEn | kCtrlRecal);
        const ColdStart r = run_cold_start(L, 2 * kColdStartCycles, false);
        bool back = r.locked && r.band == a.band && r.trim == a.trim;
        for (unsigned i = kSBand; i < kSRun; ++i)
            back = back && r.step_cycle[i + 1] - r.step_cycle[i] == a.step_cycle[i + 1] - a.step_cycle[i];
        const bool pass = took && got == readback && left == 0 && unlocked == 0 && back;
        char head[160];
        std::snprintf(head, sizeof head, "%u written to register %u, %ld cycles into state %u: ",
                      w.data, w.addr, w.after, w.state);
        report(name, c, pass,
               head + std::to_string(b.restarts) + " restart, lock " + (b.locked ? "yes" : "no") +
                   ", " + effect + ", read back " + std::to_string(got) + "; default written in lock: " +
                   std::to_string(left) + " cycles out of SRun, " + std::to_string(unlocked) +
                   " unlocked of 300; after RECAL band " + std::to_string(r.band) + " trim " +
                   std::to_string(r.trim) + " (undisturbed " + std::to_string(a.band) + ", " +
                   std::to_string(a.trim) + "), step lengths as undisturbed " +
                   std::to_string(back) + "; " + steps_text(b));
    }

    // CAL_LEN: Kvco counts of 256, written after the low count (M3's case).
    void case_cal_len_write(const Corner& c) {
        case_mid_cal_write(c, "cal_len_mid_kvco", MidWrite{kCalLen, 0x0485, kSKvco, 260}, 0x0485,
                           kCalLenDefault, [](const ColdStart& a, const ColdStart& r, std::string& e) {
                               const long da = a.step_cycle[kSAcq] - a.step_cycle[kSKvco];
                               const long dr = r.step_cycle[kSAcq] - r.step_cycle[kSKvco];
                               e = "Kvco step " + std::to_string(dr) + " cycles (undisturbed " +
                                   std::to_string(da) + ", +256 expected), trim " +
                                   std::to_string(r.trim);
                               return dr - da == 256 && std::labs(long(r.trim) - long(a.trim)) <= 1;
                           });
    }

    // SETTLE: 160, written in the low count's settle.
    void case_settle_write(const Corner& c) {
        case_mid_cal_write(c, "settle_mid_kvco", MidWrite{kSettle, 160, kSKvco, 60}, 160,
                           kSettleDefault, [](const ColdStart& a, const ColdStart& r, std::string& e) {
                               const long da = a.step_cycle[kSRun] - a.step_cycle[kSKvco];
                               const long dr = r.step_cycle[kSRun] - r.step_cycle[kSKvco];
                               e = "Kvco step to release " + std::to_string(dr) + " cycles (undisturbed " +
                                   std::to_string(da) + ", +120 expected: three settles 40 longer)";
                               return dr - da == 3 * (160 - long(kSettleDefault));
                           });
    }

    // TRIM_K: 448, written between the Kvco counts.
    void case_trim_k_write(const Corner& c) {
        Ring ring(c.p);
        case_mid_cal_write(c, "trim_k_mid_kvco", MidWrite{kTrimK, 448, kSKvco, 260}, 448,
                           kTrimKDefault, [&](const ColdStart&, const ColdStart& r, std::string& e) {
                               const double tx = expected_trim_x(c.p, ring, r.band, 28, 448);
                               const double dx = (tx + 8.0) * 2.0 / expected_dk(c.p, ring, r.band, 28);
                               const double lo = std::clamp(std::floor(tx - dx + 0.5), 0.0, 15.0);
                               const double hi = std::clamp(std::floor(tx + dx + 0.5), 0.0, 15.0);
                               e = "trim " + std::to_string(r.trim) + fmt(" (K 448: expected %.2f", tx) +
                                   fmt(" +- %.2f rounded)", dx);
                               return r.trim >= lo - 1e-9 && r.trim <= hi + 1e-9;
                           });
    }

    // Runs a loop cycle by cycle and notes the sequencer's states as they are entered.
    Trace trace(Loop& L, long cycles, Trace t = {}, long from = 0, bool stop_at_lock = false) {
        unsigned last = state_of(L);
        bool lock = L.out().lock;
        if (t.states.empty()) t.states = std::to_string(last);
        for (long k = from + 1; k <= from + cycles; ++k) {
            L.run_cycles(1);
            const unsigned st = state_of(L);
            if (st != last) {
                t.states += " " + std::to_string(st);
                if (t.left < 0 && last == kSRun) t.left = k;
                t.init_seen = t.init_seen || st == kSInit;
            }
            if (lock && !L.out().lock && t.lost < 0) t.lost = k;
            if (!lock && L.out().lock && t.left >= 0 && t.lock < 0) {
                t.lock = k;
                if (stop_at_lock) return t;
            }
            last = st;
            lock = L.out().lock;
        }
        return t;
    }

    // M2: in lock after a cold start (N = 28), the ring held 2% fast for 400 cycles breaks
    // lock. The frequency flag must be seen, the sequencer re-acquire through SAcq alone
    // RelockWait (256) cycles after the loss with the band and trim standing, lock return
    // within AcqTimeout (512) of the release, RELOCK read 1 and STATUS.relock 1; writing
    // STATUS bit 7 and RELOCK clears them.
    void case_relock(const Corner& c) {
        const std::string name = "relock_after_ring_upset";
        if (!wanted(name)) return;
        Loop L(c.p, Straps{28, 8, 8, false}, c.p.vmid_v);
        if (!settled_lock(L, name, c)) return;
        const unsigned band = L.out().band, trim = L.out().trim;
        const bool clean = L.read_reg(kRelock) == 0 && !(L.read_reg(kStatus) & kStRelock);
        L.set_ring_override(28 * c.p.fref * 1.02);
        Trace t = trace(L, 400);
        L.set_ring_override(0);
        t = trace(L, 2000, t, 400, true);
        L.run_cycles(50);
        const unsigned count = L.read_reg(kRelock);
        const unsigned st = L.read_reg(kStatus);
        const bool bit = (st & kStRelock) != 0, ferr_seen = (st & kStFerrSeen) != 0,
                   lol = (st & kStLol) != 0;
        const long release = t.left + static_cast<long>(kSettleDefault) + 1;
        const bool same = L.out().band == band && L.out().trim == trim;
        L.write_reg(kStatus, kStRelock);
        const bool bit_cleared = !(L.read_reg(kStatus) & kStRelock);
        L.write_reg(kRelock, 0);
        const bool count_cleared = L.read_reg(kRelock) == 0;
        const bool pass = clean && t.lost > 0 && t.left - t.lost >= 256 && t.left - t.lost <= 258 &&
                          t.states == "4 3 4" && t.lock > 0 && t.lock - release <= 512 &&
                          L.out().lock && count == 1 && bit && ferr_seen && lol && same &&
                          bit_cleared && count_cleared;
        report(name, c, pass,
               "lock lost at cycle " + std::to_string(t.lost) + " of the upset, re-acquisition at " +
                   std::to_string(t.left) + " (" + std::to_string(t.left - t.lost) +
                   " after the loss), states " + t.states + ", lock again at " + std::to_string(t.lock) +
                   " (" + std::to_string(t.lock - release) + " after the release); RELOCK " +
                   std::to_string(count) + ", STATUS.relock " + std::to_string(bit) + ", ferr_seen " +
                   std::to_string(ferr_seen) + ", lol " + std::to_string(lol) + ", band and trim kept " +
                   std::to_string(same) + "; cleared by writes: relock " + std::to_string(bit_cleared) +
                   ", count " + std::to_string(count_cleared));
    }

    // Steps of the reference in lock (N = 28, after a cold start) that the loop follows by
    // itself: a phase step of half a period and the reference 2% fast for 600 cycles and back.
    // The loop pulls each in within a few cycles, so the 32-cycle counts stay within +-1: lock
    // must hold, and no re-acquisition start.
    void case_ref_steps(const Corner& c) {
        const std::string name = "ref_steps_no_relock";
        if (!wanted(name)) return;
        Loop L(c.p, Straps{28, 8, 8, false}, c.p.vmid_v);
        if (!settled_lock(L, name, c)) return;
        long falls = 0, rises = 0, low = 0;
        bool left = false, lock = L.out().lock;
        auto step = [&](double shift) {
            if (shift != 0) L.shift_ref(shift);
            L.run_cycles(1);
            left = left || state_of(L) != kSRun;
            falls += lock && !L.out().lock;
            rises += !lock && L.out().lock;
            low += !L.out().lock;
            lock = L.out().lock;
        };
        L.shift_ref(0.5 * L.tref());
        for (long k = 0; k < 400; ++k) step(0);
        const long falls_phase = falls, low_phase = low;
        for (long k = 0; k < 600; ++k) step(L.tref() * (1.0 / 1.02 - 1.0));
        for (long k = 0; k < 600; ++k) step(0);
        const unsigned count = L.read_reg(kRelock);
        const bool pass = low == 0 && !left && count == 0;
        report(name, c, pass,
               "phase step: lock fell " + std::to_string(falls_phase) + " times (" +
                   std::to_string(low_phase) + " cycles low); frequency steps: lock fell " +
                   std::to_string(falls - falls_phase) + " times and rose " + std::to_string(rises) +
                   " (" + std::to_string(low - low_phase) + " cycles low); SRun left " +
                   std::to_string(left) + ", RELOCK " + std::to_string(count));
    }

    // EN = 0 opens the loop: in lock (N = 28, after a cold start) the host clears EN and the
    // ring is held 2% fast for 400 cycles. Lock falls, and over 2000 cycles the sequencer
    // must make no attempt. With the ring released and EN set again the loop locks (by itself
    // or through one attempt after the wait).
    void case_en_off(const Corner& c) {
        const std::string name = "no_relock_with_en_off";
        if (!wanted(name)) return;
        Loop L(c.p, Straps{28, 8, 8, false}, c.p.vmid_v);
        if (!settled_lock(L, name, c)) return;
        L.write_reg(kCtrl, 28u);
        L.set_ring_override(28 * c.p.fref * 1.02);
        Trace t = trace(L, 400);
        L.set_ring_override(0);
        t = trace(L, 1600, t, 400);
        const unsigned count_off = L.read_reg(kRelock);
        const bool pump_off = !L.out().pump_en;
        L.write_reg(kCtrl, 28u | kCtrlEn);
        long back = -1;
        for (long k = 1; k <= 1500 && back < 0; ++k) {
            L.run_cycles(1);
            if (L.out().lock) back = k;
        }
        const unsigned count_on = L.read_reg(kRelock);
        const bool pass = t.lost > 0 && t.states == "4" && count_off == 0 && pump_off && back > 0 &&
                          count_on <= 1;
        report(name, c, pass,
               "EN = 0: lock fell at cycle " + std::to_string(t.lost) + ", states " + t.states +
                   " over 2000 cycles, RELOCK " + std::to_string(count_off) + ", pump_en low " +
                   std::to_string(pump_off) + "; EN = 1: lock " + std::to_string(back) +
                   " cycles after the write, RELOCK " + std::to_string(count_on));
    }

    // No relock storm: in lock (N = 28, after a cold start) the ring is held 5% fast for good.
    // The sequencer makes exactly three attempts (SAcq, SAcq, cold start), then stays in SRun;
    // over 8000 cycles RELOCK reads 3. With the ring released, a host RECAL locks again.
    void case_relock_bound(const Corner& c) {
        const std::string name = "relock_storm_bound";
        if (!wanted(name)) return;
        Loop L(c.p, Straps{28, 8, 8, false}, c.p.vmid_v);
        if (!settled_lock(L, name, c)) return;
        L.set_ring_override(28 * c.p.fref * 1.05);
        const Trace t = trace(L, 8000);
        const unsigned count = L.read_reg(kRelock);
        const unsigned st = state_of(L);
        // the last state change comes before the final 3000 cycles
        long quiet = 0;
        for (long k = 0; k < 3000; ++k) {
            L.run_cycles(1);
            quiet += state_of(L) == kSRun && !L.out().lock;
        }
        L.set_ring_override(0);
        L.write_reg(kCtrl, 28u | kCtrlEn | kCtrlRecal);
        const ColdStart r = run_cold_start(L, 2 * kColdStartCycles, false);
        const unsigned count_after = L.read_reg(kRelock);
        const bool pass = count == 3 && st == kSRun && quiet == 3000 && t.states == "4 3 4 3 4 0 1 2 3 4" &&
                          r.locked && count_after == 3;
        report(name, c, pass,
               "states " + t.states + ", RELOCK " + std::to_string(count) + " after 8000 cycles, then " +
                   std::to_string(quiet) + " of 3000 cycles in SRun unlocked with no attempt; RECAL with the ring released: lock " +
                   (r.locked ? "yes" : "no") + " " + std::to_string(r.lock_cycle) + " cycles after the write, RELOCK " +
                   std::to_string(count_after));
    }

    // The register block: defaults, write and read back, read-only, N clamp and P/S, OVR with
    // BAND_TRIM, an unused address.
    void case_registers(const Corner& c) {
        const std::string name = "registers";
        if (!wanted(name)) return;
        Loop L(c.p, Straps{28, 8, 8, false}, c.p.vmid_v);
        L.run_cycles(kResetCycles);
        L.set_rst_n(true);
        L.run_cycles(6);
        std::vector<std::string> bad;
        auto expect = [&](const std::string& what, unsigned got, unsigned want) {
            if (got != want) {
                char b[160];
                std::snprintf(b, sizeof b, "%s read 0x%04X want 0x%04X", what.c_str(), got, want);
                bad.push_back(b);
            }
        };
        expect("ID", L.read_reg(kId), kIdValue);
        expect("CTRL default", L.read_reg(kCtrl), 28u | kCtrlEn);
        expect("TRIM_K default", L.read_reg(kTrimK), kTrimKDefault);
        expect("FERR_THRESH default", L.read_reg(kFerrThr), kFerrThrDefault);
        expect("SETTLE default", L.read_reg(kSettle), kSettleDefault);
        expect("CAL_LEN default", L.read_reg(kCalLen), kCalLenDefault);
        expect("RELOCK default", L.read_reg(kRelock), 0);
        expect("STATUS.relock default", L.read_reg(kStatus) & kStRelock, 0);
        expect("TRK default", L.read_reg(kTrk), kTrkMid | kTrkEn | (kTrkRampDefault << kTrkRampShift));
        expect("TRK_PERIOD default", L.read_reg(kTrkPeriod), kTrkPeriodDefault);
        expect("STATUS.trk_sat default", L.read_reg(kStatus) & kStTrkSat, 0);
        expect("unused 13", L.read_reg(13), 0);
        L.write_reg(kId, 0);
        expect("ID after a write", L.read_reg(kId), kIdValue);
        L.write_reg(kTrimK, 600);
        expect("TRIM_K", L.read_reg(kTrimK), 600);
        L.write_reg(kFerrThr, 400);
        expect("FERR_THRESH", L.read_reg(kFerrThr), 400);
        L.write_reg(kSettle, 90);
        expect("SETTLE", L.read_reg(kSettle), 90);
        L.write_reg(kCalLen, 0x0386);
        expect("CAL_LEN", L.read_reg(kCalLen), 0x0386);
        L.write_reg(kCalLen, 0x0F9F);  // out of range: clamped to 6 and 8
        expect("CAL_LEN clamp", L.read_reg(kCalLen), 0x0F86);
        const unsigned ns[4][3] = {{5, 4, 0}, {31, 7, 0}, {19, 4, 3}, {27, 6, 3}};
        for (const auto& t : ns) {
            L.write_reg(kCtrl, t[0] | kCtrlEn);
            L.run_cycles(1);
            const unsigned n_read = L.read_reg(kCtrl) & 31u;
            expect("N written " + std::to_string(t[0]), n_read, 4 * t[1] + t[2]);
            expect("P for " + std::to_string(t[0]), L.out().p, t[1]);
            expect("S for " + std::to_string(t[0]), L.out().s, t[2]);
        }
        L.write_reg(kBandTrim, 0x5A);
        L.write_reg(kCtrl, 28u | kCtrlEn | kCtrlOvr);
        L.run_cycles(2);
        expect("band under OVR", L.out().band, 0xA);
        expect("trim under OVR", L.out().trim, 0x5);
        expect("force_en under OVR", L.out().force_en, 0);
        expect("pump_en under OVR", L.out().pump_en, 1);
        expect("BAND_TRIM read", L.read_reg(kBandTrim), 0x5A);
        expect("state under OVR", state_of(L), kSRun);
        L.write_reg(kCtrl, 28u);  // EN = 0, OVR cleared: cold start again, pump off
        L.run_cycles(2);
        expect("pump_en with EN = 0", L.out().pump_en, 0);
        expect("force_en after OVR cleared", L.out().force_en, 1);
        expect("state after OVR cleared", state_of(L), kSInit);
        L.write_reg(kCtrl, 28u | kCtrlEn | kCtrlRecal);
        expect("RECAL reads 0", L.read_reg(kCtrl) & kCtrlRecal, 0);
        std::string d = bad.empty() ? "every read as expected (" : std::to_string(bad.size()) + " wrong:";
        for (const std::string& b : bad) d += " [" + b + "]";
        if (bad.empty()) d += "defaults, write/read, read-only ID, N clamp and P/S, OVR with BAND_TRIM, EN, RECAL)";
        report(name, c, bad.empty(), d, false);
    }

    // ---- fine-trim tracking (the logic driven directly) ----

    // A loop in lock at N = 28 with the comparators quiet; under strap OVR the sequencer is in
    // SRun from the release. False (reported) when lock does not come.
    bool trk_locked(Direct& d, const std::string& name, const Corner& c, long max_cycles = 600) {
        d.release();
        if (d.run_until_lock(max_cycles) < 0) {
            report(name, c, false, "the logic did not lock on a count of exactly P a cycle", false);
            return false;
        }
        return true;
    }

    static unsigned trk_word(unsigned code, bool en, bool ovr, unsigned ramp) {
        return (code & 127u) | (en ? kTrkEn : 0u) | (ovr ? kTrkOvr : 0u) | (ramp << kTrkRampShift);
    }

    // One comparator held: the code walks one step a period to its end, never past it, and
    // STATUS.trk_sat rises only when a step beyond the end is asked. A STATUS write of bit 11
    // clears it, and the comparator still asking sets it again.
    void case_trk_saturate(const Corner& c, bool top) {
        const std::string name = top ? "trk_saturate_top" : "trk_saturate_bottom";
        if (!wanted(name)) return;
        const unsigned period = 8, end = top ? 127u : 0u;
        Direct d(Straps{28, 8, 8, true});
        if (!trk_locked(d, name, c)) return;
        d.write(kTrkPeriod, period);
        d.write(kTrk, trk_word(kTrkMid, true, false, 0));
        d.set_cmp(top, !top);
        unsigned last = d.code();
        long last_step = -1, min_gap = 1L << 30, at_end = -1, sat_at = -1;
        int bad_steps = 0;
        const long span = 64 * period + 100;
        for (long k = 1; k <= span; ++k) {
            d.cycle();
            const unsigned code = d.code();
            if (code != last) {
                if (code != (top ? last + 1 : last - 1)) ++bad_steps;
                if (last_step >= 0) min_gap = std::min(min_gap, k - last_step);
                last_step = k;
                last = code;
                if (code == end && at_end < 0) at_end = k;
            }
            if (sat_at < 0 && (d.read(kStatus) & kStTrkSat)) sat_at = k;
        }
        d.set_cmp(false, false);
        for (int k = 0; k < 3; ++k) d.cycle();  // through the synchroniser
        d.write(kStatus, kStTrkSat);
        d.cycle();
        const bool cleared = !(d.read(kStatus) & kStTrkSat);
        d.set_cmp(top, !top);
        long again = -1;
        for (long k = 1; k <= 4 * static_cast<long>(period) && again < 0; ++k) {
            d.cycle();
            if (d.read(kStatus) & kStTrkSat) again = k;
        }
        const bool pass = last == end && bad_steps == 0 && min_gap >= static_cast<long>(period) &&
                          at_end > 0 && sat_at > at_end && cleared && again > 0 && d.code() == end;
        report(name, c, pass,
               "code " + std::to_string(kTrkMid) + " to " + std::to_string(last) + " (end " +
                   std::to_string(end) + "), steps other than one code " + std::to_string(bad_steps) +
                   ", least gap " + std::to_string(min_gap) + " cycles (TRK_PERIOD " +
                   std::to_string(period) + "), end reached at cycle " + std::to_string(at_end) +
                   ", trk_sat at " + std::to_string(sat_at) + ", cleared by a write " +
                   std::to_string(cleared) + ", set again after " + std::to_string(again) + " cycles",
               false);
    }

    // TRK_OVR puts the written code on the pins and holds it against a comparator; cleared,
    // the tracker resumes from the written code.
    void case_trk_override(const Corner& c) {
        const std::string name = "trk_override";
        if (!wanted(name)) return;
        Direct d(Straps{28, 8, 8, true});
        if (!trk_locked(d, name, c)) return;
        d.write(kTrkPeriod, 8);
        d.write(kTrk, trk_word(20, true, true, 0));
        d.cycle();
        const unsigned pins = d.code(), reg = d.read(kTrk);
        d.set_cmp(true, false);
        bool held = true;
        for (long k = 0; k < 200; ++k) {
            d.cycle();
            held = held && d.code() == 20;
        }
        d.write(kTrk, trk_word(20, true, false, 0));
        long next = -1;
        unsigned after = 0;
        for (long k = 1; k <= 40 && next < 0; ++k) {
            d.cycle();
            if (d.code() != 20) {
                next = k;
                after = d.code();
            }
        }
        const bool pass = pins == 20 && (reg & 127u) == 20 && (reg & kTrkOvr) && held && next > 0 &&
                          after == 21;
        report(name, c, pass,
               "pins " + std::to_string(pins) + " and TRK[6:0] " + std::to_string(reg & 127u) +
                   " after writing 20 with TRK_OVR, held over 200 cycles of trk_hi " +
                   std::to_string(held) + "; TRK_OVR cleared: code " + std::to_string(after) + " after " +
                   std::to_string(next) + " cycles",
               false);
    }

    // TRK_EN = 0 holds the code against a comparator; set again, tracking resumes.
    void case_trk_disable(const Corner& c) {
        const std::string name = "trk_disable";
        if (!wanted(name)) return;
        Direct d(Straps{28, 8, 8, true});
        if (!trk_locked(d, name, c)) return;
        d.write(kTrkPeriod, 8);
        d.write(kTrk, trk_word(kTrkMid, false, false, 0));
        const unsigned reg = d.read(kTrk);
        d.set_cmp(true, false);
        bool held = true;
        for (long k = 0; k < 400; ++k) {
            d.cycle();
            held = held && d.code() == kTrkMid;
        }
        d.set_cmp(false, true);
        for (long k = 0; k < 400; ++k) {
            d.cycle();
            held = held && d.code() == kTrkMid;
        }
        d.write(kTrk, trk_word(kTrkMid, true, false, 0));
        long next = -1;
        for (long k = 1; k <= 40 && next < 0; ++k) {
            d.cycle();
            if (d.code() != kTrkMid) next = k;
        }
        const bool pass = !(reg & kTrkEn) && held && next > 0 && d.code() == kTrkMid - 1;
        report(name, c, pass,
               "TRK_EN read " + std::to_string((reg & kTrkEn) != 0) + ", code held at 64 over 400 cycles of " +
                   "trk_hi and 400 of trk_lo " + std::to_string(held) + "; TRK_EN set: code " +
                   std::to_string(d.code()) + " after " + std::to_string(next) + " cycles",
               false);
    }

    // Steps the code of a locked loop (TRK_PERIOD 8, raw steps) up to `code` with trk_hi.
    bool trk_step_to(Direct& d, unsigned code) {
        d.write(kTrkPeriod, 8);
        d.write(kTrk, trk_word(kTrkMid, true, false, 0));
        d.set_cmp(true, false);
        for (long k = 0; k < 20 * 8 && d.code() != code; ++k) d.cycle();
        d.set_cmp(false, false);
        return d.code() == code;
    }

    // The code reads 64 through a whole cold start with trk_hi held (no step before lock), is
    // stepped up in lock, and returns to 64 within two cycles of a RECAL, staying there until
    // the next lock.
    void case_trk_cold_start(const Corner& c) {
        const std::string name = "trk_mid_after_cold_start";
        if (!wanted(name)) return;
        Direct d(Straps{28, 8, 8, false});
        d.release();
        d.set_cmp(true, false);
        bool mid = true;
        long lock1 = -1;
        for (long k = 1; k <= 3 * kColdStartCycles && lock1 < 0; ++k) {
            d.cycle();
            mid = mid && d.code() == kTrkMid;
            if (d.out().lock) lock1 = k;
        }
        if (lock1 < 0) {
            report(name, c, false, "the logic's first cold start did not lock", false);
            return;
        }
        const bool stepped = trk_step_to(d, 72);
        d.set_cmp(true, false);
        d.write(kCtrl, 28u | kCtrlEn | kCtrlRecal);
        long back = -1, lock2 = -1;
        bool held = true, init_seen = false;
        for (long k = 1; k <= 3 * kColdStartCycles && lock2 < 0; ++k) {
            d.cycle();
            init_seen = init_seen || d.state() == kSInit;
            if (back < 0 && d.code() == kTrkMid) back = k;
            if (back >= 0 && d.code() != kTrkMid) held = false;
            if (d.out().lock) lock2 = k;
        }
        const bool pass = mid && stepped && init_seen && back > 0 && back <= 2 && held && lock2 > 0;
        report(name, c, pass,
               "code 64 through the cold start from reset with trk_hi held " + std::to_string(mid) +
                   " (lock at cycle " + std::to_string(lock1) + "), stepped to 72 " + std::to_string(stepped) +
                   "; RECAL: SInit " + std::to_string(init_seen) + ", code 64 after " + std::to_string(back) +
                   " cycles, held to the lock " + std::to_string(held) + " (lock " + std::to_string(lock2) +
                   " cycles after the write)",
               false);
    }

    // After a loss of lock that the sequencer answers with a re-acquisition, the code is 64
    // within two cycles of SRun being left, and stays 64 until lock returns.
    void case_trk_relock(const Corner& c) {
        const std::string name = "trk_mid_after_relock";
        if (!wanted(name)) return;
        const unsigned p = 7;
        Direct d(Straps{28, 8, 8, false});
        if (!trk_locked(d, name, c, 3 * kColdStartCycles)) return;
        const bool stepped = trk_step_to(d, 72);
        d.set_pulses(p + 1);
        long left = -1, back = -1, relock = -1;
        bool held = true;
        for (long k = 1; k <= 3000 && relock < 0; ++k) {
            d.cycle();
            if (left < 0 && d.state() != kSRun) {
                left = k;
                d.set_pulses(p);
            }
            if (left >= 0) {
                if (back < 0 && d.code() == kTrkMid) back = k - left;
                if (back >= 0 && d.code() != kTrkMid) held = false;
                if (d.out().lock) relock = k;
            }
        }
        const unsigned count = d.read(kRelock);
        const bool pass = stepped && left > 0 && back >= 0 && back <= 2 && held && relock > 0 && count == 1;
        report(name, c, pass,
               "stepped to 72 " + std::to_string(stepped) + ", ring fast by one pulse a cycle: SRun left at cycle " +
                   std::to_string(left) + ", code 64 " + std::to_string(back) + " cycles later, held to the lock " +
                   std::to_string(held) + " (lock at cycle " + std::to_string(relock) + "), RELOCK " +
                   std::to_string(count),
               false);
    }

    // The reference stops for 100 cycles in lock with trk_hi held: dead_ref rises, and the code
    // stays exactly where it was through the dead time and the re-acquisition, until lock.
    void case_trk_dead_ref(const Corner& c) {
        const std::string name = "trk_dead_ref_freeze";
        if (!wanted(name)) return;
        Direct d(Straps{28, 8, 8, false});
        if (!trk_locked(d, name, c, 3 * kColdStartCycles)) return;
        const bool stepped = trk_step_to(d, 72);
        d.set_cmp(true, false);
        d.set_ref_alive(false);
        bool dead_seen = false, held = true;
        for (long k = 0; k < 100; ++k) {
            d.cycle();
            dead_seen = dead_seen || d.out().dead_ref;
            held = held && d.code() == 72;
        }
        d.set_ref_alive(true);
        std::string states;
        unsigned last = 99;
        long relock = -1;
        for (long k = 1; k <= 2000 && relock < 0; ++k) {
            d.cycle();
            const unsigned st = d.state();
            if (st != last) states += (states.empty() ? "" : " ") + std::to_string(st);
            last = st;
            held = held && d.code() == 72;
            if (d.out().lock && !d.out().dead_ref && st == kSRun) relock = k;
        }
        const bool pass = stepped && dead_seen && held && relock > 0 && states.find('0') == std::string::npos;
        report(name, c, pass,
               "stepped to 72 " + std::to_string(stepped) + ", dead_ref seen " + std::to_string(dead_seen) +
                   ", code held at 72 through 100 dead cycles and the re-acquisition " + std::to_string(held) +
                   " (states " + states + ", lock " + std::to_string(relock) + " cycles after the reference returned)",
               false);
    }

    // Cycles at which the code on the pins changed while a comparator is held (raw steps).
    std::vector<long> trk_steps(Direct& d, long span) {
        std::vector<long> at;
        unsigned last = d.code();
        for (long k = 1; k <= span; ++k) {
            d.cycle();
            if (d.code() != last) at.push_back(d.cycles());
            last = d.code();
        }
        return at;
    }

    // A TRK_PERIOD write reads back and sets the spacing of steps exactly: 100, then 300.
    void case_trk_period_write(const Corner& c) {
        const std::string name = "trk_period_write";
        if (!wanted(name)) return;
        Direct d(Straps{28, 8, 8, true});
        if (!trk_locked(d, name, c)) return;
        d.write(kTrk, trk_word(kTrkMid, true, false, 0));
        std::string gaps;
        bool ok = true;
        unsigned read_back[2] = {0, 0};
        const unsigned periods[2] = {100, 300};
        for (int i = 0; i < 2; ++i) {
            d.write(kTrkPeriod, periods[i]);
            read_back[i] = d.read(kTrkPeriod);
            d.set_cmp(true, false);
            const std::vector<long> at = trk_steps(d, 5 * periods[i] + 20);
            d.set_cmp(false, false);
            ok = ok && read_back[i] == periods[i] && at.size() >= 4;
            gaps += (i ? "; " : "") + std::string("TRK_PERIOD ") + std::to_string(periods[i]) + " (read " +
                    std::to_string(read_back[i]) + "): gaps";
            for (std::size_t j = 1; j < at.size(); ++j) {
                gaps += " " + std::to_string(at[j] - at[j - 1]);
                ok = ok && at[j] - at[j - 1] == static_cast<long>(periods[i]);
            }
        }
        report(name, c, ok, gaps, false);
    }

    // Step rate at the defaults (TRK_PERIOD 1024, TRK_RAMP 7) under comparators that toggle at
    // random (seeded) every cycle: a step is the first code change after the pins held still for
    // the whole ramp, no two steps are nearer than 1024 cycles, and every settled code differs
    // from the one before by exactly one.
    void case_trk_step_rate(const Corner& c) {
        const std::string name = "trk_step_rate";
        if (!wanted(name)) return;
        const long ramp = 1L << kTrkRampDefault;
        Direct d(Straps{28, 8, 8, true});
        if (!trk_locked(d, name, c)) return;
        unsigned long long seed = 21;
        auto draw = [&seed] {
            seed = seed * 6364136223846793005ULL + 1442695040888963407ULL;
            return static_cast<double>(seed >> 11) / 9007199254740992.0;
        };
        unsigned last = d.code(), settled = d.code();
        long still = 1L << 20, prev_step = -1, min_gap = 1L << 30;
        int steps = 0, bad = 0;
        for (long k = 1; k <= 30 * static_cast<long>(kTrkPeriodDefault); ++k) {
            const double r = draw();
            d.set_cmp(r < 0.2, r > 0.8);
            d.cycle();
            const unsigned code = d.code();
            if (code != last) {
                if (still >= ramp) {
                    if (prev_step >= 0) min_gap = std::min(min_gap, k - prev_step);
                    prev_step = k;
                    ++steps;
                }
                still = 0;
            } else {
                ++still;
                if (still == ramp + 1) {
                    if (code != settled && code + 1 != settled && code != settled + 1) ++bad;
                    settled = code;
                }
            }
            last = code;
        }
        const bool pass = steps >= 20 && min_gap >= static_cast<long>(kTrkPeriodDefault) && bad == 0;
        report(name, c, pass,
               std::to_string(steps) + " steps in " + std::to_string(30 * kTrkPeriodDefault) +
                   " cycles, least gap " + std::to_string(min_gap) + " cycles (TRK_PERIOD " +
                   std::to_string(kTrkPeriodDefault) + "), settled codes that moved by more than one " +
                   std::to_string(bad) + ", code now " + std::to_string(d.code()),
               false);
    }

    // One step at TRK_RAMP = 0, 2, 4 and 7 from a trk_hi pulse of one cycle (TRK_PERIOD 0).
    // The decision comes at the third edge (two synchroniser flops). A raw step is on the pins
    // from that edge; a ramp of L = 2^TRK_RAMP cycles follows it, carrying the new code in
    // floor((L + 1) / 2) of them, more in its second half than in its first, and on its last
    // cycle and every cycle after.
    void case_trk_ramp(const Corner& c) {
        const std::string name = "trk_ramp_dither";
        if (!wanted(name)) return;
        std::string each;
        bool ok = true;
        for (unsigned ramp : {0u, 2u, 4u, 7u}) {
            Direct d(Straps{28, 8, 8, true});
            if (!trk_locked(d, name, c)) return;
            d.write(kTrkPeriod, 0);
            d.write(kTrk, trk_word(kTrkMid, true, false, ramp));
            d.set_cmp(true, false);
            d.cycle();
            d.set_cmp(false, false);
            d.cycle();
            const unsigned before = d.code();
            d.cycle();
            const unsigned at_decision = d.code();
            const long len = 1L << ramp;
            long on = 0, on_first = 0, on_second = 0;
            bool last_new = false, stray = false;
            for (long k = 0; k < len && ramp > 0; ++k) {
                d.cycle();
                const unsigned code = d.code();
                stray = stray || (code != kTrkMid && code != kTrkMid + 1);
                if (code == kTrkMid + 1) {
                    ++on;
                    (k < len / 2 ? on_first : on_second)++;
                }
                last_new = code == kTrkMid + 1;
            }
            bool settled = true;
            for (long k = 0; k < 50; ++k) {
                d.cycle();
                settled = settled && d.code() == kTrkMid + 1;
            }
            bool good;
            if (ramp == 0) {
                good = before == kTrkMid && at_decision == kTrkMid + 1 && settled;
            } else {
                good = before == kTrkMid && at_decision == kTrkMid && !stray && last_new &&
                       on == (len + 1) / 2 && on_second > on_first && settled;
            }
            ok = ok && good;
            each += (each.empty() ? "" : "; ") + std::string("TRK_RAMP ") + std::to_string(ramp) + ": ";
            if (ramp == 0)
                each += "code " + std::to_string(at_decision) + " at the decision";
            else
                each += "new code in " + std::to_string(on) + " of " + std::to_string(len) + " cycles (" +
                        std::to_string(on_first) + " in the first half), on the last " + std::to_string(last_new);
            each += ", settled " + std::to_string(settled);
        }
        report(name, c, ok, each, false);
    }
};

void usage() {
    std::fprintf(stderr,
                 "usage: logic_bench --params CORNER=FILE [--params CORNER=FILE ...] "
                 "[--note CORNER=TEXT ...] [--only CASE]\n");
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::pair<std::string, std::string>> files;
    std::map<std::string, std::string> notes;
    std::string only;
    for (int i = 1; i < argc; ++i) {
        const std::string a = argv[i];
        if ((a == "--params" || a == "--note" || a == "--only") && i + 1 < argc) {
            const std::string v = argv[++i];
            if (a == "--only") {
                only = v;
                continue;
            }
            const auto eq = v.find('=');
            if (eq == std::string::npos || eq == 0) {
                usage();
                return 2;
            }
            if (a == "--params") files.emplace_back(v.substr(0, eq), v.substr(eq + 1));
            else notes[v.substr(0, eq)] = v.substr(eq + 1);
        } else {
            usage();
            return 2;
        }
    }
    if (files.empty()) {
        usage();
        return 2;
    }
    try {
        std::vector<Corner> corners;
        for (const auto& [name, path] : files) {
            Corner c{name, balro::load_params(path), notes.count(name) ? notes[name] : ""};
            std::printf("corner %s: %s (file's corner %s)%s\n", name.c_str(), path.c_str(),
                        c.p.corner.c_str(), c.note.empty() ? "" : (" NOTE: " + c.note).c_str());
            corners.push_back(std::move(c));
        }
        Bench b(std::move(corners));
        b.run(only);
    } catch (const std::exception& e) {
        std::fprintf(stderr, "logic_bench: %s\n", e.what());
        return 2;
    }
    return 0;
}
