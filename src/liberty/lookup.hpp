#pragma once

#include "cell/arcs.hpp"
#include "cell/table.hpp"
#include "liberty/parser.hpp"

#include <string>

namespace icorra {

// A table group's index and values as written, in the library's units.
Table liberty_table(const Group& table, const std::string& where);

// A timing group's when, or nothing for a group without one.
std::string condition_of(const Group& timing);

// The timing group of an output pin from a related pin with the given when; an empty when
// asks for the default group, which has none. Returns nullptr where there is none, and
// throws where there are two.
const Group* timing_group(const Group& pin, const std::string& related, const std::string& when);

// The group that a side state selects: the conditional group whose when the state makes
// true, or the default group where no conditional group names that state.
const Group& timing_group_of_state(const Group& pin, const std::string& related, const Levels& state);

}
