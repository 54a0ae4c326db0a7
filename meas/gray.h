// gray.h: the reference domain's reading of the monitor's Gray count (bench monfe, row
// monitor_front_count). A flop stage clocked by the reference samples the 5-bit Gray count at
// each reference edge r_k; the next stage takes the flops' output at r_{k+1}. The readings,
// decoded Gray -> binary and differenced modulo 32, must follow the prescaler pulses (rising
// pck edges) that the counter was clocked by.
#pragma once

#include <array>
#include <cstddef>
#include <vector>

namespace meas {

constexpr int kGrayBits = 5;
constexpr int kGrayMod = 1 << kGrayBits;  // 32
constexpr int kPhaseBins = 20;            // bins of the pck period for the phase walk

// 5-bit Gray code (bit 4 first in the array, as g4..g0) to binary.
int gray_to_bin(int gray);
int bin_to_gray(int bin);

// One reference cycle k of the check.
struct GrayCycle {
    double t = 0;          // s, sampling edge r_k
    int code = 0;          // Gray code read (g4..g0 as bits 4..0)
    int bin = 0;           // its binary value
    int pulses = 0;        // pck rising edges in [r_{k-1}, r_k) (k >= 1)
    int delta = 0;         // (bin_k - bin_{k-1}) mod 32 (k >= 1)
    int lo = 0, hi = 0;    // pck edges in [from, r_k - window) and in [from, r_k)
    bool unresolved = false;  // a bit's level between 0.25 and 0.75 vdd at r_{k+1}
    bool delta_bad = false;   // |delta - pulses| > 1
    bool abs_bad = false;     // (bin - offset) mod 32 outside [lo, hi] mod 32
    double gap = 0;        // s, distance from r_k to the nearest Gray output transition
    int phase_bin = -1;    // bin of r_k's phase in its pck period (-1: outside pck edges)
};

struct GrayCheck {
    std::vector<GrayCycle> rows;  // k = 0..cycles (row 0 is the first reading, no difference)
    std::size_t cycles = 0;       // compared cycles (rows - 1)
    std::size_t delta_errors = 0;
    std::size_t abs_errors = 0;
    std::size_t unresolved = 0;
    std::size_t errors = 0;       // rows with any fault of the three
    std::size_t near_samples = 0;  // rows with gap <= near
    std::size_t phase_bins = 0;   // distinct phase bins visited (of kPhaseBins)
    double min_gap = 0;           // s
    int offset = 0;               // the count's offset: bin = offset + pck edges (mod 32)
};

// r: sampling edges r_0..r_{C+1} (increasing; C = cycles compared, reading k is levels[k],
// taken at r_{k+1}). levels[k][b]: the true level of Gray bit 4 - b (b = 0 is g4), in volts,
// as the next stage sees it (the caller inverts a QN), for k = 0..C. pck: rising pck edges
// (increasing). g_moves: every transition time of every Gray output (any order). from: the
// start of the pulse count (s, <= r_0). window: the counter's latency plus the flop's setup
// (s): a pck edge in [r_k - window, r_k) may or may not show in reading k; an earlier one must,
// a later one cannot. near: the gap below which a sample counts as near a transition.
// Throws MeasError when there are fewer than 2 readings, an edge list is out of order,
// 31 or more pulses fall in one cycle (the mod-32 difference cannot tell), or two pck edges
// lie closer than window (the latency window would hold two steps).
GrayCheck gray_check(const std::vector<double>& r,
                     const std::vector<std::array<double, kGrayBits>>& levels, double vdd,
                     const std::vector<double>& pck, const std::vector<double>& g_moves,
                     double from, double window, double near);

}  // namespace meas
