#pragma once

#include "format/techlef.hpp"
#include "kit/kit.hpp"
#include "wire/network.hpp"

#include <functional>
#include <string>
#include <vector>

namespace icorra::wire {

inline Network single_rc(double resistance, double capacitance) {
    Network network;
    network.name = "single_rc";
    network.amplitude = 1.8;
    network.nodes = {"source", "out"};
    network.capacitance = {0, capacitance};
    network.branches = {{"driver", 0, resistance, 0}};
    network.reported = {1};
    return network;
}

// node k + 1 hangs from parents[k] through branch rK+1, at 1.8 V
inline Network numbered_tree(const std::string& name, const std::vector<int>& parents,
                             const std::function<double(int)>& capacitance, const std::function<double(int)>& resistance,
                             const std::vector<int>& reported) {
    Network network;
    network.name = name;
    network.amplitude = 1.8;
    network.nodes = {"source"};
    network.capacitance = {0};
    for (int k = 0; k < static_cast<int>(parents.size()); ++k) {
        network.nodes.push_back("n" + std::to_string(k + 1));
        network.capacitance.push_back(capacitance(k));
        network.branches.push_back({"r" + std::to_string(k + 1), parents[k], resistance(k), 0});
    }
    network.reported = reported;
    return network;
}

inline const RoutingLayer& kit_layer(const std::string& name) {
    static const auto layers = read_technology_lef(technology_lef(Kit::open().cells(), "typ", "typ"));
    return layers.at(name);
}

}
