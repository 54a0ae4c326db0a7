// main.cpp: balro_model, the event-driven loop model's programs (interface contract, C).
//   balro_model figures   --params F
//   balro_model params    --params F   (reads a whole parameter file, prints what it holds)
//   balro_model calibrate --params F --n N [--trace FILE]   (FILE: one row a reference cycle)
//   balro_model step      --params F --n N --band B --trim T --vpre V --pe0-ps X --cycles C
//                         --out FILE
//   balro_model ramp      --params F [--rate-c-per-ms R]   (calibrated at either temperature
//                         end, N = 16, 22, 28, ramped to the other end and back while locked)
// Figures go to stdout as `name = value` lines. Exit 0: done; 1: a fault (parameter file,
// simulation, no lock where one is needed), with the reason on stderr; 2: usage; 3 (calibrate):
// the ring table lacks a band that the search visits (need_band = B printed).
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "bench.h"
#include "loop.h"
#include "opts.h"
#include "params.h"
#include "ramp.h"
#include "ring.h"

namespace {

using namespace balro;

const char* kUsage =
    "usage: balro_model figures   --params F\n"
    "       balro_model params    --params F\n"
    "       balro_model calibrate --params F --n N [--trace FILE]\n"
    "       balro_model step      --params F --n N --band B --trim T (--vpre V | --fpre-hz F)\n"
    "                             --pe0-ps X --cycles C --out FILE\n"
    "       balro_model ramp      --params F [--rate-c-per-ms R]\n";

// A phase step from the preset: --vpre starts the ring at that control voltage; --fpre-hz starts
// it where its table gives that frequency (the frequency that the transistor ring ran at from its
// own preset), so that both start from the same phase and frequency error.
int cmd_step(int argc, char** argv) {
    const Opts o(argc, argv, {"params", "n", "band", "trim", "pe0-ps", "cycles", "out"},
                 {"vpre", "fpre-hz"});
    const Params p = load_params(o.v.at("params"));
    const unsigned n = o.whole("n", 16, 28);
    const unsigned band = o.whole("band", 0, 15), trim = o.whole("trim", 0, 15);
    const long cycles = o.whole("cycles", 20, 1000000);
    if (o.v.count("vpre") == o.v.count("fpre-hz"))
        throw Usage("give one of --vpre and --fpre-hz");
    const double vpre = o.v.count("vpre") ? o.num("vpre") : vctrl_for(p, band, o.num("fpre-hz"));
    const StepRun r = phase_step(p, n, band, trim, vpre, o.num("pe0-ps") * 1e-12, cycles);
    std::ofstream f(o.v.at("out"));
    if (!f) throw std::runtime_error("cannot write " + o.v.at("out"));
    f << "t_ref_ns pe_ps\n";
    char buf[96];
    for (std::size_t k = 0; k < r.pe.size(); ++k) {
        std::snprintf(buf, sizeof buf, "%.9g %.6g\n", r.t_ref[k] * 1e9, r.pe[k] * 1e12);
        f << buf;
    }
    if (!f) throw std::runtime_error("writing " + o.v.at("out") + " failed");
    print("model_vpre_v", vpre);
    print("model_fpre_hz", Ring(p).f(band, vpre));
    print("first_pe_ps", r.first_pe * 1e12);
    print("lock_pe_ps", r.lock_pe * 1e12);
    print("settled_pe_ps", r.settled_pe * 1e12);
    print("settle_ns", r.settle * 1e9);
    print("peak_pe_ps", r.peak_pe * 1e12);
    print("pump_off_cycles", r.pump_off_cycles);
    print("lock_cycle", r.lock_cycle);
    return 0;
}

// The cold start's record, one reference cycle a row (for the datasheet's lock transient).
void write_trace(const std::string& path, const Loop& loop) {
    std::ofstream f(path);
    if (!f) throw std::runtime_error("cannot write " + path);
    f << "t_us vctrl_v vcp_v f_ring_ghz band trim force_en fsel pump_en lock pe_ps\n";
    char buf[160];
    for (const Cycle& c : loop.cycles()) {
        std::snprintf(buf, sizeof buf, "%.6f %.6f %.6f %.6f %u %u %d %u %d %d %.4g\n",
                      c.t_ref * 1e6, c.vctrl, c.vcp, c.f_ring * 1e-9, c.out.band, c.out.trim,
                      c.out.force_en, c.out.fsel, c.out.pump_en, c.out.lock, c.pe * 1e12);
        f << buf;
    }
    if (!f) throw std::runtime_error("writing " + path + " failed");
}

// calibrate: the logic's cold start at N; exit 3 with need_band when the ring table lacks a
// band that the search visits.
int cmd_calibrate(int argc, char** argv) {
    const Opts o(argc, argv, {"params", "n"}, {"trace"});
    const Params p = load_params(o.v.at("params"));
    const unsigned n = o.whole("n", 16, 28);
    Straps s;
    s.n = n;
    Loop loop(p, s, 0.0);
    ColdStart cs;
    LockPoint lp;
    try {
        cs = cold_start(loop);
        if (!cs.locked) {
            std::cerr << "balro_model: calibrate: no lock flag within " << kColdBudget
                      << " reference cycles at N = " << n << (cs.cal_fail ? " (cal_fail set)" : "")
                      << "; band " << cs.band << ", trim " << cs.trim << "\n";
            return 1;
        }
        lp = lock_point(loop, n);
        if (o.v.count("trace")) write_trace(o.v.at("trace"), loop);
    } catch (const MissingBand& e) {
        print("need_band", e.band);
        std::cerr << "balro_model: calibrate: " << e.what() << "\n";
        return 3;
    }
    print("band", cs.band);
    print("trim", cs.trim);
    print("lock_vctrl_v", lp.vctrl);
    print("cold_lock_us", cs.lock_us);
    return 0;
}

std::string nn(unsigned n) { return "_n" + std::to_string(n); }

// figures: every N from 16 to 28 calibrated by the logic's cold start, then at its lock point
// the linearised loop and its check, the monitor's figures; cold start at N = 28.
int cmd_figures(int argc, char** argv) {
    const Opts o(argc, argv, {"params"});
    const Params p = load_params(o.v.at("params"));
    for (int b = 0; b < 16; ++b)
        if (!p.ring_f.count(b))
            throw std::runtime_error(p.source + ": ring_f has no line for band " +
                                     std::to_string(b) + " (figures need all 16)");
    std::vector<double> bw, pk, err, chk_bw, chk_pk, chk_f, vl;
    std::vector<long> stops, falses;
    std::vector<unsigned> failed;
    double cold28 = -1;
    std::vector<double> cold;
    long cal_fails = 0;
    bool fault = false;
    for (unsigned n = 16; n <= 28; ++n) {
        Straps s;
        s.n = n;
        Loop loop(p, s, 0.0);
        const ColdStart cs = cold_start(loop);
        if (!cs.locked) {
            std::cerr << "balro_model: figures: no lock flag at N = " << n << " within "
                      << kColdBudget << " cycles" << (cs.cal_fail ? " (cal_fail)" : "") << "\n";
            failed.push_back(n);
            continue;
        }
        if (n == 28) cold28 = cs.lock_us;
        LockPoint lp;
        StepCheck ck;
        double e = 0;
        long ff = 0, st = 0;
        try {
            lp = lock_point(loop, n);
            ck = step_check(loop, lp);
            std::vector<double> errs = {mon_freq_err_pct(loop, n)};
            for (double rel : kMonOpenRel) errs.push_back(mon_open_err_pct(p, n, rel));
            e = worst_max(errs);
            ff = mon_false_flags(loop, 10000, kFalseFlagJitter, n);
            st = mon_stop_cycles(loop);
        } catch (const std::exception& x) {
            throw std::runtime_error("figures at N = " + std::to_string(n) + ", band " +
                                     std::to_string(loop.out().band) + ", vctrl " +
                                     std::to_string(loop.vctrl()) + " V: " + x.what());
        }
        if (st < 0) {
            std::cerr << "balro_model: figures: no dead_ref within " << kStopBudget
                      << " fb cycles at N = " << n << "\n";
            fault = true;
        }
        bw.push_back(lp.lin.f3db);
        pk.push_back(lp.lin.peaking_db);
        err.push_back(e);
        chk_bw.push_back(ck.bw_diff_pct);
        chk_pk.push_back(ck.peak_diff_db);
        chk_f.push_back(ck.f3db);
        vl.push_back(lp.vctrl);
        stops.push_back(st < 0 ? kStopBudget + 1 : st);
        falses.push_back(ff);
        print("lock_vctrl_v" + nn(n), lp.vctrl);
        print("band" + nn(n), lp.band);
        print("trim" + nn(n), lp.trim);
        print("kvco" + nn(n) + "_ghz_per_v", lp.gain.kvco * 1e-9);
        print("icp" + nn(n) + "_ua", lp.gain.icp * 1e6);
        print("bw" + nn(n) + "_mhz", lp.lin.f3db * 1e-6);
        print("peaking" + nn(n) + "_db", lp.lin.peaking_db);
        print("pm" + nn(n) + "_deg", lp.lin.pm_deg);
        print("check_bw" + nn(n) + "_mhz", ck.f3db * 1e-6);
        print("check_peaking" + nn(n) + "_db", ck.peaking_db);
        print("cold_lock" + nn(n) + "_us", cs.lock_us);
        print("cal_fail" + nn(n), loop.out().cal_fail);
        cal_fails += loop.out().cal_fail;
        cold.push_back(cs.lock_us);
        print("mon_freq_err" + nn(n) + "_pct", e);
    }
    // 1% errors, both signs, begun at offsets spread over a 256-cycle window, N = 16 and 28
    std::vector<double> ferr;
    for (unsigned n : {16u, 28u}) {
        for (long off = 0; off < 256; off += 23) {
            for (double rel : {+0.01, -0.01}) {
                const long c = mon_ferr_latency(p, n, off, rel);
                if (c < 0) {
                    std::cerr << "balro_model: figures: no frequency flag within " << kFerrBudget
                              << " cycles (N = " << n << ", offset " << off << ", error "
                              << rel * 100 << "%)\n";
                    fault = true;
                }
                ferr.push_back(c < 0 ? kFerrBudget + 1 : c);
            }
        }
    }
    if (!failed.empty()) {
        std::cerr << "balro_model: figures: the loop did not lock at " << failed.size()
                  << " of 13 N; no figure over N is printed\n";
        return 1;
    }
    // what the check compares: the event model's -3 dB frequency and peaking, read from its
    // own response to a reference phase step (bench.h, step_check), against the linearised
    // loop's at the same lock point; printed as the worst difference over N
    print("bw_min_mhz", worst_min(bw) * 1e-6);
    print("bw_max_mhz", worst_max(bw) * 1e-6);
    print("peaking_db", worst_max(pk));
    print("check_bw_diff_pct", worst_signed(chk_bw));
    print("check_peak_diff_db", worst_signed(chk_pk));
    print("check_bw_min_mhz", worst_min(chk_f) * 1e-6);
    print("check_bw_max_mhz", worst_max(chk_f) * 1e-6);
    print("lock_vctrl_min_v", worst_min(vl));
    print("lock_vctrl_max_v", worst_max(vl));
    long outside = 0;  // R7: the lock point inside the span the trim measured, vlo..vhi
    for (double v : vl) outside += (v < p.vlo_v || v > p.vhi_v);
    print("lock_vctrl_outside_count", outside);
    print("cold_lock_us", cold28);
    print("cold_lock_max_us", worst_max(cold));
    print("cal_fail_count", cal_fails);
    print("mon_freq_err_pct", worst_max(err));
    print("mon_stop_cycles", worst_max(std::vector<double>(stops.begin(), stops.end())));
    print("mon_ferr_cycles", worst_max(ferr));
    double sum = 0;
    for (long f : falses) sum += f;
    print("mon_false_flags", sum);
    const double fs = force_settle(p);
    print("force_settle_model_ns", fs * 1e9);
    print("check_force_settle_pct", 100 * (fs - p.force_settle_s) / p.force_settle_s);
    print("area_est_um2", p.area_est_um2);
    return fault ? 1 : 0;
}

// params: a whole parameter file (every key, all 16 bands) read and summed up
int cmd_params(int argc, char** argv) {
    const Opts o(argc, argv, {"params"}, {});
    const Params p = load_params(o.v.at("params"));
    require_all_bands(p);
    print("params_bands", static_cast<double>(p.ring_f.size()));
    print("params_ring_points", static_cast<double>(p.ring_vpts.size()));
    print("params_trims", static_cast<double>(p.icp_up.size()));
    print("params_pump_points", static_cast<double>(p.pump_vpts.size()));
    print("ring_band0_top_ghz", p.ring_f.at(0).back() * 1e-9);
    print("ring_band15_bottom_ghz", p.ring_f.at(15).front() * 1e-9);
    print("rp_ohm", p.rp_ohm);
    print("ring_cin_ff", p.ring_cin_f * 1e15);
    print("pfd_reset_ps", p.pfd_reset_s * 1e12);
    print("div_delay_ps", p.div_delay_s * 1e12);
    print("force_settle_ns", p.force_settle_s * 1e9);
    print("leak_na", p.leak_a * 1e9);
    return 0;
}

// ramp: calibrated at each temperature end, the ring's table ramped to the other end and back
int cmd_ramp(int argc, char** argv) {
    const Opts o(argc, argv, {"params"}, {"rate-c-per-ms"});
    const Params p = load_params(o.v.at("params"));
    const double rate = o.v.count("rate-c-per-ms") ? o.num("rate-c-per-ms") * 1e3 : 10e3;
    long lol_legs = 0, no_lock = 0;
    std::vector<double> vmin, vmax, pe, bw_far, pk_far;
    for (bool from_alt : {false, true}) {
        const std::string end = from_alt ? "_alt" : "_own";
        for (unsigned n : {16u, 22u, 28u}) {
            const RampRun r = temperature_ramp(p, n, from_alt, rate);
            const std::string k = nn(n) + end;
            print("ramp" + k + "_band", r.band);
            print("ramp" + k + "_trim", r.trim);
            if (!r.locked) {
                std::cerr << "balro_model: ramp: no lock at N = " << n << " from the "
                          << (from_alt ? "other" : "corner's") << " temperature end\n";
                ++no_lock;
                continue;
            }
            print("ramp" + k + "_lol_cycles", r.lol_cycles);
            print("ramp" + k + "_unlocked_cycles", r.unlocked_cycles);
            print("ramp" + k + "_vctrl_min_v", r.vctrl_min);
            print("ramp" + k + "_vctrl_max_v", r.vctrl_max);
            print("ramp" + k + "_pe_max_ps", r.pe_max * 1e12);
            print("ramp" + k + "_far_vctrl_v", r.vctrl_far);
            print("ramp" + k + "_far_bw_mhz", r.bw_far * 1e-6);
            print("ramp" + k + "_far_peaking_db", r.peaking_far);
            bw_far.push_back(r.bw_far);
            pk_far.push_back(r.peaking_far);
            lol_legs += r.lol_cycles > 0;
            vmin.push_back(r.vctrl_min);
            vmax.push_back(r.vctrl_max);
            pe.push_back(r.pe_max);
        }
    }
    print("ramp_rate_c_per_ms", rate * 1e-3);
    print("ramp_temps_c", p.temp);
    print("ramp_alt_temp_c", p.ring_alt_temp);
    print("ramp_no_lock_runs", no_lock);  // cold starts that did not lock: no ramp
    if (vmin.empty()) return 1;
    print("ramp_lol_runs", lol_legs);
    print("ramp_vctrl_min_v", worst_min(vmin));
    print("ramp_vctrl_max_v", worst_max(vmax));
    print("ramp_pe_max_ps", worst_max(pe) * 1e12);
    print("ramp_far_bw_min_mhz", worst_min(bw_far) * 1e-6);
    print("ramp_far_bw_max_mhz", worst_max(bw_far) * 1e-6);
    print("ramp_far_peaking_db", worst_max(pk_far));
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc < 2) throw Usage("no command");
        const std::string cmd = argv[1];
        if (cmd == "step") return cmd_step(argc, argv);
        if (cmd == "figures") return cmd_figures(argc, argv);
        if (cmd == "params") return cmd_params(argc, argv);
        if (cmd == "calibrate") return cmd_calibrate(argc, argv);
        if (cmd == "ramp") return cmd_ramp(argc, argv);
        throw Usage("unknown command '" + cmd + "'");
    } catch (const Usage& e) {
        std::cerr << "balro_model: " << e.what() << "\n" << kUsage;
        return 2;
    } catch (const std::exception& e) {
        std::cerr << "balro_model: " << e.what() << "\n";
        return 1;
    }
}
