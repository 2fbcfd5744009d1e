#pragma once

#include <complex>
#include <functional>

#include "plant.hpp"

namespace abitone {

using Complex = std::complex<double>;

// Noise transfer functions of the injection-locked ring with its DLL, after "PVT-Robust Ultra-Low-Jitter Clock
// Multipliers Using an Injection-Locking Technique" (Kim, UNIST, 2015), section 4.2.1, equations (16) to (24).
// Reference, pump and VCDL phases are in radians of the reference, the ring and output phases in radians of the
// output.
struct TransferFunctions {
    double beta = 0;
    int m = 6;
    double ref_period_s = 0;
    double alpha = 0;             // I_cp * K_vcdl / C
    double pump_gain_v_per_rad = 0;  // I_cp * T_ref / (2 pi C)
    double k_ring_hz_per_v = 0;
    double ring_lag_s = 0;        // the ring path's pole

    Complex injection(double f) const;  // H_INJ (19)
    Complex upconversion(double f) const;  // H_UP (20)
    Complex reference_to_vctrl(double f) const;  // H_REF (16)
    Complex pump_to_vctrl(double f) const;  // H_PD/CP (17)
    Complex vcdl_to_vctrl(double f) const;  // H_VCDL (18)
    Complex hold(double f) const;  // samples held for a period, to continuous time
    Complex vctrl_to_ring(double f) const;  // 2 pi K_ring / (j omega (1 + j omega tau_ring))

    Complex reference(double f) const;  // T_REF (21)
    Complex pump(double f) const;  // T_PD/CP (22)
    Complex vcdl(double f) const;  // T_VCDL (23)
    Complex ring(double f) const;  // T_VCO (24)
};

TransferFunctions transfer_functions(const Plant& plant);

// Output phase PSD in rad^2/Hz (single-sided) from each source's own PSD.
struct NoiseSources {
    std::function<double(double)> reference;
    std::function<double(double)> pump;
    std::function<double(double)> vcdl;
    std::function<double(double)> ring;
};

double output_phase_psd(const TransferFunctions& functions, const NoiseSources& sources, double f);

// sigma_t = sqrt(integral of S_phi df) / (2 pi f_out), on a logarithmic grid
double rms_jitter_s(const std::function<double(double)>& phase_psd, double carrier_hz, double f_low, double f_high,
                    int points_per_decade = 400);

}
