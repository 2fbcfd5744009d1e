#pragma once

#include <string>

namespace abitone {

// One corner's block figures. Every key must appear exactly once in the file.
struct Parameters {
    std::string source;

    double ref_frequency_mhz = 0;
    double corner_temperature_c = 0;
    double corner_vcc_v = 0;

    // TAIL LAW
    double unit_current_ua = 0;
    double band_base = 0;                      // line current in units of a band step at band 0
    double fine_slope_per_v = 0;
    double fine_slope_temperature_exponent = 0;
    double vmid_v = 0;

    // DELAY CELL
    double cell_delay_ps = 0;
    double cell_current_ua = 0;
    double delay_exponent = 0;
    double delay_drift_pct_per_c = 0;
    double delay_vcc_pct_per_v = 0;

    // RING
    double ring_frequency_ghz = 0;
    double ring_current_ratio = 0;
    double ring_exponent = 0;
    double k_ring = 0;
    double ring_cut_units = 0;                 // band steps that the ring's current lacks against the VCDL line's
    double trim_step_pct = 0;
    double ratio_drift_pct_per_c = 0;

    // DLL
    double charge_pump_current_ua = 0;
    double filter_capacitance_pf = 0;
    double pump_offset_ps = 0;
    double vctrl_lag_ns = 0;                   // vctrl to the VCDL cells' delay
    double ring_lag_ns = 0;                    // vctrl to the ring, through the ring path's filter
    double vctrl_min_v = 0;
    double vctrl_max_v = 0;
    double monitor_high_v = 0;
    double monitor_low_v = 0;

    // INJECTION
    double beta = 0;
    double lock_range_pct = 0;
};

// Throws ParameterError on a missing file, a garbled or duplicated line, an unknown or missing key, or a value out of
// its physical range.
Parameters load_parameters(const std::string& path);
Parameters parse_parameters(const std::string& text, const std::string& source);

struct ParameterError : std::exception {
    explicit ParameterError(std::string text) : message(std::move(text)) {}
    const char* what() const noexcept override { return message.c_str(); }
    std::string message;
};

}
