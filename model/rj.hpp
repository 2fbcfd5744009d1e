#pragma once

#include <string>
#include <vector>

#include "noise.hpp"

namespace abitone {

// A noise source's single-sided PSD against offset frequency, interpolated log-log between its points.
struct Spectrum {
    std::vector<double> frequency_hz;
    std::vector<double> density;
    double at(double f) const;
};

// Sources by column name, each with its unit in the name:
//   reference_rad2_per_hz   reference phase, radians of the reference
//   pump_a2_per_hz          pump current into vctrl
//   vcdl_s2_per_hz          VCDL delay
//   ring_rad2_per_hz        free-running ring phase from the cells' devices, radians of the output
//   ring_line_rad2_per_hz   free-running ring phase from the ring's tail line
//   ring_replica_rad2_per_hz  free-running ring phase from the ring replica's noise on the load gate
//   output_rad2_per_hz      phase added after the ring (output buffer), radians of the output
struct NoiseTable {
    std::vector<std::string> names;
    std::vector<Spectrum> sources;
};

struct NoiseTableError : std::exception {
    explicit NoiseTableError(std::string text) : message(std::move(text)) {}
    const char* what() const noexcept override { return message.c_str(); }
    std::string message;
};

// Throws NoiseTableError on a missing file, a garbled line, an unknown or repeated source, a negative or non-finite
// value, frequencies that do not rise, or a table that does not span the integration band.
NoiseTable load_noise_table(const std::string& path, double f_low, double f_high);
NoiseTable parse_noise_table(const std::string& text, const std::string& source, double f_low, double f_high);

// Output phase PSD of one source, rad^2/Hz of the output, through its transfer function.
double output_psd(const TransferFunctions& functions, const std::string& name, const Spectrum& spectrum,
                  double pump_current_a, double f);

struct Contribution {
    std::string name;
    double rms_s = 0;
};

std::vector<Contribution> random_jitter(const TransferFunctions& functions, const NoiseTable& table,
                                        double pump_current_a, double f_low, double f_high);

// abitone_model rj PARAMETER_FILE NOISE_FILE
int run_rj(const std::string& parameter_path, const std::string& noise_path);

}
