#pragma once

#include "liberty/parser.hpp"

#include <string>
#include <vector>

namespace icorra {

// Own checks on a written library: every output's max_capacitance lies within the load
// axis of each of its tables.
std::vector<std::string> library_problems(const Group& library);

}
