#include "wire/ladder.hpp"

#include "wire/modal.hpp"

#include <cmath>
#include <stdexcept>

namespace icorra::wire {

Network ladder(const RoutingLayer& layer, const Wire& wire, int segments, int sections) {
    if (segments < 1 || sections < 1)
        throw std::runtime_error("wire " + wire.name + ": a ladder needs at least one segment and one section");
    if (!(wire.length_um > 0) || !(wire.driver_ohm > 0) || !(wire.amplitude > 0) || wire.load_farad < 0)
        throw std::runtime_error("wire " + wire.name + ": length, driver resistance and amplitude must be positive");
    double width = wire.width_um > 0 ? wire.width_um : layer.width_um;
    double resistance = layer.resistance_per_um(width);
    double capacitance = layer.capacitance_per_um(width);

    Network network;
    network.name = wire.name;
    network.amplitude = wire.amplitude;
    network.nodes = {"source", "n1"};
    network.capacitance = {0, 0};
    network.branches.push_back({"driver", 0, wire.driver_ohm, 0});

    // shortest segment first
    double shortest = wire.length_um / (std::pow(2.0, segments) - 1);
    for (int segment = 0; segment < segments; ++segment) {
        double length = shortest * std::pow(2.0, segment) / sections;
        for (int section = 0; section < sections; ++section) {
            int near = network.size() - 1;
            double half = 0.5 * capacitance * length;
            network.capacitance[near] += half;
            network.nodes.push_back("n" + std::to_string(near + 1));
            network.capacitance.push_back(half);
            network.branches.push_back({"w" + std::to_string(near), near, resistance * length, 0});
        }
    }
    network.capacitance.back() += wire.load_farad;
    network.reported = {network.size() - 1};
    network.validate();
    return network;
}

Segmentation segment(const RoutingLayer& layer, const Wire& wire, int limit) {
    Segmentation result;
    for (int segments = 1; segments <= limit; ++segments) {
        Network network = ladder(layer, wire, segments);
        Modal modal(network);
        result.delays.push_back(modal.delay(network.size() - 1));
        result.driver_energies.push_back(modal.energy(0));
        result.segments = segments;
        if (segments == 1)
            continue;
        auto settled = [](const std::vector<double>& values) {
            double last = values.back();
            double before = values[values.size() - 2];
            return std::abs(last - before) < segment_tolerance * std::abs(last);
        };
        if (settled(result.delays) && settled(result.driver_energies)) {
            result.segments = segments - 1;
            result.converged = true;
            break;
        }
    }
    return result;
}

}
