#pragma once

#include <vector>

#include "plant.hpp"

namespace abitone {

constexpr double pi = 3.14159265358979323846;

struct StepResponse {
    double k_vcdl_s_per_v = 0;
    double alpha = 0;
    double bandwidth_mhz = 0;       // alpha * f_ref / (2 pi)
    double step_alpha = 0;          // 1 - exp(-1 / n), n cycles to 1/e of the start error
    double step_bandwidth_mhz = 0;
    std::vector<double> errors_ps;  // e_k plus the pump offset, after the step
};

// DLL alone from a settled plant, started with vctrl set for start_error_ps of VCDL error.
StepResponse dll_step(const Plant& settled, double start_error_ps, int cycles);

// Shift of the output edges after a reference phase step against a twin without the step, one figure a cycle: the
// first output edge at least half an output period after each reference edge.
std::vector<double> reference_step(const Plant& locked, double step_ps, int cycles);

}
