// noise.cpp: phase noise by source and the integrated jitter (see noise.h for the equations).
#include "noise.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace balro {

namespace {

constexpr double kPi = 3.14159265358979323846;

// the parts of one device's noise that ngspice lists after its total (BSIM-CMG's generators
// and the common resistor parts); a name ending in one of them, whose stem is a vector too,
// is a part, not a device
const std::set<std::string> kParts = {"1overf", "corl", "id", "igb", "igbd", "igbs", "igd",
                                      "igs", "rd", "rg", "rs", "thermal", "shot"};

double to_number(const std::string& s, const std::string& name, int line) {
    errno = 0;
    char* end = nullptr;
    const double x = std::strtod(s.c_str(), &end);
    if (s.empty() || end != s.c_str() + s.size() || errno == ERANGE || !std::isfinite(x)) {
        std::ostringstream m;
        m << name << ":" << line << ": '" << s << "' is not a finite number";
        throw NoiseError(m.str());
    }
    return x;
}

// the text after the first ':' without surrounding blanks
std::string after_colon(const std::string& line) {
    std::istringstream ls(line.substr(line.find(':') + 1));
    std::string w, extra;
    ls >> w;
    if (ls >> extra) return line;  // more than one word: not a count
    return w;
}

}  // namespace

NoiseRun parse_noise_raw(const std::string& text, const std::string& name) {
    std::istringstream in(text);
    std::string line;
    int no = 0;
    long nvar = -1, npts = -1;
    std::vector<std::string> vars;
    bool values = false;
    std::vector<double> data;
    while (std::getline(in, line)) {
        ++no;
        if (!values) {
            if (line.rfind("No. Variables:", 0) == 0) {
                nvar = static_cast<long>(to_number(after_colon(line), name, no));
            } else if (line.rfind("No. Points:", 0) == 0) {
                npts = static_cast<long>(to_number(after_colon(line), name, no));
            } else if (line.rfind("Flags:", 0) == 0) {
                if (line.find("complex") != std::string::npos)
                    throw NoiseError(name + ": a complex plot (not a noise spectrum)");
            } else if (line.rfind("Variables:", 0) == 0) {
                if (nvar <= 0) throw NoiseError(name + ": Variables before a valid 'No. Variables'");
                for (long k = 0; k < nvar; ++k) {
                    if (!std::getline(in, line)) throw NoiseError(name + ": variable list cut short");
                    ++no;
                    std::istringstream ls(line);
                    std::string idx, vname;
                    if (!(ls >> idx >> vname) || to_number(idx, name, no) != k)
                        throw NoiseError(name + ":" + std::to_string(no) + ": bad variable line");
                    vars.push_back(vname);
                }
            } else if (line.rfind("Values:", 0) == 0) {
                values = true;
            } else if (line.rfind("Binary:", 0) == 0) {
                throw NoiseError(name + ": a binary raw file (write it with filetype=ascii)");
            }
            continue;
        }
        std::istringstream ls(line);
        std::string w;
        while (ls >> w) data.push_back(to_number(w, name, no));
    }
    if (!values) throw NoiseError(name + ": no 'Values:' section");
    if (nvar <= 0 || npts <= 0 || static_cast<long>(vars.size()) != nvar)
        throw NoiseError(name + ": header lacks the variable or point count");
    // each point: its index, then nvar values
    if (static_cast<long>(data.size()) != npts * (nvar + 1)) {
        std::ostringstream m;
        m << name << ": " << data.size() << " numbers for " << npts << " points of " << nvar
          << " variables";
        throw NoiseError(m.str());
    }
    if (vars[0] != "frequency") throw NoiseError(name + ": first vector is not 'frequency'");
    std::map<std::string, std::vector<double>> col;  // first vector of each name
    for (long v = 0; v < nvar; ++v) {
        if (col.count(vars[v])) continue;  // ngspice lists some parts twice (id)
        std::vector<double> c;
        for (long p = 0; p < npts; ++p) {
            if (data[p * (nvar + 1)] != p) throw NoiseError(name + ": point index out of order");
            c.push_back(data[p * (nvar + 1) + 1 + v]);
        }
        col[vars[v]] = c;
    }
    NoiseRun r;
    r.source = name;
    r.f = col["frequency"];
    for (std::size_t k = 1; k < r.f.size(); ++k)
        if (!(r.f[k] > r.f[k - 1] && r.f[0] > 0))
            throw NoiseError(name + ": frequency not positive and increasing");
    const std::string pre = "onoise_";
    for (const auto& [vname, c] : col) {
        if (vname.rfind(pre, 0) != 0) continue;
        const std::string dev = vname.substr(pre.size());
        if (dev.find('.') == std::string::npos) continue;  // onoise_spectrum
        const auto us = dev.rfind('_');
        if (us != std::string::npos && kParts.count(dev.substr(us + 1)) &&
            col.count(pre + dev.substr(0, us)))
            continue;  // a part of a device listed by itself
        for (double v : c)
            if (v < 0) throw NoiseError(name + ": negative density in " + vname);
        r.total[dev] = c;
        const auto it = col.find(vname + "_1overf");
        r.flicker[dev] = (it != col.end()) ? it->second : std::vector<double>(c.size(), 0.0);
        for (std::size_t k = 0; k < c.size(); ++k)
            if (r.flicker[dev][k] > c[k] * (1 + 1e-9))
                throw NoiseError(name + ": flicker above the total in " + vname);
    }
    if (r.total.empty()) throw NoiseError(name + ": no device noise vector (onoise_<device>)");
    return r;
}

NoiseRun read_noise_raw(const std::string& path) {
    std::ifstream f(path);
    if (!f) throw NoiseError(path + ": cannot open");
    std::ostringstream s;
    s << f.rdbuf();
    return parse_noise_raw(s.str(), path);
}

std::string device_group(const std::string& dev) {
    const auto a = dev.find('.');
    if (a == std::string::npos) throw NoiseError("device '" + dev + "' has no instance path");
    const auto b = dev.find('.', a + 1);
    if (b == std::string::npos) return "";  // a top-level device
    return dev.substr(a + 1, b - a - 1);
}

double power_at(const std::vector<double>& f, const std::vector<double>& d, double fq, Kind kind) {
    if (f.size() != d.size() || f.size() < 2) throw NoiseError("power_at: bad table");
    if (!(fq > 0)) throw NoiseError("power_at: frequency not positive");
    auto pw = [&](std::size_t k) { return d[k] * d[k]; };
    if (fq <= f.front()) return kind == Kind::flicker ? pw(0) * f.front() / fq : pw(0);
    if (fq >= f.back()) return kind == Kind::flicker ? pw(f.size() - 1) * f.back() / fq : pw(f.size() - 1);
    const std::size_t k = std::upper_bound(f.begin(), f.end(), fq) - f.begin();
    const double p0 = pw(k - 1), p1 = pw(k);
    const double u = std::log(fq / f[k - 1]) / std::log(f[k] / f[k - 1]);
    if (p0 > 0 && p1 > 0) return std::exp(std::log(p0) + u * (std::log(p1) - std::log(p0)));
    return p0 + u * (p1 - p0);
}

RingNoise build_ring_noise(const std::vector<IsfPoint>& isf, const std::vector<NoiseRun>& runs,
                           const std::map<std::string, GroupSpec>& groups, int stages,
                           double f_white) {
    if (isf.size() != runs.size())
        throw NoiseError("ring noise: " + std::to_string(isf.size()) + " ISF points but " +
                         std::to_string(runs.size()) + " .noise runs");
    if (isf.size() < 2) throw NoiseError("ring noise: fewer than 2 bias points");
    if (stages < 1) throw NoiseError("ring noise: stages < 1");
    RingNoise rn;
    rn.stages = stages;
    rn.f = runs[0].f;
    for (const IsfPoint& p : isf) {
        rn.x.push_back(p.x);
        rn.sens.push_back(p.sens);
    }
    // every run must list the same devices on the same grid
    for (const NoiseRun& r : runs) {
        if (r.f != rn.f) throw NoiseError(r.source + ": frequency grid differs from the first run's");
        if (r.total.size() != runs[0].total.size())
            throw NoiseError(r.source + ": device list differs from the first run's");
        for (const auto& kv : runs[0].total)
            if (!r.total.count(kv.first)) throw NoiseError(r.source + ": lacks device " + kv.first);
    }
    if (!(f_white >= rn.f.front() && f_white <= rn.f.back()))
        throw NoiseError("ring noise: f_white outside the .noise grid");
    std::map<std::string, std::size_t> at;  // share -> index in rn.groups
    for (const auto& kv : runs[0].total) {
        const std::string& dev = kv.first;
        const std::string inst = device_group(dev);
        const auto g = groups.find(inst);
        if (g == groups.end())
            throw NoiseError("ring noise: device " + dev + " of instance '" + inst +
                             "' belongs to no source");
        if (!at.count(g->second.share)) {
            at[g->second.share] = rn.groups.size();
            RingGroup rg;
            rg.name = g->second.share;
            rg.shared = g->second.shared;
            rn.groups.push_back(rg);
        }
        RingGroup& rg = rn.groups[at[g->second.share]];
        if (rg.shared != g->second.shared)
            throw NoiseError("ring noise: share '" + rg.name + "' both shared and not");
        std::vector<double> sw;
        std::vector<std::vector<double>> fl;
        for (const NoiseRun& r : runs) {
            const double tot = power_at(r.f, r.total.at(dev), f_white, Kind::white);
            const double flk = power_at(r.f, r.flicker.at(dev), f_white, Kind::white);
            sw.push_back(std::max(tot - flk, 0.0));
            fl.push_back(r.flicker.at(dev));
        }
        rg.sw.push_back(sw);
        rg.fl.push_back(fl);
    }
    return rn;
}

std::vector<RejectedPoint> reject_noise_spikes(const std::vector<double>& x,
                                               std::vector<NoiseRun>& runs, double f_white,
                                               double factor) {
    const std::size_t np = runs.size();
    if (x.size() != np) throw NoiseError("spike guard: phases and runs differ in number");
    if (np < 5) throw NoiseError("spike guard: fewer than 5 bias points");
    if (!(factor > 1)) throw NoiseError("spike guard: factor must be above 1");
    // the runs in order of phase; the first and last are neighbours (one cycle)
    std::vector<std::size_t> ord(np);
    for (std::size_t k = 0; k < np; ++k) ord[k] = k;
    std::sort(ord.begin(), ord.end(), [&](std::size_t a, std::size_t b) { return x[a] < x[b]; });
    for (std::size_t k = 1; k < np; ++k)
        if (!(x[ord[k]] > x[ord[k - 1]])) throw NoiseError("spike guard: two points at one phase");
    for (const NoiseRun& r : runs) {
        if (r.f != runs[0].f) throw NoiseError(r.source + ": frequency grid differs from the first run's");
        for (const auto& kv : runs[0].total)
            if (!r.total.count(kv.first)) throw NoiseError(r.source + ": lacks device " + kv.first);
    }
    std::vector<RejectedPoint> out;
    for (const auto& kv : runs[0].total) {
        const std::string& dev = kv.first;
        std::vector<double> p(np);  // by position in phase order
        for (std::size_t k = 0; k < np; ++k)
            p[k] = power_at(runs[ord[k]].f, runs[ord[k]].total.at(dev), f_white, Kind::white);
        std::vector<std::size_t> bad;
        std::vector<double> ratio;
        for (std::size_t k = 0; k < np; ++k) {
            // every point within two each side: a point between two nulls of a transfer (seen
            // for the bias devices, docs/notes/jitter-rd-noise-spike.md) is not a spike
            const double nb = std::max({p[(k + np - 2) % np], p[(k + np - 1) % np],
                                        p[(k + 1) % np], p[(k + 2) % np]});
            if (p[k] > 0 && p[k] > factor * nb) {
                bad.push_back(k);
                ratio.push_back(nb > 0 ? p[k] / nb : INFINITY);
            }
        }
        // replacements from the unmodified neighbours, written after all are found
        std::vector<std::vector<double>> tot(bad.size()), fl(bad.size());
        for (std::size_t b = 0; b < bad.size(); ++b) {
            const NoiseRun& lo = runs[ord[(bad[b] + np - 1) % np]];
            const NoiseRun& hi = runs[ord[(bad[b] + 1) % np]];
            for (std::size_t j = 0; j < lo.f.size(); ++j) {
                const double t0 = lo.total.at(dev)[j], t1 = hi.total.at(dev)[j];
                const double f0 = lo.flicker.at(dev)[j], f1 = hi.flicker.at(dev)[j];
                tot[b].push_back(std::sqrt(0.5 * (t0 * t0 + t1 * t1)));
                fl[b].push_back(std::sqrt(0.5 * (f0 * f0 + f1 * f1)));
            }
        }
        for (std::size_t b = 0; b < bad.size(); ++b) {
            NoiseRun& r = runs[ord[bad[b]]];
            r.total[dev] = tot[b];
            r.flicker[dev] = fl[b];
            out.push_back({ord[bad[b]], dev, ratio[b]});
        }
    }
    std::sort(out.begin(), out.end(), [](const RejectedPoint& a, const RejectedPoint& b) {
        return a.run != b.run ? a.run < b.run : a.device < b.device;
    });
    return out;
}

double ring_sphi(const RingNoise& rn, const RingGroup& g, double f) {
    const double w = 2 * kPi * f;
    const double m = rn.stages;
    const std::size_t np = rn.x.size();
    double sum = 0;
    std::vector<double> a(np), b(np), c(np);
    for (std::size_t d = 0; d < g.sw.size(); ++d) {
        for (std::size_t k = 0; k < np; ++k) {
            const double s = rn.sens[k];
            a[k] = s * s * g.sw[d][k];                                            // s^2 S_w
            b[k] = s * std::sqrt(g.sw[d][k]);                                     // s sqrt(S_w)
            c[k] = s * std::sqrt(power_at(rn.f, g.fl[d][k], f, Kind::flicker));   // s sqrt(S_fl)
        }
        const double ma = cycle_mean(rn.x, a), mb = cycle_mean(rn.x, b), mc = cycle_mean(rn.x, c);
        if (g.shared)
            sum += m * ma + (m * m - m) * mb * mb + m * m * mc * mc;
        else
            sum += m * (ma + mc * mc);
    }
    return sum / (w * w);
}

double pump_si(const NoiseRun& run, const std::string& group, double duty, double f) {
    if (!(duty > 0 && duty <= 1)) throw NoiseError("pump noise: duty outside (0, 1]");
    double s = 0;
    bool any = false;
    for (const auto& [dev, tot] : run.total) {
        if (device_group(dev) != group) continue;
        any = true;
        const double t = power_at(run.f, tot, f, Kind::white);
        const double fl = power_at(run.f, run.flicker.at(dev), f, Kind::flicker);
        s += duty * std::max(t - fl, 0.0) + duty * duty * fl;
    }
    if (!any) throw NoiseError(run.source + ": no device of instance '" + group + "'");
    return s;
}

double group_white(const NoiseRun& run, const std::string& group, double f_white) {
    double s = 0;
    bool any = false;
    for (const auto& [dev, tot] : run.total) {
        if (device_group(dev) != group) continue;
        any = true;
        s += std::max(power_at(run.f, tot, f_white, Kind::white) -
                          power_at(run.f, run.flicker.at(dev), f_white, Kind::white), 0.0);
    }
    if (!any) throw NoiseError(run.source + ": no device of instance '" + group + "'");
    return s;
}

double gate_sigma2(double sw, double i, double td) {
    if (!(sw >= 0 && std::fabs(i) > 0 && td > 0))
        throw NoiseError("gate edge noise: needs S_w >= 0, a current and a positive delay");
    return 0.5 * sw * td / (i * i);
}

double edge_sphi(const LoopGain& g, double sigma2, double fref, double f0, double f) {
    if (!(sigma2 >= 0 && fref > 0 && f0 > 0)) throw NoiseError("edge noise: bad sigma, fref or f0");
    const double w0 = 2 * kPi * f0;
    return w0 * w0 * (2 * sigma2 / fref) * std::norm(closed_loop(g, f));
}

double rp_si(double rp, double cp, double temp_k, double f) {
    if (!(rp > 0 && cp > 0 && temp_k > 0)) throw NoiseError("Rp noise: Rp, Cp, T must be positive");
    const double wrc = 2 * kPi * f * rp * cp;
    // S_i = 4 k T Rp (w Cp)^2 / (1 + (w Rp Cp)^2) = (4 k T / Rp) (w Rp Cp)^2 / (1 + (w Rp Cp)^2)
    return 4 * kBoltzmann * temp_k / rp * wrc * wrc / (1 + wrc * wrc);
}

double vco_transfer(const LoopGain& g, double f) {
    return std::norm(1.0 - closed_loop(g, f));
}

double current_transfer(const LoopGain& g, double f) {
    const double k = 2 * kPi * g.n / g.icp;
    return k * k * std::norm(closed_loop(g, f));
}

double integrate(const std::vector<double>& f, const std::vector<double>& s) {
    if (f.size() != s.size() || f.size() < 2) throw NoiseError("integrate: bad grid");
    double sum = 0;
    for (std::size_t k = 1; k < f.size(); ++k) {
        if (!(f[k] > f[k - 1])) throw NoiseError("integrate: grid not increasing");
        sum += 0.5 * (s[k] + s[k - 1]) * (f[k] - f[k - 1]);
    }
    return sum;
}

std::vector<double> log_grid(double f1, double f2, int n) {
    if (!(f1 > 0 && f2 > f1 && n >= 2)) throw NoiseError("log grid: bad range");
    std::vector<double> g;
    for (int k = 0; k < n; ++k) g.push_back(f1 * std::pow(f2 / f1, double(k) / (n - 1)));
    return g;
}

}  // namespace balro
