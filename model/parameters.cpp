#include "parameters.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <vector>

namespace abitone {

namespace {

struct Field {
    const char* key;
    double Parameters::*member;
    double low;
    double high;
};

const std::vector<Field>& fields() {
    static const std::vector<Field> table = {
        {"ref_frequency_mhz", &Parameters::ref_frequency_mhz, 1, 10000},
        {"corner_temperature_c", &Parameters::corner_temperature_c, -55, 150},
        {"corner_vcc_v", &Parameters::corner_vcc_v, 1, 4},
        {"unit_current_ua", &Parameters::unit_current_ua, 0.1, 1000},
        {"band_base", &Parameters::band_base, 0, 100},
        {"fine_slope_per_v", &Parameters::fine_slope_per_v, 0, 10},
        {"fine_slope_temperature_exponent", &Parameters::fine_slope_temperature_exponent, -3, 3},
        {"vmid_v", &Parameters::vmid_v, 0, 2.5},
        {"cell_delay_ps", &Parameters::cell_delay_ps, 1, 1000},
        {"cell_current_ua", &Parameters::cell_current_ua, 1, 10000},
        {"delay_exponent", &Parameters::delay_exponent, 0.1, 3},
        {"delay_drift_pct_per_c", &Parameters::delay_drift_pct_per_c, -1, 1},
        {"delay_vcc_pct_per_v", &Parameters::delay_vcc_pct_per_v, -100, 100},
        {"ring_frequency_ghz", &Parameters::ring_frequency_ghz, 0.1, 100},
        {"ring_current_ratio", &Parameters::ring_current_ratio, 0.01, 10},
        {"ring_exponent", &Parameters::ring_exponent, 0.1, 3},
        {"k_ring", &Parameters::k_ring, 0.01, 10},
        {"ring_cut_units", &Parameters::ring_cut_units, -5, 10},
        {"trim_step_pct", &Parameters::trim_step_pct, 0.001, 5},
        {"ratio_drift_pct_per_c", &Parameters::ratio_drift_pct_per_c, -1, 1},
        {"charge_pump_current_ua", &Parameters::charge_pump_current_ua, 0.1, 10000},
        {"filter_capacitance_pf", &Parameters::filter_capacitance_pf, 0.01, 10000},
        {"pump_offset_ps", &Parameters::pump_offset_ps, -1000, 1000},
        {"vctrl_lag_ns", &Parameters::vctrl_lag_ns, 0, 1000},
        {"ring_lag_ns", &Parameters::ring_lag_ns, 0, 1000},
        {"vctrl_min_v", &Parameters::vctrl_min_v, -1, 3},
        {"vctrl_max_v", &Parameters::vctrl_max_v, -1, 3},
        {"monitor_high_v", &Parameters::monitor_high_v, 0, 3},
        {"monitor_low_v", &Parameters::monitor_low_v, 0, 3},
        {"beta", &Parameters::beta, 0, 1.9},   // over 1 the injection overshoots; at 2 it would not settle
        {"lock_range_pct", &Parameters::lock_range_pct, 0, 50},
    };
    return table;
}

std::string trim_spaces(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

}

Parameters parse_parameters(const std::string& text, const std::string& source) {
    Parameters parameters;
    parameters.source = source;
    std::map<std::string, double> values;
    std::istringstream stream(text);
    std::string line;
    int number = 0;

    while (std::getline(stream, line)) {
        ++number;
        const std::string where = source + ":" + std::to_string(number);
        const auto hash = line.find('#');
        const std::string body = trim_spaces(hash == std::string::npos ? line : line.substr(0, hash));
        if (body.empty()) continue;

        const auto equals = body.find('=');
        if (equals == std::string::npos || body.find('=', equals + 1) != std::string::npos)
            throw ParameterError(where + ": expected one 'key = value', got '" + body + "'");
        const std::string key = trim_spaces(body.substr(0, equals));
        const std::string value = trim_spaces(body.substr(equals + 1));
        if (key.empty() || value.empty()) throw ParameterError(where + ": empty key or value");

        char* end = nullptr;
        const double number_value = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0' || !std::isfinite(number_value))
            throw ParameterError(where + ": value of " + key + " is not a number: '" + value + "'");
        if (values.count(key)) throw ParameterError(where + ": " + key + " given twice");
        values[key] = number_value;
    }

    for (const auto& field : fields()) {
        const auto found = values.find(field.key);
        if (found == values.end()) throw ParameterError(source + ": missing " + field.key);
        if (found->second < field.low || found->second > field.high)
            throw ParameterError(source + ": " + field.key + " = " + std::to_string(found->second) + " outside [" +
                                 std::to_string(field.low) + ", " + std::to_string(field.high) + "]");
        parameters.*(field.member) = found->second;
        values.erase(found);
    }
    if (!values.empty()) throw ParameterError(source + ": unknown key " + values.begin()->first);

    if (parameters.vctrl_min_v >= parameters.vctrl_max_v)
        throw ParameterError(source + ": vctrl_min_v must be below vctrl_max_v");
    if (parameters.monitor_low_v >= parameters.monitor_high_v)
        throw ParameterError(source + ": monitor_low_v must be below monitor_high_v");
    return parameters;
}

Parameters load_parameters(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw ParameterError(path + ": cannot open");
    std::ostringstream text;
    text << file.rdbuf();
    return parse_parameters(text.str(), path);
}

}
