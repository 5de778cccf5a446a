#include "liberty/check.hpp"

#include <cmath>
#include <set>

namespace icorra {

namespace {

struct Kinds {
    std::set<std::string> taken, times, measured, left_out;
};

// The library's one normalized_driver_waveform has no name and serves every cell, so no cell
// names a driver waveform. An output's max_transition in the kit is a figure of the kit's own
// corner, which icorra does not measure.
const Kinds cell_kinds{{"cell_footprint"}, {}, {"area", "cell_leakage_power"}, {"driver_waveform_rise", "driver_waveform_fall"}};
const Kinds power_pin_kinds{{"pg_type", "voltage_name", "related_bias_pin", "physical_connection"}, {}, {}, {}};
const Kinds input_kinds{{"direction", "related_power_pin", "related_ground_pin", "clock"},
                        {"max_transition"},
                        {"capacitance", "rise_capacitance", "fall_capacitance"},
                        {}};
const Kinds output_kinds{{"direction", "function", "power_down_function", "related_power_pin", "related_ground_pin"},
                         {},
                         {"max_capacitance"},
                         {"max_transition"}};

void compare(const Group& written, const Units& written_units, const Group& kit, const Units& kit_units,
             const Kinds& kinds, const std::string& where, std::vector<std::string>& problems) {
    for (const auto& [key, value] : kit.simple) {
        if (kinds.left_out.count(key))
            continue;
        const std::string* mine = written.attribute(key);
        if (!kinds.taken.count(key) && !kinds.times.count(key) && !kinds.measured.count(key)) {
            problems.push_back(where + ": the kit's " + key + " is neither taken, measured nor left out");
            continue;
        }
        if (!mine) {
            problems.push_back(where + " has no " + key + "; the kit gives " + value);
            continue;
        }
        if (kinds.taken.count(key) && *mine != value)
            problems.push_back(where + " " + key + " is " + *mine + "; the kit gives " + value);
        if (kinds.times.count(key)) {
            double ours = written.number(key) * written_units.time.seconds_or_si;
            double theirs = kit.number(key) * kit_units.time.seconds_or_si;
            if (std::fabs(ours - theirs) > 1e-6 * std::fabs(theirs))
                problems.push_back(where + " " + key + " is " + *mine + "; the kit gives " + value);
        }
    }
}

}

std::vector<std::string> library_problems(const Group& library) {
    std::vector<std::string> problems;
    for (const Group* cell : library.all("cell"))
        for (const Group* pin : cell->all("pin")) {
            if (pin->text("direction") != "output")
                continue;
            std::string where = cell->name() + " " + pin->name();
            if (!pin->attribute("max_capacitance")) {
                problems.push_back(where + " has no max_capacitance");
                continue;
            }
            double limit = pin->number("max_capacitance");
            std::vector<const Group*> tables;
            for (const char* kind : {"timing", "internal_power"})
                for (const Group* group : pin->all(kind))
                    for (const auto& table : group->groups)
                        tables.push_back(&table);
            if (tables.empty())
                problems.push_back(where + " has no table");
            for (const Group* table : tables) {
                const auto* loads = table->complex_attribute("index_2");
                if (!loads) {
                    problems.push_back(where + " " + table->type + " has no load axis");
                    continue;
                }
                auto values = numbers_of(*loads, where + " " + table->type + " index_2");
                if (values.empty() || values.back() < limit)
                    problems.push_back(where + " " + table->type + " ends at load " +
                                       (values.empty() ? std::string("nothing") : std::to_string(values.back())) +
                                       ", below max_capacitance " + std::to_string(limit));
            }
        }
    return problems;
}

std::vector<std::string> kit_attribute_problems(const Group& written, const Units& written_units, const Group& kit,
                                                const Units& kit_units) {
    std::vector<std::string> problems;
    auto cells = written.all("cell");
    if (cells.empty())
        problems.push_back("the written library holds no cell");
    for (const Group* cell : cells) {
        const Group* theirs = kit.find("cell", cell->name());
        if (!theirs) {
            problems.push_back(cell->name() + " is no cell of the kit's Liberty");
            continue;
        }
        compare(*cell, written_units, *theirs, kit_units, cell_kinds, cell->name(), problems);
        for (const char* kind : {"pg_pin", "pin"})
            for (const Group* pin : theirs->all(kind)) {
                std::string where = cell->name() + " " + kind + " " + pin->name();
                const Group* mine = cell->find(kind, pin->name());
                if (!mine) {
                    problems.push_back(where + " is missing");
                    continue;
                }
                const Kinds& kinds = kind == std::string("pg_pin")             ? power_pin_kinds
                                     : pin->text("direction") == "input" ? input_kinds
                                                                         : output_kinds;
                compare(*mine, written_units, *pin, kit_units, kinds, where, problems);
            }
    }
    return problems;
}

}
