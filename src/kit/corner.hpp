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

// tt_025C_1v80, ss_n40C_1v60: process, temperature (n for minus), supply.
std::optional<Corner> parse_corner_name(const std::string& name);
bool known_process(const std::string& process);

}
