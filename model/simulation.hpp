#pragma once

#include <cstdint>
#include <functional>
#include <memory>

#include "plant.hpp"

class VerilatedContext;
class Vabitone_ctrl;

namespace abitone {

// The controller closed around the plant. Events are reference edges (injection, pump, and clk_logic every second
// edge) and mon edges (every 16 ring cycles); each is applied to the plant, then the controller is evaluated and its
// codes go back to the plant.
class Simulation {
public:
    Simulation(const Parameters& parameters, std::uint32_t seed);
    ~Simulation();

    Plant plant;
    std::function<double(double)> temperature;  // of time, when set
    std::function<void(double)> before_reference_edge;
    bool reference_running = true;
    double reference_shift_s = 0;  // added to every later reference edge

    double time() const { return now; }
    long reference_edges() const { return edges; }
    long mon_edges() const { return mon_toggles / 2; }

    void stop_reference() { reference_running = false; }
    void start_reference();
    void set_reset(bool asserted);
    void write_register(int address, int value);
    int read_register(int address);

    void run_cycles(long reference_cycles);
    // Checks done after every reference edge, or every mon edge while the reference is stopped.
    bool run_until(const std::function<bool()>& done, long max_reference_cycles);
    bool run_mon_until(const std::function<bool()>& done, long max_mon_edges);

    // CONTROLLER OUTPUTS
    bool locked() const;
    bool loss_of_lock() const;
    bool cal_fail() const;
    bool ref_lost() const;
    bool dll_margin() const;
    bool inj_en() const;
    bool dll_en() const;
    int band() const;
    int trim() const;
    bool m_sel() const;

private:
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vabitone_ctrl> controller;

    double now = 0;
    double reference_origin = 0;
    long edges = 0;
    long mon_toggles = 0;
    bool write_pending = false;
    bool write_in_flight = false;
    int write_address = 0;
    int write_value = 0;

    void step();
    void reference_event(double t);
    void mon_event(double t);
    double next_reference_time() const;
    double next_mon_time() const;
    void evaluate();
};

}
