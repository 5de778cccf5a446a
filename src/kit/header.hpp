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

// An input edge's shape: times in units of its time between the slew thresholds, from 0, against
// shares of the swing from 0 to 1. A falling edge is the rising one turned over.
struct DriverWaveform {
    std::vector<double> times, shares;
};

struct Header {
    fs::path source;
    Units units;
    Thresholds thresholds;
    double slew_derate = 1;
    double default_max_transition = 0;
    std::vector<std::pair<std::string, bool>> voltages;
    std::vector<std::string> library_features;

    DriverWaveform waveform;

    // 0 to 100% time of a linear ramp whose table slew is the given one
    double ramp_of(double slew, bool rising) const;
    // 0 to 100% time of the driver waveform's edge whose table slew is the given one
    double edge_time(double slew) const;
    // that edge from start as PWL pairs of time and voltage
    std::vector<double> edge(double slew, bool rising, double start, double vdd) const;
    // PWL pairs of an input at 0 V from time 0 that rises at rise_at and falls at fall_at
    std::vector<double> pulse(double slew, double rise_at, double fall_at, double vdd) const;
    std::vector<std::string> supply_names() const;
    std::vector<std::string> ground_names() const;
};

// The linear ramp of the thresholds, the edge of a library without normalized_driver_waveform.
DriverWaveform linear_waveform(const Thresholds& thresholds);
// Times from 0 and shares from 0 to 1, both rising, and a unit time between each edge's slew
// thresholds; anything else throws naming where.
void check_waveform(const DriverWaveform& waveform, const Thresholds& thresholds, const std::string& where);

Header read_header(const Group& library, const fs::path& source);
Header read_header_file(const fs::path& path);
Unit parse_unit(const std::string& text, const std::string& kind);

}
