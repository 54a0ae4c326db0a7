// noise.h: the loop's phase noise by source and the integrated jitter (architecture section 4).
// An estimate: ngspice has no periodic noise analysis and its devices are silent in a
// transient, so the ring's phase noise is built from the ISF of charge kicks (isf.h) and the
// device noise of .noise runs at the cycle's bias points.
//
// Device noise (.noise, the node held by a 0 V source whose current a 1 V/A CCVS reads, so the
// output density is the noise current into the node, A/sqrt(Hz)): for device d at bias point x,
//     S_w,d(x)    = total_d^2 - flicker_d^2  at f_white           (thermal, white)
//     S_fl,d(x,f) = flicker_d^2(f)                               (the model's 1/f part)
//
// Ring (Hajimiri and Lee, JSSC 1998, sections III-IV, with cyclostationary noise as an
// effective ISF Gamma(x) alpha(x)); s(x) = Gamma(x)/q_max in rad/C, M[.] the cycle mean,
// w = 2 pi f, single-sided S_phi in rad^2/Hz:
//   a stage's own device (independent in each of the `stages` stages):
//     S_phi,d(f) = stages * ( M[s^2 S_w,d] + M[s sqrt(S_fl,d(f))]^2 ) / w^2
//   a device of the shared bias (ring_bias: its vbp noise reaches every stage alike, so the
//   low-frequency part adds in amplitude over the stages, the part near the harmonics as
//   power on average):
//     S_phi,d(f) = ( stages M[s^2 S_w,d] + (stages^2 - stages) M[s sqrt(S_w,d)]^2
//                    + stages^2 M[s sqrt(S_fl,d(f))]^2 ) / w^2
// Pump (on only during the detector's reset overlap, duty d = t_reset fref): the white part
// scales by d, the slow (flicker) part by d^2:  S_i,eff = d S_w(f) + d^2 S_fl(f).
// Rp (thermal, in series with Cp): the current it drives into vctrl,
//     S_i,Rp = 4 k T Rp (w Cp)^2 / (1 + (w Rp Cp)^2).
// Through the closed loop (linear.h, H = L / (1 + L)):
//   ring and ring_bias (inside the VCO):   S_out = S_phi |1 - H|^2
//   current into vctrl (pump, bias_gen through the pump, Rp):
//                                          S_out = (2 pi N / Icp)^2 |H|^2 S_i
// Edge noise of a gate in the reference or feedback path (white, quasi-static): its output
// held at vdd/2 with its input at the rail that drives the edge, its devices' white noise
// current S_w into the node integrates over the gate's delay t_d against the current I that
// moves the edge:   sigma_t^2 = (S_w / 2) t_d / I^2.
// One such edge a reference period at the detector (white up to fref/2), through the loop:
//   S_out = (2 pi f0)^2 (2 sigma_t^2 / fref) |H|^2
// Jitter: sigma_t = sqrt( integral over f1..f2 of S_out df ) / (2 pi f0), f0 = N fref.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "isf.h"
#include "linear.h"

namespace balro {

struct NoiseError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

constexpr double kBoltzmann = 1.380649e-23;  // J/K

// One .noise run's output density by device (ngspice's per-generator vectors onoise_<dev> and
// onoise_<dev>_1overf), A/sqrt(Hz) with the 1 V/A sense.
struct NoiseRun {
    std::string source;                                   // file, for messages
    std::vector<double> f;                                // Hz, increasing
    std::map<std::string, std::vector<double>> total;     // device -> total density
    std::map<std::string, std::vector<double>> flicker;   // device -> 1/f part (0 if none)
};

// Reads ngspice's ASCII raw file of a noise spectrum plot (`set filetype=ascii`, `write`).
// Throws NoiseError on a missing file, a missing `frequency` vector, a count that does not
// match, a value that is not a finite number, or no device vector at all.
NoiseRun read_noise_raw(const std::string& path);
NoiseRun parse_noise_raw(const std::string& text, const std::string& name);

// The top instance of a device name as ngspice gives it ("n.xs.nmn" -> "xs").
std::string device_group(const std::string& dev);

// Power density (A^2/Hz) of a density table at f: log-log interpolation of the power inside
// the grid; outside it the end value for `kind` white, 1/f continuation for `kind` flicker.
enum class Kind { white, flicker };
double power_at(const std::vector<double>& f, const std::vector<double>& density, double fq,
                Kind kind);

// A ring source: devices of one group over the bias points of the ISF.
struct RingGroup {
    std::string name;           // share's name (ring, ring_bias)
    bool shared = false;        // true: the shared bias (adds in amplitude over the stages)
    // per device, per ISF point: white power (A^2/Hz) and the flicker table
    std::vector<std::vector<double>> sw;                  // [device][point]
    std::vector<std::vector<std::vector<double>>> fl;     // [device][point][freq] density
};

struct RingNoise {
    std::vector<double> x, sens;  // ISF points: phase, rad/C
    std::vector<double> f;        // frequency grid of the flicker tables
    int stages = 3;
    std::vector<RingGroup> groups;
};

// Builds the ring's sources from the ISF and one NoiseRun per ISF point (same order).
// `groups`: instance -> (share name, shared). A device of an instance not named there is an
// error (no source is dropped unseen). f_white: where the white part is read.
struct GroupSpec {
    std::string share;
    bool shared = false;
};
RingNoise build_ring_noise(const std::vector<IsfPoint>& isf, const std::vector<NoiseRun>& runs,
                           const std::map<std::string, GroupSpec>& groups, int stages,
                           double f_white);

// Guard against a .noise artifact at one bias point (docs/notes/jitter-rd-noise-spike.md): the
// kit's BSIM-CMG model, through the OSDI loader, can give one generator of a nearly-off device a
// density that no device there can deliver (4.7e-9 A/sqrt(Hz), the shot noise of 69 mA, with
// the device's channel noise at 2.6e-25). The bias points sample one cycle of a smooth waveform
// (1/40 of the cycle apart), so a device's noise cannot rise and fall again by orders of
// magnitude above every point near it: with p_k the device's total power at f_white at point k
// and the points ordered by phase x (cyclic, whatever the order of the runs),
//     p_k > factor * max(p_k-2, p_k-1, p_k+1, p_k+2)   ->  the point is rejected for that device
// (two each side, not one: a bias device's transfer into the node passes through nulls, and a
// point between two nulls stands far above its next neighbours but not above the points beyond)
// and its spectrum (total and flicker, each frequency) is replaced by the interpolation
//     d_k(f)^2 = (d_k-1(f)^2 + d_k+1(f)^2) / 2      (the points are equally spaced in phase)
// The neighbours are read before any replacement; other devices at that point are untouched.
// Not caught: two spikes side by side, and a dip (a spike downwards, the estimate's optimistic
// side); the count says what was done, nothing more. Needs at least 5 points and factor > 1.
struct RejectedPoint {
    std::size_t run = 0;    // index into runs (the caller's order)
    std::string device;
    double ratio = 0;       // p_k / max(neighbours) before the fix (inf if both were 0)
};
std::vector<RejectedPoint> reject_noise_spikes(const std::vector<double>& x,
                                               std::vector<NoiseRun>& runs, double f_white,
                                               double factor);

// Open-loop S_phi (rad^2/Hz) of one ring group at offset f.
double ring_sphi(const RingNoise& rn, const RingGroup& g, double f);

// The current sources into vctrl from the pump deck's NoiseRun, by group, at f (A^2/Hz),
// with the duty d applied: d S_w(f) + d^2 S_fl(f), S_w = total^2 - flicker^2 at f.
double pump_si(const NoiseRun& run, const std::string& group, double duty, double f);

// Rp's thermal noise as a current into vctrl (A^2/Hz).
double rp_si(double rp, double cp, double temp_k, double f);

// White noise power (A^2/Hz) of the devices of one instance at f_white (total^2 - flicker^2).
double group_white(const NoiseRun& run, const std::string& group, double f_white);

// One gate's edge jitter variance (s^2): (S_w / 2) t_d / I^2.
double gate_sigma2(double sw, double i, double td);

// Output S_phi of white edge jitter sigma2 (s^2, one edge a reference period) at f.
double edge_sphi(const LoopGain& g, double sigma2, double fref, double f0, double f);

// Loop transfers at f: |1 - H|^2 and (2 pi N / Icp)^2 |H|^2.
double vco_transfer(const LoopGain& g, double f);
double current_transfer(const LoopGain& g, double f);

// Integral of S over f (trapezoid on the given grid; f increasing, at least 2 points).
double integrate(const std::vector<double>& f, const std::vector<double>& s);

// Log-spaced grid from f1 to f2, n points (n >= 2).
std::vector<double> log_grid(double f1, double f2, int n);

}  // namespace balro
