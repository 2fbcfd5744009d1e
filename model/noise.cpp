#include "noise.hpp"

#include <cmath>

namespace abitone {

namespace {

constexpr double pi = 3.14159265358979323846;
const Complex j(0, 1);

double sinc(double x) { return std::fabs(x) < 1e-12 ? 1.0 : std::sin(x) / x; }

}

TransferFunctions transfer_functions(const Plant& plant) {
    TransferFunctions functions;
    functions.beta = plant.parameters.beta;
    functions.m = plant.multiplication();
    functions.ref_period_s = plant.ref_period_s();
    functions.alpha = plant.alpha(plant.vctrl_cells);
    functions.pump_gain_v_per_rad = plant.parameters.charge_pump_current_ua * 1e-6 * plant.ref_period_s() /
                                    (2 * pi * plant.parameters.filter_capacitance_pf * 1e-12);
    functions.k_ring_hz_per_v = plant.k_ring_hz_per_v(plant.vctrl_cells);
    functions.ring_lag_s = plant.parameters.ring_lag_ns * 1e-9;
    return functions;
}

// H_INJ = 1 - beta e^(-jwT/2) / (1 + (beta - 1) e^(-jwT)) * sin(wT/2) / (wT/2)
Complex TransferFunctions::injection(double f) const {
    const double x = 2 * pi * f * ref_period_s;
    return 1.0 - beta * std::exp(-j * x / 2.0) / (1.0 + (beta - 1) * std::exp(-j * x)) * sinc(x / 2);
}

// H_UP = M beta e^(-jwT/2) / (1 + (beta - 1) e^(-jwT)) * sin(wT/2) / (wT/2)
Complex TransferFunctions::upconversion(double f) const {
    const double x = 2 * pi * f * ref_period_s;
    return static_cast<double>(m) * beta * std::exp(-j * x / 2.0) / (1.0 + (beta - 1) * std::exp(-j * x)) * sinc(x / 2);
}

// H_REF = (K_CP / C) (1 - z^-1) / (1 - (1 - alpha) z^-1)
Complex TransferFunctions::reference_to_vctrl(double f) const {
    const Complex z_inverse = std::exp(-j * 2.0 * pi * f * ref_period_s);
    return pump_gain_v_per_rad * (1.0 - z_inverse) / (1.0 - (1 - alpha) * z_inverse);
}

// H_PD/CP = (K_CP / C) / (1 - (1 - alpha) z^-1)
Complex TransferFunctions::pump_to_vctrl(double f) const {
    const Complex z_inverse = std::exp(-j * 2.0 * pi * f * ref_period_s);
    return pump_gain_v_per_rad / (1.0 - (1 - alpha) * z_inverse);
}

// H_VCDL = -H_PD/CP
Complex TransferFunctions::vcdl_to_vctrl(double f) const { return -pump_to_vctrl(f); }

// zero-order hold of the per-cycle vctrl samples: e^(-jwT/2) sin(wT/2) / (wT/2)
Complex TransferFunctions::hold(double f) const {
    const double x = 2 * pi * f * ref_period_s;
    return std::exp(-j * x / 2.0) * sinc(x / 2);
}

Complex TransferFunctions::vctrl_to_ring(double f) const {
    const Complex s = j * 2.0 * pi * f;
    return 2 * pi * k_ring_hz_per_v / (s * (1.0 + s * ring_lag_s));
}

// T_REF = H_UP + H_REF K_VCO / s H_INJ
Complex TransferFunctions::reference(double f) const {
    return upconversion(f) + reference_to_vctrl(f) * hold(f) * vctrl_to_ring(f) * injection(f);
}

// T_PD/CP = H_PD/CP K_VCO / s H_INJ
Complex TransferFunctions::pump(double f) const {
    return pump_to_vctrl(f) * hold(f) * vctrl_to_ring(f) * injection(f);
}

// T_VCDL = H_VCDL K_VCO / s H_INJ
Complex TransferFunctions::vcdl(double f) const {
    return vcdl_to_vctrl(f) * hold(f) * vctrl_to_ring(f) * injection(f);
}

// T_VCO = H_INJ
Complex TransferFunctions::ring(double f) const { return injection(f); }

double output_phase_psd(const TransferFunctions& functions, const NoiseSources& sources, double f) {
    double total = 0;
    if (sources.reference) total += std::norm(functions.reference(f)) * sources.reference(f);
    if (sources.pump) total += std::norm(functions.pump(f)) * sources.pump(f);
    if (sources.vcdl) total += std::norm(functions.vcdl(f)) * sources.vcdl(f);
    if (sources.ring) total += std::norm(functions.ring(f)) * sources.ring(f);
    return total;
}

double rms_jitter_s(const std::function<double(double)>& phase_psd, double carrier_hz, double f_low, double f_high,
                    int points_per_decade) {
    const int points = std::max(2, static_cast<int>(std::ceil(std::log10(f_high / f_low) * points_per_decade)) + 1);
    const double ratio = std::pow(f_high / f_low, 1.0 / (points - 1));
    double variance = 0;
    double f = f_low;
    double previous = phase_psd(f);
    for (int i = 1; i < points; ++i) {
        const double next_f = i == points - 1 ? f_high : f * ratio;
        const double next = phase_psd(next_f);
        variance += 0.5 * (previous + next) * (next_f - f);
        f = next_f;
        previous = next;
    }
    return std::sqrt(variance) / (2 * pi * carrier_hz);
}

}
