// tuning_plot.cpp: balro_tuning_plot, the ring VCO's tuning curves as a PNG.
// Reads the log of the tuning bench (bench/tuning.sp: lines `f_bB_kK_ghz = F`, the frequency
// of band B at vctrl = (0.28 + 0.05*K)*vdd, and `tune_vdd_v = V`, the supply it ran at) and
// draws two panels over vctrl/vdd: f(vctrl) for every band found, and the local gain
// Kvco = df/dvctrl between adjacent points (GHz/V, at their midpoints). It prints, for every
// band drawn, `band B: f F0..F8 GHz, kvco_cal min KMIN max KMAX GHz/V` where kvco_cal is the
// local gain of the six steps between points 1 and 7 (0.33..0.63 vdd, which cover the
// calibration span vlo..vhi = 0.36..0.60 vdd); a band without those points prints no kvco_cal.
//   balro_tuning_plot --log RUN.LOG --out FILE.png --title TEXT [--bands 0,1,15]
// The title names the run that made the log (the generator names the run it plots).
// Exit 1 on a missing or garbled log (no point, a value that is not a number, a band with fewer
// than two points or a gap, no supply), 2 on usage.
#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "plot.h"

namespace {

constexpr double kWindowLow = 0.28;   // vctrl/vdd at point K = 0 (the pump's window bottom)
constexpr double kWindowStep = 0.05;  // vctrl/vdd between points
// midpoints of the steps between points 1 and 7 (0.33..0.63 vdd, covering vlo..vhi)
constexpr double kCalLow = 0.35, kCalHigh = 0.61;

struct Curves {
    double vdd = NAN;
    std::map<int, std::map<int, double>> f;  // band -> point -> GHz
};

double number(const std::string& s, const std::string& where) {
    char* end = nullptr;
    const double x = std::strtod(s.c_str(), &end);
    if (s.empty() || *end != '\0' || !std::isfinite(x))
        throw std::runtime_error(where + ": '" + s + "' is not a number");
    return x;
}

Curves read_log(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    const std::regex point(R"(^f_b(\d+)_k(\d+)_ghz\s*=\s*(\S+)\s*$)");
    const std::regex supply(R"(^tune_vdd_v\s*=\s*(\S+)\s*$)");
    Curves c;
    std::string line;
    int no = 0;
    while (std::getline(in, line)) {
        ++no;
        std::smatch m;
        const std::string where = path + ":" + std::to_string(no);
        if (std::regex_match(line, m, point)) {
            const double f = number(m[3], where);
            if (f <= 0) throw std::runtime_error(where + ": frequency " + m[3].str() + " is not positive");
            c.f[std::stoi(m[1])][std::stoi(m[2])] = f;
        } else if (std::regex_match(line, m, supply)) {
            c.vdd = number(m[1], where);
        }
    }
    if (c.f.empty()) throw std::runtime_error(path + ": no f_bB_kK_ghz line");
    if (!(c.vdd > 0)) throw std::runtime_error(path + ": no tune_vdd_v line");
    for (const auto& [band, pts] : c.f) {
        if (pts.size() < 2)
            throw std::runtime_error(path + ": band " + std::to_string(band) + " has fewer than two points");
        int expect = pts.begin()->first;
        for (const auto& [k, f] : pts) {
            (void)f;
            if (k != expect++)
                throw std::runtime_error(path + ": band " + std::to_string(band) + " has a gap before point " +
                                         std::to_string(k));
        }
    }
    return c;
}

std::set<int> parse_bands(const std::string& s) {
    std::set<int> out;
    std::stringstream ss(s);
    for (std::string w; std::getline(ss, w, ',');) out.insert(static_cast<int>(number(w, "--bands")));
    return out;
}

}  // namespace

int main(int argc, char** argv) {
    std::string log, out, title;
    std::set<int> bands;
    try {
        for (int i = 1; i < argc; ++i) {
            const std::string a = argv[i];
            if (i + 1 >= argc) throw std::invalid_argument("option " + a + " needs a value");
            const std::string v = argv[++i];
            if (a == "--log") log = v;
            else if (a == "--out") out = v;
            else if (a == "--title") title = v;
            else if (a == "--bands") bands = parse_bands(v);
            else throw std::invalid_argument("unknown option " + a);
        }
        if (log.empty() || out.empty() || title.empty())
            throw std::invalid_argument("needs --log, --out and --title");
    } catch (const std::exception& e) {
        std::cerr << "balro_tuning_plot: " << e.what() << "\n"
                  << "usage: balro_tuning_plot --log RUN.LOG --out FILE.png --title TEXT [--bands 0,1,15]\n";
        return 2;
    }
    try {
        const Curves c = read_log(log);
        balro::Figure fig;
        fig.title = title;
        fig.xlabel = "vctrl / vdd (pump window 0.28 .. 0.68)";
        fig.width = 900;
        fig.panel_height = 260;
        balro::Panel pf{"f (GHz)", {}}, pk{"local Kvco (GHz/V)", {}};
        for (const auto& [band, pts] : c.f) {
            if (!bands.empty() && !bands.count(band)) continue;
            balro::Series sf, sk;
            sf.name = "b" + std::to_string(band);  // the legend once, in the f panel
            double xprev = NAN, fprev = NAN;
            for (const auto& [k, f] : pts) {
                const double x = kWindowLow + kWindowStep * k;
                sf.x.push_back(x);
                sf.y.push_back(f);
                if (std::isfinite(fprev)) {
                    // Kvco = df / dvctrl, vctrl = x * vdd
                    sk.x.push_back((x + xprev) / 2);
                    sk.y.push_back((f - fprev) / ((x - xprev) * c.vdd));
                }
                xprev = x;
                fprev = f;
            }
            std::cout << "band " << band << ": f " << sf.y.front() << ".." << sf.y.back() << " GHz";
            double kmin = INFINITY, kmax = -INFINITY;
            for (std::size_t i = 0; i < sk.x.size(); ++i) {
                if (sk.x[i] < kCalLow || sk.x[i] > kCalHigh) continue;
                kmin = std::min(kmin, sk.y[i]);
                kmax = std::max(kmax, sk.y[i]);
            }
            if (std::isfinite(kmin)) std::cout << ", kvco_cal min " << kmin << " max " << kmax << " GHz/V";
            std::cout << "\n";
            pf.series.push_back(sf);
            pk.series.push_back(sk);
        }
        if (pf.series.empty()) throw std::runtime_error(log + ": none of the bands asked for is in the log");
        // an unnamed one-point series at 0 GHz/V, so that the gain's axis starts at zero and a
        // flat foot reads as one
        pk.series.push_back({"", {kWindowLow}, {0.0}});
        // room for one legend line a band
        fig.panel_height = std::max(260, 20 * static_cast<int>(pf.series.size()) + 30);
        fig.panels = {pf, pk};
        balro::write_png(out, fig);
    } catch (const std::exception& e) {
        std::cerr << "balro_tuning_plot: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
