#pragma once

#include "format/liberty.hpp"

#include <string>
#include <vector>

namespace icorra {

struct Shift {
    std::string cell, pin, related, sense, when, table;
    size_t row = 0, column = 0;
    double before = 0, after = 0;
    bool past = false;
};

// Shifts of the timing table entries at the grid points that two libraries share; past is set
// where a shift exceeds the share of the first value or the floor in seconds. A cell name
// narrows the comparison to that cell.
std::vector<Shift> table_shifts(const Group& before, const Group& after, double share, double floor,
                                const std::string& only = "");

}
