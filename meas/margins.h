// margins.h: balro_margins, the table printer of `make wireloads` and `make crossings`.
// For every row of the specification (and the project's own rows) it takes the figure, the limit
// and the word (met / missed / measured / not measured) only from the lines that `signoff sim`
// itself printed, of the form
//   row bandwidth_low, met on the schematic: 11.0344 MHz (at least 8) at ss wlf=1.0
// It reads no configuration and judges no row: the margin it prints is arithmetic on the two
// printed numbers. Figures of development benches that no row names come from the `name = number`
// lines of the run logs and stand beside the project's own design targets (not signoff's check).
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace margins {

// One `row ...` line that signoff printed.
struct RowLine {
    enum class Limit { none, at_least, at_most };
    std::string row;     // the row's name
    std::string word;    // signoff's word: met, missed, measured or "not measured"
    std::string netlist; // "the schematic", ... (as printed after "on")
    std::string unit;    // may be empty
    std::string where;   // after " at ", without the "; N values from ..." tail
    std::string tail;    // that tail, or (not measured) signoff's reason
    double value = 0;    // NaN when not measured
    Limit limit = Limit::none;
    double bound = 0;    // the printed limit (NaN for none)
};

// Parses one line that starts with "row ". Throws std::runtime_error (quoting the line) for a line
// of any other shape: a number that does not parse, an unknown word or limit text.
RowLine parse_row_line(const std::string& line);
// Every `row ` line of signoff's printed output in PATH (a run's BENCH-X.out). Throws when the file
// can't be read or a row line can't be parsed. Lines not starting with "row " are not rows.
std::vector<RowLine> read_row_lines(const std::string& path);
// Margin from the printed numbers: value - limit (at least), limit - value (at most); NaN for no
// limit or no value. Positive: inside the printed limit.
double margin(const RowLine& r);
// One line per row, in first-seen order; where a row was printed more than once, the line with the
// smallest margin (the first on a tie). Throws for a repeated row with no limit (no worst).
std::vector<RowLine> worst_per_row(const std::vector<RowLine>& lines);
// The printed limit again: "at least 8", "at most 5", "no limit".
std::string limit_text(const RowLine& r);

// The row names of signoff's spec/values.csv in DIR (header row,where,value,unit,netlist): the rows
// that the run measured. Throws when the file is missing or its header is not that.
std::vector<std::string> read_value_rows(const std::string& csv);

// A figure printed by a run as `name = number` (the whole line), with every value printed.
struct Figure {
    std::string name;
    std::vector<double> values;
};
std::vector<Figure> read_log_figures(const std::string& path);
// The figures of every run of BENCH in a signoff run folder: DIR/spec/BENCH/*/run.log (a deck)
// or command.log (a command bench), merged in folder order. Throws if there is no such log.
std::vector<Figure> read_run_figures(const std::string& dir, const std::string& bench);

// The project's own design target for a development figure that no row names, one a line:
//   BENCH FIGURE OP TARGET SOURCE...    OP is <=, >= or abs<=; SOURCE says where it comes from.
struct Target {
    std::string bench, figure, op, source;
    double target = 0;
};
std::vector<Target> read_targets(const std::string& path);
// Distance of v to the target, positive inside it.
double target_margin(const Target& t, double v);
// The value that sits worst against the target (the first on a tie).
double worst_against(const Target& t, const std::vector<double>& values);

// %.4g, or "none" for NaN.
std::string num(double v);
// The where text with every `param=...` token removed ("ss temp=-40.0 wlf=2.0" -> "ss temp=-40.0").
std::string strip_param(const std::string& where, const std::string& param);

// The command line, callable in-process (the tests use it that way); args excludes the program
// name. Returns 0 when every run and every row line was there and read, 1 when a run is missing or
// void, a row line is missing or unparsed or a row was not measured, 2 on a usage fault.
int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace margins
