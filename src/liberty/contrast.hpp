#pragma once

#include "format/liberty.hpp"

#include <string>
#include <vector>

namespace icorra {

// One table entry at a grid point that both libraries hold, in seconds.
struct EntryDifference {
    std::string arc;
    double slew = 0, load = 0;
    double first = 0, second = 0;

    double seconds() const { return second - first; }
    double percent() const;
};

// A cell kind, delay or transition, and output edge; cell_kind "library" gathers every cell.
struct ContrastClass {
    std::string cell_kind, measure, edge;
    int entries = 0;
    double median_pct = 0;
    EntryDifference largest_pct, largest_seconds;
};

struct PinCapacitance {
    std::string cell_kind, pin;
    double first = 0, second = 0;
};

struct Contrast {
    std::vector<ContrastClass> classes;
    std::vector<PinCapacitance> pins;
    // cells, pins and arcs that one library holds and the other lacks, each named
    std::vector<std::string> unmatched;
};

// The second library's default timing groups against the first's at the grid points that both
// share, per cell kind, delay or transition and output edge, and the input pin capacitances of
// both. Throws when the libraries share no entry.
Contrast contrast_libraries(const Group& first, const Group& second);

std::string contrast_table(const Contrast& contrast, const std::string& first, const std::string& second);

}
