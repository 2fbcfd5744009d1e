#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <string>

#include "rj.hpp"
#include "scenarios.hpp"

using namespace abitone;

namespace {

constexpr std::uint32_t seed = 1;
constexpr long cold_start_cycles = 100000;  // 200 us of reference
constexpr long settle_cycles = 4096;

void print(const char* name, double value) { std::printf("%s = %.6g\n", name, value); }

void print_cold_start(const ColdStart& result, const char* suffix) {
    const std::string tail = suffix;
    print(("locked" + tail).c_str(), result.locked);
    print(("cal_fail" + tail).c_str(), result.cal_fail);
    print(("band" + tail).c_str(), result.band);
    print(("trim" + tail).c_str(), result.trim);
    print(("vctrl_v" + tail).c_str(), result.vctrl_v);
    print(("vcdl_error_ps" + tail).c_str(), result.vcdl_error_ps);
    print(("ring_error_pct" + tail).c_str(), result.ring_error_pct);
}

// COMMANDS

int run_cold_start(const Parameters& parameters) {
    Simulation simulation(parameters, seed);
    const ColdStart result = cold_start(simulation, true, cold_start_cycles);
    print_cold_start(result, "");
    if (!result.locked) {
        std::fprintf(stderr, "cold start did not lock within %ld reference cycles\n", cold_start_cycles);
        return 1;
    }
    print("lock_time_us", result.lock_time_us);
    print("freq_error_ppm", output_frequency_error_ppm(simulation, 10));
    return 0;
}

int run_lock_2g5(const Parameters& parameters) {
    Simulation simulation(parameters, seed);
    const ColdStart result = cold_start(simulation, false, cold_start_cycles);
    print_cold_start(result, "_2g5");
    double error_ppm = NAN;
    if (result.locked) {
        simulation.run_cycles(settle_cycles);
        error_ppm = output_frequency_error_ppm(simulation, 10);
        print("lock_time_us_2g5", result.lock_time_us);
        print("freq_error_ppm_2g5", error_ppm);
    }
    const bool ok = result.locked && !simulation.plant.m6 && simulation.locked() && std::fabs(error_ppm) <= 50;
    print("lock_2g5", ok ? 1 : 0);
    return 0;
}

int run_bandwidth(const Parameters& parameters) {
    Simulation simulation(parameters, seed);
    const ColdStart result = cold_start(simulation, true, cold_start_cycles);
    if (!result.locked) {
        std::fprintf(stderr, "cold start did not lock, so no operating point for the bandwidth\n");
        return 1;
    }
    simulation.run_cycles(settle_cycles);
    const StepResponse response = dll_step(simulation.plant, 30.0, 400);
    print("vctrl_v", simulation.plant.vctrl);
    print("k_vcdl_ns_per_v", response.k_vcdl_s_per_v * 1e9);
    print("alpha", response.alpha);
    print("dll_bandwidth_mhz", response.bandwidth_mhz);
    print("alpha_step", response.step_alpha);
    print("dll_bandwidth_step_mhz", response.step_bandwidth_mhz);
    return response.step_alpha > 0 ? 0 : 1;
}

struct RampResult {
    bool calibrated = false;
    bool held = true;
    double vctrl_min_v = 1e9;
    double vctrl_max_v = -1e9;
    double ring_error_max_pct = 0;
    double vcdl_error_max_ps = 0;
};

RampResult ramp(const Parameters& parameters, double from_c, double to_c, double rate_c_per_ms) {
    RampResult result;
    Simulation simulation(parameters, seed);
    simulation.temperature = [from_c](double) { return from_c; };
    simulation.plant.temperature_c = from_c;
    const ColdStart start = cold_start(simulation, true, cold_start_cycles);
    if (!start.locked) return result;
    simulation.run_cycles(settle_cycles);
    result.calibrated = true;

    const double origin = simulation.time();
    const double sign = to_c > from_c ? 1 : -1;
    simulation.temperature = [=](double t) {
        const double value = from_c + sign * rate_c_per_ms * (t - origin) * 1e3;
        return sign > 0 ? std::min(value, to_c) : std::max(value, to_c);
    };
    const double seconds = std::fabs(to_c - from_c) / rate_c_per_ms * 1e-3;
    const long cycles = static_cast<long>(std::ceil(seconds / simulation.plant.ref_period_s())) + 2 * settle_cycles;

    long edge = 0;
    simulation.run_until(
        [&] {
            if (!simulation.locked() || simulation.loss_of_lock()) result.held = false;
            const Plant& plant = simulation.plant;
            result.vctrl_min_v = std::min(result.vctrl_min_v, plant.vctrl);
            result.vctrl_max_v = std::max(result.vctrl_max_v, plant.vctrl);
            if (plant.vcdl_error_valid)
                result.vcdl_error_max_ps = std::max(result.vcdl_error_max_ps, std::fabs(plant.vcdl_error_s) * 1e12);
            if (++edge % 256 == 0)
                result.ring_error_max_pct = std::max(result.ring_error_max_pct, std::fabs(plant.ring_error(plant.trim)) * 100);
            return false;
        },
        cycles);
    return result;
}

int run_ramp(const Parameters& parameters) {
    const RampResult up = ramp(parameters, -40, 125, 10);
    const RampResult down = ramp(parameters, 125, -40, 10);
    // A part that cannot calibrate at an end of the range holds no lock through the ramp: a figure, not a failure.
    print("ramp_up_calibrated", up.calibrated);
    print("ramp_down_calibrated", down.calibrated);
    if (!up.calibrated || !down.calibrated) {
        std::fprintf(stderr, "calibration at an end of the range did not lock\n");
        print("ramp_locked", 0);
        return 0;
    }
    print("ramp_up_locked", up.held);
    print("ramp_down_locked", down.held);
    print("ramp_vctrl_min_v", std::min(up.vctrl_min_v, down.vctrl_min_v));
    print("ramp_vctrl_max_v", std::max(up.vctrl_max_v, down.vctrl_max_v));
    print("ramp_ring_error_max_pct", std::max(up.ring_error_max_pct, down.ring_error_max_pct));
    print("ramp_vcdl_error_max_ps", std::max(up.vcdl_error_max_ps, down.vcdl_error_max_ps));
    print("ramp_locked", up.held && down.held);
    return 0;
}

// Cold start, then settle in lock; false when the cold start does not lock.
bool start_locked(Simulation& simulation, const char* missing) {
    if (!cold_start(simulation, true, cold_start_cycles).locked) {
        std::fprintf(stderr, "cold start did not lock, so there is no %s\n", missing);
        return false;
    }
    simulation.run_cycles(settle_cycles);
    return true;
}

// Codes held from the first edge with vctrl at the law's lock point and no controller, then settled in lock, as
// the loop bench's transistor run starts from its settled state.
Plant held_plant(const Parameters& parameters, int band, int trim) {
    Plant plant(parameters);
    plant.apply_codes(0, band, trim, true, true, true);
    plant.hold_vctrl(plant.settled_vctrl());
    const double period = plant.ref_period_s();
    for (long k = 1; k <= settle_cycles; ++k) plant.reference_edge(k * period);
    return plant;
}

int print_step(const Plant& locked) {
    constexpr double step_ps = 33;
    const std::vector<double> shifts = reference_step(locked, step_ps, 8);
    print("step_ps", step_ps);
    for (std::size_t k = 0; k < shifts.size(); ++k) {
        const std::string name = "output_phase_ps_" + std::to_string(k + 1);
        if (!std::isfinite(shifts[k])) {
            std::fprintf(stderr, "no output edge matched in cycle %zu\n", k + 1);
            return 1;
        }
        print(name.c_str(), shifts[k]);
    }
    return 0;
}

int print_settle(const Plant& settled) {
    constexpr double start_ps = 30;
    constexpr std::size_t printed = 40;  // the loop bench's settling cap
    const StepResponse response = dll_step(settled, start_ps, 400);
    print("start_ps", start_ps);
    for (std::size_t k = 0; k < printed && k < response.errors_ps.size(); ++k)
        print(("settle_error_ps_" + std::to_string(k)).c_str(), response.errors_ps[k]);
    print("settle_error_final_ps", response.errors_ps.back());
    return 0;
}

int run_step(const Parameters& parameters) {
    Simulation simulation(parameters, seed);
    if (!start_locked(simulation, "locked state to step")) return 1;
    return print_step(simulation.plant);
}

int run_settle(const Parameters& parameters) {
    Simulation simulation(parameters, seed);
    if (!start_locked(simulation, "settled DLL to start from")) return 1;
    return print_settle(simulation.plant);
}
}

int main(int argc, char** argv) {
    if (argc == 4 && std::string(argv[1]) == "rj") return run_rj(argv[2], argv[3]);
    if (argc != 3 && argc != 5) {
        std::fprintf(stderr, "usage: %s cold_start|lock_2g5|bandwidth|ramp|step|settle PARAMETER_FILE\n"
                             "       %s step|settle PARAMETER_FILE BAND TRIM\n", argv[0], argv[0]);
        return 2;
    }
    const std::string command = argv[1];
    Parameters parameters;
    try {
        parameters = load_parameters(argv[2]);
    } catch (const ParameterError& error) {
        std::fprintf(stderr, "%s\n", error.what());
        return 2;
    }

    if (argc == 5) {
        // codes given: no cold start, the plant alone from those codes
        char* end = nullptr;
        const long band = std::strtol(argv[3], &end, 10);
        const bool band_ok = *end == '\0' && band >= 0 && band <= 15;
        const long trim = std::strtol(argv[4], &end, 10);
        if (!band_ok || *end != '\0' || trim < 0 || trim > 31) {
            std::fprintf(stderr, "band must be 0 to 15 and trim 0 to 31, got %s and %s\n", argv[3], argv[4]);
            return 2;
        }
        const Plant settled = held_plant(parameters, static_cast<int>(band), static_cast<int>(trim));
        if (command == "step") return print_step(settled);
        if (command == "settle") return print_settle(settled);
        std::fprintf(stderr, "codes are taken by step and settle only, not by %s\n", command.c_str());
        return 2;
    }
    if (command == "cold_start") return run_cold_start(parameters);
    if (command == "lock_2g5") return run_lock_2g5(parameters);
    if (command == "bandwidth") return run_bandwidth(parameters);
    if (command == "ramp") return run_ramp(parameters);
    if (command == "step") return run_step(parameters);
    if (command == "settle") return run_settle(parameters);
    std::fprintf(stderr, "unknown command %s\n", command.c_str());
    return 2;
}
