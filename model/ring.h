// ring.h: the ring oscillator from its measured table.
//   f(band, vctrl) = scale * F_band(vctrl), F_band the measured points joined by a monotone
//   cubic (interp.h), continued by its end tangents beyond the grid and never below 0.
//   Kvco(band, vctrl) = df/dvctrl, the local slope of the same curve.
//   Temperature: with the other end's table A_band (params ring_alt_*), a blend w in 0..1 gives
//   f = scale * ((1 - w) F_band + w A_band), linear in temperature between the two ends.
//   Open-loop override: f = f_override whatever band and vctrl.
//   Phase: phi(t) = phi(t0) + integral t0..t of f(band, vctrl(u)) du (cycles), integrated by
//   the event loop over the filter's exact vctrl(u) (loop.cpp).
#pragma once

#include <map>

#include "interp.h"
#include "params.h"

namespace balro {

class Ring {
public:
    explicit Ring(const Params& p);
    // Throws MissingBand when the table has no line for the band.
    double f(unsigned band, double vctrl) const;
    double kvco(unsigned band, double vctrl) const;  // Hz/V, the table's local slope * scale
    double f_table(unsigned band, double vctrl) const;  // without scale or override
    bool has_band(unsigned band) const { return curve_.count(band) != 0; }
    void set_scale(double k) { scale_ = k; }
    void set_override(double f_hz) { override_ = f_hz; }
    // Throws std::logic_error for w != 0 when the file has no other temperature end.
    void set_blend(double w);
    double blend() const { return blend_; }
    bool has_alt(unsigned band) const { return alt_.count(band) != 0; }
    double scale() const { return scale_; }
    double override_hz() const { return override_; }

private:
    std::map<unsigned, MonotoneCubic> curve_, alt_;
    double scale_ = 1.0, override_ = 0.0, blend_ = 0.0;
    const MonotoneCubic& curve(unsigned band) const;
    const MonotoneCubic& alt(unsigned band) const;
};

}  // namespace balro
