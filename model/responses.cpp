#include "responses.hpp"

#include <algorithm>
#include <cmath>
#include <utility>

namespace abitone {

StepResponse dll_step(const Plant& settled, double start_error_ps, int cycles) {
    Plant plant = settled;
    plant.dll_en = true;
    plant.inj_en = false;
    StepResponse response;
    const double v = plant.settled_vctrl();
    response.k_vcdl_s_per_v = plant.k_vcdl_s_per_v(v);
    response.alpha = plant.alpha(v);
    const double f_ref = plant.parameters.ref_frequency_mhz * 1e6;
    response.bandwidth_mhz = response.alpha * f_ref / (2 * pi) / 1e6;

    // start: vctrl low by start_error / K_vcdl, so the VCDL is late by start_error
    plant.hold_vctrl(v - start_error_ps * 1e-12 / response.k_vcdl_s_per_v);
    plant.forget_vcdl_edge();
    const double period = plant.ref_period_s();
    double t = plant.last_reference_time + period;
    plant.reference_edge(t);  // launches the first VCDL edge
    const double offset = plant.parameters.pump_offset_ps;
    for (int k = 0; k < cycles; ++k) {
        t += period;
        plant.reference_edge(t);
        response.errors_ps.push_back(plant.vcdl_error_s * 1e12 + offset);
    }

    // cycles for the error to fall to 1/e of the first, interpolated on a log scale
    const double first = response.errors_ps.front();
    for (std::size_t k = 1; k < response.errors_ps.size(); ++k) {
        const double ratio = response.errors_ps[k] / first;
        if (ratio <= std::exp(-1.0)) {
            const double previous = std::log(std::max(response.errors_ps[k - 1] / first, 1e-12));
            const double current = std::log(std::max(ratio, 1e-12));
            const double n = (k - 1) + (-1.0 - previous) / (current - previous);
            response.step_alpha = 1 - std::exp(-1.0 / n);
            response.step_bandwidth_mhz = response.step_alpha * f_ref / (2 * pi) / 1e6;
            break;
        }
    }
    return response;
}

std::vector<double> reference_step(const Plant& locked, double step_ps, int cycles) {
    Plant still = locked;
    Plant stepped = locked;
    std::vector<std::pair<long, double>> still_edges;
    std::vector<std::pair<long, double>> stepped_edges;
    still.edge_log = &still_edges;
    stepped.edge_log = &stepped_edges;

    const double period = locked.ref_period_s();
    const double start = locked.last_reference_time;
    std::vector<double> reference_times;
    for (int k = 1; k <= cycles + 1; ++k) {
        const double t = start + k * period;
        reference_times.push_back(t);
        still.reference_edge(t);
        stepped.reference_edge(t + step_ps * 1e-12);
    }
    still.advance(start + (cycles + 2) * period);
    stepped.advance(start + (cycles + 2) * period + step_ps * 1e-12);

    // The first output edge at least half an output period after each reference edge of the twin, matched by edge
    // number. Locked edges sit on the injection instant, so the first edge after it would flip between two edges.
    const double half_output_period = period / (2.0 * locked.multiplication());
    std::vector<double> shifts;
    for (int k = 0; k < cycles; ++k) {
        const auto edge = std::find_if(still_edges.begin(), still_edges.end(), [&](const auto& entry) {
            return entry.second >= reference_times[k] + half_output_period;
        });
        if (edge == still_edges.end()) {
            shifts.push_back(NAN);
            continue;
        }
        const auto twin = std::find_if(stepped_edges.begin(), stepped_edges.end(),
                                       [&](const auto& entry) { return entry.first == edge->first; });
        shifts.push_back(twin == stepped_edges.end() ? NAN : (twin->second - edge->second) * 1e12);
    }
    return shifts;
}

}
