#pragma once

#include <vector>

namespace icorra {

std::vector<double> midpoints(const std::vector<double>& index);
std::vector<double> merged(std::vector<double> index, const std::vector<double>& additions);

bool misses(double interpolated, double simulated, double share, double floor);

// The load axis reaches max_capacitance, so that no allowed load lies past the tables.
std::vector<double> extended_loads(std::vector<double> loads, double max_capacitance);

// The load at which a rising series of transitions reaches the limit: linear between the
// points that straddle it, or from the last two points past the end.
double load_at_limit(const std::vector<double>& loads, const std::vector<double>& transitions, double limit);

}
