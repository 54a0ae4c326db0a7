// params.cpp: reads the parameter file of interface section B. Nothing is defaulted: a key
// that is missing, given twice, short of values or not a number is an error that names it.
#include "params.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace balro {

namespace {

struct Line {
    int no;
    std::string key;
    std::vector<std::string> vals;
};

[[noreturn]] void fail(const std::string& name, int line, const std::string& key,
                       const std::string& what) {
    std::ostringstream s;
    s << name;
    if (line > 0) s << ":" << line;
    s << ": key '" << key << "': " << what;
    throw ParamError(s.str());
}

double number(const std::string& name, const Line& l, const std::string& v) {
    errno = 0;
    char* end = nullptr;
    const double x = std::strtod(v.c_str(), &end);
    if (v.empty() || end != v.c_str() + v.size() || errno == ERANGE || !std::isfinite(x))
        fail(name, l.no, l.key, "'" + v + "' is not a number");
    return x;
}

int integer(const std::string& name, const Line& l, const std::string& v, int lo, int hi) {
    const double x = number(name, l, v);
    if (x != std::floor(x) || x < lo || x > hi)
        fail(name, l.no, l.key,
             "'" + v + "' is not an integer in " + std::to_string(lo) + ".." + std::to_string(hi));
    return static_cast<int>(x);
}

}  // namespace

Params parse_params(const std::string& text, const std::string& name) {
    std::vector<Line> lines;
    std::istringstream in(text);
    std::string raw;
    int no = 0;
    while (std::getline(in, raw)) {
        ++no;
        const auto hash = raw.find('#');
        if (hash != std::string::npos) raw.erase(hash);
        std::istringstream ls(raw);
        Line l;
        l.no = no;
        if (!(ls >> l.key)) continue;  // blank or comment
        std::string v;
        while (ls >> v) l.vals.push_back(v);
        lines.push_back(l);
    }

    Params p;
    p.source = name;
    std::set<std::string> seen;       // single-valued keys
    std::set<int> seen_up, seen_dn;   // table rows
    const std::set<std::string> scalars = {
        "corner", "vdd", "temp", "fref", "win_lo_v", "win_hi_v", "vlo_v", "vmid_v", "vhi_v",
        "force_r_ohm", "force_settle_s", "rp_ohm", "cp_f", "c2_f", "ring_cin_f", "ring_vpts",
        "pump_vpts", "pfd_reset_s", "pfd_delay_s", "div_delay_s", "leak_a", "area_est_um2"};
    std::map<std::string, double*> num = {
        {"vdd", &p.vdd}, {"temp", &p.temp}, {"fref", &p.fref}, {"win_lo_v", &p.win_lo_v},
        {"win_hi_v", &p.win_hi_v}, {"vlo_v", &p.vlo_v}, {"vmid_v", &p.vmid_v},
        {"vhi_v", &p.vhi_v}, {"force_r_ohm", &p.force_r_ohm},
        {"force_settle_s", &p.force_settle_s}, {"rp_ohm", &p.rp_ohm}, {"cp_f", &p.cp_f},
        {"c2_f", &p.c2_f}, {"ring_cin_f", &p.ring_cin_f}, {"pfd_reset_s", &p.pfd_reset_s},
        {"pfd_delay_s", &p.pfd_delay_s}, {"div_delay_s", &p.div_delay_s},
        {"leak_a", &p.leak_a}, {"area_est_um2", &p.area_est_um2}};
    std::map<int, int> ring_line, alt_line, up_line, dn_line;  // row -> line number, for length checks
    std::map<int, std::vector<double>> up, dn;

    for (const Line& l : lines) {
        if (scalars.count(l.key)) {
            if (!seen.insert(l.key).second) fail(name, l.no, l.key, "given twice");
        }
        if (l.key == "corner") {
            if (l.vals.size() != 1) fail(name, l.no, l.key, "needs one name");
            p.corner = l.vals[0];
        } else if (num.count(l.key)) {
            if (l.vals.size() != 1) fail(name, l.no, l.key, "needs exactly one value");
            *num[l.key] = number(name, l, l.vals[0]);
        } else if (l.key == "det_zero") {
            if (p.has_det_zero) fail(name, l.no, l.key, "given twice");
            if (l.vals.size() != 3) fail(name, l.no, l.key, "needs the zero (s), the trim and vctrl");
            p.has_det_zero = true;
            p.det_zero_s = number(name, l, l.vals[0]);
            p.det_zero_trim = static_cast<unsigned>(integer(name, l, l.vals[1], 0, 15));
            p.det_zero_v = number(name, l, l.vals[2]);
        } else if (l.key == "ring_alt_temp") {
            if (p.has_ring_alt) fail(name, l.no, l.key, "given twice");
            if (l.vals.size() != 1) fail(name, l.no, l.key, "needs exactly one value");
            p.has_ring_alt = true;
            p.ring_alt_temp = number(name, l, l.vals[0]);
        } else if (l.key == "ring_vpts" || l.key == "pump_vpts") {
            if (l.vals.empty()) fail(name, l.no, l.key, "needs a count and the values");
            const int k = integer(name, l, l.vals[0], 2, 10000);
            if (static_cast<int>(l.vals.size()) != k + 1)
                fail(name, l.no, l.key, "says " + std::to_string(k) + " points, has " +
                                            std::to_string(l.vals.size() - 1));
            std::vector<double>& g = (l.key == "ring_vpts") ? p.ring_vpts : p.pump_vpts;
            for (int i = 1; i <= k; ++i) g.push_back(number(name, l, l.vals[i]));
            for (std::size_t i = 1; i < g.size(); ++i)
                if (!(g[i] > g[i - 1])) fail(name, l.no, l.key, "grid not increasing");
        } else if (l.key == "ring_f" || l.key == "ring_alt_f" || l.key == "icp_up" ||
                   l.key == "icp_dn") {
            if (l.vals.size() < 2) fail(name, l.no, l.key, "needs an index and the values");
            const int idx = integer(name, l, l.vals[0], 0, 15);
            std::vector<double> row;
            for (std::size_t i = 1; i < l.vals.size(); ++i) {
                const double x = number(name, l, l.vals[i]);
                if (x < 0)  // 0 stands for a ring that does not run, or a pump at its rail
                    fail(name, l.no, l.key, "value '" + l.vals[i] + "' is negative");
                row.push_back(x);
            }
            auto& table = (l.key == "ring_f")       ? p.ring_f
                          : (l.key == "ring_alt_f") ? p.ring_alt_f
                          : (l.key == "icp_up")     ? up
                                                    : dn;
            auto& at = (l.key == "ring_f")       ? ring_line
                       : (l.key == "ring_alt_f") ? alt_line
                       : (l.key == "icp_up")     ? up_line
                                                 : dn_line;
            if (table.count(idx))
                fail(name, l.no, l.key, "row " + std::to_string(idx) + " given twice");
            table[idx] = row;
            at[idx] = l.no;
        } else {
            fail(name, l.no, l.key, "unknown key");
        }
    }

    for (const std::string& k : scalars)
        if (!seen.count(k)) fail(name, 0, k, "missing");
    if (p.ring_f.empty()) fail(name, 0, "ring_f", "missing (no band measured)");
    for (const auto& [b, row] : p.ring_f)
        if (row.size() != p.ring_vpts.size())
            fail(name, ring_line[b], "ring_f",
                 "band " + std::to_string(b) + " has " + std::to_string(row.size()) +
                     " values for " + std::to_string(p.ring_vpts.size()) + " grid points");
    for (const auto& [b, row] : p.ring_alt_f)
        if (row.size() != p.ring_vpts.size())
            fail(name, alt_line[b], "ring_alt_f",
                 "band " + std::to_string(b) + " has " + std::to_string(row.size()) +
                     " values for " + std::to_string(p.ring_vpts.size()) + " grid points");
    if (p.has_ring_alt != !p.ring_alt_f.empty())
        fail(name, 0, p.has_ring_alt ? "ring_alt_f" : "ring_alt_temp",
             "ring_alt_temp and ring_alt_f come together");
    for (int t = 0; t < 16; ++t) {
        for (int which = 0; which < 2; ++which) {
            auto& table = which ? dn : up;
            auto& at = which ? dn_line : up_line;
            const std::string key = which ? "icp_dn" : "icp_up";
            if (!table.count(t)) fail(name, 0, key, "trim " + std::to_string(t) + " missing");
            if (table[t].size() != p.pump_vpts.size())
                fail(name, at[t], key,
                     "trim " + std::to_string(t) + " has " + std::to_string(table[t].size()) +
                         " values for " + std::to_string(p.pump_vpts.size()) + " grid points");
        }
        p.icp_up.push_back(up[t]);
        p.icp_dn.push_back(dn[t]);
    }

    // values that must be positive for the equations to mean anything
    const std::pair<const char*, double> pos[] = {
        {"vdd", p.vdd}, {"fref", p.fref}, {"force_r_ohm", p.force_r_ohm},
        {"rp_ohm", p.rp_ohm}, {"cp_f", p.cp_f}, {"c2_f", p.c2_f}, {"pfd_reset_s", p.pfd_reset_s}};
    for (const auto& [k, v] : pos)
        if (!(v > 0)) fail(name, 0, k, "must be positive");
    const std::pair<const char*, double> nonneg[] = {
        {"ring_cin_f", p.ring_cin_f}, {"pfd_delay_s", p.pfd_delay_s},
        {"div_delay_s", p.div_delay_s}, {"force_settle_s", p.force_settle_s},
        {"area_est_um2", p.area_est_um2}};
    for (const auto& [k, v] : nonneg)
        if (v < 0) fail(name, 0, k, "must not be negative");
    if (!(p.win_lo_v < p.win_hi_v)) fail(name, 0, "win_hi_v", "window empty (win_hi_v <= win_lo_v)");
    if (p.ring_vpts.size() < 9) fail(name, 0, "ring_vpts", "fewer than 9 points");
    if (p.ring_vpts.front() > p.win_lo_v || p.ring_vpts.back() < p.win_hi_v)
        fail(name, 0, "ring_vpts", "grid does not cover the window win_lo_v..win_hi_v");
    return p;
}

void require_all_bands(const Params& p) {
    std::string gone;
    for (int b = 0; b < 16; ++b)
        if (!p.ring_f.count(b)) gone += (gone.empty() ? "" : " ") + std::to_string(b);
    if (!gone.empty()) throw ParamError(p.source + ": ring_f: bands " + gone + " missing");
}

Params load_params(const std::string& path) {
    std::ifstream f(path);
    if (!f) throw ParamError(path + ": cannot open the parameter file");
    std::ostringstream s;
    s << f.rdbuf();
    return parse_params(s.str(), path);
}

}  // namespace balro
