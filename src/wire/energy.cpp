#include "wire/energy.hpp"

#include <stdexcept>
#include <string>

namespace icorra::wire {

Split split_energy(const Network& network, const std::vector<double>& energies) {
    if (energies.size() != network.branches.size())
        throw std::runtime_error("network " + network.name + ": " + std::to_string(energies.size()) +
                                 " energies for " + std::to_string(network.branches.size()) + " branches");
    Split split;
    split.driver = energies[0];
    for (std::size_t k = 1; k < energies.size(); ++k)
        split.wire += energies[k];
    split.total = split.driver + split.wire;
    split.balance = 0.5 * network.total_capacitance() * network.amplitude * network.amplitude;
    split.lumped_driver = split.balance;
    return split;
}

}
