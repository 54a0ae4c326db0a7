// ring.cpp: the ring's frequency from the measured table (see ring.h).
#include "ring.h"

#include <algorithm>
#include <stdexcept>

namespace balro {

Ring::Ring(const Params& p) {
    for (const auto& [b, row] : p.ring_f) curve_.emplace(b, MonotoneCubic(p.ring_vpts, row));
    for (const auto& [b, row] : p.ring_alt_f) alt_.emplace(b, MonotoneCubic(p.ring_vpts, row));
}

void Ring::set_blend(double w) {
    if (w != 0 && alt_.empty())
        throw std::logic_error("ring: no table at the other temperature end");
    blend_ = w;
}

const MonotoneCubic& Ring::alt(unsigned band) const {
    auto it = alt_.find(band);
    if (it == alt_.end()) throw MissingBand(static_cast<int>(band));
    return it->second;
}

const MonotoneCubic& Ring::curve(unsigned band) const {
    auto it = curve_.find(band);
    if (it == curve_.end()) throw MissingBand(static_cast<int>(band));
    return it->second;
}

double Ring::f_table(unsigned band, double v) const {
    if (blend_ == 0) return std::max(0.0, curve(band)(v));
    return std::max(0.0, (1 - blend_) * curve(band)(v) + blend_ * alt(band)(v));
}

double Ring::f(unsigned band, double v) const {
    if (override_ > 0) return override_;
    return scale_ * f_table(band, v);  // f = scale * F_band(vctrl)
}

double Ring::kvco(unsigned band, double v) const {
    if (blend_ == 0) return scale_ * curve(band).slope(v);
    return scale_ * ((1 - blend_) * curve(band).slope(v) + blend_ * alt(band).slope(v));
}

}  // namespace balro
