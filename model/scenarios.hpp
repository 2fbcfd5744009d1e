#pragma once

#include <functional>

#include "responses.hpp"
#include "simulation.hpp"

namespace abitone {

struct ColdStart {
    bool locked = false;
    bool cal_fail = false;
    double lock_time_us = 0;
    int band = 0;
    int trim = 0;
    double vctrl_v = 0;
    double vcdl_error_ps = 0;   // last e_k
    double ring_error_pct = 0;  // free-running, at the trim found and the vctrl reached
};

// Reset, release, select M, and run until locked, cal_fail, or the cycle limit. watch runs after every reference edge.
ColdStart cold_start(Simulation& simulation, bool m6, long max_reference_cycles,
                     const std::function<void()>& watch = nullptr);

// Ring phase advance over a number of reference cycles against M per cycle, in ppm.
double output_frequency_error_ppm(Simulation& simulation, int reference_cycles);

}
