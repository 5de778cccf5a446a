#include "wire/reduce.hpp"

#include "wire/delay.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>

namespace icorra::wire {

namespace {

bool usable(const Model& model) { return model.solved && model.stable; }

}

std::string last_usable(const NodeReduction& node) {
    return node.order > 0 ? std::to_string(node.order) : std::string("none");
}

int order_cap(const Network& network, int limit) {
    return std::max(1, std::min(limit, network.reactive_elements()));
}

bool Reduction::converged() const {
    return std::all_of(nodes.begin(), nodes.end(), [](const NodeReduction& node) { return node.converged; });
}

Reduction reduce(const Network& network, int limit) {
    network.validate();
    Reduction reduction;
    reduction.limit = order_cap(network, limit);
    std::map<int, Model> drivers;
    std::vector<OrderSearch> searches(network.reported.size(), OrderSearch(reduction.limit));
    for (int node : network.reported) {
        NodeReduction result;
        result.node = node;
        reduction.nodes.push_back(result);
    }

    // every open node offered the same order, on one set of moments
    for (int order = 1;; ++order) {
        bool open = std::any_of(searches.begin(), searches.end(), [](const OrderSearch& search) { return search.open(); });
        if (!open && order > 1)
            break;
        OrderMoments moments(network, order, pade_digits(order));
        drivers[order] = moments.driver();
        for (std::size_t i = 0; i < searches.size(); ++i) {
            if (!searches[i].open())
                continue;
            NodeReduction& result = reduction.nodes[i];
            Model voltage = moments.voltage(result.node);
            double delay = usable(voltage) ? model_delay(voltage) : std::numeric_limits<double>::infinity();
            searches[i].offer({usable(voltage), voltage.singular, {delay}});
            if (order == 1) {
                result.first = voltage;
                result.voltage = voltage;
                result.elmore = std::log(2.0) * voltage.time_constant;
            }
            if (searches[i].choice().order == order) {
                result.voltage = voltage;
                result.delay = delay;
            }
        }
    }
    for (std::size_t i = 0; i < searches.size(); ++i) {
        NodeReduction& result = reduction.nodes[i];
        OrderChoice choice = searches[i].choice();
        result.order = choice.order;
        result.converged = choice.converged;
        if (!result.converged)
            result.delay = std::numeric_limits<double>::infinity();
    }

    // the driver's order
    int reach = 1;
    for (const NodeReduction& result : reduction.nodes)
        reach = std::max(reach, result.order);
    auto driver = [&](int order) -> const Model& {
        auto found = drivers.find(order);
        if (found == drivers.end())
            found = drivers.emplace(order, driver_model(network, order, pade_digits(order))).first;
        return found->second;
    };
    std::vector<int> candidates;
    for (int order = std::min(reach, reduction.limit); order >= 1; --order)
        candidates.push_back(order);
    for (int order = reach + 1; order <= reduction.limit; ++order)
        candidates.push_back(order);
    reduction.driver = driver(1);
    for (int order : candidates)
        if (usable(driver(order))) {
            reduction.order = order;
            reduction.driver = driver(order);
            break;
        }
    return reduction;
}

}
