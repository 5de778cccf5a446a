#pragma once

#include <filesystem>
#include <string>

namespace icorra {

// An arc of a written library. An empty pin asks for the cell's only output, and edge is the
// output's, "rise" or "fall".
struct DriverArc {
    std::string cell, related, pin, edge;
    double slew_seconds = 0;
};

struct DriverFit {
    double ohm = 0;
    std::string source;
};

// The resistance of a step driver whose 50% delay into a lumped load grows as the arc's delay
// table does: the least-squares slope of delay over all the table's loads, at the given slew,
// divided by ln 2. A slew outside index_1 throws, as does anything missing or unreadable.
DriverFit driver_resistance(const std::filesystem::path& liberty, const DriverArc& arc);

}
