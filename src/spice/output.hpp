#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace icorra {

using Values = std::map<std::string, double>;

struct Output {
    std::vector<Values> points;
    std::vector<std::set<std::string>> missing;
    bool complete() const;
};

// stdout carries "icorra_point K" before each point's measurements and "icorra_done" at the end.
// Any error line other than a failed measurement, a point out of order, a repeated or
// non-finite value, or a missing end marker throws with the deck's name.
Output parse_output(const std::string& stdout_text, const std::string& stderr_text,
                    const std::vector<std::string>& names, int points, const std::string& deck);

std::string format_values(const Output& output);
Output parse_values(const std::string& text, const std::vector<std::string>& names, int points,
                    const std::string& source);

}
