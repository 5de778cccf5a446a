#include "kit/corner.hpp"

#include <cmath>
#include <cstdio>
#include <regex>
#include <stdexcept>

namespace icorra {

bool known_process(const std::string& process) {
    return process == "tt" || process == "ss" || process == "ff" || process == "sf" || process == "fs";
}

std::optional<Corner> parse_corner_name(const std::string& name) {
    static const std::regex form("^([a-z]{2})_(n?)([0-9]{2,3})(p[0-9]+)?C_([0-9])v([0-9]{2})$");
    std::smatch match;
    if (!std::regex_match(name, match, form) || !known_process(match[1]))
        return std::nullopt;
    std::string degrees = match[3].str();
    if (match[4].length())
        degrees += "." + match[4].str().substr(1);
    Corner corner;
    corner.name = name;
    corner.process = match[1];
    corner.temp = std::stod(degrees) * (match[2].length() ? -1 : 1);
    corner.vdd = std::stod(match[5].str()) + std::stod(match[6].str()) / 100;
    return corner;
}

Corner make_corner(const std::string& process, double vdd, double temp) {
    if (!known_process(process))
        throw std::runtime_error("\"" + process + "\" is no process of the kit (tt, ss, ff, sf, fs)");
    if (!std::isfinite(vdd) || !std::isfinite(temp))
        throw std::runtime_error("a corner's supply and temperature must be finite numbers");
    long centivolts = std::lround(vdd * 100);
    if (centivolts <= 0 || centivolts >= 1000 || std::fabs(vdd * 100 - centivolts) > 1e-6)
        throw std::runtime_error("a corner's supply is given in steps of 10 mV between 0.01 and 9.99 V, not " +
                                 std::to_string(vdd));
    long tenths = std::lround(std::fabs(temp) * 10);
    if (tenths >= 10000 || std::fabs(std::fabs(temp) * 10 - tenths) > 1e-6)
        throw std::runtime_error("a corner's temperature is given in steps of 0.1 C below 1000 C, not " +
                                 std::to_string(temp));

    // The kit pads a temperature above zero to three digits and one below zero to two. A tenth of a
    // degree is written as p1, since a name holds no point.
    bool cold = temp < 0 && tenths;
    char degrees[16];
    std::snprintf(degrees, sizeof degrees, cold ? "%02ld" : "%03ld", tenths / 10);
    std::string whole = degrees;
    if (tenths % 10)
        whole += "p" + std::to_string(tenths % 10);
    char name[48];
    std::snprintf(name, sizeof name, "%s_%s%sC_%ldv%02ld", process.c_str(), cold ? "n" : "", whole.c_str(),
                  centivolts / 100, centivolts % 100);
    return {name, process, centivolts / 100.0, (cold ? -1 : 1) * tenths / 10.0};
}

bool extrapolated(const Corner& corner) {
    return corner.temp < coldest_temperature || corner.temp > hottest_temperature;
}

std::string extrapolation_note(const Corner& corner) {
    char text[200];
    std::snprintf(text, sizeof text, "%s is extrapolated: %g C lies outside %g to %g C", corner.name.c_str(),
                  corner.temp, coldest_temperature, hottest_temperature);
    return text;
}

}
