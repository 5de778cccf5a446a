#include "wire/energy.hpp"

#include <stdexcept>
#include <string>

namespace icorra::wire {

std::vector<double> resistor_energies(const Network& network, const std::vector<double>& energies) {
    if (energies.size() != network.branches.size())
        throw std::runtime_error("network " + network.name + ": " + std::to_string(energies.size()) +
                                 " energies for " + std::to_string(network.branches.size()) + " branches");
    std::vector<double> result;
    for (const Resistor& resistor : network.resistors())
        result.push_back(resistor.branch < 0 ? 0.0 : resistor.share * energies[resistor.branch]);
    return result;
}

Split split_energy(const Network& network, const std::vector<double>& energies) {
    std::vector<double> each = resistor_energies(network, energies);
    Split split;
    split.driver = each[0];
    for (std::size_t k = 1; k < each.size(); ++k)
        split.wire += each[k];
    split.total = split.driver + split.wire;
    split.balance = 0.5 * network.total_capacitance() * network.amplitude * network.amplitude;
    split.lumped_driver = split.balance;
    return split;
}

}
