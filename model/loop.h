// loop.h: the event-driven model of the whole Balro loop around the Verilated logic
// (architecture section 4; interface contract section C). The library that the programs
// (balro_model) and the logic's bench (logic_bench) use.
//
// Events are the reference's edges, the feedback's edges (the ring's phase reaching the
// divider's next count), the detector's delayed up/dn edges and reset, and the run's end.
// Between events the filter is solved exactly (filter.h), the ring's phase integrates
// f(band, vctrl) from the measured table (ring.h), and the logic (rtl/balro_ctrl.sv, Verilated)
// is evaluated at every edge of the reference and of fb, its outputs driving the analog parts
// from that instant on. Every number of the circuit comes from the parameter file (params.h).
//
// Time starts at 0 with rst_ni low (the test controller holds reset), vctrl and vcp at the
// start voltage, the reference's first rising edge at one reference period. Reference slot k
// lies at t_ref0 + k/fref (+ the seeded offset and any phase shift); a dead reference skips
// its slots and stays low.
#pragma once

#include <cstdint>
#include <limits>
#include <memory>
#include <vector>

#include "params.h"

namespace balro {

// Every output of balro_ctrl after the latest event (interface contract, section A).
struct LogicOut {
    unsigned band = 0, trim = 0, p = 0, s = 0;
    bool force_en = false;
    unsigned fsel = 0;  // 00 vmid, 01 vlo, 10 vhi, 11 vmid
    bool pump_en = false, div_rst = true;
    bool lock = false, lol = false, dead_ref = false, cal_fail = false;
    unsigned rdata = 0;  // register read port at the address last set (read_reg)
    unsigned ftrim = 64; // fine-trim code ft6..ft0 (64: the middle)
};

// The strap pins.
struct Straps {
    unsigned n = 28;     // strap_n_i (16..28)
    unsigned band = 8;   // strap_band_i
    unsigned trim = 8;   // strap_trim_i
    bool ovr = false;    // strap_ovr_i: skip calibration, band and trim from the straps
};

// One record for every reference rising edge that happened (dead slots have none).
struct Cycle {
    long slot = 0;          // reference slot index (0: the first slot)
    double t_ref = 0;       // s, time of the rising edge
    double pe = std::numeric_limits<double>::quiet_NaN();  // s, t_fb - t_ref of the nearest
                            // fb rising edge within half a period (NaN: none); filled in
                            // once half a period has passed
    double vctrl = 0;       // V, at the edge
    double vcp = 0;         // V, at the edge
    double f_ring = 0;      // Hz, ring frequency at the edge
    double ring_cycles = 0; // ring phase at the edge, cycles since time 0
    long fb_edges = 0;      // fb rising edges since time 0, at the edge
    unsigned gray = 0;      // Gray count presented to the logic at the edge
    LogicOut out;           // logic outputs just after the edge
};

class Loop {
public:
    // v_start: vctrl and vcp at time 0 (V). The logic starts in reset (rst_ni = 0).
    Loop(const Params& p, const Straps& straps, double v_start);
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    // ---- knobs -----------------------------------------------------------------------------
    void set_rst_n(bool high);             // rst_ni from now on
    void set_straps(const Straps& s);      // strap pins from now on
    // Dead: no reference edge from now on (held low; a pending fall still happens).
    // Alive: edges resume at the next slot of the grid.
    void set_ref_alive(bool alive);
    bool ref_alive() const;
    // Every later reference edge moved by a seeded uniform draw in [-x, +x] (s); x = 0: none.
    void set_ref_offsets(double x, std::uint64_t seed);
    // Every later reference edge moved by dt (s): a phase step of the reference.
    void shift_ref(double dt);
    // The ring runs k times the table's frequency (a part slower or faster than measured).
    void set_ring_scale(double k);
    // The ring at the blend w of its two temperature ends (ring.h; 0: the corner's own table).
    void set_ring_blend(double w);
    // f > 0: the ring runs at f whatever vctrl (open loop); f <= 0: back to the table.
    void set_ring_override(double f_hz);
    // Test knob: -1 swaps the pump's source and sink (a pump wired with its sign flipped).
    void set_pump_sign(int sign);
    // Register port: we_i = 1 with addr and data until the next reference rising edge has
    // passed (the call runs the loop up to just after it), then we_i = 0.
    void write_reg(unsigned addr, unsigned data);
    // Register port: addr_i = addr now; returns rdata_o (combinational).
    unsigned read_reg(unsigned addr);

    // Start of the loop bench's phase-step run (call at time 0, rst_ni still low): releases
    // reset now, predicts the first fb edge from the ring at the present vctrl, and places
    // the reference's first rising edge pe0 (s) before it (pe0 > 0: reference ahead, fb late).
    // The reference stays low until then.
    void start_phase_step(double pe0);

    // ---- run -------------------------------------------------------------------------------
    void run_cycles(long n);   // until n more reference slots have passed (alive or not)
    void run_until(double t);  // until time t (s)
    // Drops the records of cycles whose phase error is final, and edges older than them
    // (long runs: a temperature ramp holds millions of cycles).
    void forget_history();
    // Runs slot by slot until lock_o rises or max_cycles slots have passed; true on lock.
    bool run_until_lock(long max_cycles);

    // ---- observe ---------------------------------------------------------------------------
    double time() const;           // s
    double tref() const;           // s, reference period 1/fref
    double vctrl() const;          // V, now
    double vcp() const;            // V, now
    double f_ring() const;         // Hz, now
    double kvco(double v) const;   // Hz/V, the ring's local slope at v in the present band
                                   // (times the frequency scale; 0 under the override)
    double ring_cycles() const;    // ring phase now, cycles since time 0
    unsigned gray() const;         // Gray count of prescaler pulses now (mon_counter)
    long fb_count() const;         // fb rising edges since time 0
    long slot() const;             // reference slots passed
    double t_release() const;      // s, when rst_ni last rose (NaN before)
    const LogicOut& out() const;   // logic outputs now
    const std::vector<Cycle>& cycles() const;    // one per reference rising edge
    const std::vector<double>& ref_rises() const;  // s
    const std::vector<double>& fb_rises() const;   // s
    const Params& params() const;

private:
    struct Impl;
    std::unique_ptr<Impl> d_;
};

}  // namespace balro
