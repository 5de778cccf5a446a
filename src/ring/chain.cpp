#include "ring/chain.hpp"

#include "cell/arcs.hpp"
#include "liberty/lookup.hpp"

#include <algorithm>
#include <limits>
#include <stdexcept>

namespace icorra {

namespace {

enum class Truth { low, high, unknown };

// A condition over every level of the free inputs it names. For the products of pins that
// the written conditions are, this is the value that OpenSTA's constant propagation gives.
Truth truth_of(const Function& condition, const Levels& tied) {
    std::vector<std::string> free;
    for (const auto& name : condition.variables())
        if (!tied.count(name))
            free.push_back(name);
    bool low = false, high = false;
    for (Levels levels : all_states(free)) {
        levels.insert(tied.begin(), tied.end());
        (condition.evaluate(levels) ? high : low) = true;
    }
    return low && high ? Truth::unknown : high ? Truth::high : Truth::low;
}

std::vector<std::string> inputs_of(const Group& cell) {
    std::vector<std::string> names;
    for (const Group* pin : cell.all("pin"))
        if (const std::string* direction = pin->attribute("direction"); direction && *direction == "input")
            names.push_back(pin->name());
    return names;
}

struct Enabled {
    std::vector<const Group*> groups;
    bool positive = false;
};

// The timing groups of a stage that OpenSTA leaves enabled: a conditional group unless its when
// is low, and the default group unless some conditional group's when is high.
Enabled enabled_groups(const Group& library, const ChainStage& stage, const std::string& where) {
    const Group* cell = library.find("cell", stage.cell);
    if (!cell)
        throw std::runtime_error(where + ": the library has no cell " + stage.cell);
    const Group* pin = cell->find("pin", stage.output);
    if (!pin)
        throw std::runtime_error(where + ": " + stage.cell + " has no pin " + stage.output);

    // the tied inputs must leave the output following the switching input
    auto inputs = inputs_of(*cell);
    for (const auto& [name, level] : stage.side)
        if (name == stage.input || std::find(inputs.begin(), inputs.end(), name) == inputs.end())
            throw std::runtime_error(where + ": " + name + " is no side input of " + stage.cell);
    bool sensitised = false;
    std::string also;
    for (const auto& arc : timing_arcs(Function::parse(pin->text("function")), inputs, stage.output)) {
        if (stage.side.count(arc.related))
            continue;
        bool open = std::any_of(arc.states.begin(), arc.states.end(), [&](const Levels& state) {
            return std::all_of(stage.side.begin(), stage.side.end(),
                               [&](const auto& tied) { return state.at(tied.first) == tied.second; });
        });
        if (open && arc.related == stage.input)
            sensitised = true;
        else if (open)
            also = arc.related;
    }
    if (!sensitised)
        throw std::runtime_error(where + ": the tied inputs of " + stage.cell + " hold " + stage.output +
                                 " still while " + stage.input + " switches");
    if (!also.empty())
        throw std::runtime_error(where + ": the free input " + also + " of " + stage.cell + " also drives " +
                                 stage.output + ", whose slew would then take in its arcs");

    std::vector<const Group*> all;
    bool chosen = false;
    for (const Group* timing : pin->all("timing")) {
        if (timing->text("related_pin") != stage.input)
            continue;
        all.push_back(timing);
        if (const std::string* when = timing->attribute("when"))
            chosen |= truth_of(Function::parse(*when), stage.side) == Truth::high;
    }
    if (all.empty())
        throw std::runtime_error(where + ": " + stage.cell + " has no timing group from " + stage.input + " to " +
                                 stage.output);

    Enabled enabled;
    for (const Group* timing : all) {
        const std::string* when = timing->attribute("when");
        if (when ? truth_of(Function::parse(*when), stage.side) != Truth::low : !chosen)
            enabled.groups.push_back(timing);
    }

    if (enabled.groups.empty())
        throw std::runtime_error(where + ": no timing group of " + stage.cell + " from " + stage.input +
                                 " holds the tied inputs");
    std::string sense = enabled.groups.front()->text("timing_sense");
    for (const Group* timing : enabled.groups)
        if (timing->text("timing_sense") != sense || (sense != "positive_unate" && sense != "negative_unate"))
            throw std::runtime_error(where + ": " + stage.cell + " is not unate from " + stage.input + " to " +
                                     stage.output + " with its tied inputs");
    enabled.positive = sense == "positive_unate";
    return enabled;
}

// the pin's capacitance for the net's edge
double capacitance_of(const Group& library, const ChainStage& stage, bool rise, const std::string& where) {
    const Group* cell = library.find("cell", stage.cell);
    const Group* pin = cell ? cell->find("pin", stage.input) : nullptr;
    if (!pin)
        throw std::runtime_error(where + ": the library has no pin " + stage.input + " of " + stage.cell);
    const char* key = rise ? "rise_capacitance" : "fall_capacitance";
    return pin->number(pin->attribute(key) ? key : "capacitance");
}

const Group& table_of(const Group& timing, const std::string& kind, const std::string& where) {
    auto tables = timing.all(kind);
    if (tables.size() != 1)
        throw std::runtime_error(where + ": the timing group at line " + std::to_string(timing.line) + " has " +
                                 std::to_string(tables.size()) + " " + kind + " tables");
    return *tables.front();
}

}

std::vector<StageEdge> time_chain(const Group& library, const Header& header, const std::vector<ChainStage>& stages,
                                  bool rise, double input_slew, double load) {
    // the tables' slews are taken as they stand
    if (header.slew_derate != 1)
        throw std::runtime_error(header.source.string() + ": slew_derate_from_library is not 1");
    double time = header.units.time.seconds_or_si, capacitance = header.units.capacitance;

    std::vector<StageEdge> edges;
    double arrival = 0, slew = input_slew;
    for (size_t k = 0; k < stages.size(); ++k) {
        const ChainStage& stage = stages[k];
        std::string where = "stage " + std::to_string(k + 1) + " (" + stage.cell + " " + stage.input + " to " +
                            stage.output + ")";
        Enabled enabled = enabled_groups(library, stage, where);
        bool output_rise = enabled.positive == rise;
        double stage_load =
            k + 1 < stages.size() ? capacitance_of(library, stages[k + 1], output_rise, where) : load / capacitance;

        // the greatest delay and the greatest slew, each over every enabled group
        double delay = -std::numeric_limits<double>::infinity(), transition = delay;
        for (const Group* timing : enabled.groups) {
            std::string condition = condition_of(*timing);
            std::string table = where + " when " + (condition.empty() ? "none" : condition);
            auto value = [&](const std::string& kind) {
                Table found = liberty_table(table_of(*timing, kind, table), table + " " + kind);
                try {
                    return found.interpolate(slew / time, stage_load) * time;
                } catch (const std::exception& error) {
                    throw std::runtime_error(table + " " + kind + ": " + error.what());
                }
            };
            delay = std::max(delay, value(output_rise ? "cell_rise" : "cell_fall"));
            transition = std::max(transition, value(output_rise ? "rise_transition" : "fall_transition"));
        }
        arrival += delay;
        slew = transition;
        edges.push_back({output_rise, arrival, slew});
        rise = output_rise;
    }
    return edges;
}

}
