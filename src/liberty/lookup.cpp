#include "liberty/lookup.hpp"

#include "cell/function.hpp"

#include <cmath>
#include <stdexcept>

namespace icorra {

Table liberty_table(const Group& table, const std::string& where) {
    const auto* first = table.complex_attribute("index_1");
    const auto* second = table.complex_attribute("index_2");
    const auto* values = table.complex_attribute("values");
    if (!first || !second || !values)
        throw std::runtime_error(where + " lacks an index or its values");
    Table found(numbers_of(*first, where), numbers_of(*second, where));
    found.values = numbers_of(*values, where);
    if (found.values.size() != found.index_1.size() * found.index_2.size())
        throw std::runtime_error(where + ": the values do not fill the index");
    return found;
}

Table scaled(Table table, double first, double second, double values) {
    for (double& value : table.index_1)
        value *= first;
    for (double& value : table.index_2)
        value *= second;
    for (double& value : table.values)
        value *= values;
    return table;
}

std::vector<SharedPoint> shared_points(const Table& first, const Table& second) {
    // indexes read from text in other units differ in the last digits
    auto position = [](const std::vector<double>& axis, double value) {
        for (size_t k = 0; k < axis.size(); ++k)
            if (std::fabs(axis[k] - value) <= 1e-9 * std::fabs(value))
                return k;
        return axis.size();
    };
    std::vector<SharedPoint> points;
    for (size_t i = 0; i < first.index_1.size(); ++i)
        for (size_t j = 0; j < first.index_2.size(); ++j) {
            size_t row = position(second.index_1, first.index_1[i]);
            size_t column = position(second.index_2, first.index_2[j]);
            if (row < second.index_1.size() && column < second.index_2.size())
                points.push_back({i, j, row, column});
        }
    return points;
}

std::string condition_of(const Group& timing) {
    const std::string* when = timing.attribute("when");
    return when ? *when : "";
}

const Group* timing_group(const Group& pin, const std::string& related, const std::string& when) {
    const Group* found = nullptr;
    for (const Group* timing : pin.all("timing")) {
        if (timing->text("related_pin") != related || condition_of(*timing) != when)
            continue;
        if (found)
            throw std::runtime_error("pin " + pin.name() + " has two timing groups from " + related +
                                     (when.empty() ? " without when" : " when " + when));
        found = timing;
    }
    return found;
}

const Group* twin_group(const Group& pin, const Group& timing) {
    for (const Group* other : pin.all("timing"))
        if (other->text("related_pin") == timing.text("related_pin") &&
            other->text("timing_sense") == timing.text("timing_sense") && condition_of(*other) == condition_of(timing))
            return other;
    return nullptr;
}

const Group& timing_group_of_state(const Group& pin, const std::string& related, const Levels& state) {
    const Group* chosen = nullptr;
    for (const Group* timing : pin.all("timing")) {
        const std::string* condition = timing->attribute("when");
        if (timing->text("related_pin") != related || !condition)
            continue;
        if (!Function::parse(*condition).evaluate(state))
            continue;
        if (chosen)
            throw std::runtime_error("pin " + pin.name() + ": two conditional groups from " + related +
                                     " hold one side state");
        chosen = timing;
    }
    if (chosen)
        return *chosen;
    if (const Group* fallback = timing_group(pin, related, ""))
        return *fallback;
    throw std::runtime_error("pin " + pin.name() + " has no timing group from " + related + " for its side state");
}

}
