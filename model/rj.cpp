#include "rj.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "scenarios.hpp"

namespace abitone {

namespace {

constexpr double band_low_hz = 10e3;
constexpr double band_high_hz = 100e6;
constexpr std::uint32_t seed = 1;
constexpr long cold_start_cycles = 100000;
constexpr long settle_cycles = 4096;

const std::vector<std::string> known = {"reference_rad2_per_hz", "pump_a2_per_hz", "vcdl_s2_per_hz",
                                        "ring_rad2_per_hz", "ring_line_rad2_per_hz", "ring_replica_rad2_per_hz",
                                        "output_rad2_per_hz"};

std::vector<std::string> split(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field) fields.push_back(field);
    return fields;
}

// reference_rad2_per_hz -> reference
std::string label(const std::string& name) {
    const std::string stem = name.substr(0, name.find("_per_hz"));
    return stem.substr(0, stem.rfind('_'));
}

double number(const std::string& text, const std::string& where) {
    errno = 0;
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw NoiseTableError(where + ": not a finite number: " + text);
    return value;
}

}

double Spectrum::at(double f) const {
    if (frequency_hz.size() < 2 || f < frequency_hz.front() || f > frequency_hz.back())
        throw NoiseTableError("frequency " + std::to_string(f) + " Hz outside the noise table");
    const auto upper = std::upper_bound(frequency_hz.begin(), frequency_hz.end(), f);
    const std::size_t high = std::min<std::size_t>(upper - frequency_hz.begin(), frequency_hz.size() - 1);
    const std::size_t low = high - 1;
    const double f0 = frequency_hz[low], f1 = frequency_hz[high];
    const double d0 = density[low], d1 = density[high];
    // a zero at either end has no logarithm, so that segment is linear
    if (d0 <= 0 || d1 <= 0) return d0 + (d1 - d0) * (f - f0) / (f1 - f0);
    const double share = std::log(f / f0) / std::log(f1 / f0);
    return std::exp(std::log(d0) + share * (std::log(d1) - std::log(d0)));
}

NoiseTable parse_noise_table(const std::string& text, const std::string& source, double f_low, double f_high) {
    NoiseTable table;
    std::istringstream stream(text);
    std::string line;
    int line_number = 0;
    bool header = false;

    while (std::getline(stream, line)) {
        ++line_number;
        const std::string where = source + ":" + std::to_string(line_number);
        const auto hash = line.find('#');
        const std::vector<std::string> fields = split(hash == std::string::npos ? line : line.substr(0, hash));
        if (fields.empty()) continue;

        if (!header) {
            if (fields[0] != "frequency_hz") throw NoiseTableError(where + ": the header must start with frequency_hz");
            if (fields.size() < 2) throw NoiseTableError(where + ": no noise source in the header");
            for (std::size_t i = 1; i < fields.size(); ++i) {
                if (std::find(known.begin(), known.end(), fields[i]) == known.end())
                    throw NoiseTableError(where + ": unknown noise source " + fields[i]);
                if (std::find(table.names.begin(), table.names.end(), fields[i]) != table.names.end())
                    throw NoiseTableError(where + ": repeated noise source " + fields[i]);
                table.names.push_back(fields[i]);
            }
            table.sources.resize(table.names.size());
            header = true;
            continue;
        }

        if (fields.size() != table.names.size() + 1)
            throw NoiseTableError(where + ": " + std::to_string(fields.size()) + " fields, the header has " +
                                  std::to_string(table.names.size() + 1));
        const double f = number(fields[0], where);
        if (f <= 0) throw NoiseTableError(where + ": frequency must be positive");
        if (!table.sources.front().frequency_hz.empty() && f <= table.sources.front().frequency_hz.back())
            throw NoiseTableError(where + ": frequencies must rise");
        for (std::size_t i = 0; i < table.names.size(); ++i) {
            const double value = number(fields[i + 1], where);
            if (value < 0) throw NoiseTableError(where + ": negative density for " + table.names[i]);
            table.sources[i].frequency_hz.push_back(f);
            table.sources[i].density.push_back(value);
        }
    }

    if (!header) throw NoiseTableError(source + ": no header");
    const std::vector<double>& grid = table.sources.front().frequency_hz;
    if (grid.size() < 2) throw NoiseTableError(source + ": fewer than two rows");
    if (grid.front() > f_low || grid.back() < f_high)
        throw NoiseTableError(source + ": the table does not span " + std::to_string(f_low) + " to " +
                              std::to_string(f_high) + " Hz");
    return table;
}

NoiseTable load_noise_table(const std::string& path, double f_low, double f_high) {
    std::ifstream file(path);
    if (!file) throw NoiseTableError(path + ": cannot open");
    std::ostringstream text;
    text << file.rdbuf();
    return parse_noise_table(text.str(), path, f_low, f_high);
}

double output_psd(const TransferFunctions& functions, const std::string& name, const Spectrum& spectrum,
                  double pump_current_a, double f) {
    const double density = spectrum.at(f);
    if (name == "reference_rad2_per_hz") return std::norm(functions.reference(f)) * density;
    // pump charge a cycle as phase: theta = 2 pi q / (I_cp T_ref), so S_theta = (2 pi / I_cp)^2 S_i
    if (name == "pump_a2_per_hz") return std::norm(functions.pump(f)) * std::pow(2 * pi / pump_current_a, 2) * density;
    if (name == "vcdl_s2_per_hz")
        return std::norm(functions.vcdl(f)) * std::pow(2 * pi / functions.ref_period_s, 2) * density;
    if (name == "ring_rad2_per_hz" || name == "ring_line_rad2_per_hz" || name == "ring_replica_rad2_per_hz")
        return std::norm(functions.ring(f)) * density;
    if (name == "output_rad2_per_hz") return density;
    throw NoiseTableError("no transfer function for " + name);
}

std::vector<Contribution> random_jitter(const TransferFunctions& functions, const NoiseTable& table,
                                        double pump_current_a, double f_low, double f_high) {
    const double carrier = functions.m / functions.ref_period_s;
    std::vector<Contribution> found;
    for (std::size_t i = 0; i < table.names.size(); ++i) {
        const std::string& name = table.names[i];
        const Spectrum& spectrum = table.sources[i];
        const auto psd = [&](double f) { return output_psd(functions, name, spectrum, pump_current_a, f); };
        found.push_back({label(name), rms_jitter_s(psd, carrier, f_low, f_high)});
    }
    return found;
}

int run_rj(const std::string& parameter_path, const std::string& noise_path) {
    Parameters parameters;
    NoiseTable table;
    try {
        parameters = load_parameters(parameter_path);
        table = load_noise_table(noise_path, band_low_hz, band_high_hz);
    } catch (const ParameterError& error) {
        std::fprintf(stderr, "%s\n", error.what());
        return 2;
    } catch (const NoiseTableError& error) {
        std::fprintf(stderr, "%s\n", error.what());
        return 2;
    }

    Simulation simulation(parameters, seed);
    const ColdStart start = cold_start(simulation, true, cold_start_cycles);
    if (!start.locked) {
        std::fprintf(stderr, "cold start did not lock, so there is no locked state for the transfer functions\n");
        return 1;
    }
    simulation.run_cycles(settle_cycles);
    const TransferFunctions functions = transfer_functions(simulation.plant);
    const double pump_current_a = parameters.charge_pump_current_ua * 1e-6;

    std::printf("random jitter estimate from %g kHz to %g MHz: sources from .noise and impulse sensitivity runs "
                "through the model's noise transfer functions, not a periodic noise analysis\n",
                band_low_hz / 1e3, band_high_hz / 1e6);
    const std::vector<Contribution> found = random_jitter(functions, table, pump_current_a, band_low_hz, band_high_hz);
    double variance = 0;
    for (const Contribution& contribution : found) {
        std::printf("rj_%s_ps = %.6g\n", contribution.name.c_str(), contribution.rms_s * 1e12);
        variance += contribution.rms_s * contribution.rms_s;
    }
    std::printf("rj_ps = %.6g\n", std::sqrt(variance) * 1e12);

    // spot phase noise of the output, L = S_phi / 2
    const std::vector<std::pair<const char*, double>> offsets = {{"100khz", 1e5}, {"1mhz", 1e6}, {"10mhz", 1e7}};
    for (const auto& [suffix, f] : offsets) {
        double total = 0;
        for (std::size_t i = 0; i < table.names.size(); ++i)
            total += output_psd(functions, table.names[i], table.sources[i], pump_current_a, f);
        std::printf("phase_noise_dbc_%s = %.6g\n", suffix, 10 * std::log10(total / 2));
    }
    std::printf("beta = %.6g\n", functions.beta);
    std::printf("alpha = %.6g\n", functions.alpha);
    std::printf("k_ring_mhz_per_v = %.6g\n", functions.k_ring_hz_per_v / 1e6);
    return 0;
}

}
