#include "liberty/driver.hpp"

#include "format/liberty.hpp"
#include "kit/header.hpp"
#include "liberty/lookup.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace icorra {

namespace {

std::string table_type(const std::string& edge) {
    if (edge == "rise" || edge == "fall")
        return "cell_" + edge;
    return "edge \"" + edge + "\"";
}

std::string output_of(const Group& cell) {
    std::vector<std::string> outputs;
    for (const Group* pin : cell.all("pin"))
        if (pin->attribute("direction") && pin->text("direction") == "output")
            outputs.push_back(pin->name());
    if (outputs.empty())
        throw std::runtime_error("the cell has no output pin");
    if (outputs.size() > 1)
        throw std::runtime_error("the cell has outputs " + outputs[0] + " and " + outputs[1] + ", and none is named");
    return outputs.front();
}

void require_slew_by_load(const Group& library, const Group& table) {
    const Group* layout = library.find("lu_table_template", table.name());
    if (!layout)
        throw std::runtime_error("no lu_table_template " + table.name());
    if (!layout->attribute("variable_1") || !layout->attribute("variable_2") ||
        layout->text("variable_1") != "input_net_transition" ||
        layout->text("variable_2") != "total_output_net_capacitance")
        throw std::runtime_error("template " + table.name() + " is not indexed by input slew, then load");
}

void require_rising(const std::vector<double>& axis, const char* name) {
    if (axis.size() < 2)
        throw std::runtime_error(std::string(name) + " holds fewer than two points");
    for (size_t k = 1; k < axis.size(); ++k)
        if (!(axis[k] > axis[k - 1]))
            throw std::runtime_error(std::string(name) + " does not rise");
}

std::string picoseconds(double seconds) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g ps", seconds * 1e12);
    return text;
}

// delay at each load, linear in slew between the rows that hold it
std::vector<double> delays_at(const Table& table, double slew) {
    const auto& slews = table.index_1;
    // a slew given in other units than the file's differs from a grid row in the last digits
    double low = slews.front() * (1 - 1e-9), high = slews.back() * (1 + 1e-9);
    if (!(slew >= low && slew <= high))
        throw std::runtime_error("slew " + picoseconds(slew) + " lies outside index_1, " +
                                 picoseconds(slews.front()) + " to " + picoseconds(slews.back()));
    size_t row = 0;
    while (row + 2 < slews.size() && slew > slews[row + 1])
        ++row;
    double share = std::clamp((slew - slews[row]) / (slews[row + 1] - slews[row]), 0.0, 1.0);
    std::vector<double> delays;
    for (size_t column = 0; column < table.index_2.size(); ++column)
        delays.push_back((1 - share) * table.at(row, column) + share * table.at(row + 1, column));
    return delays;
}

double least_squares_slope(const std::vector<double>& loads, const std::vector<double>& delays) {
    double mean_load = 0, mean_delay = 0;
    for (size_t k = 0; k < loads.size(); ++k) {
        mean_load += loads[k] / loads.size();
        mean_delay += delays[k] / loads.size();
    }
    double covariance = 0, spread = 0;
    for (size_t k = 0; k < loads.size(); ++k) {
        covariance += (loads[k] - mean_load) * (delays[k] - mean_delay);
        spread += (loads[k] - mean_load) * (loads[k] - mean_load);
    }
    return covariance / spread;
}

DriverFit fit(const fs::path& liberty, const DriverArc& arc, std::string& pin) {
    if (arc.edge != "rise" && arc.edge != "fall")
        throw std::runtime_error("the edge must be rise or fall");
    if (!fs::exists(liberty))
        throw std::runtime_error("no such file");
    Group library = read_liberty(liberty);
    Units units = read_header(library, library.name()).units;

    const Group* cell = library.find("cell", arc.cell);
    if (!cell)
        throw std::runtime_error("no such cell");
    if (!cell->find("pin", arc.related))
        throw std::runtime_error("the cell has no pin " + arc.related);
    if (pin.empty())
        pin = output_of(*cell);
    const Group* output = cell->find("pin", pin);
    if (!output)
        throw std::runtime_error("the cell has no pin " + pin);
    const Group* timing = timing_group(*output, arc.related, "");
    if (!timing)
        throw std::runtime_error("no timing group without when from " + arc.related);
    std::string type = table_type(arc.edge);
    auto found = timing->all(type);
    if (found.size() != 1)
        throw std::runtime_error("the timing group holds " + std::to_string(found.size()) + " " + type + " tables");

    // table in seconds and farads
    require_slew_by_load(library, *found.front());
    Table table = liberty_table(*found.front(), type);
    require_rising(table.index_1, "index_1");
    require_rising(table.index_2, "index_2");
    table = scaled(table, units.time.seconds_or_si, units.capacitance, units.time.seconds_or_si);

    std::vector<double> delays = delays_at(table, arc.slew_seconds);
    double slope = least_squares_slope(table.index_2, delays);
    if (!(slope > 0))
        throw std::runtime_error("the delay does not grow with load at " + picoseconds(arc.slew_seconds));

    DriverFit result;
    result.ohm = slope / std::log(2.0);
    char text[64];
    std::snprintf(text, sizeof text, ", slope %.4g kohm·ln 2 over %zu loads of ", result.ohm / 1e3,
                  table.index_2.size());
    result.source = arc.cell + " " + arc.related + " to " + pin + " " + type + " at " + picoseconds(arc.slew_seconds) +
                    text + liberty.string();
    return result;
}

}

DriverFit driver_resistance(const fs::path& liberty, const DriverArc& arc) {
    std::string pin = arc.pin;
    try {
        return fit(liberty, arc, pin);
    } catch (const std::exception& error) {
        throw std::runtime_error(liberty.string() + ": " + arc.cell + " " + arc.related + " to " +
                                 (pin.empty() ? "its output" : pin) + " " + table_type(arc.edge) + ": " + error.what());
    }
}

}
