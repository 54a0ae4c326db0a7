// pfd.cpp: the three-state detector (see pfd.h).
#include "pfd.h"

#include <algorithm>

namespace balro {

void Pfd::ref_edge(double t) {
    if (qup_ || t_reset_ < kInf) return;  // flop already set, or held in reset
    qup_ = true;
    t_up_ = t + delay_;
}

void Pfd::fb_edge(double t) {
    if (qdn_ || t_reset_ < kInf) return;
    qdn_ = true;
    t_dn_ = t + delay_ + skew_;
}

double Pfd::next_event() const { return std::min({t_up_, t_dn_, t_reset_}); }

void Pfd::fire(double t) {
    for (int guard = 0; guard < 4; ++guard) {
        const double te = next_event();
        if (te > t) return;
        if (te == t_reset_) {  // reset: both flops and outputs fall together
            qup_ = qdn_ = up_ = dn_ = false;
            t_reset_ = kInf;
            t_up_ = t_dn_ = kInf;
        } else if (te == t_up_) {
            up_ = true;
            t_up_ = kInf;
            if (dn_) t_reset_ = te + reset_;
        } else {
            dn_ = true;
            t_dn_ = kInf;
            if (up_) t_reset_ = te + reset_;
        }
    }
}

double pfd_skew(double icp_up, double icp_dn, double reset, double zero) {
    return (icp_dn - icp_up) * reset / icp_up - zero;  // s = x0(s = 0) - zero
}

}  // namespace balro
