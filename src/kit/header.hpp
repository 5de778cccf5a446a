#pragma once

#include "kit/corner.hpp"
#include "format/liberty.hpp"

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

namespace icorra {

namespace fs = std::filesystem;

struct Unit {
    std::string text;
    double seconds_or_si = 1;
};

struct Units {
    Unit time, voltage, current, resistance, leakage_power;
    double capacitance = 1e-12;
    std::string capacitance_count, capacitance_word;
    // internal_power tables are energies in voltage times capacitance units
    double energy() const { return voltage.seconds_or_si * voltage.seconds_or_si * capacitance; }
};

struct Thresholds {
    double input_rise = 0.5, input_fall = 0.5, output_rise = 0.5, output_fall = 0.5;
    double lower_rise = 0.2, upper_rise = 0.8, lower_fall = 0.2, upper_fall = 0.8;
};

struct Header {
    fs::path source;
    Units units;
    Thresholds thresholds;
    double slew_derate = 1;
    double default_max_transition = 0;
    std::vector<std::pair<std::string, bool>> voltages;
    std::vector<std::string> library_features;

    // 0 to 100% time of an input edge whose table slew is the given one
    double ramp_of(double slew, bool rising) const;
    std::vector<std::string> supply_names() const;
    std::vector<std::string> ground_names() const;
};

Header read_header(const Group& library, const fs::path& source);
Header read_header_file(const fs::path& path);
Unit parse_unit(const std::string& text, const std::string& kind);

}
