#pragma once

#include "format/liberty.hpp"
#include "kit/header.hpp"

#include <string>
#include <vector>

namespace icorra {

// Every output's max_capacitance must lie within the load axis of each of its tables.
std::vector<std::string> library_problems(const Group& library);

// Each written cell's and pin's simple attributes against the kit's cell: those taken from the
// kit must hold its value, those measured here must be present, and any other that the kit
// writes must be one that icorra leaves out on purpose.
std::vector<std::string> kit_attribute_problems(const Group& written, const Units& written_units, const Group& kit,
                                                const Units& kit_units);

}
