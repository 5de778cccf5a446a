#include "wire/reduce.hpp"

#include "wire/delay.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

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
    return energies_converged &&
           std::all_of(nodes.begin(), nodes.end(), [](const NodeReduction& node) { return node.converged; });
}

Reduction reduce(const Network& network, int limit) {
    network.validate();
    Reduction reduction;
    reduction.limit = order_cap(network, limit);
    double balance = 0.5 * network.total_capacitance() * network.amplitude * network.amplitude;
    OrderSearch driver_search(reduction.limit);
    OrderSearch current_search(reduction.limit);
    std::vector<OrderSearch> searches(network.reported.size(), OrderSearch(reduction.limit));
    for (int node : network.reported) {
        NodeReduction result;
        result.node = node;
        reduction.nodes.push_back(result);
    }

    // Every open search is offered the same order, on one set of moments. A search settles two
    // usable orders after the one it takes, so each order's models are kept until the end.
    std::vector<Model> drivers(reduction.limit + 3);
    std::vector<std::vector<double>> energies(reduction.limit + 3);
    std::vector<std::vector<Model>> voltages(searches.size(), std::vector<Model>(reduction.limit + 3));
    std::vector<std::vector<double>> delays(searches.size(), std::vector<double>(reduction.limit + 3));
    for (int order = 1;; ++order) {
        bool open = driver_search.open() || current_search.open() ||
                    std::any_of(searches.begin(), searches.end(), [](const OrderSearch& search) { return search.open(); });
        if (!open)
            break;
        OrderMoments moments(network, order, pade_digits(order), order > 1);

        // the driver and the energies on its poles
        Model driver;
        if (driver_search.open() || current_search.open())
            driver = moments.driver();
        if (driver_search.open()) {
            OrderFigures figures{usable(driver), driver.singular, {}};
            if (driver.solved && (figures.usable || order == 1))
                figures.energies = moments.energies();
            for (double energy : figures.energies)
                figures.total += energy;
            figures.balance = balance;

            // an order that cannot give every energy cannot be reported
            if (!std::isfinite(figures.total))
                figures.usable = false;
            driver_search.offer(figures);
            if (usable(driver) && order <= reduction.limit)
                reduction.driver_stable = true;
            energies[order] = figures.energies;
        }
        drivers[order] = driver;

        // the driver's current as a waveform
        if (current_search.open()) {
            std::vector<double> times = charge_times(driver);
            bool finite = std::all_of(times.begin(), times.end(), [](double time) { return std::isfinite(time); });
            current_search.offer({usable(driver) && finite, driver.singular, times});
        }

        for (std::size_t i = 0; i < searches.size(); ++i) {
            if (!searches[i].open())
                continue;
            NodeReduction& result = reduction.nodes[i];
            Model voltage = moments.voltage(result.node);
            double delay = usable(voltage) ? model_delay(voltage) : std::numeric_limits<double>::infinity();
            searches[i].offer({usable(voltage), voltage.singular, {delay}});
            if (order == 1) {
                result.first = voltage;
                result.elmore = std::log(2.0) * voltage.time_constant;
            }
            voltages[i][order] = voltage;
            delays[i][order] = delay;
        }
    }
    for (std::size_t i = 0; i < searches.size(); ++i) {
        NodeReduction& result = reduction.nodes[i];
        OrderChoice choice = searches[i].choice();
        result.order = choice.order;
        result.converged = choice.converged;
        result.voltage = voltages[i][std::max(choice.order, 1)];
        result.delay = choice.converged ? delays[i][choice.order] : std::numeric_limits<double>::infinity();
    }

    // without a usable order the driver holds its q = 1 model and energies
    OrderChoice choice = driver_search.choice();
    reduction.order = choice.order;
    reduction.energies_converged = choice.converged;
    reduction.driver = drivers[std::max(choice.order, 1)];
    reduction.energies = energies[std::max(choice.order, 1)];

    // the current only where it converged
    OrderChoice current = current_search.choice();
    reduction.current_order = current.order;
    reduction.current_converged = current.converged;
    if (current.converged)
        reduction.current = drivers[current.order];
    return reduction;
}

}
