// Pass and fail counting for the project's C++ tests (meas/tests, model/tests): each test file
// calls check() and near(), and its main() prints g_pass and g_fail and exits non-zero on a fail.
#pragma once

#include <cmath>
#include <iostream>
#include <sstream>
#include <string>

namespace balro_test {

inline int g_pass = 0, g_fail = 0, g_miss = 0;

inline void check(bool ok, const std::string& what) {
    if (ok) {
        ++g_pass;
    } else {
        ++g_fail;
        std::cout << "FAIL " << what << "\n";
    }
}

// A case that fails today and stays in, listed: its miss is printed and counted apart from the
// failures; once it passes it fails, so that the list is mended.
inline void listed_miss(bool ok, const std::string& what) {
    if (ok) {
        ++g_fail;
        std::cout << "FAIL listed miss now passes (take it off the list): " << what << "\n";
    } else {
        ++g_miss;
        std::cout << "MISS (listed) " << what << "\n";
    }
}

// |got - want| <= tol, and got a finite number
inline void near(double got, double want, double tol, const std::string& what) {
    std::ostringstream s;
    s << what << ": got " << got << ", want " << want << " +- " << tol;
    check(std::isfinite(got) && std::fabs(got - want) <= tol, s.str());
}

}  // namespace balro_test
