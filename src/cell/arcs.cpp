#include "cell/arcs.hpp"

#include <algorithm>
#include <stdexcept>

namespace icorra {

std::vector<Levels> all_states(const std::vector<std::string>& inputs) {
    std::vector<Levels> states;
    size_t count = size_t{1} << inputs.size();
    for (size_t bits = 0; bits < count; ++bits) {
        Levels levels;
        for (size_t i = 0; i < inputs.size(); ++i)
            levels[inputs[i]] = (bits >> (inputs.size() - 1 - i)) & 1;
        states.push_back(levels);
    }
    return states;
}

static std::vector<std::string> others_of(const std::vector<std::string>& inputs, const std::string& input) {
    if (std::find(inputs.begin(), inputs.end(), input) == inputs.end())
        throw std::runtime_error("no input " + input);
    std::vector<std::string> others;
    for (const auto& name : inputs)
        if (name != input)
            others.push_back(name);
    return others;
}

// the output with the input low and high, the other inputs at their levels
static std::pair<bool, bool> cofactors(const Function& function, Levels levels, const std::string& input) {
    levels[input] = false;
    bool low = function.evaluate(levels);
    levels[input] = true;
    return {low, function.evaluate(levels)};
}

std::vector<TimingArc> timing_arcs(const Function& function, const std::vector<std::string>& inputs,
                                   const std::string& output) {
    for (const auto& name : function.variables())
        if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
            throw std::runtime_error("function of " + output + " names " + name + ", which is no input");
    std::vector<TimingArc> arcs;
    for (const auto& input : inputs) {
        TimingArc negative{output, input, false, {}}, positive{output, input, true, {}};
        for (const auto& levels : all_states(others_of(inputs, input))) {
            auto [low, high] = cofactors(function, levels, input);
            if (low != high)
                (high ? positive : negative).states.push_back(levels);
        }
        for (auto* arc : {&positive, &negative})
            if (!arc->states.empty())
                arcs.push_back(*arc);
    }
    return arcs;
}

std::vector<StillState> still_states(const Function& function, const std::vector<std::string>& inputs,
                                     const std::string& input) {
    std::vector<StillState> found;
    for (const auto& levels : all_states(others_of(inputs, input))) {
        auto [low, high] = cofactors(function, levels, input);
        if (low == high)
            found.push_back({input, levels, low});
    }
    return found;
}

std::string when_of(const Levels& levels, const std::vector<std::string>& order) {
    std::vector<std::string> names = order;
    if (names.empty())
        for (const auto& [name, level] : levels)
            names.push_back(name);
    std::string text;
    for (const auto& name : names) {
        auto found = levels.find(name);
        if (found == levels.end())
            continue;
        text += (text.empty() ? "" : "&") + std::string(found->second ? "" : "!") + name;
    }
    return text;
}

std::string sdf_condition(const Levels& levels, const std::vector<std::string>& order) {
    std::string text;
    for (const auto& name : order) {
        auto found = levels.find(name);
        if (found == levels.end())
            continue;
        text += (text.empty() ? "" : " && ") + name + " == 1'b" + (found->second ? "1" : "0");
    }
    if (text.empty())
        throw std::runtime_error("an SDF condition of no pin");
    return text;
}

std::string when_any(const std::vector<Levels>& states, const std::vector<std::string>& order) {
    if (states.empty())
        throw std::runtime_error("a condition of no state");
    if (states.size() == 1)
        return when_of(states.front(), order);
    std::string text;
    for (const auto& levels : states)
        text += (text.empty() ? "(" : " | (") + when_of(levels, order) + ")";
    return text;
}

}
