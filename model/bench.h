// bench.h: the model bench's procedures (interface contract, section C): calibration by
// the logic's cold start, the lock point, the linearised loop there and its check against
// the event model's own step response, the monitor's figures, and the phase-step run.
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "linear.h"
#include "loop.h"
#include "params.h"

namespace balro {

// ---- registers of balro_ctrl that the procedures use (rtl/balro_pkg.sv) ----------------------
struct RegMap {
    static constexpr unsigned kCtrl = 0, kStatus = 1, kMonCount = 2, kMonPhase = 3;
    static constexpr unsigned kFerrThresh = 4, kTrimK = 5, kBandTrim = 6, kId = 7;
};
// STATUS bit of the monitor's frequency flag (rtl/balro_pkg.sv)
extern const unsigned kStatusFerrBit;

// ---- worst of a list (tested with unequal values in both orders) ---------------------------
double worst_max(const std::vector<double>& v);   // largest
double worst_min(const std::vector<double>& v);   // smallest
double worst_abs(const std::vector<double>& v);   // largest |x|
double worst_signed(const std::vector<double>& v);  // the x of largest |x|, with its sign

// ---- cold start ---------------------------------------------------------------------------
struct ColdStart {
    bool locked = false;
    bool cal_fail = false;
    double lock_us = 0;     // reset release to the lock flag
    long cycles = 0;        // reference cycles from the release to the flag
    unsigned band = 0, trim = 0;
};

constexpr long kResetCycles = 16;      // the test controller holds rst_n low 16 ref cycles
constexpr long kColdBudget = 5000;     // ref cycles (20 us) before a cold start is given up

// Power-up (vctrl and vcp discharged, at 0 V), reset held kResetCycles, released; runs until
// lock_o rises, cal_fail_o rises, or kColdBudget cycles. Throws MissingBand (from the ring)
// when the logic asks for a band the table lacks.
ColdStart cold_start(Loop& loop);

// ---- lock point and the linearised loop ----------------------------------------------------
struct LockPoint {
    unsigned n = 0, band = 0, trim = 0;
    double vctrl = 0;   // V, mean over the last 32 cycles of the settle
    LoopGain gain;      // at vctrl
    ClosedLoop lin;     // its closed loop
};

constexpr long kSettleCycles = 400;  // ref cycles after the lock flag before the lock point

// After cold_start: runs kSettleCycles more, takes the mean vctrl of the last 32 and the loop
// gain there.
LockPoint lock_point(Loop& loop, unsigned n);

// The check of the linearised loop against the event model: from the lock point the
// reference steps by kCheckStep; the phase error's response e_k (normalised, 1 at the step)
// gives 1 - H at f as sum_k (e_k - e_(k-1)) exp(-j 2 pi f k T), so |H_ev(f)| =
// |1 - that|; its -3 dB frequency and peak are compared with the linearised loop's.
struct StepCheck {
    double f3db = 0;        // Hz, from the event model's step response
    double peaking_db = 0;  // dB, same
    double bw_diff_pct = 0;     // 100 (f3db_event - f3db_lin) / f3db_lin
    double peak_diff_db = 0;    // peaking_event - peaking_lin
};
constexpr double kCheckStep = 5e-12;   // s, small against a period, so the loop stays linear
constexpr long kCheckCycles = 600;     // ref cycles recorded after the step
StepCheck step_check(Loop& loop, const LockPoint& lp);

// ---- force path ----------------------------------------------------------------------------
// The model's own settle of vctrl and vcp to within 1 mV of vhi after the force path switches
// from a settled vlo (the force bench's largest step), s; compared with force_settle_s.
double force_settle(const Params& p);

// ---- monitor -------------------------------------------------------------------------------
// MON_COUNT read after >= 2 monitor windows in lock, against the ring's true frequency over
// the 256 cycles before the read: 100 |f_read - f_true| / f_true.
double mon_freq_err_pct(Loop& loop, unsigned n);
// MON_COUNT with the ring open loop at (1 + rel) N fref from the release of reset (straps OVR,
// so the monitor runs at once), read after kMonOpenCycles: 100 |f_read - f| / f.
constexpr long kMonOpenCycles = 600;
double mon_open_err_pct(const Params& p, unsigned n, double rel);
// Frequencies of the open-loop readings: off the count's grid, both signs, up to 2%.
extern const double kMonOpenRel[4];
// Reference stops after a rising edge: fb rising edges from that last edge to dead_ref_o.
// Returns -1 when the flag did not come within kStopBudget fb cycles.
constexpr long kStopBudget = 200;
long mon_stop_cycles(Loop& loop);

// A frequency error rel_err (e.g. +0.01) begun `offset` reference cycles after the lock point
// of a fresh cold start at N: the ring runs open loop at (1 + rel_err) N fref from then on.
// Returns the reference cycles from the error's start to STATUS.ferr, or -1 when it did not
// come within kFerrBudget cycles (or the loop did not lock first).
constexpr long kFerrBudget = 1000;
long mon_ferr_latency(const Params& p, unsigned n, long offset, double rel_err);
// Flags raised over `cycles` locked reference cycles with every reference edge moved by a
// seeded draw in +-jitter: rising STATUS.ferr, rising dead_ref, rising lol, falling lock.
constexpr double kFalseFlagJitter = 20e-12;  // s, the reference's edge offsets (R12)
long mon_false_flags(Loop& loop, long cycles, double jitter, std::uint64_t seed);

// ---- the phase-step run of the loop bench (balro_model step) ------------------------------
struct StepRun {
    std::vector<double> t_ref, pe;  // s
    double first_pe = 0, lock_pe = 0, settled_pe = 0, settle = 0, peak_pe = 0;  // s
    long pump_off_cycles = 0;  // reference edges after the first at which pump_en_o was 0
    long lock_cycle = -1;      // reference edge (0: the first) at which lock_o rose; -1: never
};
// The control voltage at which the ring's table gives f in this band: bisection over 0..vdd
// (the curve rises with vctrl; ring.h). Throws when the band does not reach f there.
double vctrl_for(const Params& p, unsigned band, double f);

StepRun phase_step(const Params& p, unsigned n, unsigned band, unsigned trim, double vpre,
                   double pe0, long cycles);

}  // namespace balro
