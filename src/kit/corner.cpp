#include "kit/corner.hpp"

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

}
