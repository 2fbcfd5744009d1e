#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <string>

#include "noise.hpp"
#include "parameters.hpp"
#include "plant.hpp"
#include "responses.hpp"

using namespace abitone;

namespace {

int passed = 0;
int failed = 0;

void check(const std::string& name, bool ok, const std::string& detail = "") {
    if (ok) ++passed; else ++failed;
    std::printf("%s %s%s%s\n", ok ? "pass" : "FAIL", name.c_str(), detail.empty() ? "" : ": ", detail.c_str());
}

std::string figures(double got, double want) {
    char text[96];
    std::snprintf(text, sizeof text, "got %.6g, want %.6g", got, want);
    return text;
}

bool near(double got, double want, double relative) { return std::fabs(got - want) <= relative * std::fabs(want); }

std::string read_text(const std::string& path) {
    std::ifstream file(path);
    std::string text((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
    return text;
}

bool rejects(const std::string& text) {
    try {
        parse_parameters(text, "case");
    } catch (const ParameterError&) {
        return true;
    }
    return false;
}

std::string replace_line(const std::string& text, const std::string& key, const std::string& line) {
    const auto start = text.find("\n" + key + " ") + 1;
    const auto end = text.find('\n', start);
    return text.substr(0, start) + line + text.substr(end);
}

// A plant held at vmid with the ring at exactly M * f_ref, injection on and the DLL off.
Plant exact_ring(const Parameters& parameters) {
    Plant plant(parameters);
    plant.band = 6;
    plant.trim = 16;
    plant.dll_en = false;
    plant.inj_en = true;
    plant.ring_scale = 1.0;
    plant.refresh_ring();
    plant.ring_scale = plant.multiplication() * parameters.ref_frequency_mhz * 1e6 / plant.ring_hz;
    plant.refresh_ring();
    return plant;
}

// PARAMETER FILES

void test_files(const std::string& cases) {
    for (const char* corner : {"tt", "slow", "fast"}) {
        bool ok = true;
        std::string detail;
        try {
            load_parameters(cases + "/model_" + corner + ".txt");
        } catch (const ParameterError& error) {
            ok = false;
            detail = error.what();
        }
        check(std::string("loads model_") + corner, ok, detail);
    }

    bool missing = false;
    try {
        load_parameters(cases + "/model_nokit.txt");
    } catch (const ParameterError&) {
        missing = true;
    }
    check("missing file fails", missing);

    const std::string good = read_text(cases + "/model_tt.txt");
    check("good text parses", !rejects(good));
    check("garbled line fails", rejects(replace_line(good, "beta", "beta 0.7")));
    check("two equals signs fail", rejects(replace_line(good, "beta", "beta = 0.7 = 0.8")));
    check("text value fails", rejects(replace_line(good, "beta", "beta = high")));
    check("trailing junk fails", rejects(replace_line(good, "beta", "beta = 0.7ps")));
    check("missing key fails", rejects(replace_line(good, "beta", "")));
    check("unknown key fails", rejects(good + "\ngamma = 1\n"));
    check("duplicate key fails", rejects(good + "\nbeta = 0.7\n"));
    check("out of range fails", rejects(replace_line(good, "beta", "beta = 2.5")));
    check("empty file fails", rejects(""));
}

// TAIL LAW AND DELAY

void test_laws(const Parameters& parameters) {
    Plant plant(parameters);
    plant.band = 6;
    check("55.6 ps at 159 uA", near(plant.cell_delay_s(6, 0.6) * 1e12, 55.6, 1e-3),
          figures(plant.cell_delay_s(6, 0.6) * 1e12, 55.6));

    // 130 uA = 159 uA * (1 + 0.6 (v - 0.6))
    const double v130 = 0.6 + (130.0 / 159.0 - 1) / 0.6;
    check("66.7 ps at 130 uA", near(plant.cell_delay_s(6, v130) * 1e12, 66.7, 2e-3),
          figures(plant.cell_delay_s(6, v130) * 1e12, 66.7));
    check("more vctrl, less delay", plant.vcdl_delay_s(6, 0.7) < plant.vcdl_delay_s(6, 0.5));
    check("more vctrl, faster ring", plant.ring_frequency_hz(6, 16, 0.7) > plant.ring_frequency_hz(6, 16, 0.5));
    check("higher band, faster ring", plant.ring_frequency_hz(7, 16, 0.6) > plant.ring_frequency_hz(6, 16, 0.6));
    const double step = plant.ring_frequency_hz(6, 17, 0.6) / plant.ring_frequency_hz(6, 16, 0.6) - 1;
    check("trim step", near(step * 100, parameters.trim_step_pct, 1e-9), figures(step * 100, parameters.trim_step_pct));
    check("ring at 3.0 GHz on band 6 at vmid", near(plant.ring_frequency_hz(6, 16, 0.6), 3.0e9, 1e-9),
          figures(plant.ring_frequency_hz(6, 16, 0.6), 3.0e9));

    // K_vcdl = a * D * s at vmid
    const double k = parameters.delay_exponent * plant.vcdl_delay_s(6, 0.6) * parameters.fine_slope_per_v;
    check("K_vcdl", near(plant.k_vcdl_s_per_v(0.6), k, 1e-4), figures(plant.k_vcdl_s_per_v(0.6), k));

    Plant hot = plant;
    hot.temperature_c = parameters.corner_temperature_c + 100;
    check("fine slope falls when hot", hot.fine_slope_per_v() < plant.fine_slope_per_v());
    check("delay rises when hot", hot.cell_delay_s(6, 0.6) > plant.cell_delay_s(6, 0.6));
}

// DLL

void test_dll(const Parameters& base) {
    for (const double capacitance : {2.0, 0.5}) {
        Parameters parameters = base;
        parameters.filter_capacitance_pf = capacitance;
        parameters.pump_offset_ps = 0;
        Plant plant(parameters);
        plant.band = 6;
        plant.dll_en = true;
        plant.hold_vctrl(plant.settled_vctrl());
        const StepResponse response = dll_step(plant, 1.0, 60);
        const double alpha = response.alpha;
        double worst = 0;
        for (int n = 0; n < 40; ++n) {
            const double want = 1.0 * std::pow(1 - alpha, n);
            worst = std::max(worst, std::fabs(response.errors_ps[n] - want));
        }
        char name[64];
        std::snprintf(name, sizeof name, "DLL step decays as (1 - alpha)^n, C = %.1f pF", capacitance);
        check(name, worst < 0.01, "alpha " + std::to_string(alpha) + ", worst " + std::to_string(worst) + " ps");

        // alpha = I_cp K_vcdl / C
        const double want_alpha = parameters.charge_pump_current_ua * 1e-6 * response.k_vcdl_s_per_v /
                                  (capacitance * 1e-12);
        check(std::string(name) + ", alpha", near(alpha, want_alpha, 1e-9), figures(alpha, want_alpha));
        check(std::string(name) + ", step bandwidth", near(response.step_bandwidth_mhz, response.bandwidth_mhz, 0.02),
              figures(response.step_bandwidth_mhz, response.bandwidth_mhz));
    }

    // a late VCDL pumps vctrl up
    Plant plant(base);
    plant.band = 6;
    plant.dll_en = true;
    plant.hold_vctrl(plant.settled_vctrl() - 0.01);
    plant.reference_edge(0);
    const double before = plant.vctrl;
    plant.reference_edge(plant.ref_period_s());
    check("late VCDL raises vctrl", plant.vcdl_error_s > 0 && plant.vctrl > before);

    // static error: e + t_offset = 0
    for (int k = 2; k < 2000; ++k) plant.reference_edge(k * plant.ref_period_s());
    check("static error is the pump offset", std::fabs(plant.vcdl_error_s * 1e12 + base.pump_offset_ps) < 0.01,
          figures(plant.vcdl_error_s * 1e12, -base.pump_offset_ps));

    // a lag slows the loop
    Parameters lagging = base;
    lagging.vctrl_lag_ns = 20;
    Plant slow(lagging);
    slow.band = 6;
    slow.dll_en = true;
    const StepResponse response = dll_step(slow, 1.0, 200);
    check("lag slows the step", response.step_alpha > 0 && response.step_alpha < 0.9 * response.alpha,
          figures(response.step_alpha, response.alpha));

    // each path follows a held vctrl step as 1 - e^(-t/tau) of its own lag: 0.982 and 0.393 after 20 ns
    Parameters both = base;
    both.vctrl_lag_ns = 5;
    both.ring_lag_ns = 40;
    Plant stepped(both);
    stepped.band = 6;
    stepped.dll_en = true;
    const double from = stepped.settled_vctrl();
    stepped.hold_vctrl(from);
    stepped.vctrl = from + 0.01;
    for (int k = 1; k <= 10; ++k) {
        stepped.forget_vcdl_edge();  // no pump charge, so vctrl holds its step
        stepped.reference_edge(k * stepped.ref_period_s());
    }
    const double cells_moved = 0.01 * (1 - std::exp(-20.0 / 5));
    const double ring_moved = 0.01 * (1 - std::exp(-20.0 / 40));
    check("VCDL path lags by vctrl_lag_ns", near(stepped.vctrl_cells - from, cells_moved, 1e-9),
          figures(stepped.vctrl_cells - from, cells_moved));
    check("ring path lags by ring_lag_ns", near(stepped.vctrl_ring - from, ring_moved, 1e-9),
          figures(stepped.vctrl_ring - from, ring_moved));
    const double ring_want = stepped.ring_frequency_hz(6, stepped.trim, from + ring_moved);
    check("ring runs on its own path", near(stepped.ring_hz, ring_want, 1e-12), figures(stepped.ring_hz, ring_want));
}

// INJECTION

void test_injection(const Parameters& parameters) {
    const double beta = parameters.beta;
    Plant plant = exact_ring(parameters);
    const double period = plant.ref_period_s();
    plant.phase = 0.1;
    plant.reference_edge(period);
    check("one injection leaves (1 - beta)", near(plant.phase_at(period) - 6, 0.1 * (1 - beta), 1e-9),
          figures(plant.phase_at(period) - 6, 0.1 * (1 - beta)));
    for (int k = 2; k <= 5; ++k) plant.reference_edge(k * period);
    check("five injections leave (1 - beta)^5", near(plant.phase_at(5 * period) - 30, 0.1 * std::pow(1 - beta, 5), 1e-9),
          figures(plant.phase_at(5 * period) - 30, 0.1 * std::pow(1 - beta, 5)));

    // steady error before injection: x = M epsilon / beta
    Plant fast = exact_ring(parameters);
    const double epsilon = 0.004;
    fast.ring_scale *= 1 + epsilon;
    fast.refresh_ring();
    for (int k = 1; k <= 200; ++k) fast.reference_edge(k * period);
    check("steady error M epsilon / beta", near(fast.injection_error, 6 * epsilon / beta, 1e-6),
          figures(fast.injection_error, 6 * epsilon / beta));

    // beyond the lock range the ring runs free
    Plant outside = exact_ring(parameters);
    outside.ring_scale *= 1 + 2 * parameters.lock_range_pct / 100;
    outside.refresh_ring();
    outside.phase = 0.1;
    const double expected = 0.1 + outside.ring_hz * period;
    outside.reference_edge(period);
    check("no pull beyond the lock range", near(outside.phase_at(period), expected, 1e-12));

    // a dead injection does nothing
    Plant dead = exact_ring(parameters);
    dead.injection_dead = true;
    dead.phase = 0.1;
    dead.reference_edge(period);
    check("dead injection leaves the error", near(dead.phase_at(period) - 6, 0.1, 1e-9));

    // reference phase step, DLL off: n-th cycle at step * (1 - (1 - beta)^n)
    Plant locked = exact_ring(parameters);
    for (int k = 1; k <= 50; ++k) locked.reference_edge(k * period);
    const std::vector<double> shifts = reference_step(locked, 33.0, 8);
    double worst = 0;
    for (int n = 0; n < 8; ++n) worst = std::max(worst, std::fabs(shifts[n] - 33.0 * (1 - std::pow(1 - beta, n + 1))));
    check("phase step follows 33 (1 - (1 - beta)^n)", worst < 0.05,
          "cycle 1 " + std::to_string(shifts[0]) + " ps, worst " + std::to_string(worst) + " ps");
}

// Output phase response of the injected ring to a sinusoidal ring phase at f, against H_INJ.
Complex measured_ring_transfer(const Parameters& parameters, double f, int settle_cycles, int cycles) {
    Plant plant = exact_ring(parameters);
    const double amplitude = 1e-3;
    const double omega = 2 * pi * f;
    plant.ring_noise = [=](double t) { return amplitude * std::sin(omega * t); };
    const double period = plant.ref_period_s();
    const double ideal_hz = plant.multiplication() / period;
    for (int k = 1; k <= settle_cycles; ++k) plant.reference_edge(k * period);

    Complex sum = 0;
    const int points = 64;
    for (int k = settle_cycles; k < settle_cycles + cycles; ++k) {
        const double edge = k * period;
        for (int i = 0; i < points; ++i) {
            const double t = edge + (i + 0.5) * period / points;
            const double deviation = plant.phase_at(t) - ideal_hz * t;
            sum += deviation * std::exp(Complex(0, -omega * t));
        }
        plant.reference_edge(edge + period);
    }
    const Complex coefficient = 2.0 * sum / static_cast<double>(points * cycles);
    return coefficient / Complex(0, -amplitude);
}

void test_noise(const Parameters& parameters) {
    Plant plant(parameters);
    plant.band = 6;
    plant.hold_vctrl(plant.settled_vctrl());
    const TransferFunctions functions = transfer_functions(plant);
    const double beta = parameters.beta;
    const double period = plant.ref_period_s();

    // the event model against H_INJ, low and high offset
    struct Offset {
        double f;
        int cycles;
    };
    for (const Offset offset : {Offset{1e6, 1000}, Offset{100e6, 500}, Offset{450e6, 500}}) {
        const Complex measured = measured_ring_transfer(parameters, offset.f, 200, offset.cycles);
        const Complex expected = functions.injection(offset.f);
        char name[96];
        std::snprintf(name, sizeof name, "injected ring follows H_INJ at %.0f MHz", offset.f / 1e6);
        check(name, std::abs(measured - expected) < 0.01 * std::abs(expected),
              figures(std::abs(measured), std::abs(expected)));
    }

    // closed forms: |H_INJ| = w T (1/beta - 1/2) at low offset, 1 at f_ref
    const double low = 2 * pi * 1e4 * period * (1 / beta - 0.5);
    check("H_INJ at 10 kHz", near(std::abs(functions.injection(1e4)), low, 1e-3),
          figures(std::abs(functions.injection(1e4)), low));
    check("H_INJ at f_ref is 1", near(std::abs(functions.injection(1 / period)), 1.0, 1e-9));
    check("T_REF at 10 kHz is M", near(std::abs(functions.reference(1e4)), 6.0, 1e-3),
          figures(std::abs(functions.reference(1e4)), 6.0));

    // T_PD/CP flat at low offset: (g / alpha) 2 pi K_ring T (1/beta - 1/2)
    const double pump = functions.pump_gain_v_per_rad / functions.alpha * 2 * pi * functions.k_ring_hz_per_v * period *
                        (1 / beta - 0.5);
    check("T_PD/CP at 10 kHz", near(std::abs(functions.pump(1e4)), pump, 2e-3),
          figures(std::abs(functions.pump(1e4)), pump));
    check("T_VCDL is -T_PD/CP", std::abs(functions.vcdl(1e6) + functions.pump(1e6)) < 1e-12 * std::abs(functions.pump(1e6)));

    // the ring path's pole: 3 dB down at 1/(2 pi tau) against the bare integrator
    Parameters lagging = parameters;
    lagging.ring_lag_ns = 40;
    Plant lagged_plant(lagging);
    lagged_plant.band = 6;
    lagged_plant.hold_vctrl(lagged_plant.settled_vctrl());
    const TransferFunctions lagged = transfer_functions(lagged_plant);
    const double pole = 1 / (2 * pi * 40e-9);
    const double bare = std::abs(functions.vctrl_to_ring(pole));
    check("ring path pole at 1/(2 pi tau)", near(std::abs(lagged.vctrl_to_ring(pole)), bare / std::sqrt(2.0), 1e-9),
          figures(std::abs(lagged.vctrl_to_ring(pole)), bare / std::sqrt(2.0)));

    // integration: flat 1e-14 rad^2/Hz over 10 kHz to 100 MHz is 1 mrad
    const double flat = rms_jitter_s([](double) { return 1e-14; }, 3e9, 1e4, 1e8);
    const double flat_want = std::sqrt(1e-14 * (1e8 - 1e4)) / (2 * pi * 3e9);
    check("flat PSD jitter", near(flat, flat_want, 1e-6), figures(flat * 1e15, flat_want * 1e15));
    const double falling = rms_jitter_s([](double f) { return 1e-8 * 1e12 / (f * f); }, 3e9, 1e4, 1e8);
    const double falling_want = std::sqrt(1e-8 * 1e12 * (1 / 1e4 - 1 / 1e8)) / (2 * pi * 3e9);
    check("1/f^2 PSD jitter", near(falling, falling_want, 1e-3), figures(falling * 1e15, falling_want * 1e15));
}

}

int main(int argc, char** argv) {
    const std::string cases = argc > 1 ? argv[1] : "tests/cases";
    test_files(cases);

    Parameters parameters;
    bool loaded = true;
    try {
        parameters = load_parameters(cases + "/model_tt.txt");
    } catch (const ParameterError& error) {
        loaded = false;
        check("typical parameters for the model tests", false, error.what());
    }
    if (loaded) {
        test_laws(parameters);
        test_dll(parameters);
        test_injection(parameters);
        test_noise(parameters);
    }
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
