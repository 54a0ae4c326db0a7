// pfd.h: the three-state phase-frequency detector of two resettable flops.
//   A reference rising edge sets the up flop, a feedback rising edge the dn flop; each output
//   rises pfd_delay after its edge. When both outputs are high, both fall pfd_reset later
//   (the measured overlap: at zero offset up and dn are both high for pfd_reset). An edge
//   that comes while its flop is set, or while the reset is pending, is lost (the flop is held
//   or already set), as in the circuit.
//   Up pulse width = (t_fb - t_ref) + pfd_reset when the reference leads, else pfd_reset.
//   Skew s: the dn output rises delay + s after its fb edge, so the up pulse grows by s. With
//   Icp_up, Icp_dn, the net charge q = Icp_up (x + s + reset) - Icp_dn reset is 0 at
//     x0 = (Icp_dn - Icp_up) reset / Icp_up - s,
//   and s is chosen so that x0 is the detector's measured zero (pfd_skew below).
#pragma once

#include <limits>

namespace balro {

class Pfd {
public:
    Pfd(double delay, double reset, double skew = 0) : delay_(delay), reset_(reset), skew_(skew) {}
    void ref_edge(double t);
    void fb_edge(double t);
    // Time of the next output change (infinity: none pending).
    double next_event() const;
    // Applies every output change due at or before t.
    void fire(double t);
    bool up() const { return up_; }
    bool dn() const { return dn_; }

private:
    static constexpr double kInf = std::numeric_limits<double>::infinity();
    double delay_, reset_, skew_;
    bool qup_ = false, qdn_ = false;  // flop states
    bool up_ = false, dn_ = false;    // outputs
    double t_up_ = kInf, t_dn_ = kInf, t_reset_ = kInf;
};

// The skew that puts the detector's zero at `zero` (s) with these pump currents.
double pfd_skew(double icp_up, double icp_dn, double reset, double zero);

}  // namespace balro
