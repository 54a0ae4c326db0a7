// wave.h: waveforms written by ngspice `wrdata` (after `set wr_singlescale` and
// `set wr_vecnames`): one header line of vector names, the first 'time', then rows of
// whitespace-separated numbers, one column per vector. Also plain tables of the same layout
// whose first column need not be time (e.g. a tuning curve: control voltage, frequency).
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

// Every input or measurement fault is thrown as MeasError; the tool turns it into a message
// on stderr and a non-zero exit, so that a check that can't run never prints a figure.
struct MeasError : std::runtime_error {
    explicit MeasError(const std::string& what) : std::runtime_error(what) {}
};

// Named columns of numbers, read from a file.
struct Table {
    std::string path;
    std::vector<std::string> names;            // unique, case-insensitively
    std::vector<std::vector<double>> columns;  // columns[c][row], every one finite

    std::size_t rows() const { return columns.empty() ? 0 : columns[0].size(); }
    // Column by name: an exact, case-insensitive match of the header name, or else a bare
    // node name `x` matches the header name `v(x)`. Throws if absent.
    const std::vector<double>& column(const std::string& name) const;
};

// A wrdata waveform: a table whose first column is time, strictly increasing.
struct Wave : Table {
    const std::vector<double>& time() const { return columns[0]; }  // names[0] == "time"
};

// Minimum number of data rows a file must hold to be read at all.
constexpr std::size_t kMinRows = 2;

// Reads and checks a wrdata file: header first token 'time', unique names, every row with one
// finite number per name, time strictly increasing, at least kMinRows rows. Throws MeasError.
Wave read_wrdata(const std::string& path);

// Reads and checks a plain table: one header line of unique names (none of them a number, so
// a table without its header is an error, not a lost first row), then at least one row of one
// finite number per name, in any order. The rows are read as read_wrdata reads them (same
// number checks, a blank line may only trail the data). Throws MeasError.
Table read_table(const std::string& path);

}  // namespace meas
