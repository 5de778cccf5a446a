#pragma once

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

// Until the branch energies give the driver's current an order rule of its own, its model takes
// the highest order of the reported nodes, or the nearest stable order below, else above, that.
// Order 0 means that no order up to the limit was stable, and the driver then holds its q = 1 model.
struct Reduction {
    int limit = 0;
    int order = 0;
    Model driver;
    std::vector<NodeReduction> nodes;
    bool converged() const;
};

// the last usable order of a node that did not converge, or "none"
std::string last_usable(const NodeReduction& node);

// q is at most the network's reactive elements and at most the order limit.
int order_cap(const Network& network, int limit = order_limit);

Reduction reduce(const Network& network, int limit = order_limit);

}
