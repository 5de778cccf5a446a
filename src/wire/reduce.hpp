#pragma once

#include "wire/delay.hpp"
#include "wire/network.hpp"
#include "wire/order.hpp"
#include "wire/pade.hpp"

#include <string>
#include <vector>

namespace icorra::wire {

// One reported node's voltage model at its own order. A node that did not converge keeps its last
// usable model (the q = 1 model when none was usable) and an infinite delay.
struct NodeReduction {
    int node = 0;
    int order = 0;
    bool converged = false;
    Model voltage;
    Model first;
    double delay = 0;
    double elmore = 0;
};

// The driver's current and the branch energies on its poles take their own order by the rule on
// every energy and their total. An order is usable when the driver's model is stable and every
// energy is finite. Order 0 means that no order up to the limit was usable, and the driver then
// holds its q = 1 model and energies. Unconverged, order and energies are the last usable ones.
// driver_stable says whether any order up to the limit gave a stable model of the driver's current.
// The driver's current takes an order of its own by the rule on the times at which it has carried
// 10%, 50% and 90% of its charge, since a series RLC's energy is that of q = 1 while its current
// rings (finding 33).
struct Reduction {
    int limit = 0;
    int order = 0;
    bool driver_stable = false;
    bool energies_converged = false;
    Model driver;
    std::vector<double> energies;
    std::vector<NodeReduction> nodes;
    int current_order = 0;
    bool current_converged = false;
    Model current;
    bool converged() const;
};

// the last usable order of a node that did not converge, or "none"
std::string last_usable(const NodeReduction& node);

// q is at most the network's reactive elements and at most the order limit.
int order_cap(const Network& network, int limit = order_limit);

Reduction reduce(const Network& network, int limit = order_limit);

}
