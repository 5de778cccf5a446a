#pragma once

#include "cell/function.hpp"
#include "kit/header.hpp"
#include "format/liberty.hpp"

#include <string>
#include <vector>

namespace icorra {

struct PinView {
    std::string name;
    std::string function;
    std::string related_power, related_ground;
    std::string power_down_function, clock;
    // seconds, or 0 where the kit gives none
    double max_transition = 0;
};

struct PowerPinView {
    std::string name, pg_type, voltage_name, related_bias_pin, physical_connection;
};

struct Grid {
    std::vector<double> slews, loads;
};

struct CellView {
    std::string name;
    std::string footprint;
    double area = 0;
    std::vector<PinView> inputs, outputs;
    std::vector<PowerPinView> power_pins;
    std::vector<std::string> input_names() const;
    const PinView& output(const std::string& name) const;
};

// Pins, directions, functions, power pins, footprint and the inputs' clock and max_transition
// of a kit cell; no table value is taken.
CellView read_cell_view(const Group& kit_library, const Units& kit_units, const std::string& cell, double area);

// The kit's index of the timing tables of one arc, in seconds and farads.
Grid kit_grid(const Group& kit_library, const Units& kit_units, const std::string& cell, const std::string& output,
              const std::string& related);

const Group& kit_cell(const Group& kit_library, const std::string& cell);

}
