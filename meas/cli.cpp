// cli.cpp: subcommands of balro_meas. Each reads one ngspice wrdata file (written after
// `set wr_singlescale` and `set wr_vecnames`), or for fit2 and petab a plain table, picks its columns by
// name and prints its figures as `name = value` lines, in the unit named by the suffix. Any
// fault (file, column, number, rows, time order, no edges, too few cycles, a window outside the
// data, too few distinct points) prints a message on stderr and exits non-zero, and then no
// figure of that subcommand is printed.
#include "cli.h"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>

#include "edges.h"
#include "figures.h"
#include "gray.h"
#include "wave.h"

namespace meas {

namespace {

const char* kUsage =
    "usage: balro_meas SUBCOMMAND --option value ...\n"
    "  edges --file F --col COL --vth V [--hyst H] [--from T0] [--to T1] [--out FILE]\n"
    "        rising and falling crossings of COL through V (linear interpolation);\n"
    "        prints rising_edges, falling_edges; --out writes `t_ns dir` rows (dir rise|fall)\n"
    "  pe    --file F --ref COL --fb COL --vth V [--last 8] [--settled PS] [--hyst H]\n"
    "        [--out FILE]\n"
    "        phase error t_fb - t_ref per rising reference edge (nearest rising fb edge);\n"
    "        prints first_pe_ps lock_pe_ps settled_pe_ps settle_ns peak_pe_ps cycles\n"
    "        ref_skipped settled_mean_ps; --out writes `t_ref_ns pe_ps` rows. Settling and peak\n"
    "        are taken against the mean of the last 8 comparisons, or against --settled (ps,\n"
    "        e.g. the detector's measured zero) when given\n"
    "  petab --table F [--last 8] [--settled PS]\n"
    "        the figures of pe from a `t_ref_ns pe_ps` table (pe --out, the model's step)\n"
    "  mean  --file F --col COL --from T0 --to T1\n"
    "        mean of COL over the window (trapezoidal rule); prints mean\n"
    "  pelist --file F --ref COL --fb COL --vth V [--hyst H] [--out FILE]\n"
    "        the same pairing as pe for a run too short to settle (2 comparisons or more);\n"
    "        prints first_pe_ps last_pe_ps cycles ref_skipped\n"
    "  at    --file F --col COL --t T\n"
    "        COL at time T by linear interpolation (T inside the data); prints value\n"
    "  spur  --file F --out COL --vth V --fref HZ --from T0 --to T1 [--hyst H]\n"
    "        reference spur from the output's edge phase over whole reference periods\n"
    "        (at least 16) in the window; prints spur_dbc f0_ghz spur_periods spur_edges\n"
    "  power --file F --i COL --vdd V --from T0 --to T1 [--sign -1|+1]\n"
    "        vdd * mean(sign * i) by the trapezoidal rule; --sign defaults to -1, because\n"
    "        ngspice gives a voltage source's current negative while it delivers power;\n"
    "        a result that is not positive is an error; prints power_mw\n"
    "  freq  --file F --col COL --vth V --from T0 --to T1 [--hyst H]\n"
    "        mean frequency of the rising edges in the window; prints freq_ghz edges\n"
    "  count --file F --clk COL --gate COL --vth V [--from T0] [--to T1] [--hyst H]\n"
    "        rising clk edges t in each gate period g_k <= t < g_k+1, between consecutive\n"
    "        rising gate edges in the window (an edge at a gate edge counts in the period\n"
    "        that gate edge starts); needs at least 2 gate periods;\n"
    "        prints count_min count_max count_periods\n"
    "  fit2  --file F --x COL --y COL\n"
    "        least-squares y = c0 + c1*x + c2*x^2 over the rows of a plain table (a header\n"
    "        line of names, then rows of numbers, in any order; x need not be first nor\n"
    "        increasing); needs at least 3 distinct x; prints fit_c0 fit_c1 fit_c2 (%.10g,\n"
    "        units of y and x) fit_rms (rms residual, unit of y) fit_points\n"
    "  graycheck --file F --clk COL --pck COL --g G4,G3,G2,G1,G0 --qn Q4,Q3,Q2,Q1,Q0\n"
    "        --vdd V --from T0 --cycles C [--window 150e-12] [--near 25e-12] [--out FILE]\n"
    "        the reference domain's reading of the 5-bit Gray count: flops clocked at the\n"
    "        rising edges r_k of clk (the first C+2 at or after T0) give QN (inverted data),\n"
    "        read at r_k+1; decoded Gray -> binary, differenced mod 32 and compared with the\n"
    "        rising pck edges in [r_k-1, r_k); a cycle is an error when the difference is off\n"
    "        by more than 1, a QN level lies in 0.25..0.75 V/vdd, or the reading is not the\n"
    "        pck edges since T0 plus one offset (mod 32), edges in the last --window before\n"
    "        r_k optional; prints gray_errors gray_cycles gray_delta_errors gray_abs_errors\n"
    "        gray_unresolved gray_near_samples (samples within --near of a G transition)\n"
    "        gray_min_gap_ps gray_phase_bins (of 20, r_k's phase in its pck period)\n"
    "        gray_offset; --out writes one row a cycle\n"
    "Times in seconds, voltages in volts, frequencies in hertz. Columns by header name\n"
    "(case-insensitive); a bare node name x also matches v(x).\n";

struct Usage : MeasError {
    explicit Usage(const std::string& w) : MeasError(w) {}
};

class Opts {
public:
    Opts(const std::vector<std::string>& args, const std::set<std::string>& known) {
        for (std::size_t k = 1; k < args.size(); k += 2) {
            const std::string& key = args[k];
            if (key.size() < 3 || key.compare(0, 2, "--") != 0)
                throw Usage("expected an option --name, got '" + key + "'");
            const std::string name = key.substr(2);
            if (!known.count(name)) throw Usage("unknown option " + key + " for " + args[0]);
            if (k + 1 >= args.size()) throw Usage("option " + key + " needs a value");
            if (map_.count(name)) throw Usage("option " + key + " given twice");
            map_[name] = args[k + 1];
        }
    }
    bool has(const std::string& n) const { return map_.count(n) != 0; }
    std::string str(const std::string& n) const {
        auto it = map_.find(n);
        if (it == map_.end()) throw Usage("missing option --" + n);
        return it->second;
    }
    double num(const std::string& n) const { return parse(n, str(n)); }
    double num(const std::string& n, double dflt) const { return has(n) ? num(n) : dflt; }

private:
    static double parse(const std::string& n, const std::string& s) {
        char* end = nullptr;
        errno = 0;
        const double x = std::strtod(s.c_str(), &end);
        if (s.empty() || *end || errno == ERANGE || !std::isfinite(x))
            throw Usage("option --" + n + ": not a number: '" + s + "'");
        return x;
    }
    std::map<std::string, std::string> map_;
};

void print(std::ostream& out, const char* name, double v, const char* fmt = "%.7g") {
    char buf[64];
    std::snprintf(buf, sizeof buf, fmt, v);
    out << name << " = " << buf << "\n";
}

std::ofstream open_out(const std::string& path) {
    std::ofstream f(path);
    if (!f) throw MeasError(path + ": cannot write");
    return f;
}

void window(const Opts& o, const Wave& w, double& from, double& to) {
    from = o.num("from", w.time().front());
    to = o.num("to", w.time().back());
    if (!(to > from)) throw MeasError("window end --to must follow --from");
    if (from < w.time().front() || to > w.time().back())
        throw MeasError(w.path + ": window is not inside the data's time span");
}

int cmd_edges(const std::vector<std::string>& a, std::ostream& out) {
    Opts o(a, {"file", "col", "vth", "hyst", "from", "to", "out"});
    const Wave w = read_wrdata(o.str("file"));
    const auto& v = w.column(o.str("col"));
    double from, to;
    window(o, w, from, to);
    const Edges e = find_edges(w.time(), v, o.num("vth"), o.num("hyst", 0.0), from, to);
    if (e.rise.empty() && e.fall.empty())
        throw MeasError("edges: no crossing of " + o.str("col") + " through " + o.str("vth"));
    if (o.has("out")) {
        std::ofstream f = open_out(o.str("out"));
        f << "t_ns dir\n";
        std::size_t r = 0, q = 0;
        char buf[64];
        while (r < e.rise.size() || q < e.fall.size()) {
            const bool take_rise =
                q >= e.fall.size() || (r < e.rise.size() && e.rise[r] < e.fall[q]);
            const double x = take_rise ? e.rise[r++] : e.fall[q++];
            std::snprintf(buf, sizeof buf, "%.9g", x * 1e9);
            f << buf << (take_rise ? " rise\n" : " fall\n");
        }
    }
    print(out, "rising_edges", static_cast<double>(e.rise.size()));
    print(out, "falling_edges", static_cast<double>(e.fall.size()));
    return 0;
}

// The per-cycle table of pe and pelist: `t_ref_ns pe_ps` rows.
void write_pe_table(const std::string& path, const PhaseError& p) {
    std::ofstream f = open_out(path);
    f << "t_ref_ns pe_ps\n";
    char buf[96];
    for (std::size_t k = 0; k < p.pe.size(); ++k) {
        std::snprintf(buf, sizeof buf, "%.9g %.6g\n", p.t_ref[k] * 1e9, p.pe[k] * 1e12);
        f << buf;
    }
}

// The two columns of a phase comparison and their rising edges.
struct RefFb {
    Edges ref, fb;
};
RefFb ref_fb_edges(const Opts& o) {
    const Wave w = read_wrdata(o.str("file"));
    const auto& ref = w.column(o.str("ref"));
    const auto& fb = w.column(o.str("fb"));
    const double vth = o.num("vth"), hyst = o.num("hyst", 0.0);
    return {find_edges(w.time(), ref, vth, hyst), find_edges(w.time(), fb, vth, hyst)};
}

// --last and --settled of pe and petab
std::size_t last_opt(const Opts& o) {
    const double last_d = o.num("last", 8.0);
    if (last_d < 1 || last_d != std::floor(last_d) || last_d > 1e6)
        throw Usage("option --last must be a whole number of cycles, at least 1");
    return static_cast<std::size_t>(last_d);
}

void print_pe(std::ostream& out, const PhaseError& p) {
    print(out, "first_pe_ps", p.first_pe * 1e12);
    print(out, "lock_pe_ps", p.lock_pe * 1e12);
    print(out, "settled_pe_ps", p.settled_pe * 1e12);
    print(out, "settle_ns", p.settle * 1e9);
    print(out, "peak_pe_ps", p.peak_pe * 1e12);
    print(out, "cycles", static_cast<double>(p.pe.size()));
    print(out, "ref_skipped", static_cast<double>(p.ref_skipped));
    print(out, "settled_mean_ps", p.settled_mean * 1e12);
}

int cmd_pe(const std::vector<std::string>& a, std::ostream& out) {
    Opts o(a, {"file", "ref", "fb", "vth", "last", "settled", "hyst", "out"});
    const std::size_t last = last_opt(o);
    double settled = 0;
    if (o.has("settled")) settled = o.num("settled") * 1e-12;
    const RefFb e = ref_fb_edges(o);
    const PhaseError p =
        phase_error(e.ref.rise, e.fb.rise, last, o.has("settled") ? &settled : nullptr);
    if (o.has("out")) write_pe_table(o.str("out"), p);
    print_pe(out, p);
    return 0;
}

int cmd_petab(const std::vector<std::string>& a, std::ostream& out) {
    Opts o(a, {"table", "last", "settled"});
    const std::size_t last = last_opt(o);
    double settled = 0;
    if (o.has("settled")) settled = o.num("settled") * 1e-12;
    const Table t = read_table(o.str("table"));
    PhaseError p;
    for (double x : t.column("t_ref_ns")) p.t_ref.push_back(x * 1e-9);
    for (double x : t.column("pe_ps")) p.pe.push_back(x * 1e-12);
    settle_figures(p, last, o.has("settled") ? &settled : nullptr);
    print_pe(out, p);
    return 0;
}

int cmd_mean(const std::vector<std::string>& a, std::ostream& out) {
    Opts o(a, {"file", "col", "from", "to"});
    const Wave w = read_wrdata(o.str("file"));
    print(out, "mean", window_mean(w.time(), w.column(o.str("col")), o.num("from"), o.num("to"),
                                   "mean"), "%.9g");
    return 0;
}

int cmd_pelist(const std::vector<std::string>& a, std::ostream& out) {
    Opts o(a, {"file", "ref", "fb", "vth", "hyst", "out"});
    const RefFb e = ref_fb_edges(o);
    const PhaseError p = pair_edges(e.ref.rise, e.fb.rise);
    if (o.has("out")) write_pe_table(o.str("out"), p);
    print(out, "first_pe_ps", p.pe.front() * 1e12);
    print(out, "last_pe_ps", p.pe.back() * 1e12);
    print(out, "cycles", static_cast<double>(p.pe.size()));
    print(out, "ref_skipped", static_cast<double>(p.ref_skipped));
    return 0;
}

int cmd_at(const std::vector<std::string>& a, std::ostream& out) {
    Opts o(a, {"file", "col", "t"});
    const Wave w = read_wrdata(o.str("file"));
    print(out, "value", value_at(w.time(), w.column(o.str("col")), o.num("t")));
    return 0;
}

int cmd_spur(const std::vector<std::string>& a, std::ostream& out) {
    Opts o(a, {"file", "out", "vth", "fref", "from", "to", "hyst"});
    const Wave w = read_wrdata(o.str("file"));
    const auto& v = w.column(o.str("out"));
    const double from = o.num("from"), to = o.num("to");
    double f_, t_;
    window(o, w, f_, t_);
    const Edges e = find_edges(w.time(), v, o.num("vth"), o.num("hyst", 0.0));
    const Spur s = ref_spur(e.rise, o.num("fref"), from, to);
    print(out, "spur_dbc", s.dbc);
    print(out, "f0_ghz", s.f0 * 1e-9);
    print(out, "spur_periods", static_cast<double>(s.periods));
    print(out, "spur_edges", static_cast<double>(s.edges));
    return 0;
}

int cmd_power(const std::vector<std::string>& a, std::ostream& out) {
    Opts o(a, {"file", "i", "vdd", "from", "to", "sign"});
    const Wave w = read_wrdata(o.str("file"));
    const auto& i = w.column(o.str("i"));
    const double p = mean_power(w.time(), i, o.num("vdd"), o.num("sign", -1.0), o.num("from"),
                                o.num("to"));
    print(out, "power_mw", p * 1e3);
    return 0;
}

int cmd_freq(const std::vector<std::string>& a, std::ostream& out) {
    Opts o(a, {"file", "col", "vth", "from", "to", "hyst"});
    const Wave w = read_wrdata(o.str("file"));
    const auto& v = w.column(o.str("col"));
    o.num("from");  // both ends are required
    o.num("to");
    double from, to;
    window(o, w, from, to);
    const Edges e = find_edges(w.time(), v, o.num("vth"), o.num("hyst", 0.0), from, to);
    const double f = mean_frequency(e.rise);
    print(out, "freq_ghz", f * 1e-9);
    print(out, "edges", static_cast<double>(e.rise.size()));
    return 0;
}

int cmd_count(const std::vector<std::string>& a, std::ostream& out) {
    Opts o(a, {"file", "clk", "gate", "vth", "from", "to", "hyst"});
    const Wave w = read_wrdata(o.str("file"));
    const auto& clk = w.column(o.str("clk"));
    const auto& gate = w.column(o.str("gate"));
    const double vth = o.num("vth"), hyst = o.num("hyst", 0.0);
    double from, to;
    window(o, w, from, to);
    // clk edges over the whole file: only those inside a gate period (so inside the window)
    // are counted
    const Edges ec = find_edges(w.time(), clk, vth, hyst);
    const Edges eg = find_edges(w.time(), gate, vth, hyst, from, to);
    const CycleCount c = count_cycles(ec.rise, eg.rise);
    print(out, "count_min", static_cast<double>(c.min));
    print(out, "count_max", static_cast<double>(c.max));
    print(out, "count_periods", static_cast<double>(c.count.size()));
    return 0;
}

int cmd_fit2(const std::vector<std::string>& a, std::ostream& out) {
    Opts o(a, {"file", "x", "y"});
    const Table t = read_table(o.str("file"));
    const Quadratic q = fit_quadratic(t.column(o.str("x")), t.column(o.str("y")));
    print(out, "fit_c0", q.c0, "%.10g");
    print(out, "fit_c1", q.c1, "%.10g");
    print(out, "fit_c2", q.c2, "%.10g");
    print(out, "fit_rms", q.rms, "%.10g");
    print(out, "fit_points", static_cast<double>(q.points));
    return 0;
}

// comma-separated column names
std::vector<std::string> split_cols(const std::string& s) {
    std::vector<std::string> v;
    std::size_t a = 0;
    while (true) {
        const std::size_t b = s.find(',', a);
        v.push_back(s.substr(a, b == std::string::npos ? std::string::npos : b - a));
        if (b == std::string::npos) break;
        a = b + 1;
    }
    return v;
}

int cmd_graycheck(const std::vector<std::string>& a, std::ostream& out) {
    Opts o(a, {"file", "clk", "pck", "g", "qn", "vdd", "from", "cycles", "window", "near", "out"});
    const Wave w = read_wrdata(o.str("file"));
    const std::vector<std::string> gn = split_cols(o.str("g")), qn = split_cols(o.str("qn"));
    if (gn.size() != kGrayBits || qn.size() != kGrayBits)
        throw Usage("--g and --qn each name 5 columns, bit 4 first");
    const double vdd = o.num("vdd"), vth = vdd / 2, from = o.num("from");
    const double cyc_d = o.num("cycles");
    if (cyc_d < 1 || cyc_d != std::floor(cyc_d) || cyc_d > 1e6)
        throw Usage("option --cycles must be a whole number, at least 1");
    const std::size_t cycles = static_cast<std::size_t>(cyc_d);
    const Edges ec = find_edges(w.time(), w.column(o.str("clk")), vth, 0.0, from);
    if (ec.rise.size() < cycles + 2)
        throw MeasError("graycheck: fewer than cycles + 2 rising clk edges after --from");
    const std::vector<double> r(ec.rise.begin(), ec.rise.begin() + cycles + 2);
    std::vector<std::array<double, kGrayBits>> lv(cycles + 1);
    for (int b = 0; b < kGrayBits; ++b) {
        const auto& q = w.column(qn[b]);
        for (std::size_t k = 0; k <= cycles; ++k) lv[k][b] = vdd - value_at(w.time(), q, r[k + 1]);
    }
    const Edges ep = find_edges(w.time(), w.column(o.str("pck")), vth);
    std::vector<double> moves;
    for (int b = 0; b < kGrayBits; ++b) {
        const Edges eg = find_edges(w.time(), w.column(gn[b]), vth);
        moves.insert(moves.end(), eg.rise.begin(), eg.rise.end());
        moves.insert(moves.end(), eg.fall.begin(), eg.fall.end());
    }
    const GrayCheck c = gray_check(r, lv, vdd, ep.rise, moves, from, o.num("window", 150e-12),
                                   o.num("near", 25e-12));
    if (o.has("out")) {
        std::ofstream f = open_out(o.str("out"));
        f << "k t_ns code bin pulses delta lo hi unresolved delta_bad abs_bad gap_ps phase_bin\n";
        char buf[160];
        for (std::size_t k = 0; k < c.rows.size(); ++k) {
            const GrayCycle& y = c.rows[k];
            std::snprintf(buf, sizeof buf, "%zu %.6f %d %d %d %d %d %d %d %d %d %.2f %d\n", k,
                          y.t * 1e9, y.code, y.bin, y.pulses, y.delta, y.lo, y.hi,
                          y.unresolved ? 1 : 0, y.delta_bad ? 1 : 0, y.abs_bad ? 1 : 0,
                          y.gap * 1e12, y.phase_bin);
            f << buf;
        }
    }
    print(out, "gray_errors", static_cast<double>(c.errors));
    print(out, "gray_cycles", static_cast<double>(c.cycles));
    print(out, "gray_delta_errors", static_cast<double>(c.delta_errors));
    print(out, "gray_abs_errors", static_cast<double>(c.abs_errors));
    print(out, "gray_unresolved", static_cast<double>(c.unresolved));
    print(out, "gray_near_samples", static_cast<double>(c.near_samples));
    print(out, "gray_min_gap_ps", c.min_gap * 1e12, "%.4g");
    print(out, "gray_phase_bins", static_cast<double>(c.phase_bins));
    print(out, "gray_offset", static_cast<double>(c.offset));
    return 0;
}

}  // namespace

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    if (args.empty() || args[0] == "--help" || args[0] == "-h" || args[0] == "help") {
        (args.empty() ? err : out) << kUsage;
        return args.empty() ? 2 : 0;
    }
    const std::string& cmd = args[0];
    try {
        if (cmd == "edges") return cmd_edges(args, out);
        if (cmd == "pe") return cmd_pe(args, out);
        if (cmd == "pelist") return cmd_pelist(args, out);
        if (cmd == "petab") return cmd_petab(args, out);
        if (cmd == "mean") return cmd_mean(args, out);
        if (cmd == "at") return cmd_at(args, out);
        if (cmd == "spur") return cmd_spur(args, out);
        if (cmd == "power") return cmd_power(args, out);
        if (cmd == "freq") return cmd_freq(args, out);
        if (cmd == "count") return cmd_count(args, out);
        if (cmd == "fit2") return cmd_fit2(args, out);
        if (cmd == "graycheck") return cmd_graycheck(args, out);
        err << "balro_meas: unknown subcommand '" << cmd << "'\n" << kUsage;
        return 2;
    } catch (const Usage& e) {
        err << "balro_meas " << cmd << ": " << e.what() << "\n" << kUsage;
        return 2;
    } catch (const std::exception& e) {
        err << "balro_meas: " << e.what() << "\n";
        return 1;
    }
}

}  // namespace meas
