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

// the first branch is the driver's, every other is the wire's
Split split_energy(const Network& network, const std::vector<double>& energies);

}
