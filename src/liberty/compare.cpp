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
                const Group* other_timing = twin_group(*other_pin, *timing);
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
                    for (const auto& point : shared_points(mine, theirs)) {
                        Shift shift{cell->name(), pin->name(), timing->text("related_pin"),
                                    timing->text("timing_sense"), condition_of(*timing), table.type, point.row,
                                    point.column, mine.at(point.row, point.column) * first_unit,
                                    theirs.at(point.other_row, point.other_column) * second_unit, false};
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
