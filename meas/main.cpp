// main.cpp: balro_meas, the measurement tool of the loop bench (see cli.cpp for the commands).
#include <iostream>
#include <string>
#include <vector>

#include "cli.h"

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    const int rc = meas::run(args, std::cout, std::cerr);
    std::cout.flush();
    return rc;
}
