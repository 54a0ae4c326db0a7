// ramp.h: a temperature ramp while locked (design review M2).
//   The part is calibrated at one temperature end (blend w = 0: the corner's own table, w = 1:
//   the other end's), then the ring's table moves linearly to the other end and back at the
//   given rate, the loop running throughout. The blend is updated every kBlendCycles reference
//   cycles, so the ring moves in steps of under 0.01 C.
#pragma once

#include "params.h"

namespace balro {

struct RampRun {
    bool locked = false;   // the cold start locked at the starting end
    unsigned band = 0, trim = 0;
    long lol_cycles = 0;    // reference cycles with lol set, from the start of the ramp
    long unlocked_cycles = 0;  // reference cycles with lock clear, from the start of the ramp
    double vctrl_min = 0, vctrl_max = 0;  // V, over the ramp
    double pe_max = 0;      // s, largest |t_fb - t_ref| over the ramp
    long cycles = 0;        // reference cycles of the ramp, both ways and the holds
    // The linearised loop at the far end with the trim calibrated at the start (design review
    // T-9), the ring's gain from the far end's table, the pump's from the corner's own table.
    double bw_far = 0, peaking_far = 0;  // Hz, dB
    double vctrl_far = 0;                // V, the far end's lock point
};

// n: the division ratio; from_alt: calibrate at the other end; rate: C per second (> 0).
RampRun temperature_ramp(const Params& p, unsigned n, bool from_alt, double rate_c_per_s);

}  // namespace balro
