#pragma once

#include "format/liberty.hpp"

#include <string>
#include <vector>

namespace icorra {

// Every output's max_capacitance must lie within the load axis of each of its tables.
std::vector<std::string> library_problems(const Group& library);

}
