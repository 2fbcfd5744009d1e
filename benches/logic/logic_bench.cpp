#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

#include "scenarios.hpp"

using namespace abitone;

namespace {

constexpr long lock_limit_cycles = 50000;  // 100 us of reference, the cold start row
constexpr long window_cycles = 4096;       // one 1024-cycle lock window of clk_logic

std::string cases_folder = "tests/cases";
int total_checks = 0;
int total_failures = 0;
int calibration_failures = 0;  // misses of the normal calibration cases alone

struct Case {
    std::string name;
    std::string note;  // printed on a pass
    std::vector<std::string> misses;

    explicit Case(std::string case_name) : name(std::move(case_name)) {}

    bool check(bool ok, const std::string& what) {
        ++total_checks;
        if (!ok) {
            ++total_failures;
            if (name.rfind("normal calibration", 0) == 0) ++calibration_failures;
            misses.push_back(what);
        }
        return ok;
    }

    ~Case() {
        if (misses.empty()) {
            std::printf("pass %s%s%s\n", name.c_str(), note.empty() ? "" : ": ", note.c_str());
            return;
        }
        std::string reasons;
        for (const auto& miss : misses) reasons += (reasons.empty() ? "" : "; ") + miss;
        std::printf("miss %s: %s\n", name.c_str(), reasons.c_str());
    }
};

std::string text(const char* format, double value) {
    char buffer[160];
    std::snprintf(buffer, sizeof buffer, format, value);
    return buffer;
}

std::string hex(int value) {
    char buffer[16];
    std::snprintf(buffer, sizeof buffer, "0x%02x", value);
    return buffer;
}

Parameters corner(const std::string& name) { return load_parameters(cases_folder + "/model_" + name + ".txt"); }

// The band whose ring, at vmid and trim 16, is nearest to M * f_ref.
int nearest_band(const Parameters& parameters, bool m6) {
    Plant plant(parameters);
    plant.m6 = m6;
    const double target = plant.multiplication() * parameters.ref_frequency_mhz * 1e6;
    int best = 0;
    for (int code = 1; code < 16; ++code)
        if (std::fabs(std::log(plant.ring_frequency_hz(code, 16, parameters.vmid_v) / target)) <
            std::fabs(std::log(plant.ring_frequency_hz(best, 16, parameters.vmid_v) / target)))
            best = code;
    return best;
}

// Free-running ring on trim 16 against M * f_ref, with the DLL settled on a band.
double settled_ring_ratio(const Parameters& parameters, bool m6, int band) {
    Plant plant(parameters);
    plant.m6 = m6;
    plant.band = band;
    const double v = plant.settled_vctrl();
    return plant.ring_frequency_hz(band, 16, v) / (plant.multiplication() * parameters.ref_frequency_mhz * 1e6);
}

// The code below the ideal one for a ring at ratio times M * f_ref on trim 16, so the faults that place the true error
// move the ring by under a step and leave the band alone.
int natural_trim(double ratio, double step) { return static_cast<int>(std::floor(16 + (1 / ratio - 1) / step)); }

// Cold start with every status watched: loss_of_lock and ref_lost must stay low on a healthy part.
struct Watched {
    ColdStart start;
    bool false_alarm = false;
};

Watched watched_cold_start(Simulation& simulation, bool m6) {
    Watched result;
    result.start = cold_start(simulation, m6, lock_limit_cycles, [&] {
        if (simulation.loss_of_lock() || simulation.ref_lost()) result.false_alarm = true;
    });
    return result;
}

// Runs a number of lock windows and reports whether lock held without an alarm.
bool holds_lock(Simulation& simulation, int windows) {
    bool held = true;
    simulation.run_until(
        [&] {
            if (!simulation.locked() || simulation.loss_of_lock() || simulation.ref_lost() || !simulation.dll_margin())
                held = false;
            return false;
        },
        windows * window_cycles);
    return held;
}

// Cell delays drift, ring and VCDL alike, until the DLL settles at vctrl v on the band in use.
void drift_to_vctrl(Simulation& simulation, double v, long cycles) {
    const Plant& plant = simulation.plant;
    const double unscaled = plant.vcdl_delay_s(plant.band, v) / plant.delay_scale;
    const double scale = (plant.ref_period_s() - plant.parameters.pump_offset_ps * 1e-12) / unscaled;
    const double from = plant.delay_scale;
    const double start = simulation.time();
    const double span = cycles * plant.ref_period_s();
    simulation.before_reference_edge = [&simulation, from, scale, start, span](double t) {
        simulation.plant.delay_scale = from + (scale - from) * std::min(1.0, (t - start) / span);
    };
}

// CASES

void normal_calibration(const std::string& corner_name, bool m6) {
    Case test("normal calibration, " + corner_name + (m6 ? ", 3.0 GHz" : ", 2.5 GHz"));
    const Parameters parameters = corner(corner_name);
    Simulation simulation(parameters, 11);
    const Watched run = watched_cold_start(simulation, m6);

    test.check(run.start.locked, "no lock within 100 us");
    if (!run.start.locked) return;
    test.check(!run.start.cal_fail, "cal_fail set");
    test.check(!run.false_alarm, "loss_of_lock or ref_lost during the cold start");
    test.check(run.start.lock_time_us <= 100, text("lock after %.1f us", run.start.lock_time_us));
    test.check(simulation.plant.m6 == m6, "wrong tap selected");
    const int band = nearest_band(parameters, m6);
    test.check(run.start.band == band, "band " + std::to_string(run.start.band) + ", nearest " + std::to_string(band));
    test.check(std::fabs(run.start.ring_error_pct) <= 0.24,
               text("free-running ring %+.3f %% after trim, budget 0.24 %%", run.start.ring_error_pct));
    test.check(run.start.trim >= 3 && run.start.trim <= 29, "trim " + std::to_string(run.start.trim) + " outside 3 to 29");

    simulation.run_cycles(window_cycles);
    const double ppm = output_frequency_error_ppm(simulation, 10);
    test.check(std::fabs(ppm) < 1, text("output %.2f ppm off M * f_ref", ppm));
    test.check(holds_lock(simulation, 8), "lock not held for eight windows");
    test.note = "band " + std::to_string(run.start.band) + ", trim " + std::to_string(run.start.trim) +
                text(", ring %+.3f %%", run.start.ring_error_pct) + text(", lock at %.1f us", run.start.lock_time_us);

    const int status = simulation.read_register(3);
    test.check((status & 0x01) && !(status & 0x0E), "status register " + hex(status));
    test.check(simulation.read_register(1) == simulation.band() && simulation.read_register(2) == simulation.trim(),
               "band or trim read-back differs from the codes in use");
}

void band_out_of_range(double ring_scale, const std::string& side) {
    Case test("ring " + side + " the band range");
    const Parameters parameters = corner("tt");
    Simulation simulation(parameters, 12);
    simulation.plant.ring_scale = ring_scale;
    const Watched run = watched_cold_start(simulation, true);

    test.check(run.start.cal_fail, "cal_fail not set");
    test.check(!run.start.locked, "locked asserted");
    test.check(run.start.band == (ring_scale < 1 ? 15 : 0), "band " + std::to_string(run.start.band));

    bool injection_off = true;
    simulation.run_until(
        [&] {
            if (simulation.inj_en() || simulation.locked()) injection_off = false;
            return false;
        },
        4 * window_cycles);
    test.check(injection_off, "injection on or locked after cal_fail");
}

void trim_out_of_range() {
    Case test("ring/VCDL ratio 8 % off, beyond the trim");
    const Parameters parameters = corner("tt");
    Simulation simulation(parameters, 13);
    simulation.plant.ring_scale = 1.08;
    const Watched run = watched_cold_start(simulation, true);

    test.check(run.start.cal_fail, "cal_fail not set");
    test.check(!run.start.locked, "locked asserted");
    test.check(run.start.trim == 0, "trim " + std::to_string(run.start.trim));
    simulation.run_cycles(window_cycles);
    test.check(!simulation.inj_en() && !simulation.locked(), "injection on or locked after cal_fail");
}

// Review finding 1: codes c0 and c0 + 1 lie exactly half a step either side of the target.
void trim_half_step(const std::string& corner_name, bool m6) {
    Case test("trim error on a half-step boundary, " + corner_name + (m6 ? ", M = 6" : ", M = 5"));
    const Parameters parameters = corner(corner_name);
    const int band = nearest_band(parameters, m6);
    const double step = parameters.trim_step_pct / 100;
    const double ratio = settled_ring_ratio(parameters, m6, band);
    const int code = natural_trim(ratio, step);
    const double ring_scale = 1 / (ratio * (1 + step * (code + 0.5 - 16)));

    for (std::uint32_t seed = 21; seed < 29; ++seed) {
        Simulation simulation(parameters, seed);
        simulation.plant.ring_scale = ring_scale;
        const Watched run = watched_cold_start(simulation, m6);
        const std::string phase = "window phase " + std::to_string(seed - 20);
        if (!test.check(run.start.locked && run.start.band == band, phase + ": no lock on band " + std::to_string(band)))
            continue;
        test.check(run.start.trim == code || run.start.trim == code + 1,
                   phase + ": trim " + std::to_string(run.start.trim));
        test.check(std::fabs(run.start.ring_error_pct) <= 0.20,
                   phase + text(": ring %+.3f %% after trim, review bound 0.20 %%", run.start.ring_error_pct));
    }
}

// The same search over true errors across one trim step and four window phases each.
void trim_residual_sweep(const std::string& corner_name, bool m6) {
    Case test("trim residual over one step of true errors, " + corner_name + (m6 ? ", M = 6" : ", M = 5"));
    const Parameters parameters = corner(corner_name);
    const int band = nearest_band(parameters, m6);
    const double step = parameters.trim_step_pct / 100;
    const double ratio = settled_ring_ratio(parameters, m6, band);
    const int code = natural_trim(ratio, step);

    double worst = 0;
    std::string worst_case;
    for (int tenth = -5; tenth <= 5; ++tenth) {
        for (std::uint32_t seed = 31; seed < 35; ++seed) {
            const std::uint32_t seed_used = seed + 10 * (tenth + 5);
            Simulation simulation(parameters, seed_used);
            simulation.plant.ring_scale = 1 / (ratio * (1 + step * (code + tenth / 10.0 - 16)));
            const Watched run = watched_cold_start(simulation, m6);
            if (!test.check(run.start.locked && run.start.band == band,
                            text("no lock on the band with the ideal code %+.1f steps off", tenth / 10.0)))
                continue;
            if (std::fabs(run.start.ring_error_pct) > worst) {
                worst = std::fabs(run.start.ring_error_pct);
                worst_case = text("ideal code %+.1f steps off", tenth / 10.0) + ", seed " + std::to_string(seed_used) +
                             ", trim " + std::to_string(run.start.trim) + " for ideal " +
                             text("%.1f", code + tenth / 10.0);
            }
        }
    }
    test.note = text("worst free-running ring %.3f %% after trim (", worst) + worst_case + ")";
    test.check(worst <= 0.20, test.note + ", review bound 0.20 %");
}

// Second review case 2 and review finding 4.
void vctrl_window() {
    const Parameters parameters = corner("tt");
    Simulation simulation(parameters, 14);
    const Watched run = watched_cold_start(simulation, true);
    const int band = run.start.band;

    {
        Case test("healthy part settled at vctrl 0.81 V");
        test.check(run.start.locked, "no lock at the start");
        drift_to_vctrl(simulation, 0.81, 10000);
        const bool held = holds_lock(simulation, 10);
        test.check(std::fabs(simulation.plant.vctrl - 0.81) < 0.002,
                   text("vctrl settled at %.3f V", simulation.plant.vctrl));
        test.check(held, "lock lost, or dll_margin low, inside the window");
        test.check(!simulation.loss_of_lock(), "loss_of_lock set");
    }

    {
        Case test("vctrl past the window with auto_recal");
        drift_to_vctrl(simulation, 0.87, 10000);
        bool alarm = false;
        bool margin_low = false;
        simulation.run_until(
            [&] {
                if (!simulation.dll_margin()) margin_low = true;
                alarm = simulation.loss_of_lock();
                return alarm;
            },
            4 * window_cycles);
        test.check(margin_low, "dll_margin never low");
        test.check(alarm, text("loss_of_lock not raised, vctrl %.3f V", simulation.plant.vctrl));
        test.check(!simulation.locked(), "locked still asserted");

        const bool relocked = simulation.run_until([&] { return simulation.locked(); }, lock_limit_cycles);
        test.check(relocked, "no new lock after the recalibration");
        test.check(simulation.band() > band, "band did not move up");
        test.check(simulation.plant.vctrl > parameters.monitor_low_v && simulation.plant.vctrl < parameters.monitor_high_v,
                   text("vctrl %.3f V after recalibration", simulation.plant.vctrl));
    }
}

void vctrl_below_window() {
    Case test("vctrl below the window with auto_recal");
    const Parameters parameters = corner("tt");
    Simulation simulation(parameters, 19);
    const Watched run = watched_cold_start(simulation, true);
    test.check(run.start.locked, "no lock at the start");
    drift_to_vctrl(simulation, 0.33, 10000);
    const bool alarm = simulation.run_until([&] { return simulation.loss_of_lock(); }, 4 * window_cycles);
    test.check(alarm, text("loss_of_lock not raised, vctrl %.3f V", simulation.plant.vctrl));
    const bool relocked = simulation.run_until([&] { return simulation.locked(); }, lock_limit_cycles);
    test.check(relocked, "no new lock after the recalibration");
    test.check(simulation.band() < run.start.band, "band did not move down");
}

void loss_without_auto_recal() {
    Case test("vctrl past the window with auto_recal clear");
    const Parameters parameters = corner("tt");
    Simulation simulation(parameters, 20);
    const Watched run = watched_cold_start(simulation, true);
    test.check(run.start.locked, "no lock at the start");
    simulation.write_register(0, 0x01);
    test.check(simulation.locked(), "the write to auto_recal dropped lock");

    drift_to_vctrl(simulation, 0.87, 10000);
    const bool alarm = simulation.run_until([&] { return simulation.loss_of_lock(); }, 4 * window_cycles);
    test.check(alarm, "loss_of_lock not raised");
    bool quiet = true;
    simulation.run_until(
        [&] {
            if (simulation.locked() || !simulation.loss_of_lock() || simulation.band() != run.start.band) quiet = false;
            return false;
        },
        lock_limit_cycles);
    test.check(quiet, "the sequence restarted or loss_of_lock cleared without auto_recal");
}

void manual_codes() {
    Case test("manual codes");
    const Parameters parameters = corner("tt");
    Simulation simulation(parameters, 22);
    simulation.set_reset(true);
    simulation.run_cycles(16);
    simulation.set_reset(false);
    simulation.run_cycles(16);
    simulation.write_register(1, 7);
    simulation.write_register(2, 12);
    simulation.write_register(0, 0x07);
    const bool locked = simulation.run_until([&] { return simulation.locked() || simulation.cal_fail(); },
                                             lock_limit_cycles);
    test.check(locked && simulation.locked(), "no lock within 100 us");
    test.check(simulation.band() == 7 && simulation.trim() == 12,
               "codes in use " + std::to_string(simulation.band()) + ", " + std::to_string(simulation.trim()));
    test.check(simulation.read_register(1) == 7 && simulation.read_register(2) == 12, "read-back differs");
}

// Review finding R3: a trimmed free-running ring must not pass for a locked one.
void injection_dead() {
    Case test("injection dead, 0.10 % left after trim");
    const Parameters parameters = corner("tt");
    const int band = nearest_band(parameters, true);
    const double ratio = settled_ring_ratio(parameters, true, band);
    Simulation simulation(parameters, 15);
    simulation.plant.ring_scale = 1.001 / ratio;
    simulation.plant.injection_dead = true;

    // The corrected code reaches the trim output only when the first lock window, which runs two codes off, ends.
    bool ever_locked = false;
    bool trimmed = false;
    int excursion_trim = -1;
    simulation.set_reset(true);
    simulation.run_cycles(16);
    simulation.set_reset(false);
    simulation.run_until(
        [&] {
            if (simulation.locked()) ever_locked = true;
            if (!simulation.inj_en() || trimmed) return false;
            if (excursion_trim < 0) {
                excursion_trim = simulation.trim();
            } else if (simulation.trim() != excursion_trim) {
                trimmed = true;
                const double error = simulation.plant.ring_error(simulation.trim());
                test.check(std::fabs(error * 100 - 0.10) < 0.01,
                           text("free-running ring %+.3f %% after trim, not 0.10 %%", error * 100));
            }
            return false;
        },
        3 * lock_limit_cycles);
    test.check(trimmed, "the trim search never finished");
    test.check(!ever_locked, "locked asserted on a free-running ring");
}

void m_sel_during_calibration() {
    Case test("m_sel written during the trim search");
    const Parameters parameters = corner("tt");
    Simulation simulation(parameters, 16);
    simulation.set_reset(true);
    simulation.run_cycles(16);
    simulation.set_reset(false);
    test.check(simulation.run_until([&] { return simulation.dll_en(); }, lock_limit_cycles), "DLL never released");
    simulation.run_cycles(4000);
    test.check(simulation.dll_en() && !simulation.inj_en(), "not in the trim search at the write");

    simulation.write_register(0, 0x02);
    const double written = simulation.time();
    test.check(simulation.run_until([&] { return !simulation.dll_en(); }, 64), "sequence did not restart");
    bool false_lock = false;
    const bool locked = simulation.run_until(
        [&] {
            if (simulation.locked() && simulation.plant.m6) false_lock = true;
            return simulation.locked();
        },
        lock_limit_cycles);
    test.check(locked, "no lock within 100 us of the write");
    test.check(!false_lock && !simulation.plant.m6 && !simulation.m_sel(), "lock reported at M = 6");
    test.check((simulation.time() - written) * 1e6 <= 100, "lock later than 100 us");
    const int control = simulation.read_register(0);
    test.check(control == 0x02, "control reads " + hex(control));
    simulation.run_cycles(window_cycles);
    const double ppm = output_frequency_error_ppm(simulation, 10);
    test.check(std::fabs(ppm) < 1, text("output %.2f ppm off 5 * f_ref", ppm));
}

void reference_stops() {
    Case test("reference stops and returns");
    const Parameters parameters = corner("tt");
    Simulation simulation(parameters, 17);
    const Watched run = watched_cold_start(simulation, true);
    test.check(run.start.locked && !run.false_alarm, "no clean lock before the stop");
    simulation.run_cycles(window_cycles);
    test.check(!simulation.ref_lost(), "ref_lost set with the reference running");

    simulation.stop_reference();
    const bool lost = simulation.run_mon_until([&] { return simulation.ref_lost(); }, 64);
    test.check(lost, "ref_lost not raised within 64 mon cycles");

    simulation.start_reference();
    const bool cleared = simulation.run_until([&] { return !simulation.ref_lost(); }, 1000);
    test.check(cleared, "ref_lost still set 1000 reference cycles after the reference returned");
    const bool relocked = simulation.run_until([&] { return simulation.locked(); }, lock_limit_cycles);
    test.check(relocked, "no lock within 100 us after the reference returned");
}

void reset_during_search(bool in_trim) {
    Case test(std::string("reset during the ") + (in_trim ? "trim" : "band") + " search");
    const Parameters parameters = corner("tt");
    Simulation reference_run(parameters, 18);
    const Watched clean = watched_cold_start(reference_run, true);

    Simulation simulation(parameters, 18);
    simulation.set_reset(true);
    simulation.run_cycles(16);
    simulation.set_reset(false);
    if (in_trim) {
        simulation.run_until([&] { return simulation.dll_en(); }, lock_limit_cycles);
        simulation.run_cycles(6000);
        test.check(simulation.dll_en() && !simulation.inj_en(), "not in the trim search at the reset");
    } else {
        simulation.run_cycles(1000 + 3 * 512);
        test.check(!simulation.dll_en() && simulation.band() != 8, "not in the band search at the reset");
    }

    simulation.set_reset(true);
    simulation.run_cycles(16);
    test.check(!simulation.dll_en() && !simulation.inj_en() && !simulation.locked() && !simulation.cal_fail() &&
                   !simulation.loss_of_lock(),
               "outputs not at their reset values");
    test.check(simulation.band() == 8 && simulation.trim() == 16, "codes not at their reset values");
    test.check(simulation.m_sel(), "m_sel not back to 1");

    simulation.set_reset(false);
    const bool locked = simulation.run_until([&] { return simulation.locked() || simulation.cal_fail(); },
                                             lock_limit_cycles);
    test.check(locked && simulation.locked(), "no lock within 100 us of the release");
    test.check(simulation.band() == clean.start.band, "band differs from a clean cold start");
    test.check(std::abs(simulation.trim() - clean.start.trim) <= 1, "trim differs from a clean cold start by more than 1");
}

}

int main(int argc, char** argv) {
    if (argc > 1) cases_folder = argv[1];
    try {
        for (const char* name : {"tt", "slow", "fast"}) {
            normal_calibration(name, true);
            normal_calibration(name, false);
        }
        band_out_of_range(0.55, "slower than");
        band_out_of_range(2.5, "faster than");   // band 0 runs the typical ring at 0.53 of 3.0 GHz
        trim_out_of_range();
        for (const char* name : {"tt", "slow", "fast"}) {
            trim_half_step(name, true);
            trim_half_step(name, false);
            trim_residual_sweep(name, true);
            trim_residual_sweep(name, false);
        }
        vctrl_window();
        vctrl_below_window();
        loss_without_auto_recal();
        manual_codes();
        injection_dead();
        m_sel_during_calibration();
        reference_stops();
        reset_during_search(false);
        reset_during_search(true);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic bench stopped: %s\n", error.what());
        return 1;
    }
    std::printf("calibration_failures = %d\n", calibration_failures);
    std::printf("failures = %d\n", total_failures);
    std::printf("checks = %d\n", total_checks);
    return 0;
}
