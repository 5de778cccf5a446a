#pragma once

#include "cell/measure.hpp"
#include "format/liberty.hpp"

#include <string>
#include <vector>

namespace icorra {

struct HeldLeakage {
    std::string cell, when;
    double written = 0, held = 0;
};

struct DirectCapacitance {
    std::string cell, pin;
    double max_capacitance = 0, limit = 0, slew = 0;
    // the largest output transition at max_capacitance, divided by the derate, and where it was
    double worst = 0;
    std::string worst_case;
};

struct VerifyBounds {
    double leakage_share = 0.05;
    double under_limit = 0.02;
    double over_limit = 0.005;
};

// The one whole input state that a leakage_power when names.
Levels state_of(const std::string& when, const std::vector<std::string>& inputs);

// Each leakage_power of a written cell against a transient held for 100 ns in the state it names.
std::vector<HeldLeakage> held_leakage(const Bench& bench, const Group& cell, const Header& written, Pool& pool,
                                      Usage& usage);

// Every arc and side state of an output driving its written max_capacitance at the smallest slew.
DirectCapacitance direct_capacitance(const Bench& bench, const Group& cell, const Header& written,
                                     const std::string& output, Pool& pool, Usage& usage);

// What is wrong with a figure, or nothing where it agrees.
std::string leakage_miss(const HeldLeakage& check, const VerifyBounds& bounds);
std::string capacitance_miss(const DirectCapacitance& check, const VerifyBounds& bounds);

// The worst of the transitions met so far and this one; the first of equals stays.
void keep_worst(DirectCapacitance& check, double transition, const std::string& where);

}
