#pragma once

#include <optional>
#include <string>

namespace icorra {

struct Corner {
    std::string name;
    std::string process;
    double vdd = 0;
    double temp = 0;
};

// Temperatures outside this range are flagged as extrapolated wherever a corner is used.
constexpr double coldest_temperature = -40;
constexpr double hottest_temperature = 125;

// tt_025C_1v80, ss_n40C_1v60: process, temperature (n for minus, p for a decimal point), supply.
std::optional<Corner> parse_corner_name(const std::string& name);
bool known_process(const std::string& process);

// The corner of a process, supply and temperature, named as the kit names its corners.
Corner make_corner(const std::string& process, double vdd, double temp);

bool extrapolated(const Corner& corner);
std::string extrapolation_note(const Corner& corner);

}
