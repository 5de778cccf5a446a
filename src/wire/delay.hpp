#pragma once

#include "wire/pade.hpp"

namespace icorra::wire {

// the node's share of the step at a time, from its voltage model
double step_response(const Model& voltage, double time);

// The first crossing of the fraction, by a scan of 100 points a time constant over 50 time
// constants and bisection; infinity when the model does not cross there.
double model_delay(const Model& voltage, double fraction = 0.5);

}
