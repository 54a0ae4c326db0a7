// isf.cpp: the ISF from charge kicks (see isf.h).
#include "isf.h"

#include <algorithm>
#include <cmath>
#include <numeric>
#include <sstream>

namespace balro {

namespace {

constexpr double kPi = 3.14159265358979323846;

// Solves the n x n system a x = b (row-major a) by Gaussian elimination with partial pivoting.
std::vector<double> solve(std::vector<double> a, std::vector<double> b) {
    const std::size_t n = b.size();
    for (std::size_t c = 0; c < n; ++c) {
        std::size_t piv = c;
        for (std::size_t r = c + 1; r < n; ++r)
            if (std::fabs(a[r * n + c]) > std::fabs(a[piv * n + c])) piv = r;
        if (!(std::fabs(a[piv * n + c]) > 0)) throw IsfError("kick fit: singular normal equations");
        if (piv != c) {
            for (std::size_t k = 0; k < n; ++k) std::swap(a[c * n + k], a[piv * n + k]);
            std::swap(b[c], b[piv]);
        }
        for (std::size_t r = c + 1; r < n; ++r) {
            const double f = a[r * n + c] / a[c * n + c];
            for (std::size_t k = c; k < n; ++k) a[r * n + k] -= f * a[c * n + k];
            b[r] -= f * b[c];
        }
    }
    std::vector<double> x(n);
    for (std::size_t c = n; c-- > 0;) {
        double s = b[c];
        for (std::size_t k = c + 1; k < n; ++k) s -= a[c * n + k] * x[k];
        x[c] = s / a[c * n + c];
    }
    return x;
}

}  // namespace

double kick_shift(const std::vector<double>& edges, double tk, double from, double to,
                  double skip, double* period) {
    // edges in the window, in order; cycle index relative to the first edge after the kick
    std::vector<double> t;
    for (double e : edges)
        if (e >= from && e <= to) t.push_back(e);
    if (t.size() < 2) throw IsfError("kick fit: fewer than 2 edges in the window");
    double tmin = t[1] - t[0];
    for (std::size_t i = 1; i < t.size(); ++i) tmin = std::min(tmin, t[i] - t[i - 1]);
    if (!(tmin > 0)) throw IsfError("kick fit: edges not increasing");
    // a gap of more than 1.5 of the shortest spacing is a missing edge (or a stopped ring)
    for (std::size_t i = 1; i < t.size(); ++i)
        if (t[i] - t[i - 1] > 1.5 * tmin) {
            std::ostringstream s;
            s << "kick fit: edge missing between " << t[i - 1] << " and " << t[i] << " s";
            throw IsfError(s.str());
        }
    std::size_t first_after = t.size();
    for (std::size_t i = 0; i < t.size(); ++i)
        if (t[i] > tk) { first_after = i; break; }
    std::vector<double> idx, tt, step;
    int pre = 0, post = 0;
    for (std::size_t i = 0; i < t.size(); ++i) {
        const bool after = t[i] > tk;
        if (after && t[i] <= tk + skip) continue;  // the ring recovering from the kick
        idx.push_back(static_cast<double>(i) - static_cast<double>(first_after));
        tt.push_back(t[i] - tk);
        step.push_back(after ? 1.0 : 0.0);
        (after ? post : pre)++;
    }
    if (pre < 3 || post < 3) {
        std::ostringstream s;
        s << "kick fit at " << tk << " s: " << pre << " edges before and " << post
          << " after (3 each needed)";
        throw IsfError(s.str());
    }
    // least squares for (a, b, c, D) in t = a + b i + c i^2 + D u; c only with 4+ a side
    const bool quad = pre >= 4 && post >= 4;
    const std::size_t n = quad ? 4 : 3;
    std::vector<double> m(n * n, 0.0), r(n, 0.0);
    for (std::size_t j = 0; j < idx.size(); ++j) {
        std::vector<double> row = {1.0, idx[j], step[j]};
        if (quad) row.push_back(idx[j] * idx[j]);
        for (std::size_t p = 0; p < n; ++p) {
            r[p] += row[p] * tt[j];
            for (std::size_t q = 0; q < n; ++q) m[p * n + q] += row[p] * row[q];
        }
    }
    const std::vector<double> sol = solve(m, r);
    if (period) *period = sol[1];
    return sol[2];
}

double cycle_phase(const std::vector<double>& node_rise, double t, double period) {
    auto it = std::upper_bound(node_rise.begin(), node_rise.end(), t);
    if (it == node_rise.begin() || it == node_rise.end()) {
        std::ostringstream s;
        s << "cycle phase: " << t << " s lies outside the node's crossings";
        throw IsfError(s.str());
    }
    const double r1 = *it, r0 = *(it - 1);
    const double x = (t - r0) / (period > 0 ? period : r1 - r0);
    return std::min(std::max(x, 0.0), std::nextafter(1.0, 0.0));
}

std::vector<IsfPoint> measure_isf(const std::vector<double>& out_rise,
                                  const std::vector<double>& node_rise,
                                  const std::vector<Kick>& kicks, double skip, double t_first,
                                  double t_last) {
    if (kicks.empty()) throw IsfError("isf: no kicks");
    for (std::size_t k = 1; k < kicks.size(); ++k)
        if (!(kicks[k].t > kicks[k - 1].t)) throw IsfError("isf: kicks not in increasing time");
    std::vector<IsfPoint> pts;
    for (std::size_t k = 0; k < kicks.size(); ++k) {
        const double from = (k == 0) ? t_first : kicks[k - 1].t + skip;
        const double to = (k + 1 == kicks.size()) ? t_last : kicks[k + 1].t;
        IsfPoint p;
        p.t = kicks[k].t;
        p.q = kicks[k].q;
        if (!(p.q != 0)) throw IsfError("isf: a kick of zero charge");
        p.shift = kick_shift(out_rise, p.t, from, to, skip, &p.period);
        if (!(p.period > 0)) throw IsfError("isf: fitted period not positive");
        p.x = cycle_phase(node_rise, p.t, p.period);
        p.dphi = -2 * kPi * p.shift / p.period;
        p.sens = p.dphi / p.q;
        for (double e : out_rise) {
            if (e >= from && e <= p.t) ++p.edges_pre;
            if (e > p.t + skip && e <= to) ++p.edges_post;
        }
        pts.push_back(p);
    }
    return pts;
}

double cycle_mean(const std::vector<double>& x, const std::vector<double>& v) {
    if (x.size() != v.size()) throw IsfError("cycle mean: sizes differ");
    if (x.size() < 2) throw IsfError("cycle mean: fewer than 2 points");
    std::vector<std::size_t> o(x.size());
    std::iota(o.begin(), o.end(), 0);
    for (double xi : x)
        if (!(xi >= 0 && xi < 1)) throw IsfError("cycle mean: a phase outside [0, 1)");
    std::sort(o.begin(), o.end(), [&](std::size_t a, std::size_t b) { return x[a] < x[b]; });
    if (!(x[o.back()] > x[o.front()])) throw IsfError("cycle mean: fewer than 2 distinct phases");
    double s = 0;
    for (std::size_t k = 0; k < o.size(); ++k) {
        const std::size_t a = o[k], b = o[(k + 1) % o.size()];
        double dx = x[b] - x[a];
        if (k + 1 == o.size()) dx += 1.0;  // around the circle
        s += 0.5 * (v[a] + v[b]) * dx;
    }
    return s;
}

}  // namespace balro
