#include "liberty/compare.hpp"

#include "kit/header.hpp"
#include "liberty/lookup.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace icorra {

static double time_unit(const Group& library) {
    return parse_unit(library.text("time_unit"), "time").seconds_or_si;
}

static const Group* twin(const Group& pin, const Group& timing) {
    for (const Group* other : pin.all("timing"))
        if (other->text("related_pin") == timing.text("related_pin") &&
            other->text("timing_sense") == timing.text("timing_sense") && condition_of(*other) == condition_of(timing))
            return other;
    return nullptr;
}

std::vector<Shift> table_shifts(const Group& before, const Group& after, double share, double floor,
                                const std::string& only) {
    double first_unit = time_unit(before), second_unit = time_unit(after);
    std::vector<Shift> shifts;
    for (const Group* cell : before.all("cell")) {
        if (!only.empty() && cell->name() != only)
            continue;
        const Group* other_cell = after.find("cell", cell->name());
        if (!other_cell)
            throw std::runtime_error("the second library lacks " + cell->name());
        for (const Group* pin : cell->all("pin")) {
            const Group* other_pin = other_cell->find("pin", pin->name());
            if (!other_pin)
                throw std::runtime_error(cell->name() + ": the second library lacks pin " + pin->name());
            for (const Group* timing : pin->all("timing")) {
                const Group* other_timing = twin(*other_pin, *timing);
                if (!other_timing)
                    throw std::runtime_error(cell->name() + " " + pin->name() + ": the second library lacks the arc from " +
                                             timing->text("related_pin") +
                                             (condition_of(*timing).empty() ? "" : " when " + condition_of(*timing)));
                for (const auto& table : timing->groups) {
                    auto found = other_timing->all(table.type);
                    if (found.size() != 1)
                        throw std::runtime_error(cell->name() + ": the second library has no single " + table.type);
                    std::string where = cell->name() + " " + table.type;
                    Table mine = liberty_table(table, where), theirs = liberty_table(*found.front(), where);
                    // points of both grids, since refinement may add rows to one only
                    for (size_t i = 0; i < mine.index_1.size(); ++i)
                        for (size_t j = 0; j < mine.index_2.size(); ++j) {
                            auto row = std::find(theirs.index_1.begin(), theirs.index_1.end(), mine.index_1[i]);
                            auto column = std::find(theirs.index_2.begin(), theirs.index_2.end(), mine.index_2[j]);
                            if (row == theirs.index_1.end() || column == theirs.index_2.end())
                                continue;
                            Shift shift{cell->name(), pin->name(), timing->text("related_pin"),
                                        timing->text("timing_sense"), condition_of(*timing), table.type, i, j,
                                        mine.at(i, j) * first_unit,
                                        theirs.at(row - theirs.index_1.begin(), column - theirs.index_2.begin()) * second_unit,
                                        false};
                            shift.past = std::fabs(shift.after - shift.before) > std::max(share * std::fabs(shift.before), floor);
                            shifts.push_back(shift);
                        }
                }
            }
        }
    }
    if (shifts.empty())
        throw std::runtime_error("the two libraries share no table entry" + (only.empty() ? "" : " of " + only));
    return shifts;
}

}
