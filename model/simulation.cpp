#include "simulation.hpp"

#include <cmath>
#include <limits>
#include <random>
#include <stdexcept>

#include "Vabitone_ctrl.h"
#include "verilated.h"

namespace abitone {

Simulation::Simulation(const Parameters& parameters, std::uint32_t seed)
    : plant(parameters), context(std::make_unique<VerilatedContext>()) {
    controller = std::make_unique<Vabitone_ctrl>(context.get());

    // window phase: ring and mon start anywhere against the reference
    std::mt19937 random(seed);
    std::uniform_real_distribution<double> uniform(0.0, 1.0);
    plant.phase = 32.0 * uniform(random);
    reference_origin = plant.ref_period_s() * uniform(random);
    mon_toggles = static_cast<long>(std::floor(plant.phase / 16.0));

    controller->clk = 0;
    controller->mon = (mon_toggles % 2) != 0;
    controller->rst_n = 0;
    controller->reg_we = 0;
    controller->reg_addr = 0;
    controller->reg_wdata = 0;
    evaluate();
}

Simulation::~Simulation() { controller->final(); }

// Comparators first, then the controller, then its codes into the plant.
void Simulation::evaluate() {
    controller->vctrl_high = plant.vctrl > plant.parameters.monitor_high_v;
    controller->vctrl_low = plant.vctrl < plant.parameters.monitor_low_v;
    controller->eval();

    const int band_code = controller->band;
    const int trim_code = controller->trim;
    const bool select_m6 = controller->m_sel;
    const bool enable_dll = controller->dll_en;
    const bool enable_injection = controller->inj_en;
    if (band_code != plant.band || trim_code != plant.trim || select_m6 != plant.m6 || enable_dll != plant.dll_en ||
        enable_injection != plant.inj_en)
        plant.apply_codes(now, band_code, trim_code, select_m6, enable_dll, enable_injection);
}

// The reference comes back one period after now, with no VCDL edge in flight.
void Simulation::start_reference() {
    reference_running = true;
    reference_shift_s = now + plant.ref_period_s() - (reference_origin + edges * plant.ref_period_s());
    plant.forget_vcdl_edge();
}

void Simulation::set_reset(bool asserted) {
    controller->rst_n = !asserted;
    evaluate();
}

double Simulation::next_reference_time() const {
    if (!reference_running) return std::numeric_limits<double>::infinity();
    return reference_origin + edges * plant.ref_period_s() + reference_shift_s;
}

// mon toggles each time the ring phase passes a multiple of 16 cycles
double Simulation::next_mon_time() const {
    const double threshold = 16.0 * (mon_toggles + 1);
    const double t = plant.phase_time + (threshold - plant.phase) / plant.ring_hz;
    return std::max(t, now);
}

void Simulation::reference_event(double t) {
    now = t;
    if (before_reference_edge) before_reference_edge(t);
    if (temperature) plant.temperature_c = temperature(t);
    plant.reference_edge(t);
    ++edges;

    // clk_logic = reference / 4
    if (edges % 2 == 0) {
        const bool rising = !controller->clk;
        if (rising && write_pending) {
            controller->reg_we = 1;
            controller->reg_addr = write_address;
            controller->reg_wdata = write_value;
            write_pending = false;
            write_in_flight = true;
        } else if (!rising && write_in_flight) {
            controller->reg_we = 0;
            write_in_flight = false;
        }
        controller->clk = rising;
    }
    evaluate();
}

void Simulation::mon_event(double t) {
    now = t;
    plant.advance(t);
    ++mon_toggles;
    controller->mon = (mon_toggles % 2) != 0;
    evaluate();
}

void Simulation::step() {
    const double reference_time = next_reference_time();
    const double mon_time = next_mon_time();
    if (mon_time < reference_time) mon_event(mon_time);
    else reference_event(reference_time);
}

void Simulation::run_cycles(long reference_cycles) {
    const long target = edges + reference_cycles;
    while (edges < target) step();
}

bool Simulation::run_until(const std::function<bool()>& done, long max_reference_cycles) {
    if (!reference_running) throw std::logic_error("run_until needs a running reference");
    const long limit = edges + max_reference_cycles;
    while (edges < limit) {
        const long before = edges;
        step();
        if (edges != before && done()) return true;
    }
    return false;
}

bool Simulation::run_mon_until(const std::function<bool()>& done, long max_mon_edges) {
    const long limit = mon_toggles + 2 * max_mon_edges;
    while (mon_toggles < limit) {
        const long before = mon_toggles;
        step();
        if (mon_toggles != before && done()) return true;
    }
    return false;
}

void Simulation::write_register(int address, int value) {
    write_pending = true;
    write_address = address;
    write_value = value;
    long guard = 0;
    while ((write_pending || write_in_flight) && guard++ < 64) step();
    if (write_pending || write_in_flight) throw std::runtime_error("register write not taken: clk_logic not running");
}

int Simulation::read_register(int address) {
    controller->reg_addr = address;
    evaluate();
    run_cycles(4);
    return controller->reg_rdata;
}

bool Simulation::locked() const { return controller->locked; }
bool Simulation::loss_of_lock() const { return controller->loss_of_lock; }
bool Simulation::cal_fail() const { return controller->cal_fail; }
bool Simulation::ref_lost() const { return controller->ref_lost; }
bool Simulation::dll_margin() const { return controller->dll_margin; }
bool Simulation::inj_en() const { return controller->inj_en; }
bool Simulation::dll_en() const { return controller->dll_en; }
int Simulation::band() const { return controller->band; }
int Simulation::trim() const { return controller->trim; }
bool Simulation::m_sel() const { return controller->m_sel; }

}
