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

// What ngspice holds after a point's alter commands, under the name that the deck prints it by.
using Held = std::map<std::string, std::vector<double>>;

// Each point prints its held values with "print line", as "name = value" or "name = ( value ... )".
// Every planned name must appear once a point and equal the plan to the 1e-6 that ngspice's
// six printed decimals allow; anything else throws with the deck and the point.
void check_held(const std::string& stdout_text, const std::vector<Held>& planned, const std::string& deck);

std::string format_values(const Output& output);
Output parse_values(const std::string& text, const std::vector<std::string>& names, int points,
                    const std::string& source);

}
