#include "wire/spef_net.hpp"

#include "wire/netlist.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <stdexcept>

namespace icorra::wire {

namespace {

bool drives(const SpefPin& pin) {
    return pin.port ? pin.direction == 'I' : pin.direction == 'O';
}

std::string at_line(int line) {
    return " (line " + std::to_string(line) + ")";
}


}

std::vector<const SpefPin*> spef_loads(const SpefNet& net) {
    std::vector<const SpefPin*> loads;
    for (const SpefPin& pin : net.pins)
        if (!drives(pin))
            loads.push_back(&pin);
    return loads;
}

Coupling grounded_coupling(const SpefNet& net) {
    Coupling coupling;
    for (const SpefCapacitor& capacitor : net.capacitors)
        if (capacitor.coupling()) {
            ++coupling.count;
            coupling.capacitance += capacitor.value;
        }
    return coupling;
}

Parts spef_parts(const SpefNet& net, double driver_ohm, double amplitude, const std::string& source,
                 const std::map<std::string, double>& receivers) {
    std::string where = "net " + net.name + " of " + source;
    auto fail = [&](const std::string& what) { throw std::runtime_error(where + " " + what); };
    if (!(driver_ohm > 0) || !std::isfinite(driver_ohm))
        fail("holds no driver; give its driver resistance");

    // driver and load pins
    const SpefPin* driver = nullptr;
    std::vector<const SpefPin*> loads;
    for (const SpefPin& pin : net.pins) {
        if (!drives(pin)) {
            loads.push_back(&pin);
            continue;
        }
        if (driver)
            fail("has two driver pins, " + driver->name + at_line(driver->line) + " and " + pin.name +
                 at_line(pin.line));
        driver = &pin;
    }
    if (!driver)
        fail("has no driver pin, neither an *I pin of direction O nor a *P port of direction I");
    if (loads.empty())
        fail("has no load pin");

    // nodes on the net
    std::set<std::string> on_net;
    for (const SpefElement& element : net.resistors)
        on_net.insert({element.from, element.to});
    for (const SpefElement& element : net.inductors)
        on_net.insert({element.from, element.to});
    for (const SpefCapacitor& capacitor : net.capacitors)
        if (!capacitor.coupling())
            on_net.insert(capacitor.node);
    for (const SpefPin& pin : net.pins)
        if (!on_net.count(pin.name))
            fail("connects " + pin.name + at_line(pin.line) +
                 ", which is on no resistor, inductor or grounded capacitor of the net");

    // a source node whose name the net does not use
    std::string root = "source";
    while (on_net.count(root))
        root += "_";

    Parts tree;
    tree.nodes.push_back(root);
    tree.driver = "the source";
    tree.amplitude = amplitude;
    std::map<std::string, int> numbers;
    auto number = [&](const std::string& node) {
        auto [found, added] = numbers.emplace(node, static_cast<int>(tree.nodes.size()));
        if (added)
            tree.nodes.push_back(node);
        return found->second;
    };
    tree.parts.push_back({"driver", 'r', 0, number(driver->name), driver_ohm});

    // the wire
    auto refuse = [&](int line, const std::string& element, const std::string& what) {
        throw std::runtime_error(source + ": line " + std::to_string(line) + ": " + element + " of net " + net.name +
                                 " " + what);
    };
    for (const SpefElement& resistor : net.resistors) {
        if (!(resistor.value > 0))
            refuse(resistor.line, "resistor " + resistor.id, "must be positive");
        tree.parts.push_back(
            {"R" + resistor.id, 'r', number(resistor.from), number(resistor.to), resistor.value, resistor.line});
    }
    for (const SpefElement& inductor : net.inductors) {
        if (!(inductor.value > 0))
            refuse(inductor.line, "inductor " + inductor.id, "must be positive");
        tree.parts.push_back(
            {"L" + inductor.id, 'l', number(inductor.from), number(inductor.to), inductor.value, inductor.line});
    }
    for (const SpefCapacitor& capacitor : net.capacitors) {
        if (capacitor.value < 0)
            refuse(capacitor.line, "capacitor " + capacitor.id, "must not be negative");
        std::string node = capacitor.node;
        if (capacitor.coupling()) {
            bool near = on_net.count(capacitor.node) > 0;
            bool far = on_net.count(capacitor.other) > 0;
            if (near && far)
                refuse(capacitor.line, "capacitor " + capacitor.id,
                       "joins " + capacitor.node + " and " + capacitor.other + ", two nodes of the net");
            if (!near && !far)
                refuse(capacitor.line, "coupling capacitor " + capacitor.id, "touches no node of the net");
            node = near ? capacitor.node : capacitor.other;
        }
        tree.parts.push_back({"C" + capacitor.id, 'c', number(node), ground_node, capacitor.value, capacitor.line});
    }

    // the receivers at their pins
    for (const auto& [pin, capacitance] : receivers) {
        auto found = std::find_if(loads.begin(), loads.end(), [&](const SpefPin* load) { return load->name == pin; });
        if (found == loads.end())
            fail("has no load pin " + pin + " for a receiver's capacitance");
        if (!(capacitance > 0) || !std::isfinite(capacitance))
            fail("gives receiver " + pin + " no positive capacitance");
        tree.parts.push_back({"receiver " + pin, 'c', number(pin), ground_node, capacitance, (*found)->line});
    }

    return tree;
}

Network spef_network(const SpefNet& net, double driver_ohm, double amplitude, const std::string& source,
                     const std::map<std::string, double>& receivers) {
    return spef_network(net, spef_parts(net, driver_ohm, amplitude, source, receivers), source);
}

Network spef_network(const SpefNet& net, const Parts& parts, const std::string& source) {
    std::string where = "net " + net.name + " of " + source;
    auto fail = [&](const std::string& what) { throw std::runtime_error(where + " " + what); };
    Network network = build_network(parts, net.name, source + ": net " + net.name);

    // The load pins are reported, a pin without capacitance at the node it hangs from.
    network.reported.clear();
    bool named = false;
    for (const SpefPin* load : spef_loads(net)) {
        auto found = std::find(network.nodes.begin(), network.nodes.end(), load->name);
        bool hangs = std::any_of(network.hanging.begin(), network.hanging.end(),
                                 [&](const Hanging& hung) { return hung.element.node == load->name; });
        if (found == network.nodes.end() && !hangs)
            fail("connects " + load->name + at_line(load->line) +
                 ", which holds no capacitance and folds into a series branch, so it cannot be reported");
        network.reported.push_back(network.locate(load->name));
        network.reported_names.push_back(hangs ? load->name : std::string());
        named = named || hangs;
    }
    if (!named)
        network.reported_names.clear();
    network.validate();
    return network;
}

std::map<std::string, double> receiver_capacitance(const SpefNet& net, char delimiter, const PinCapacitance& capacitance) {
    std::map<std::string, double> receivers;
    for (const SpefPin* load : spef_loads(net)) {
        if (load->port || load->cell.empty())
            continue;
        auto split = load->name.rfind(delimiter);
        if (split == std::string::npos || split + 1 == load->name.size())
            throw std::runtime_error("net " + net.name + ": load pin " + load->name + at_line(load->line) +
                                     " names no pin after " + std::string(1, delimiter));
        receivers[load->name] = capacitance(load->cell, load->name.substr(split + 1));
    }
    return receivers;
}

int loads_without_capacitance(const SpefNet& net) {
    int count = 0;
    for (const SpefPin* load : spef_loads(net))
        count += std::none_of(net.capacitors.begin(), net.capacitors.end(), [&](const SpefCapacitor& capacitor) {
            return capacitor.value > 0 && (capacitor.node == load->name || capacitor.other == load->name);
        });
    return count;
}

Spef network_spef(const Network& network, const std::string& design, const std::string& driver_pin,
                  const std::vector<std::string>& load_pins) {
    network.validate();
    std::string where = "network " + network.name;
    if (load_pins.size() != network.reported.size())
        throw std::runtime_error(where + " reports " + std::to_string(network.reported.size()) + " nodes, where " +
                                 std::to_string(load_pins.size()) + " load pins are named");

    // The driver's resistor stays out of the net, and its pin is the node behind it: node 1, or a
    // node without capacitance inside the driver's branch.
    std::vector<std::vector<Element>> elements;
    for (std::size_t k = 0; k < network.branches.size(); ++k)
        elements.push_back(network.branches[k].elements(network.nodes[k + 1]));
    if (elements[0].front().kind != 'r')
        throw std::runtime_error(where + ": the driver's branch begins with " + elements[0].front().name +
                                 ", where the net must begin behind the driver's resistor");
    bool pin_inside = elements[0].size() > 1;

    // pins, then the other nodes
    std::vector<std::string> names(network.size());
    if (!pin_inside)
        names[1] = driver_pin;
    std::map<std::string, std::string> hanging_pins;
    for (std::size_t i = 0; i < load_pins.size(); ++i) {
        int node = network.reported[i];
        if (i < network.reported_names.size() && !network.reported_names[i].empty()) {
            if (!hanging_pins.emplace(network.reported_names[i], load_pins[i]).second)
                throw std::runtime_error(where + " reports node " + network.reported_names[i] + " twice");
            continue;
        }
        if (node == 1 && !pin_inside)
            throw std::runtime_error(where + " reports node 1, where the driver pin " + driver_pin + " stands");
        if (!names[node].empty())
            throw std::runtime_error(where + " reports node " + network.nodes[node] + " twice");
        names[node] = load_pins[i];
    }

    // the network's own names where they all read NET:NUMBER, as a net read from SPEF has them
    std::string prefix = network.name + ":";
    auto internal = [&](const std::string& name) {
        return name.size() > prefix.size() && name.compare(0, prefix.size(), prefix) == 0 &&
               name.find_first_not_of("0123456789", prefix.size()) == std::string::npos;
    };
    bool own = true;
    for (int node = 1; node < network.size(); ++node)
        own = own && (!names[node].empty() || internal(network.nodes[node]));
    for (std::size_t k = 0; k < elements.size(); ++k)
        for (std::size_t j = k == 0 ? 1 : 0; j + 1 < elements[k].size(); ++j)
            own = own && internal(elements[k][j].node);
    for (const Hanging& hung : network.hanging)
        own = own && (hanging_pins.count(hung.element.node) || internal(hung.element.node));
    for (int node = 1; node < network.size(); ++node)
        if (names[node].empty())
            names[node] = own ? network.nodes[node] : prefix + std::to_string(node);
    std::set<std::string> used(names.begin() + 1, names.end());
    if (pin_inside)
        used.insert(driver_pin);
    for (const auto& [node, pin_name] : hanging_pins)
        used.insert(pin_name);
    if (used.size() != names.size() - 1 + pin_inside + hanging_pins.size())
        throw std::runtime_error(where + ": its pins and nodes need distinct names, such as u1:Y and u2:A");
    int spare = network.size();
    auto inner_node = [&](const std::string& node) {
        if (own)
            return node;
        while (used.count(prefix + std::to_string(spare)))
            ++spare;
        used.insert(prefix + std::to_string(spare));
        return prefix + std::to_string(spare);
    };

    // a hanging node is written as its pin, by its own name, or by a new one, once
    std::map<std::string, std::string> hanging_names = hanging_pins;
    auto hanging_node = [&](const std::string& node) {
        auto found = hanging_names.find(node);
        if (found == hanging_names.end())
            found = hanging_names.emplace(node, inner_node(node)).first;
        return found->second;
    };

    SpefNet net;
    net.name = network.name;
    auto pin = [&](const std::string& name, bool driving) {
        SpefPin written;
        written.name = name;
        written.port = name.find(':') == std::string::npos;
        written.direction = driving == written.port ? 'I' : 'O';
        net.pins.push_back(written);
    };
    pin(driver_pin, true);
    for (const std::string& load : load_pins)
        pin(load, false);

    for (int node = 1; node < network.size(); ++node) {
        net.capacitors.push_back({std::to_string(node), names[node], "", network.capacitance[node], 0});
        net.total_capacitance += network.capacitance[node];
    }

    // every element behind the driver's resistor, each between its own nodes
    for (std::size_t k = 0; k < elements.size(); ++k) {
        std::string near = k == 0 ? driver_pin : names[network.branches[k].parent];
        for (std::size_t j = k == 0 ? 1 : 0; j < elements[k].size(); ++j) {
            const Element& element = elements[k][j];
            std::string far = j + 1 < elements[k].size() ? inner_node(element.node) : names[k + 1];
            auto& list = element.kind == 'r' ? net.resistors : net.inductors;
            list.push_back({std::to_string(list.size() + 1), near, far, element.value, 0});
            near = far;
        }
    }
    for (const Hanging& hung : network.hanging) {
        std::string near = hung.near == network.nodes[hung.node] ? names[hung.node] : hanging_node(hung.near);
        auto& list = hung.element.kind == 'r' ? net.resistors : net.inductors;
        list.push_back({std::to_string(list.size() + 1), near, hanging_node(hung.element.node), hung.element.value, 0});
    }

    Spef spef;
    spef.design = design;
    for (const SpefPin& written : net.pins)
        if (written.port)
            spef.ports.push_back(written);
    spef.nets.push_back(net);
    return spef;
}

}
