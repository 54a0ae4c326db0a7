// isf.h: the ring's impulse sensitivity function (ISF) from charge kicks in one transient.
//
// Hajimiri and Lee, "A general theory of phase noise in electrical oscillators" (IEEE JSSC,
// 1998), section III: a charge dq injected on a node at phase x of the cycle shifts the
// oscillation's phase for good by
//     dphi = Gamma(x) dq / q_max,
// so the sensitivity s(x) = Gamma(x) / q_max = dphi / dq (rad/C) is what a kick measures; q_max
// cancels in the phase noise (noise.h), so the model works with s(x).
//
// Measurement: the output's rising edges t_i of a noiseless transient, cycle index i, are
// fitted around each kick k by
//     t_i = a + b i + c i^2 + D [i after the kick]
// over the edges from one kick's settling to the next kick (those within `skip` after kick k
// are left out, while the ring's amplitude recovers). D is the kick's lasting shift of the
// edges, b the period T; the phase shift is dphi = -2 pi D / T (an edge that comes earlier is
// a phase advance). The kick's phase x in [0, 1) is the time from the stage node's last rising
// crossing before the kick's centre, over the fitted T.
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace balro {

struct IsfError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Kick {
    double t = 0;  // s, centre of the injected pulse
    double q = 0;  // C, charge injected into the node (positive: into the node)
};

struct IsfPoint {
    double t = 0;       // s, kick centre
    double q = 0;       // C
    double x = 0;       // phase in the cycle, [0, 1), from the node's rising crossing
    double shift = 0;   // s, lasting shift D of the output edges (negative: earlier)
    double period = 0;  // s, fitted period b
    double dphi = 0;    // rad, -2 pi D / T
    double sens = 0;    // rad/C, dphi / q  (= Gamma(x) / q_max)
    int edges_pre = 0, edges_post = 0;  // edges in the fit on each side
};

// Lasting shift D of the edges `edges` (increasing, one a cycle) at a kick at time tk, fitted
// over edges in [from, to] except those in (tk, tk + skip]. Needs at least 3 edges on each
// side; throws IsfError otherwise or when an edge is missing (a gap over 1.5 periods).
// `period` returns the fitted b.
double kick_shift(const std::vector<double>& edges, double tk, double from, double to,
                  double skip, double* period = nullptr);

// Phase of time t in the cycle of the node's rising crossings `node_rise`: (t - r) / period
// with r the last crossing at or before t; period <= 0 takes r' - r, r' the next crossing (a
// kick inside that cycle moves r', so measure_isf passes the fitted period). Clamped to [0, 1).
// Throws when t is outside the crossings.
double cycle_phase(const std::vector<double>& node_rise, double t, double period = 0);

// Every kick's point. `out_rise`: the output's rising edges; `node_rise`: the kicked node's
// rising crossings; kicks in increasing time, at least 3 cycles apart. The fit of kick k runs
// from the previous kick + skip (or `t_first` for the first) to the next kick (or `t_last`).
std::vector<IsfPoint> measure_isf(const std::vector<double>& out_rise,
                                  const std::vector<double>& node_rise,
                                  const std::vector<Kick>& kicks, double skip, double t_first,
                                  double t_last);

// Cycle mean of a periodic function sampled at phases x (any order, each in [0, 1), at least 2
// distinct): the trapezoid rule around the circle. Throws on fewer than 2 points, a phase
// outside [0, 1) or sizes that differ.
double cycle_mean(const std::vector<double>& x, const std::vector<double>& v);

}  // namespace balro
