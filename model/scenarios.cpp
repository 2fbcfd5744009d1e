#include "scenarios.hpp"

#include <algorithm>
#include <cmath>

namespace abitone {

ColdStart cold_start(Simulation& simulation, bool m6, long max_reference_cycles, const std::function<void()>& watch) {
    ColdStart result;
    simulation.set_reset(true);
    simulation.run_cycles(16);
    simulation.set_reset(false);
    const double release = simulation.time();

    // the reset synchronizer holds the registers for two clk cycles after the release
    if (!m6) {
        simulation.run_cycles(16);
        simulation.write_register(0, 0x02);
    }

    simulation.run_until(
        [&] {
            if (watch) watch();
            return simulation.locked() || simulation.cal_fail();
        },
        max_reference_cycles);
    result.locked = simulation.locked();
    result.cal_fail = simulation.cal_fail();
    result.lock_time_us = (simulation.time() - release) * 1e6;
    result.band = simulation.band();
    result.trim = simulation.trim();
    result.vctrl_v = simulation.plant.vctrl;
    result.vcdl_error_ps = simulation.plant.vcdl_error_s * 1e12;
    result.ring_error_pct = simulation.plant.ring_error(simulation.trim()) * 100;
    return result;
}

double output_frequency_error_ppm(Simulation& simulation, int reference_cycles) {
    const double start = simulation.plant.phase_at(simulation.time());
    simulation.run_cycles(reference_cycles);
    const double end = simulation.plant.phase_at(simulation.time());
    const double expected = static_cast<double>(reference_cycles) * simulation.plant.multiplication();
    return ((end - start) / expected - 1) * 1e6;
}

}
