#pragma once

#include "wire/pade.hpp"

#include <vector>

namespace icorra::wire {

// the node's share of the step at a time, from its voltage model
double step_response(const Model& voltage, double time);

inline constexpr double scan_limit = 200000;

// The first crossing of the fraction, by a scan and bisection; infinity when the model does not
// cross within the scan. The scan covers the longer of 50 time constants τ and 20 / |p| of the
// slowest pole, in steps of τ / 100 or a twentieth of the fastest pole's period, at most
// scan_limit of them.
double model_delay(const Model& voltage, double fraction = 0.5);

// The times at which a branch current's model has carried 10%, 50% and 90% of its final charge,
// which rise with the order like a node's delays; an unsolved model gives infinity.
std::vector<double> charge_times(const Model& current);

}
