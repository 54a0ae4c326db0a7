// margins.cpp: the readers and the two commands of balro_margins (margins.h). Nothing here reads a
// configuration or decides met or missed: every word about a row is the one signoff printed.
#include "margins.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace margins {
namespace {

constexpr double kNaN = std::numeric_limits<double>::quiet_NaN();

std::string trim(const std::string& s) {
    const auto a = s.find_first_not_of(" \t\r\n");
    if (a == std::string::npos) return "";
    const auto b = s.find_last_not_of(" \t\r\n");
    return s.substr(a, b - a + 1);
}

// A whole-string number (strtod, nothing left over).
bool parse_number(const std::string& text, double& v) {
    const std::string t = trim(text);
    if (t.empty()) return false;
    char* end = nullptr;
    v = std::strtod(t.c_str(), &end);
    return end && *end == '\0' && std::isfinite(v);
}

std::string no_pipes(std::string s) {
    std::replace(s.begin(), s.end(), '|', '/');
    return s;
}

// --key value pairs; a key without a value or a stray word is a usage fault.
bool parse_opts(const std::vector<std::string>& args, std::map<std::string, std::string>& o,
                std::ostream& err) {
    for (std::size_t i = 1; i < args.size(); i += 2) {
        if (args[i].rfind("--", 0) != 0 || i + 1 >= args.size()) {
            err << "balro_margins: expected --key value, got '" << args[i] << "'\n";
            return false;
        }
        o[args[i].substr(2)] = args[i + 1];
    }
    return true;
}

bool need(const std::map<std::string, std::string>& o, const std::vector<std::string>& keys,
          std::ostream& err) {
    for (const auto& k : keys)
        if (!o.count(k)) {
            err << "balro_margins: --" << k << " is needed\n";
            return false;
        }
    return true;
}

std::string opt(const std::map<std::string, std::string>& o, const std::string& k, const std::string& d) {
    return o.count(k) ? o.at(k) : d;
}

void add_unique(std::vector<std::string>& v, const std::string& s) {
    if (std::find(v.begin(), v.end(), s) == v.end()) v.push_back(s);
}

const RowLine* find_row(const std::vector<RowLine>& rows, const std::string& name) {
    for (const auto& r : rows)
        if (r.row == name) return &r;
    return nullptr;
}

const Figure* find_figure(const std::vector<Figure>& figs, const std::string& name) {
    for (const auto& f : figs)
        if (f.name == name) return &f;
    return nullptr;
}

// What one run folder DIR holds for the rows: signoff's row lines (DIR.out, worst per row) and
// the rows that its values.csv names. fault is set (and the rest may be empty) when either is
// missing or a row line can't be read.
struct Run {
    std::vector<RowLine> rows;
    std::vector<std::string> measured;
    std::string fault;
};

Run read_run(const std::string& dir) {
    Run r;
    try {
        r.rows = worst_per_row(read_row_lines(dir + ".out"));
        r.measured = read_value_rows(dir + "/spec/values.csv");
    } catch (const std::exception& e) {
        r.fault = e.what();
    }
    return r;
}

std::string value_text(const RowLine* r) {
    if (!r) return "no row line";
    if (std::isnan(r->value)) return "none";
    return num(r->value) + (r->unit.empty() ? "" : " " + r->unit);
}

// ---- wireloads: one bench, two run folders, side by side ----
int cmd_wireloads(const std::map<std::string, std::string>& o, std::ostream& out, std::ostream& err) {
    if (!need(o, {"bench", "a", "b"}, err)) return 2;
    const std::string bench = o.at("bench");
    const std::string param = opt(o, "param", "wlf");
    const std::string la = opt(o, "label-a", "a"), lb = opt(o, "label-b", "b");
    const Run a = read_run(o.at("a")), b = read_run(o.at("b"));
    if (!a.fault.empty() || !b.fault.empty()) {
        if (!a.fault.empty()) err << "balro_margins: " << la << ": " << a.fault << "\n";
        if (!b.fault.empty()) err << "balro_margins: " << lb << ": " << b.fault << "\n";
        return 1;
    }
    // the rows either run printed or measured
    std::vector<std::string> names;
    for (const auto& r : a.rows) add_unique(names, r.row);
    for (const auto& r : b.rows) add_unique(names, r.row);
    for (const auto& n : a.measured) add_unique(names, n);
    for (const auto& n : b.measured) add_unique(names, n);
    int faults = 0;
    if (names.empty()) {
        // No row names a figure of this bench: its printed figures side by side, no limit.
        std::vector<Figure> fa, fb;
        try {
            fa = read_run_figures(o.at("a"), bench);
            fb = read_run_figures(o.at("b"), bench);
        } catch (const std::exception& e) {
            err << "balro_margins: " << e.what() << "\n";
            return 1;
        }
        if (fa.empty() || fb.empty()) {
            err << "balro_margins: bench " << bench << " printed no figure in " << (fa.empty() ? o.at("a") : o.at("b"))
                << "\n";
            return 1;
        }
        out << "| bench | figure (no row names it) | " << la << " | " << lb << " | moved |\n";
        out << "|---|---|---|---|---|\n";
        std::vector<std::string> figs;
        for (const auto& f : fa) add_unique(figs, f.name);
        for (const auto& f : fb) add_unique(figs, f.name);
        for (const auto& n : figs) {
            const Figure* x = find_figure(fa, n);
            const Figure* y = find_figure(fb, n);
            const double vx = x ? x->values.back() : kNaN, vy = y ? y->values.back() : kNaN;
            out << "| " << bench << " | " << n << " | " << num(vx) << " | " << num(vy) << " | " << num(vy - vx) << " |\n";
            if (!x || !y) ++faults;
        }
        if (faults) err << "balro_margins: " << faults << " figure(s) of bench " << bench << " printed in one run only\n";
        return faults ? 1 : 0;
    }
    out << "| bench | row | limit (as signoff printed it) | " << la << " | signoff's word | margin | " << lb
        << " | signoff's word | margin | moved | where |\n";
    out << "|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& n : names) {
        const RowLine* x = find_row(a.rows, n);
        const RowLine* y = find_row(b.rows, n);
        std::string lim;
        if (x && y && limit_text(*x) != limit_text(*y)) {
            lim = limit_text(*x) + " / " + limit_text(*y) + " (CHANGED between the runs)";
            err << "balro_margins: row " << n << ": signoff printed limit '" << limit_text(*x) << "' in " << la
                << " and '" << limit_text(*y) << "' in " << lb << "\n";
            ++faults;
        } else {
            lim = x ? limit_text(*x) : y ? limit_text(*y) : "none printed";
        }
        for (int k = 0; k < 2; ++k) {
            const RowLine* p = k == 0 ? x : y;
            const std::string& l = k == 0 ? la : lb;
            if (!p) {
                err << "balro_margins: row " << n << ": signoff printed no row line in the " << l << " run\n";
                ++faults;
            } else if (std::isnan(p->value)) {
                err << "balro_margins: row " << n << ": not measured in the " << l << " run (" << p->tail << ")\n";
                ++faults;
            }
        }
        const double ma = x ? margin(*x) : kNaN, mb = y ? margin(*y) : kNaN;
        std::string wa = x ? strip_param(x->where, param) : "", wb = y ? strip_param(y->where, param) : "";
        const std::string where = wa == wb || wb.empty() ? wa : wa.empty() ? wb : wa + " / " + wb;
        out << "| " << bench << " | " << n << " | " << lim << " | " << value_text(x) << " | "
            << (x ? x->word : "none") << " | " << num(ma) << " | " << value_text(y) << " | "
            << (y ? y->word : "none") << " | " << num(mb) << " | " << num(mb - ma) << " | " << no_pipes(where)
            << " |\n";
    }
    return faults ? 1 : 0;
}

// ---- crossing: one bench at one crossing, one table line ----
int cmd_crossing(const std::map<std::string, std::string>& o, std::ostream& out, std::ostream& err) {
    if (!need(o, {"bench", "dir", "crossing"}, err)) return 2;
    const std::string bench = o.at("bench"), dir = o.at("dir");
    const std::string block = opt(o, "block", bench);
    std::vector<Target> targets;
    if (o.count("targets")) {
        try {
            for (const auto& t : read_targets(o.at("targets")))
                if (t.bench == bench) targets.push_back(t);
        } catch (const std::exception& e) {
            err << "balro_margins: " << e.what() << "\n";
            return 2;
        }
    }
    std::vector<std::string> faults;
    const Run r = read_run(dir);
    if (!r.fault.empty()) faults.push_back(r.fault);
    std::string rows;
    for (const auto& x : r.rows) {
        rows += (rows.empty() ? "" : "; ") + x.row + " = " + value_text(&x) + " (" + limit_text(x) + "): " + x.word;
        if (std::isnan(x.value)) {
            faults.push_back("row " + x.row + " not measured");
        } else if (x.limit != RowLine::Limit::none) {
            rows += ", margin " + num(margin(x));
        }
    }
    for (const auto& n : r.measured)
        if (!find_row(r.rows, n)) faults.push_back("signoff printed no row line for " + n + " (in values.csv)");
    std::string devs;
    if (!targets.empty()) {
        std::vector<Figure> figs;
        try {
            figs = read_run_figures(dir, bench);
        } catch (const std::exception& e) {
            faults.push_back(e.what());
        }
        for (const auto& t : targets) {
            const Figure* f = find_figure(figs, t.figure);
            if (!f) {
                if (r.fault.empty() || !figs.empty()) faults.push_back("no figure " + t.figure);
                continue;
            }
            const double v = worst_against(t, f->values);
            const double m = target_margin(t, v);
            devs += (devs.empty() ? "" : "; ") + t.figure + " = " + num(v) + " (" + t.op + " " + num(t.target) +
                    ", " + (m < 0 ? "OUTSIDE" : "inside") + " by " + num(std::fabs(m)) + ")";
        }
    }
    std::string state = "complete";
    if (!faults.empty()) {
        state.clear();
        for (const auto& f : faults) state += (state.empty() ? "" : "; ") + f;
    }
    out << "| " << block << " | " << bench << " | " << no_pipes(o.at("crossing")) << " | "
        << (rows.empty() ? "none" : no_pipes(rows)) << " | " << (devs.empty() ? "none" : no_pipes(devs)) << " | "
        << no_pipes(state) << " | " << dir << " |\n";
    return faults.empty() ? 0 : 1;
}

}  // namespace

RowLine parse_row_line(const std::string& text) {
    const std::string line = trim(text);
    auto bad = [&](const std::string& why) -> std::runtime_error {
        return std::runtime_error("unparsed row line (" + why + "): " + line);
    };
    static const std::regex not_measured(R"(^row ([A-Za-z0-9_]+), not measured: (.*)$)");
    static const std::regex measured(
        R"(^row ([A-Za-z0-9_]+), ([a-z]+) on ([^:]+): (\S+) (?:([^ (][^(]*) )?\((at least \S+|at most \S+|no limit)\) at ([^;]+)(?:; (.*))?$)");
    std::smatch m;
    RowLine r;
    if (std::regex_match(line, m, not_measured)) {
        r.row = m[1];
        r.word = "not measured";
        r.tail = m[2];
        r.value = kNaN;
        r.bound = kNaN;
        return r;
    }
    if (!std::regex_match(line, m, measured)) throw bad("not signoff's shape");
    r.row = m[1];
    r.word = m[2];
    if (r.word != "met" && r.word != "missed" && r.word != "measured") throw bad("unknown word '" + r.word + "'");
    r.netlist = m[3];
    if (!parse_number(m[4], r.value)) throw bad("value '" + m[4].str() + "' is not a number");
    r.unit = trim(m[5]);
    const std::string lim = m[6];
    r.bound = kNaN;
    if (lim == "no limit") {
        r.limit = RowLine::Limit::none;
        if (r.word != "measured") throw bad("word '" + r.word + "' with no limit");
    } else {
        const bool least = lim.rfind("at least ", 0) == 0;
        r.limit = least ? RowLine::Limit::at_least : RowLine::Limit::at_most;
        const std::string b = lim.substr(least ? 9 : 8);
        if (!parse_number(b, r.bound)) throw bad("limit '" + b + "' is not a number");
        if (r.word == "measured") throw bad("word 'measured' with a limit");
    }
    r.where = trim(m[7]);
    r.tail = m[8];
    return r;
}

std::vector<RowLine> read_row_lines(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": can't be read (signoff's printed output of the run)");
    std::vector<RowLine> out;
    std::string line;
    int n = 0;
    while (std::getline(in, line)) {
        ++n;
        if (line.rfind("row ", 0) != 0) continue;
        try {
            out.push_back(parse_row_line(line));
        } catch (const std::exception& e) {
            throw std::runtime_error(path + ":" + std::to_string(n) + ": " + e.what());
        }
    }
    return out;
}

double margin(const RowLine& r) {
    if (std::isnan(r.value) || std::isnan(r.bound)) return kNaN;
    if (r.limit == RowLine::Limit::at_least) return r.value - r.bound;
    if (r.limit == RowLine::Limit::at_most) return r.bound - r.value;
    return kNaN;
}

std::vector<RowLine> worst_per_row(const std::vector<RowLine>& lines) {
    std::vector<RowLine> out;
    for (const auto& l : lines) {
        auto it = std::find_if(out.begin(), out.end(), [&](const RowLine& r) { return r.row == l.row; });
        if (it == out.end()) {
            out.push_back(l);
            continue;
        }
        if (std::isnan(it->value)) continue;  // not measured stays: nothing is worse
        if (std::isnan(l.value)) {
            *it = l;
            continue;
        }
        if (it->limit == RowLine::Limit::none || l.limit == RowLine::Limit::none)
            throw std::runtime_error("row " + l.row + " printed twice with no limit: no worst to pick");
        if (margin(l) < margin(*it)) *it = l;
    }
    return out;
}

std::string limit_text(const RowLine& r) {
    if (std::isnan(r.value) && r.word == "not measured") return "not printed";
    if (r.limit == RowLine::Limit::at_least) return "at least " + num(r.bound);
    if (r.limit == RowLine::Limit::at_most) return "at most " + num(r.bound);
    return "no limit";
}

std::vector<std::string> read_value_rows(const std::string& csv) {
    std::ifstream in(csv);
    if (!in) throw std::runtime_error(csv + ": can't be read (did the run finish?)");
    std::string line;
    if (!std::getline(in, line) || trim(line) != "row,where,value,unit,netlist")
        throw std::runtime_error(csv + ": not signoff's values.csv (header row,where,value,unit,netlist)");
    std::vector<std::string> out;
    while (std::getline(in, line)) {
        if (trim(line).empty()) continue;
        add_unique(out, line.substr(0, line.find(',')));
    }
    return out;
}

std::vector<Figure> read_log_figures(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": can't be read");
    std::vector<Figure> out;
    std::string line;
    while (std::getline(in, line)) {
        const auto eq = line.find(" = ");
        if (eq == std::string::npos) continue;
        const std::string name = trim(line.substr(0, eq));
        if (name.empty() || !std::islower(static_cast<unsigned char>(name[0]))) continue;
        bool ok = true;
        for (char c : name)
            if (!(std::islower(static_cast<unsigned char>(c)) || std::isdigit(static_cast<unsigned char>(c)) || c == '_'))
                ok = false;
        double v = 0;
        if (!ok || !parse_number(line.substr(eq + 3), v)) continue;
        auto it = std::find_if(out.begin(), out.end(), [&](const Figure& f) { return f.name == name; });
        if (it == out.end()) {
            out.push_back(Figure{name, {v}});
        } else {
            it->values.push_back(v);
        }
    }
    return out;
}

std::vector<Figure> read_run_figures(const std::string& dir, const std::string& bench) {
    namespace fs = std::filesystem;
    const fs::path base = fs::path(dir) / "spec" / bench;
    if (!fs::is_directory(base)) throw std::runtime_error(base.string() + ": no run of bench " + bench);
    std::vector<fs::path> runs;
    for (const auto& e : fs::directory_iterator(base))
        if (e.is_directory()) runs.push_back(e.path());
    std::sort(runs.begin(), runs.end());
    std::vector<Figure> out;
    int logs = 0;
    for (const auto& r : runs) {
        fs::path log = r / "run.log";
        if (!fs::exists(log)) log = r / "command.log";
        if (!fs::exists(log)) continue;
        ++logs;
        for (const auto& f : read_log_figures(log.string())) {
            auto it = std::find_if(out.begin(), out.end(), [&](const Figure& g) { return g.name == f.name; });
            if (it == out.end()) {
                out.push_back(f);
            } else {
                it->values.insert(it->values.end(), f.values.begin(), f.values.end());
            }
        }
    }
    if (logs == 0) throw std::runtime_error(base.string() + ": no run.log or command.log under it");
    return out;
}

std::vector<Target> read_targets(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": can't be read");
    std::vector<Target> out;
    std::string raw;
    int n = 0;
    while (std::getline(in, raw)) {
        ++n;
        const auto hash = raw.find('#');
        const std::string line = trim(hash == std::string::npos ? raw : raw.substr(0, hash));
        if (line.empty()) continue;
        std::istringstream ss(line);
        Target t;
        std::string v;
        auto bad = [&](const std::string& why) {
            return std::runtime_error(path + ":" + std::to_string(n) + ": " + why);
        };
        if (!(ss >> t.bench >> t.figure >> t.op >> v)) throw bad("expected BENCH FIGURE OP TARGET SOURCE");
        if (t.op != "<=" && t.op != ">=" && t.op != "abs<=") throw bad("OP must be <=, >= or abs<=, not " + t.op);
        if (!parse_number(v, t.target)) throw bad("target is not a number: " + v);
        std::getline(ss, t.source);
        t.source = trim(t.source);
        if (t.source.empty()) throw bad("no source given for the design target");
        out.push_back(t);
    }
    return out;
}

double target_margin(const Target& t, double v) {
    if (std::isnan(v)) return kNaN;
    if (t.op == "<=") return t.target - v;
    if (t.op == ">=") return v - t.target;
    return t.target - std::fabs(v);
}

double worst_against(const Target& t, const std::vector<double>& values) {
    if (values.empty()) return kNaN;
    double w = values.front();
    for (double v : values)
        if (target_margin(t, v) < target_margin(t, w)) w = v;
    return w;
}

std::string num(double v) {
    if (std::isnan(v)) return "none";
    char buf[32];
    std::snprintf(buf, sizeof buf, "%.4g", v);
    return buf;
}

std::string strip_param(const std::string& where, const std::string& param) {
    std::istringstream ss(where);
    std::string tok, out;
    while (ss >> tok) {
        if (tok.rfind(param + "=", 0) == 0) continue;
        out += (out.empty() ? "" : " ") + tok;
    }
    return out;
}

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    if (args.empty()) {
        err << "usage: balro_margins wireloads --bench B --a DIR --b DIR [--param wlf] [--label-a L] [--label-b L]\n"
               "       balro_margins crossing --bench B --dir DIR --crossing TEXT [--block NAME] [--targets FILE]\n"
               "DIR is a signoff run folder (--out DIR); DIR.out holds what `signoff sim` printed.\n";
        return 2;
    }
    std::map<std::string, std::string> o;
    if (!parse_opts(args, o, err)) return 2;
    if (args[0] == "wireloads") return cmd_wireloads(o, out, err);
    if (args[0] == "crossing") return cmd_crossing(o, out, err);
    err << "balro_margins: unknown command " << args[0] << "\n";
    return 2;
}

}  // namespace margins
