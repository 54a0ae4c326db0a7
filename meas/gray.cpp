// gray.cpp: the check of the reference domain's Gray readings against the prescaler pulses.
#include "gray.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <set>
#include <string>

#include "wave.h"

namespace meas {

int gray_to_bin(int gray) {
    // b4 = g4, b(i) = b(i+1) xor g(i)
    int b = 0;
    for (int i = kGrayBits - 1; i >= 0; --i) {
        const int bi = ((b >> (i + 1)) & 1) ^ ((gray >> i) & 1);
        b |= bi << i;
    }
    return b;
}

int bin_to_gray(int bin) { return (bin ^ (bin >> 1)) & (kGrayMod - 1); }

namespace {

int mod32(int x) { return ((x % kGrayMod) + kGrayMod) % kGrayMod; }

// edges of a sorted list in [a, b)
int count_in(const std::vector<double>& e, double a, double b) {
    if (!(b > a)) return 0;
    return static_cast<int>(std::lower_bound(e.begin(), e.end(), b) -
                            std::lower_bound(e.begin(), e.end(), a));
}

void require_sorted(const std::vector<double>& e, const char* what) {
    for (std::size_t i = 1; i < e.size(); ++i)
        if (!(e[i] > e[i - 1])) throw MeasError(std::string("graycheck: ") + what + " not increasing");
}

}  // namespace

GrayCheck gray_check(const std::vector<double>& r,
                     const std::vector<std::array<double, kGrayBits>>& levels, double vdd,
                     const std::vector<double>& pck, const std::vector<double>& g_moves,
                     double from, double window, double near) {
    if (levels.size() < 2) throw MeasError("graycheck: fewer than 2 readings");
    if (r.size() < levels.size() + 1)
        throw MeasError("graycheck: too few sampling edges for the readings (each is read at the next edge)");
    if (!(vdd > 0) || !(window > 0) || !(near >= 0)) throw MeasError("graycheck: vdd and window must be positive");
    require_sorted(r, "sampling edges");
    require_sorted(pck, "pck edges");
    if (from > r[0]) throw MeasError("graycheck: the pulse count must start at or before the first sampling edge");
    const double t_end = r[levels.size() - 1];
    for (std::size_t i = 1; i < pck.size(); ++i)
        if (pck[i] >= from - window && pck[i] <= t_end && pck[i] - pck[i - 1] < window)
            throw MeasError("graycheck: two pck edges closer than the latency window");
    std::vector<double> moves(g_moves);
    std::sort(moves.begin(), moves.end());

    GrayCheck c;
    const std::size_t n = levels.size();
    c.rows.resize(n);
    for (std::size_t k = 0; k < n; ++k) {
        GrayCycle& y = c.rows[k];
        y.t = r[k];
        int code = 0;
        for (int b = 0; b < kGrayBits; ++b) {
            const double v = levels[k][b];
            if (v > 0.25 * vdd && v < 0.75 * vdd) y.unresolved = true;
            if (v > 0.5 * vdd) code |= 1 << (kGrayBits - 1 - b);
        }
        y.code = code;
        y.bin = gray_to_bin(code);
        y.hi = count_in(pck, from, r[k]);
        y.lo = count_in(pck, from, r[k] - window);
        if (k > 0) {
            y.pulses = count_in(pck, r[k - 1], r[k]);
            if (y.pulses >= kGrayMod - 1)
                throw MeasError("graycheck: 31 or more pck edges in one reference cycle");
            y.delta = mod32(y.bin - c.rows[k - 1].bin);
            y.delta_bad = std::abs(y.delta - y.pulses) > 1;
        }
        // nearest Gray transition
        double gap = std::numeric_limits<double>::infinity();
        auto it = std::lower_bound(moves.begin(), moves.end(), r[k]);
        if (it != moves.end()) gap = std::min(gap, *it - r[k]);
        if (it != moves.begin()) gap = std::min(gap, r[k] - *(it - 1));
        y.gap = gap;
        // phase of r_k in its pck period
        auto p = std::upper_bound(pck.begin(), pck.end(), r[k]);
        if (p != pck.begin() && p != pck.end()) {
            const double ph = (r[k] - *(p - 1)) / (*p - *(p - 1));
            y.phase_bin = std::min(kPhaseBins - 1, static_cast<int>(ph * kPhaseBins));
        }
    }
    // the count's offset: the one that puts most readings inside their [lo, hi]
    std::size_t best_bad = n + 1;
    for (int o = 0; o < kGrayMod; ++o) {
        std::size_t bad = 0;
        for (const GrayCycle& y : c.rows)
            if (mod32(y.bin - o - y.lo) > y.hi - y.lo) ++bad;
        if (bad < best_bad) {
            best_bad = bad;
            c.offset = o;
        }
    }
    std::set<int> bins;
    c.min_gap = std::numeric_limits<double>::infinity();
    for (GrayCycle& y : c.rows) {
        y.abs_bad = mod32(y.bin - c.offset - y.lo) > y.hi - y.lo;
        c.delta_errors += y.delta_bad;
        c.abs_errors += y.abs_bad;
        c.unresolved += y.unresolved;
        c.errors += (y.delta_bad || y.abs_bad || y.unresolved);
        c.near_samples += (y.gap <= near);
        c.min_gap = std::min(c.min_gap, y.gap);
        if (y.phase_bin >= 0) bins.insert(y.phase_bin);
    }
    c.phase_bins = bins.size();
    c.cycles = n - 1;
    if (!std::isfinite(c.min_gap)) throw MeasError("graycheck: no Gray output transition found");
    return c;
}

}  // namespace meas
