// params.h: the model's parameter file (interface contract, section B), written by the block
// benches (bench/measure.sh) at one corner. Every number of the circuit comes from here.
//
// Format: one `key value [value ...]` a line, '#' starts a comment, SI units. A missing key,
// a value that is not a number, a table row of the wrong length or a key given twice stops
// the model with a ParamError that names the key and the line.
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace balro {

struct ParamError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// The ring table lacks a band that the loop asked for (calibrate exits 3 with need_band).
struct MissingBand : std::runtime_error {
    int band;
    explicit MissingBand(int b)
        : std::runtime_error("ring table has no line for band " + std::to_string(b)), band(b) {}
};

struct Params {
    std::string source;  // file name, for messages
    std::string corner;
    double vdd = 0, temp = 0, fref = 0;
    double win_lo_v = 0, win_hi_v = 0;        // the pump's compliance window
    double vlo_v = 0, vmid_v = 0, vhi_v = 0;  // force levels (bias ladder, measured)
    double force_r_ohm = 0;                   // force path resistance (switch + ladder tap)
    double force_settle_s = 0;                // measured settle of the force path to 1 mV
    double rp_ohm = 0, cp_f = 0, c2_f = 0;    // loop filter at this corner
    double ring_cin_f = 0;                    // running ring's vctrl input capacitance
    std::vector<double> ring_vpts;            // vctrl grid of the ring table
    std::map<int, std::vector<double>> ring_f;  // band -> f (Hz) at ring_vpts
    std::vector<double> pump_vpts;            // vctrl grid of the pump table
    std::vector<std::vector<double>> icp_up;  // [trim][k] source current, A (positive)
    std::vector<std::vector<double>> icp_dn;  // [trim][k] sink current, A (positive)
    double pfd_reset_s = 0;   // up/dn overlap at zero offset
    double pfd_delay_s = 0;   // ref (fb) edge to up (dn) rising
    double div_delay_s = 0;   // ring clock-tap edge to fb edge
    double leak_a = 0;        // into vctrl with pump and force off (signed, + into vctrl)
    // Optional `det_zero Z T V`: the detector's measured zero (the offset t_fb - t_ref at which
    // one comparison's net charge is 0, s) at trim T and vctrl V (the loop bench writes it).
    bool has_det_zero = false;
    double det_zero_s = 0, det_zero_v = 0;
    unsigned det_zero_trim = 0;
    double area_est_um2 = 0;
    // Optional: the ring at the corner's other temperature end, `ring_alt_temp T` and
    // `ring_alt_f B f...` rows on the ring_vpts grid (only the bands measured there).
    bool has_ring_alt = false;
    double ring_alt_temp = 0;
    std::map<int, std::vector<double>> ring_alt_f;
};

// Reads and checks a parameter file. Throws ParamError naming the file, line and key.
Params load_params(const std::string& path);

// The same from text (tests); `name` stands for the file name in messages.
Params parse_params(const std::string& text, const std::string& name);

// Throws ParamError naming every band of 0..15 that the ring table lacks (a whole table).
void require_all_bands(const Params& p);

}  // namespace balro
