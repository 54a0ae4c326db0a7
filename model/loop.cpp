// loop.cpp: the event loop of the whole Balro loop (see loop.h).
//
// Between two events the drive of the filter is constant (the pump's current is re-read every
// kPumpStep while up or dn is on, since Icp depends on vctrl), so the filter's state follows
// its exact solution (filter.h) and the ring's phase gains
//   dphi = integral of f(band, vctrl(u)) du
// (Gauss-Legendre, 4 nodes on pieces of at most kQuadStep). When the phase reaches the
// divider's next count inside a segment, the crossing time is solved (safeguarded Newton,
// d phi / dt = f) and fb's change is scheduled div_delay later.
#include "loop.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "divider.h"
#include "filter.h"
#include "force.h"
#include "logic.h"
#include "pfd.h"
#include "pump.h"
#include "reference.h"
#include "ring.h"

namespace balro {

namespace {
constexpr double kInf = std::numeric_limits<double>::infinity();
constexpr double kNaN = std::numeric_limits<double>::quiet_NaN();
constexpr double kQuadStep = 0.25e-9;  // s, quadrature piece (vctrl's fastest mode is ~ns)
constexpr double kQuadFlat = 1e-4;    // V, vctrl's move over a segment taken as flat
constexpr double kPumpStep = 50e-12;   // s, the pump's current re-read while it conducts
constexpr double kTimeTol = 1e-17;     // s, crossing time tolerance
// Gauss-Legendre, 4 nodes on [-1, 1]
constexpr double kGlX[4] = {-0.8611363115940526, -0.3399810435848563, 0.3399810435848563,
                            0.8611363115940526};
constexpr double kGlW[4] = {0.3478548451374538, 0.6521451548625461, 0.6521451548625461,
                            0.3478548451374538};

enum class Ev { RefFall, RefRise, FbRise, FbFall, Pfd };
}  // namespace

struct Loop::Impl {
    Params p;  // first: Ring and Pump refer to it
    Ring ring;
    Pump pump;
    Pfd pfd;
    Divider div;
    Logic logic;
    Reference ref;
    FilterNet net;

    double t = 0, vc = 0, vp = 0, phi = 0;
    LogicIn in;
    LogicOut out;
    int pump_sign = 1;
    long next_slot = 0, slots_passed = 0;
    double t_ref_fall = kInf, t_fb_rise = kInf, t_fb_fall = kInf;
    bool fb = false;
    double t_rel = kNaN;
    std::vector<Cycle> cyc;
    std::vector<double> refr, fbr;
    std::size_t pe_next = 0;
    long fb_dropped = 0;  // fb edges dropped by forget_history

    Impl(const Params& pp, const Straps& s, double v0)
        : p(pp), ring(p), pump(p), pfd(p.pfd_delay_s, p.pfd_reset_s, skew(p)),
          ref(p.fref, 1.0 / p.fref) {
        net.rp = p.rp_ohm;
        net.cp = p.cp_f;
        net.c2 = p.c2_f + p.ring_cin_f;
        vc = vp = v0;
        in.straps = s;
        in.rst_n = false;
        eval_apply();
    }

    // the detector's skew from its measured zero at the trim and vctrl where it was measured
    static double skew(const Params& q) {
        if (!q.has_det_zero) return 0;
        const Pump pu(q);
        return pfd_skew(pu.i_up(q.det_zero_trim, q.det_zero_v), pu.i_dn(q.det_zero_trim, q.det_zero_v),
                        q.pfd_reset_s, q.det_zero_s);
    }

    FilterDrive drive(double v) const {
        const double i = p.leak_a + pump.current(pfd.up(), pfd.dn(), out.pump_en, out.trim, v,
                                                 pump_sign);
        if (out.force_en) return force_drive(net, p.force_r_ohm, force_level(p, out.fsel), i);
        FilterDrive d;
        d.i = i;
        return d;
    }

    bool pumping() const { return out.pump_en && (pfd.up() || pfd.dn()); }

    double freq(double v) const { return ring.f(out.band, v); }

    // integral 0..tau of f(band, vc(u)) du over one segment
    double phase_gain(const FilterSegment& seg, double tau) const {
        if (tau <= 0) return 0;
        if (ring.override_hz() > 0) return ring.override_hz() * tau;
        // One piece where vctrl barely moves over the segment (locked, between pulses): the
        // 4-node rule is exact to degree 7, and f(vctrl) is all but linear over 0.1 mV.
        int n = 1;
        const double v0 = seg.vc(0);
        if (std::fabs(seg.vc(tau) - v0) > kQuadFlat || std::fabs(seg.vc(0.5 * tau) - v0) > kQuadFlat)
            n = std::max(1, static_cast<int>(std::ceil(tau / kQuadStep)));
        const double h = tau / n;
        double sum = 0;
        for (int k = 0; k < n; ++k) {
            const double mid = (k + 0.5) * h;
            for (int g = 0; g < 4; ++g) sum += kGlW[g] * freq(seg.vc(mid + 0.5 * h * kGlX[g]));
        }
        return 0.5 * h * sum;
    }

    // tau in (0, h] where the phase gain equals need (0 < need <= gain(h))
    double solve_crossing(const FilterSegment& seg, double need, double h, double gain_h) const {
        double lo = 0, hi = h;
        double tau = h * need / gain_h;
        for (int it = 0; it < 60; ++it) {
            const double g = phase_gain(seg, tau) - need;
            if (g > 0) hi = tau; else lo = tau;
            if (hi - lo < kTimeTol) break;
            const double f = (ring.override_hz() > 0) ? ring.override_hz() : freq(seg.vc(tau));
            double next = (f > 0) ? tau - g / f : 0.5 * (lo + hi);
            if (!(next > lo && next < hi)) next = 0.5 * (lo + hi);
            if (std::fabs(next - tau) < kTimeTol) { tau = next; break; }
            tau = next;
        }
        return tau;
    }

    // Moves the analog state to t_end, or to the divider's next count if it comes first
    // (then returns true, with fb's change scheduled).
    bool advance(double t_end) {
        while (t < t_end) {
            double h = t_end - t;
            if (pumping()) h = std::min(h, kPumpStep);
            const FilterSegment seg(net, drive(vc), vc, vp);
            const double gain = phase_gain(seg, h);
            const double target = div.next_target();
            if (phi + gain >= target) {
                const double tau = solve_crossing(seg, target - phi, h, gain);
                seg.at(tau, vc, vp);
                t += tau;
                phi = target;
                const int e = div.reach(out.p, out.s);
                double& slot = (e > 0) ? t_fb_rise : t_fb_fall;
                if (slot < kInf) throw std::logic_error("loop: two fb changes pending at once");
                slot = t + p.div_delay_s;
                return true;
            }
            seg.at(h, vc, vp);
            phi += gain;
            t = (h == t_end - t) ? t_end : t + h;
        }
        return false;
    }

    unsigned gray_now() const {
        // the counter's outputs change div_delay after the ring edge that clocks them
        const double f = div.held() ? 0.0 : freq(vc);
        return Divider::gray(static_cast<unsigned>(div.pulses(phi - p.div_delay_s * f) & 31u));
    }

    void eval_apply() {
        out = logic.eval(in);
        if (out.div_rst && !div.held()) {
            div.hold();
            t_fb_rise = t_fb_fall = kInf;
            if (fb) {
                fb = false;
                in.fb = false;
                out = logic.eval(in);
            }
        } else if (!out.div_rst && div.held()) {
            div.release(phi, out.p, out.s);
        }
    }

    std::pair<double, Ev> next_event() const {
        std::pair<double, Ev> e{t_ref_fall, Ev::RefFall};
        auto take = [&](double te, Ev k) { if (te < e.first) e = {te, k}; };
        take(ref.rise(next_slot), Ev::RefRise);
        take(t_fb_rise, Ev::FbRise);
        take(t_fb_fall, Ev::FbFall);
        take(pfd.next_event(), Ev::Pfd);
        return e;
    }

    void process(Ev k) {
        switch (k) {
            case Ev::RefRise: {
                const long slot = next_slot++;
                ++slots_passed;
                if (!ref.alive()) break;
                in.gray = gray_now();
                in.ref_clk = true;
                eval_apply();
                pfd.ref_edge(t);
                t_ref_fall = t + 0.5 * ref.period();
                refr.push_back(t);
                Cycle c;
                c.slot = slot;
                c.t_ref = t;
                c.vctrl = vc;
                c.vcp = vp;
                c.f_ring = freq(vc);
                c.ring_cycles = phi;
                c.fb_edges = static_cast<long>(fbr.size()) + fb_dropped;
                c.gray = in.gray;
                c.out = out;
                cyc.push_back(c);
                in.el = fb;  // el_sampler: fb sampled by ref (1: fb early), seen after the edge
                eval_apply();
                break;
            }
            case Ev::RefFall:
                t_ref_fall = kInf;
                in.ref_clk = false;
                eval_apply();
                break;
            case Ev::FbRise:
                t_fb_rise = kInf;
                fb = true;
                in.fb = true;
                eval_apply();
                pfd.fb_edge(t);
                fbr.push_back(t);
                break;
            case Ev::FbFall:
                t_fb_fall = kInf;
                fb = false;
                in.fb = false;
                eval_apply();
                break;
            case Ev::Pfd:
                pfd.fire(t);
                break;
        }
    }

    void finalize_pe() {
        const double half = 0.5 * ref.period();
        while (pe_next < cyc.size() && t >= cyc[pe_next].t_ref + half) {
            Cycle& c = cyc[pe_next++];
            auto it = std::lower_bound(fbr.begin(), fbr.end(), c.t_ref);
            double best = kNaN;
            if (it != fbr.end() && *it - c.t_ref <= half) best = *it - c.t_ref;
            if (it != fbr.begin() && c.t_ref - *(it - 1) <= half &&
                (std::isnan(best) || c.t_ref - *(it - 1) < std::fabs(best)))
                best = *(it - 1) - c.t_ref;
            c.pe = best;
        }
    }

    void run_until(double t_end) {
        for (;;) {
            auto [te, k] = next_event();
            if (te > t_end) {
                if (advance(t_end)) continue;
                finalize_pe();
                return;
            }
            if (te < t) te = t;
            if (advance(te)) continue;  // the divider counted first: plan again
            t = te;
            process(k);
            finalize_pe();
        }
    }

    // Time at which the ring, from the present state with the present drive, reaches the
    // divider's next count (no event in between); infinity if not within t_max.
    double predict_next_count(double t_max) const {
        double tt = t, c = vc, q = vp, ph = phi;
        const double target = div.next_target();
        while (tt < t_max) {
            const double h = std::min(1e-9, t_max - tt);
            const FilterSegment seg(net, drive(c), c, q);
            const double gain = phase_gain(seg, h);
            if (ph + gain >= target) return tt + solve_crossing(seg, target - ph, h, gain);
            seg.at(h, c, q);
            ph += gain;
            tt += h;
        }
        return kInf;
    }
};

Loop::Loop(const Params& p, const Straps& straps, double v_start)
    : d_(std::make_unique<Impl>(p, straps, v_start)) {}
Loop::~Loop() = default;

void Loop::set_rst_n(bool high) {
    const bool was = d_->in.rst_n;
    d_->in.rst_n = high;
    d_->eval_apply();
    if (high && !was) d_->t_rel = d_->t;
}

void Loop::set_straps(const Straps& s) {
    d_->in.straps = s;
    d_->eval_apply();
}

void Loop::set_ref_alive(bool alive) { d_->ref.set_alive(alive); }
bool Loop::ref_alive() const { return d_->ref.alive(); }
void Loop::set_ref_offsets(double x, std::uint64_t seed) { d_->ref.set_offsets(x, seed); }
void Loop::shift_ref(double dt) { d_->ref.shift(dt); }
void Loop::set_ring_scale(double k) { d_->ring.set_scale(k); }
void Loop::set_ring_blend(double w) { d_->ring.set_blend(w); }
void Loop::set_ring_override(double f_hz) { d_->ring.set_override(f_hz); }
void Loop::set_pump_sign(int sign) { d_->pump_sign = (sign < 0) ? -1 : 1; }

void Loop::write_reg(unsigned addr, unsigned data) {
    d_->in.we = true;
    d_->in.addr = addr;
    d_->in.wdata = data;
    d_->eval_apply();
    run_cycles(1);
    d_->in.we = false;
    d_->eval_apply();
}

unsigned Loop::read_reg(unsigned addr) {
    d_->in.addr = addr;
    d_->eval_apply();
    return d_->out.rdata;
}

void Loop::start_phase_step(double pe0) {
    Impl& d = *d_;
    if (d.slots_passed != 0 || d.in.rst_n)
        throw std::logic_error("start_phase_step: call before any reference slot, in reset");
    set_rst_n(true);
    if (d.div.held()) throw std::logic_error("start_phase_step: the logic keeps div_rst high");
    const double t_count = d.predict_next_count(d.t + 1e-6);
    if (!(t_count < kInf)) throw std::runtime_error("start_phase_step: the ring does not run");
    const double t_fb1 = t_count + d.p.div_delay_s;
    if (t_fb1 - pe0 <= d.t)
        throw std::runtime_error("start_phase_step: pe0 is longer than the time from the release "
                                 "to the first fb edge");
    d.ref.set_t0(t_fb1 - pe0);
}

void Loop::run_cycles(long n) {
    if (n <= 0) return;
    d_->run_until(d_->ref.rise(d_->next_slot + n - 1));
}

void Loop::run_until(double t) { d_->run_until(t); }

void Loop::forget_history() {
    Impl& d = *d_;
    if (d.pe_next == 0) return;
    const double keep_from = d.cyc[d.pe_next - 1].t_ref + 0.5 * d.ref.period();
    d.cyc.erase(d.cyc.begin(), d.cyc.begin() + static_cast<long>(d.pe_next));
    d.pe_next = 0;
    auto cut = [&](std::vector<double>& v) {
        const auto end = std::lower_bound(v.begin(), v.end(), keep_from - d.ref.period());
        const long n = static_cast<long>(end - v.begin());
        v.erase(v.begin(), end);
        return n;
    };
    cut(d.refr);
    d.fb_dropped += cut(d.fbr);
}

bool Loop::run_until_lock(long max_cycles) {
    for (long k = 0; k < max_cycles; ++k) {
        run_cycles(1);
        if (d_->out.lock) return true;
    }
    return false;
}

double Loop::time() const { return d_->t; }
double Loop::tref() const { return d_->ref.period(); }
double Loop::vctrl() const { return d_->vc; }
double Loop::vcp() const { return d_->vp; }
double Loop::f_ring() const { return d_->freq(d_->vc); }
double Loop::kvco(double v) const {
    if (d_->ring.override_hz() > 0) return 0;
    return d_->ring.kvco(d_->out.band, v);
}
double Loop::ring_cycles() const { return d_->phi; }
unsigned Loop::gray() const { return d_->gray_now(); }
long Loop::fb_count() const { return static_cast<long>(d_->fbr.size()) + d_->fb_dropped; }
long Loop::slot() const { return d_->slots_passed; }
double Loop::t_release() const { return d_->t_rel; }
const LogicOut& Loop::out() const { return d_->out; }
const std::vector<Cycle>& Loop::cycles() const { return d_->cyc; }
const std::vector<double>& Loop::ref_rises() const { return d_->refr; }
const std::vector<double>& Loop::fb_rises() const { return d_->fbr; }
const Params& Loop::params() const { return d_->p; }

}  // namespace balro
