#include "kit/corner.hpp"

#include <cmath>
#include <cstdio>
#include <regex>

namespace icorra {

bool known_process(const std::string& process) {
    return process == "tt" || process == "ss" || process == "ff" || process == "sf" || process == "fs";
}

std::optional<Corner> parse_corner_name(const std::string& name) {
    static const std::regex form("^([a-z]{2})_(n?)([0-9]{2,3})C_([0-9])v([0-9]{2})$");
    std::smatch match;
    if (!std::regex_match(name, match, form) || !known_process(match[1]))
        return std::nullopt;
    Corner corner;
    corner.name = name;
    corner.process = match[1];
    corner.temp = std::stod(match[3].str()) * (match[2].length() ? -1 : 1);
    corner.vdd = std::stod(match[4].str()) + std::stod(match[5].str()) / 100;
    return corner;
}

std::string corner_name(const std::string& process, double vdd, double temp) {
    char text[64];
    long degrees = std::lround(temp);
    long centivolts = std::lround(vdd * 100);
    // the kit writes n40C for -40 and 025C for 25
    std::snprintf(text, sizeof text, degrees < 0 ? "%s_n%02ldC_%ldv%02ld" : "%s_%03ldC_%ldv%02ld", process.c_str(),
                  std::labs(degrees), centivolts / 100, centivolts % 100);
    return text;
}

}
