// edges.h: threshold crossings of a sampled waveform, interpolated linearly between samples.
#pragma once

#include <limits>
#include <vector>

namespace meas {

struct Edges {
    std::vector<double> rise;  // times of rising crossings, increasing
    std::vector<double> fall;  // times of falling crossings, increasing
};

// Crossings of v(t) through vth. "Above" means v >= vth. A rising edge is a pair of samples
// below -> above; its time is where the straight line between the two samples meets vth. With
// hyst > 0 a rising edge is taken only after the signal has been below vth - hyst since the
// last rising edge (and a falling one after it was at or above vth + hyst), so a glitch that
// re-crosses vth inside the band counts once. Only crossings with from <= t <= to are kept.
// t must increase and t, v be of one length (the reader makes sure of both).
Edges find_edges(const std::vector<double>& t, const std::vector<double>& v, double vth,
                 double hyst = 0.0,
                 double from = -std::numeric_limits<double>::infinity(),
                 double to = std::numeric_limits<double>::infinity());

}  // namespace meas
