#pragma once

#include "cell/function.hpp"

#include <string>
#include <vector>

namespace icorra {

struct TimingArc {
    std::string output;
    std::string related;
    bool positive = false;
    std::vector<Levels> states;
};

struct StillState {
    std::string input;
    Levels levels;
    bool output = false;
};

std::vector<Levels> all_states(const std::vector<std::string>& inputs);

// One arc for each related pin and sense; its states are the assignments of the other
// inputs under which the output follows the related pin with that sense.
std::vector<TimingArc> timing_arcs(const Function& function, const std::vector<std::string>& inputs,
                                   const std::string& output);

std::vector<StillState> still_states(const Function& function, const std::vector<std::string>& inputs,
                                     const std::string& input);

// A state as a Liberty condition, its pins in the given order, or in name order when none is given.
std::string when_of(const Levels& levels, const std::vector<std::string>& order);

// A state as an SDF condition, such as A0 == 1'b0 && S == 1'b1, for sdf_cond.
std::string sdf_condition(const Levels& levels, const std::vector<std::string>& order);

// Any of several states, as one condition.
std::string when_any(const std::vector<Levels>& states, const std::vector<std::string>& order);

}
