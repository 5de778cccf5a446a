#pragma once

#include "wire/network.hpp"

#include <vector>

namespace icorra::wire {

// A net's energy for one step of its source, in joules. The lumped-capacitance estimate puts all of
// ½·C·VDD² in the driver and none in the wire.
struct Split {
    double driver = 0;
    double wire = 0;
    double total = 0;
    double balance = 0;
    double lumped_driver = 0;

    double wire_fraction() const { return wire / total; }
    // 100·(Σ energies − ½·ΣC·VDD²) / (½·ΣC·VDD²)
    double balance_error_pct() const { return 100 * (total - balance) / balance; }
    // 100·(lumped − driver) / driver
    double lumped_error_pct() const { return 100 * (lumped_driver - driver) / driver; }
};

// each resistor's part of its branch's energy, in the order of Network::resistors
std::vector<double> resistor_energies(const Network& network, const std::vector<double>& energies);

// The first resistor of the first branch is the driver's and every other is the wire's, so a
// driver pin without capacitance never moves the first wire resistor into the driver.
Split split_energy(const Network& network, const std::vector<double>& energies);

}
