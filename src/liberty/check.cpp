#include "liberty/check.hpp"

namespace icorra {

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

}
