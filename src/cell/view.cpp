#include "cell/view.hpp"

#include <stdexcept>

namespace icorra {

std::vector<std::string> CellView::input_names() const {
    std::vector<std::string> names;
    for (const auto& pin : inputs)
        names.push_back(pin.name);
    return names;
}

const PinView& CellView::output(const std::string& wanted) const {
    for (const auto& pin : outputs)
        if (pin.name == wanted)
            return pin;
    throw std::runtime_error(name + " has no output " + wanted);
}

const Group& kit_cell(const Group& kit_library, const std::string& cell) {
    const Group* group = kit_library.find("cell", cell);
    if (!group)
        throw std::runtime_error("no cell " + cell + " in the kit's Liberty " + kit_library.name());
    return *group;
}

CellView read_cell_view(const Group& kit_library, const Units& kit_units, const std::string& cell, double area) {
    const Group& group = kit_cell(kit_library, cell);
    CellView view;
    view.name = cell;
    view.area = area;
    if (const auto* footprint = group.attribute("cell_footprint"))
        view.footprint = *footprint;
    for (const Group* pin : group.all("pg_pin")) {
        PowerPinView power{pin->name(), pin->text("pg_type"), pin->text("voltage_name"), "", ""};
        if (const auto* bias = pin->attribute("related_bias_pin"))
            power.related_bias_pin = *bias;
        if (const auto* connection = pin->attribute("physical_connection"))
            power.physical_connection = *connection;
        view.power_pins.push_back(power);
    }
    for (const Group* pin : group.all("pin")) {
        PinView item{pin->name(), "", "", "", "", "", 0};
        if (const auto* power = pin->attribute("related_power_pin"))
            item.related_power = *power;
        if (const auto* ground = pin->attribute("related_ground_pin"))
            item.related_ground = *ground;
        std::string direction = pin->text("direction");
        if (direction == "input") {
            if (const auto* clock = pin->attribute("clock"))
                item.clock = *clock;
            if (pin->attribute("max_transition"))
                item.max_transition = pin->number("max_transition") * kit_units.time.seconds_or_si;
            view.inputs.push_back(item);
        } else if (direction == "output") {
            item.function = pin->text("function");
            Function::parse(item.function);
            if (const auto* off = pin->attribute("power_down_function"))
                item.power_down_function = *off;
            view.outputs.push_back(item);
        } else {
            throw std::runtime_error(cell + " pin " + item.name + " is " + direction + ", which icorra does not characterise");
        }
    }
    if (view.inputs.empty() || view.outputs.empty())
        throw std::runtime_error(cell + " has no input or no output pin in the kit's Liberty");
    return view;
}

Grid kit_grid(const Group& kit_library, const Units& kit_units, const std::string& cell, const std::string& output,
              const std::string& related) {
    const Group& group = kit_cell(kit_library, cell);
    const Group* pin = group.find("pin", output);
    if (!pin)
        throw std::runtime_error(cell + " has no pin " + output + " in the kit's Liberty");
    for (const Group* timing : pin->all("timing")) {
        if (timing->text("related_pin") != related)
            continue;
        for (const char* kind : {"cell_rise", "cell_fall"}) {
            auto tables = timing->all(kind);
            if (tables.empty())
                continue;
            const auto* first = tables.front()->complex_attribute("index_1");
            const auto* second = tables.front()->complex_attribute("index_2");
            if (!first || !second)
                throw std::runtime_error(cell + " " + related + "-" + output + " " + kind + " has no index in the kit");
            Grid grid;
            for (double slew : numbers_of(*first, cell + " index_1"))
                grid.slews.push_back(slew * kit_units.time.seconds_or_si);
            for (double load : numbers_of(*second, cell + " index_2"))
                grid.loads.push_back(load * kit_units.capacitance);
            return grid;
        }
    }
    throw std::runtime_error(cell + " has no kit timing table from " + related + " to " + output);
}

}
