#pragma once

#include <functional>
#include <utility>
#include <vector>

#include "parameters.hpp"

namespace abitone {

// The analog half: tail DAC, VCDL with pump and filter, and the injection-locked ring. Phases are in output cycles,
// times in seconds, currents in uA.
class Plant {
public:
    explicit Plant(const Parameters& parameters);

    Parameters parameters;

    // INPUTS
    double temperature_c;
    double vcc_v;
    int band = 8;
    int trim = 16;
    bool m6 = true;
    bool dll_en = false;
    bool inj_en = false;

    // FAULTS AND TEST HOOKS
    double ring_scale = 1.0;                   // free-running ring frequency multiplier
    double delay_scale = 1.0;                  // every cell, ring and VCDL alike
    bool injection_dead = false;
    std::function<double(double)> ring_noise;  // added ring phase in cycles, of time
    std::vector<std::pair<long, double>>* edge_log = nullptr;

    // STATE
    double vctrl;
    double vctrl_cells;  // vctrl after the VCDL path's lag
    double vctrl_ring;   // vctrl after the ring path's lag
    double phase = 0;    // ring phase without ring_noise, at phase_time
    double phase_time = 0;
    double ring_hz = 0;
    double vcdl_error_s = 0;  // last e_k, without the pump offset
    bool vcdl_error_valid = false;
    double injection_error = 0;  // ring phase error just before the last injection, cycles
    double last_reference_time = 0;

    // LAWS
    int multiplication() const { return m6 ? 6 : 5; }
    int vcdl_cells() const { return 6 * multiplication(); }
    double ref_period_s() const { return 1e-6 / parameters.ref_frequency_mhz; }
    double fine_slope_per_v() const;
    double delay_drift() const;
    double tail_current_ua(int band_code, double v) const;
    double ring_current_ua(int band_code, double v) const;
    double cell_delay_s(int band_code, double v) const;
    double vcdl_delay_s(int band_code, double v) const;
    double ring_frequency_hz(int band_code, int trim_code, double v) const;
    double ring_error(int trim_code) const;  // free-running, against M * f_ref, at vctrl_ring
    bool injection_holds() const;
    double k_vcdl_s_per_v(double v) const;
    double k_ring_hz_per_v(double v) const;
    double alpha(double v) const;
    double settled_vctrl() const;  // where the pump's net charge a cycle is zero

    // EVENTS
    double phase_at(double t) const;
    void advance(double t);
    void hold_vctrl(double v);  // vctrl and both paths settled at v
    void apply_codes(double t, int band_code, int trim_code, bool select_m6, bool enable_dll, bool enable_injection);
    void reference_edge(double t);
    void refresh_ring();
    void forget_vcdl_edge() { vcdl_edge_pending = false; }

private:
    bool vcdl_edge_pending = false;
    double vcdl_edge_time = 0;
    long last_logged_edge = -1;
    void log_edges(double from_phase, double to_phase, double from_time, double hz);
};

}
