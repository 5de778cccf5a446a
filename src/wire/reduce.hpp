#pragma once

#include "wire/network.hpp"
#include "wire/order.hpp"
#include "wire/pade.hpp"

#include <vector>

namespace icorra::wire {

struct Reduction {
    int order = 0;
    bool converged = false;
    Model driver;
    std::vector<Model> voltages;
    std::vector<double> delays;
    std::vector<double> elmore;
    int limit = 0;
};

// q is at most the network's reactive elements and at most the order limit.
int order_cap(const Network& network, int limit = order_limit);

// the models of one order: the driver's current and each reported node's voltage
struct Fitted {
    Model driver;
    std::vector<Model> voltages;
    std::vector<double> delays;
    bool usable() const;
    bool singular() const;
};
Fitted fit_order(const Network& network, int order, int digits);

// Order 0 in the result means that no order was usable: the fields then hold the q = 1 models.
Reduction reduce(const Network& network, int limit = order_limit);

}
