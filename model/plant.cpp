#include "plant.hpp"

#include <algorithm>
#include <cmath>

namespace abitone {

Plant::Plant(const Parameters& values)
    : parameters(values),
      temperature_c(values.corner_temperature_c),
      vcc_v(values.corner_vcc_v),
      vctrl(values.vmid_v),
      vctrl_cells(values.vmid_v),
      vctrl_ring(values.vmid_v) {
    refresh_ring();
}

// TAIL LAW

// s(T) = s0 * (T0 / T)^p, with temperatures in kelvin; p = 1 while the fine slope is I_u*R
double Plant::fine_slope_per_v() const {
    const double kelvin = temperature_c + 273.15;
    const double corner_kelvin = parameters.corner_temperature_c + 273.15;
    return parameters.fine_slope_per_v * std::pow(corner_kelvin / kelvin, parameters.fine_slope_temperature_exponent);
}

// I = I_u * (band_base + band) * (1 + s * (vctrl - vmid))
double Plant::tail_current_ua(int band_code, double v) const {
    return parameters.unit_current_ua * (parameters.band_base + band_code) * (1 + fine_slope_per_v() * (v - parameters.vmid_v));
}

// (1 + d_T * (T - T0)) * (1 + d_V * (vcc - vcc0)) * fault scale
// I_u and the cell swing are both PTAT, so only their residual drift d_T enters.
double Plant::delay_drift() const {
    return (1 + parameters.delay_drift_pct_per_c / 100 * (temperature_c - parameters.corner_temperature_c)) *
           (1 + parameters.delay_vcc_pct_per_v / 100 * (vcc_v - parameters.corner_vcc_v)) * delay_scale;
}

// I_ring = k_ring * I_u * (band_base - c + band) * (1 + s * (vctrl - vmid))
double Plant::ring_current_ua(int band_code, double v) const {
    return parameters.k_ring * parameters.unit_current_ua *
           (parameters.band_base - parameters.ring_cut_units + band_code) * (1 + fine_slope_per_v() * (v - parameters.vmid_v));
}

// tau = tau_0 * (I / I_0)^-a * drift
double Plant::cell_delay_s(int band_code, double v) const {
    const double current = std::max(tail_current_ua(band_code, v), 1e-3);
    return parameters.cell_delay_ps * 1e-12 * std::pow(current / parameters.cell_current_ua, -parameters.delay_exponent) *
           delay_drift();
}

// D = N * tau, N = 6 M
double Plant::vcdl_delay_s(int band_code, double v) const { return vcdl_cells() * cell_delay_s(band_code, v); }

// f_ring = f_0 * (I_ring / (r * I_0))^b * (1 + step * (trim - 16)) * (1 + d_r * (T - T0)) / drift
double Plant::ring_frequency_hz(int band_code, int trim_code, double v) const {
    const double current = std::max(ring_current_ua(band_code, v), 1e-3);
    const double reference_current = parameters.ring_current_ratio * parameters.cell_current_ua;
    const double ratio = 1 + parameters.ratio_drift_pct_per_c / 100 * (temperature_c - parameters.corner_temperature_c);
    const double trim_factor = 1 + parameters.trim_step_pct / 100 * (trim_code - 16);
    return parameters.ring_frequency_ghz * 1e9 * std::pow(current / reference_current, parameters.ring_exponent) *
           trim_factor * ratio * ring_scale / delay_drift();
}

// epsilon = f_ring / (M f_ref) - 1
double Plant::ring_error(int trim_code) const {
    return ring_frequency_hz(band, trim_code, vctrl_ring) / (multiplication() * parameters.ref_frequency_mhz * 1e6) - 1;
}

bool Plant::injection_holds() const {
    return inj_en && !injection_dead && std::fabs(ring_error(trim)) * 100 <= parameters.lock_range_pct;
}

// K_vcdl = -dD/dvctrl, K_ring = df_ring/dvctrl
double Plant::k_vcdl_s_per_v(double v) const {
    const double step = 1e-4;
    return (vcdl_delay_s(band, v - step) - vcdl_delay_s(band, v + step)) / (2 * step);
}

double Plant::k_ring_hz_per_v(double v) const {
    const double step = 1e-4;
    return (ring_frequency_hz(band, trim, v + step) - ring_frequency_hz(band, trim, v - step)) / (2 * step);
}

// alpha = I_cp * K_vcdl / C
double Plant::alpha(double v) const {
    return parameters.charge_pump_current_ua * 1e-6 * k_vcdl_s_per_v(v) / (parameters.filter_capacitance_pf * 1e-12);
}

// D(v) - T_ref + t_offset = 0, by bisection; the delay falls as v rises
double Plant::settled_vctrl() const {
    const double target = ref_period_s() - parameters.pump_offset_ps * 1e-12;
    double low = parameters.vctrl_min_v;
    double high = parameters.vctrl_max_v;
    if (vcdl_delay_s(band, low) < target) return low;
    if (vcdl_delay_s(band, high) > target) return high;
    for (int i = 0; i < 80; ++i) {
        const double middle = 0.5 * (low + high);
        if (vcdl_delay_s(band, middle) > target) low = middle; else high = middle;
    }
    return 0.5 * (low + high);
}

// EVENTS

namespace {

double lagged(double state, double target, double lag_s, double interval_s) {
    return lag_s > 0 ? target + (state - target) * std::exp(-interval_s / lag_s) : target;
}

}

double Plant::phase_at(double t) const {
    return phase + ring_hz * (t - phase_time) + (ring_noise ? ring_noise(t) : 0.0);
}

void Plant::log_edges(double from_phase, double to_phase, double from_time, double hz) {
    for (long edge = std::max(last_logged_edge + 1, static_cast<long>(std::floor(from_phase)) + 1);
         edge <= static_cast<long>(std::floor(to_phase)); ++edge) {
        edge_log->emplace_back(edge, from_time + (edge - from_phase) / hz);
        last_logged_edge = edge;
    }
}

// theta(t) = theta(t0) + f_ring * (t - t0)
void Plant::advance(double t) {
    if (t <= phase_time) return;
    const double next = phase + ring_hz * (t - phase_time);
    if (edge_log) log_edges(phase, next, phase_time, ring_hz);
    phase = next;
    phase_time = t;
}

void Plant::refresh_ring() { ring_hz = ring_frequency_hz(band, trim, vctrl_ring); }

void Plant::hold_vctrl(double v) {
    vctrl = v;
    vctrl_cells = v;
    vctrl_ring = v;
}

void Plant::apply_codes(double t, int band_code, int trim_code, bool select_m6, bool enable_dll, bool enable_injection) {
    advance(t);
    band = band_code;
    trim = trim_code;
    m6 = select_m6;
    inj_en = enable_injection;
    if (!enable_dll) {
        hold_vctrl(parameters.vmid_v);
        vcdl_edge_pending = false;
        vcdl_error_valid = false;
    }
    dll_en = enable_dll;
    refresh_ring();
}

void Plant::reference_edge(double t) {
    advance(t);
    last_reference_time = t;

    // injection: theta_e -> (1 - beta) * theta_e, towards the nearest output edge
    if (injection_holds()) {
        const double total = phase_at(t);
        injection_error = total - std::nearbyint(total);
        const double before = phase;
        phase -= parameters.beta * injection_error;
        if (edge_log && phase > before) log_edges(before, phase, t, 1e30);
    }

    // DLL: e_k = t_ref,k-1 + D_k-1 - t_ref,k, wrapped by the PFD into half a period
    const double period = ref_period_s();
    if (dll_en) {
        if (vcdl_edge_pending) {
            double error = vcdl_edge_time - t;
            error -= period * std::nearbyint(error / period);
            vcdl_error_s = error;
            vcdl_error_valid = true;

            // vctrl_k+1 = vctrl_k + I_cp * (e_k + t_offset) / C; a late VCDL pumps up, more current, less delay
            const double charge = parameters.charge_pump_current_ua * 1e-6 * (error + parameters.pump_offset_ps * 1e-12);
            vctrl = std::clamp(vctrl + charge / (parameters.filter_capacitance_pf * 1e-12), parameters.vctrl_min_v,
                               parameters.vctrl_max_v);
        }

        // first-order lags from vctrl to the VCDL cells and to the ring, each over the next period
        vctrl_cells = lagged(vctrl_cells, vctrl, parameters.vctrl_lag_ns * 1e-9, period);
        vctrl_ring = lagged(vctrl_ring, vctrl, parameters.ring_lag_ns * 1e-9, period);
        vcdl_edge_time = t + vcdl_delay_s(band, vctrl_cells);
        vcdl_edge_pending = true;
    } else {
        hold_vctrl(parameters.vmid_v);
    }

    refresh_ring();
}

}
