// margins_main.cpp: balro_margins, the printer of `make wireloads` and `make crossings`
// (margins.h says what it reads and prints).
#include <iostream>
#include <string>
#include <vector>

#include "margins.h"

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    const int rc = margins::run(args, std::cout, std::cerr);
    std::cout.flush();
    return rc;
}
