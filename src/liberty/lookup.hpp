#pragma once

#include "cell/arcs.hpp"
#include "cell/table.hpp"
#include "format/liberty.hpp"

#include <string>
#include <vector>

namespace icorra {

// A table group's index and values as written, in the library's units.
Table liberty_table(const Group& table, const std::string& where);

// The table with its index_1, index_2 and values each multiplied by a scale, such as a unit in SI.
Table scaled(Table table, double first, double second, double values);

// A grid point that two tables share, as row and column of each.
struct SharedPoint {
    size_t row = 0, column = 0, other_row = 0, other_column = 0;
};

// The grid points of the first table that the second holds too, with indexes in like units.
std::vector<SharedPoint> shared_points(const Table& first, const Table& second);

// A timing group's when, or nothing for a group without one.
std::string condition_of(const Group& timing);

// The timing group of an output pin from a related pin with the given when; an empty when
// asks for the default group, which has none. Returns nullptr where there is none, and
// throws where there are two.
const Group* timing_group(const Group& pin, const std::string& related, const std::string& when);

// The timing group of a pin with the related pin, sense and when of a group of another library.
const Group* twin_group(const Group& pin, const Group& timing);

// The group that a side state selects: the conditional group whose when the state makes
// true, or the default group where no conditional group names that state.
const Group& timing_group_of_state(const Group& pin, const std::string& related, const Levels& state);

}
