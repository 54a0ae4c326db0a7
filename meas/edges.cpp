// edges.cpp: threshold crossings with linear interpolation and optional hysteresis.
#include "edges.h"

#include "wave.h"

namespace meas {

Edges find_edges(const std::vector<double>& t, const std::vector<double>& v, double vth,
                 double hyst, double from, double to) {
    if (t.size() != v.size()) throw MeasError("edges: time and value of unequal length");
    if (hyst < 0) throw MeasError("edges: hysteresis must not be negative");
    Edges e;
    if (t.empty()) return e;
    bool rise_armed = v[0] < vth - hyst;
    bool fall_armed = v[0] >= vth + hyst;
    for (std::size_t i = 1; i < t.size(); ++i) {
        const double v0 = v[i - 1], v1 = v[i];
        // crossing time on the straight line between the samples (v1 != v0 at any crossing)
        auto cross = [&] { return t[i - 1] + (vth - v0) / (v1 - v0) * (t[i] - t[i - 1]); };
        if (rise_armed && v0 < vth && v1 >= vth) {
            const double tc = cross();
            if (tc >= from && tc <= to) e.rise.push_back(tc);
            rise_armed = false;
        } else if (fall_armed && v0 >= vth && v1 < vth) {
            const double tc = cross();
            if (tc >= from && tc <= to) e.fall.push_back(tc);
            fall_armed = false;
        }
        if (v1 < vth - hyst) rise_armed = true;
        if (v1 >= vth + hyst) fall_armed = true;
    }
    return e;
}

}  // namespace meas
