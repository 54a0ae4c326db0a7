// wave.cpp: readers of ngspice wrdata files and of plain tables, strict: anything they cannot
// read as written (by `wrdata` with wr_singlescale and wr_vecnames, or as a header line and rows
// of numbers) is an error, never a silent skip. Both share the header and row reading.
#include "wave.h"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace meas {

namespace {

std::string lower(std::string s) {
    for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

std::vector<std::string> split(const std::string& line) {
    std::vector<std::string> out;
    std::istringstream is(line);
    std::string tok;
    while (is >> tok) out.push_back(tok);
    return out;
}

bool blank(const std::string& line) {
    for (char c : line)
        if (!std::isspace(static_cast<unsigned char>(c))) return false;
    return true;
}

bool is_space(char c) { return std::isspace(static_cast<unsigned char>(c)) != 0; }

// One number of a row: a whole whitespace-delimited token that strtod reads in full, finite.
// Returns false (p unchanged) when the token is not such a number.
bool parse_number(const char*& p, double& x) {
    char* end = nullptr;
    errno = 0;
    x = std::strtod(p, &end);
    if (end == p || (*end && !is_space(*end)) || !std::isfinite(x)) return false;
    p = end;
    return true;
}

// The header: the first non-blank line, split into names, unique case-insensitively.
// dup_hint is added to the message of a repeated name.
void read_header(std::istream& in, Table& t, std::size_t& lineno, const std::string& dup_hint) {
    std::string line;
    while (std::getline(in, line)) {
        ++lineno;
        if (!blank(line)) break;
    }
    if (blank(line)) throw MeasError(t.path + ": empty file");
    t.names = split(line);
    for (std::size_t a = 0; a < t.names.size(); ++a)
        for (std::size_t b = a + 1; b < t.names.size(); ++b)
            if (lower(t.names[a]) == lower(t.names[b]))
                throw MeasError(t.path + ": column '" + t.names[a] + "' appears twice" + dup_hint);
    t.columns.assign(t.names.size(), {});
}

// The rows after the header: each one finite number per name; a blank line may only trail the
// data. after_row(where) runs after each row is stored (where: "path:line: ").
template <class AfterRow>
void read_rows(std::istream& in, Table& t, std::size_t& lineno, AfterRow after_row) {
    const std::size_t ncol = t.names.size();
    std::string line;
    bool ended = false;
    while (std::getline(in, line)) {
        ++lineno;
        if (blank(line)) {
            ended = true;
            continue;
        }
        const std::string where = t.path + ":" + std::to_string(lineno) + ": ";
        if (ended) throw MeasError(where + "data after a blank line (more than one plot?)");
        const char* p = line.c_str();
        for (std::size_t c = 0; c < ncol; ++c) {
            while (*p && is_space(*p)) ++p;
            if (!*p)
                throw MeasError(where + "row has " + std::to_string(c) + " numbers, header has " +
                                std::to_string(ncol));
            double x = 0;
            if (!parse_number(p, x)) {
                const char* q = p;
                while (*q && !is_space(*q)) ++q;
                throw MeasError(where + "not a number: '" + std::string(p, q) + "' in column '" +
                                t.names[c] + "'");
            }
            t.columns[c].push_back(x);
        }
        while (*p && is_space(*p)) ++p;
        if (*p) throw MeasError(where + "row has more numbers than the header has names");
        after_row(where);
    }
}

}  // namespace

const std::vector<double>& Table::column(const std::string& name) const {
    const std::string want = lower(name);
    for (std::size_t c = 0; c < names.size(); ++c)
        if (lower(names[c]) == want) return columns[c];
    const std::string as_voltage = "v(" + want + ")";
    for (std::size_t c = 0; c < names.size(); ++c)
        if (lower(names[c]) == as_voltage) return columns[c];
    std::string have;
    for (const auto& n : names) have += " " + n;
    throw MeasError(path + ": no column '" + name + "' (columns:" + have + ")");
}

Wave read_wrdata(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw MeasError(path + ": cannot open");
    Wave w;
    w.path = path;
    std::size_t lineno = 0;
    read_header(in, w, lineno, " (write with `set wr_singlescale`)");
    if (lower(w.names[0]) != "time")
        throw MeasError(path + ":" + std::to_string(lineno) +
                        ": header must start with 'time' (write with `set wr_vecnames`)");
    if (w.names.size() < 2) throw MeasError(path + ": header names no vector after 'time'");
    read_rows(in, w, lineno, [&w](const std::string& where) {
        const auto& t = w.columns[0];
        if (t.size() >= 2 && !(t[t.size() - 1] > t[t.size() - 2]))
            throw MeasError(where + "time does not increase");
    });
    if (w.rows() < kMinRows)
        throw MeasError(path + ": too few rows (" + std::to_string(w.rows()) + ", need " +
                        std::to_string(kMinRows) + ")");
    return w;
}

Table read_table(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw MeasError(path + ": cannot open");
    Table t;
    t.path = path;
    std::size_t lineno = 0;
    read_header(in, t, lineno, "");
    for (const auto& n : t.names) {
        char* end = nullptr;
        std::strtod(n.c_str(), &end);  // a name that reads in full as a number (nan, inf too)
        if (*end == '\0')
            throw MeasError(path + ":" + std::to_string(lineno) + ": header holds a number ('" +
                            n + "'): a table starts with a line of column names");
    }
    read_rows(in, t, lineno, [](const std::string&) {});
    if (t.rows() < 1) throw MeasError(path + ": no row of numbers after the header");
    return t;
}

}  // namespace meas
