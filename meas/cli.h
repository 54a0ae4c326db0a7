// cli.h: the balro_meas command line, callable in-process (the tests use it that way).
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace meas {

// args excludes the program name: {"pe", "--file", "w.txt", ...}. Figures go to out as
// `name = value` lines; faults go to err. Returns 0 on success, 1 on a measurement or input
// fault, 2 on a usage fault.
int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace meas
