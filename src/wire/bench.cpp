#include "wire/bench.hpp"

#include "spice/deck.hpp"
#include "spice/pool.hpp"
#include "format/spef.hpp"
#include "wire/cell_share.hpp"
#include "wire/delay.hpp"
#include "wire/energy.hpp"
#include "wire/netlist.hpp"
#include "wire/spef_net.hpp"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <limits>
#include <regex>
#include <set>
#include <utility>
#include <sstream>
#include <stdexcept>

namespace icorra::wire {

namespace {

constexpr double delay_floor = 40e-12;
constexpr double energy_floor = 0.4e-12;

double positive(const toml::table& net, const std::string& key, const std::string& where, bool optional = false) {
    auto value = net[key].value<double>();
    if (!value) {
        if (optional && !net.contains(key))
            return 0;
        throw std::runtime_error(where + " has no number " + key);
    }
    if (!(*value > 0) || !std::isfinite(*value))
        throw std::runtime_error(where + ": " + key + " must be positive");
    return *value;
}

}

std::vector<Wire> read_wire_cases(const fs::path& file, double amplitude) {
    toml::table root;
    try {
        root = toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw std::runtime_error(file.string() + ": " + std::string(error.description()));
    }
    const toml::array* nets = root["net"].as_array();
    if (!nets || nets->empty())
        throw std::runtime_error(file.string() + " lists no [[net]]");
    std::vector<Wire> wires;
    for (std::size_t i = 0; i < nets->size(); ++i) {
        const toml::table* net = (*nets)[i].as_table();
        std::string where = file.string() + ": net " + std::to_string(i + 1);
        if (!net)
            throw std::runtime_error(where + " is not a table");
        Wire wire;
        wire.name = (*net)["name"].value_or(std::string());
        wire.layer = (*net)["layer"].value_or(std::string());
        wire.spef = (*net)["spef"].value_or(std::string());
        wire.spef_net = (*net)["net"].value_or(std::string());
        wire.netlist = (*net)["netlist"].value_or(std::string());
        wire.liberty = (*net)["liberty"].value_or(std::string());
        int sources = !wire.layer.empty() + !wire.spef.empty() + !wire.netlist.empty();
        if (wire.name.empty() || sources != 1)
            throw std::runtime_error(where + " needs a name and one of a layer, a spef file or a netlist");
        where = file.string() + ": net " + wire.name;
        static const std::vector<std::string> layer_keys = {"name", "layer", "width_um", "length_um", "driver_ohm", "load_ff"};
        static const std::vector<std::string> spef_keys = {"name", "spef", "net", "driver_ohm", "liberty"};
        static const std::vector<std::string> netlist_keys = {"name", "netlist"};
        const auto& known = !wire.spef.empty() ? spef_keys : !wire.netlist.empty() ? netlist_keys : layer_keys;
        for (const auto& [key, value] : *net)
            if (std::find(known.begin(), known.end(), std::string(key.str())) == known.end())
                throw std::runtime_error(where + " has an unknown key " + std::string(key.str()));
        for (const Wire& other : wires)
            if (other.name == wire.name)
                throw std::runtime_error(where + " is listed twice");
        wire.amplitude = amplitude;
        if (!wire.netlist.empty()) {
            wires.push_back(wire);
            continue;
        }
        if (!wire.spef.empty()) {
            if (wire.spef_net.empty())
                throw std::runtime_error(where + " names no net of " + wire.spef);
            wire.driver_ohm = positive(*net, "driver_ohm", where);
            wires.push_back(wire);
            continue;
        }
        wire.width_um = positive(*net, "width_um", where, true);
        wire.length_um = positive(*net, "length_um", where);
        wire.driver_ohm = positive(*net, "driver_ohm", where);
        wire.load_farad = (*net).contains("load_ff") ? (*net)["load_ff"].value<double>().value_or(-1) * 1e-15 : 0;
        if (wire.load_farad < 0 || !std::isfinite(wire.load_farad))
            throw std::runtime_error(where + ": load_ff must be a number of at least 0");
        wire.amplitude = amplitude;
        wires.push_back(wire);
    }
    return wires;
}

namespace {

bool spice_safe(const std::string& name) {
    static const std::regex plain("[A-Za-z_][A-Za-z0-9_]*");
    return std::regex_match(name, plain) && name != "gnd" && name != "GND";
}

// A SPEF node such as u1:Y is no safe SPICE name, so such a node takes its number.
std::string spice_node(const std::string& name, int number) {
    return spice_safe(name) ? name : "node" + std::to_string(number) + "_";
}

std::string power(const DeckResistor& resistor) {
    return "(v(" + resistor.near + ")-v(" + resistor.far + "))^2/" + spice_number(resistor.resistance);
}

}

// Elements are numbered by kind, since a folded branch is named like R1+L1. A node inside a
// branch keeps its own name where that is a safe SPICE name not yet taken.
DeckCircuit deck_circuit(const Network& network) {
    DeckCircuit circuit;
    std::set<std::string> used;
    std::vector<std::string> nodes(network.size());
    for (int node = 0; node < network.size(); ++node) {
        nodes[node] = spice_node(network.nodes[node], node);
        circuit.nodes[network.nodes[node]] = nodes[node];
        used.insert(nodes[node]);
    }
    circuit.source = nodes[0];

    std::ostringstream lines;
    int inductors = 0;
    for (std::size_t k = 0; k < network.branches.size(); ++k) {
        const Branch& branch = network.branches[k];
        std::vector<Element> elements = branch.elements(network.nodes[k + 1]);
        std::string near = nodes[branch.parent];
        for (std::size_t j = 0; j < elements.size(); ++j) {
            const Element& element = elements[j];
            std::string far = nodes[k + 1];
            if (j + 1 < elements.size()) {
                far = element.node;
                if (!spice_safe(far) || used.count(far))
                    far = "branch" + std::to_string(k + 1) + "_inner" + (j > 0 ? std::to_string(j) : std::string());
                used.insert(far);
            }
            if (element.kind == 'r') {
                circuit.resistors.push_back({element.name, near, far, element.value});
                lines << "r" << circuit.resistors.size() << " " << near << " " << far << " " << spice_number(element.value)
                      << "\n";
            } else {
                lines << "l" << ++inductors << " " << near << " " << far << " " << spice_number(element.value) << "\n";
            }
            near = far;
        }
    }

    // elements that hang without capacitance, each node by its own name where it is safe
    int hanging = 0;
    auto hanging_node = [&](const std::string& name) {
        auto found = circuit.nodes.find(name);
        if (found != circuit.nodes.end())
            return found->second;
        std::string node = spice_safe(name) && !used.count(name) ? name : "hanging" + std::to_string(++hanging) + "_";
        used.insert(node);
        return circuit.nodes[name] = node;
    };
    for (const Hanging& hung : network.hanging) {
        std::string near = hanging_node(hung.near);
        std::string far = hanging_node(hung.element.node);
        if (hung.element.kind == 'r') {
            circuit.resistors.push_back({hung.element.name, near, far, hung.element.value});
            lines << "r" << circuit.resistors.size() << " " << near << " " << far << " "
                  << spice_number(hung.element.value) << "\n";
        } else {
            lines << "l" << ++inductors << " " << near << " " << far << " " << spice_number(hung.element.value) << "\n";
        }
    }
    for (int node = 1; node < network.size(); ++node)
        lines << "c" << node << " " << nodes[node] << " 0 " << spice_number(network.capacitance[node]) << "\n";
    circuit.elements = lines.str();
    return circuit;
}

DeckCircuit deck_circuit(const Parts& parts) {
    DeckCircuit circuit;
    std::vector<std::string> nodes;
    for (std::size_t node = 0; node < parts.nodes.size(); ++node) {
        nodes.push_back(spice_node(parts.nodes[node], static_cast<int>(node)));
        circuit.nodes[parts.nodes[node]] = nodes.back();
    }
    circuit.source = nodes.at(parts.root);
    std::ostringstream lines;
    std::map<char, int> counts;
    for (const Part& part : parts.parts) {
        std::string far = part.to == ground_node ? std::string("0") : nodes.at(part.to);
        lines << part.kind << ++counts[part.kind] << " " << nodes.at(part.from) << " " << far << " "
              << spice_number(part.value) << "\n";
        if (part.kind == 'r')
            circuit.resistors.push_back({part.name, nodes.at(part.from), far, part.value});
    }
    circuit.elements = lines.str();

    // the driver's resistor first
    auto driver = std::find_if(circuit.resistors.begin(), circuit.resistors.end(), [&](const DeckResistor& resistor) {
        return resistor.near == circuit.source || resistor.far == circuit.source;
    });
    if (driver == circuit.resistors.end())
        throw std::runtime_error("the step at node " + parts.nodes.at(parts.root) + " drives no resistor");
    std::rotate(circuit.resistors.begin(), driver, driver + 1);
    return circuit;
}

std::string spice_elements(const Network& network) {
    return deck_circuit(network).elements;
}

std::vector<std::string> energy_names(const DeckCircuit& circuit, EnergyMeasure energy) {
    std::vector<std::string> names;
    if (energy == EnergyMeasure::each)
        for (std::size_t k = 0; k < circuit.resistors.size(); ++k)
            names.push_back("energy" + std::to_string(k));
    if (energy == EnergyMeasure::wire)
        names = {"driver_energy", "wire_energy"};
    return names;
}

std::vector<std::string> step_names(const Network& network, const DeckCircuit& circuit, EnergyMeasure energy) {
    std::vector<std::string> names;
    for (std::size_t i = 0; i < network.reported.size(); ++i)
        names.push_back("delay" + std::to_string(i));
    for (const std::string& name : energy_names(circuit, energy)) {
        names.push_back(name);
        names.push_back("early_" + name);
    }
    return names;
}

std::vector<std::string> step_names(const Network& network, EnergyMeasure energy) {
    return step_names(network, deck_circuit(network), energy);
}

double stop_time(const Network& network) {
    auto below = network.downstream_capacitance();
    double bound = 0;
    double ringing = 0;
    for (std::size_t k = 0; k < network.branches.size(); ++k) {
        const Branch& branch = network.branches[k];
        bound += branch.resistance * below[k] + std::sqrt(branch.inductance * below[k]);
        ringing = std::max(ringing, 2 * branch.inductance / branch.resistance);
    }
    return 10 * std::max(bound, ringing);
}

void check_settled(const std::string& net, const std::vector<std::string>& names,
                   const std::map<std::string, double>& measured) {
    for (const std::string& name : names) {
        auto last = measured.find(name);
        auto early = measured.find("early_" + name);
        if (last == measured.end() || early == measured.end())
            throw std::runtime_error("net " + net + ": the energy deck gives no " +
                                     (last == measured.end() ? name : "early_" + name));
        if (!std::isfinite(last->second) || !std::isfinite(early->second) || last->second < 0 || early->second < 0)
            throw std::runtime_error("net " + net + ": the energy deck gives " + name + " = " +
                                     formatted("%g", last->second) + " and early_" + name + " = " +
                                     formatted("%g", early->second));
        if (last->second == early->second)
            continue;
        double growth = (last->second - early->second) / last->second;
        if (growth > settle_growth)
            throw std::runtime_error("net " + net + ": " + name + " still grows by " + formatted("%.3g", 100 * growth) +
                                     "% over the last tenth of the run, which must add less than " +
                                     formatted("%g", 100 * settle_growth) + "%");
    }
}

std::string step_deck(const Network& network, const DeckCircuit& circuit, const fs::path& deck, double temp,
                      const std::string& title, EnergyMeasure energy) {
    std::string measures;
    double half = 0.5 * network.amplitude;
    double slowest = 0;
    auto below = network.downstream_capacitance();
    for (std::size_t i = 0; i < network.reported.size(); ++i) {
        int node = network.reported[i];
        auto target = circuit.nodes.find(network.reported_name(i));
        if (target == circuit.nodes.end())
            throw std::runtime_error("network " + network.name + ": its deck has no node " + network.reported_name(i));
        measures += "meas tran delay" + std::to_string(i) + " trig v(" + circuit.source + ") val=" + spice_number(half) +
                    " rise=1 targ v(" + target->second + ") val=" + spice_number(half) + " rise=1\n";
        double flight = 0;
        for (int k : network.path(node))
            flight += std::sqrt(network.branches[k].inductance * below[k]);
        slowest = std::max(slowest, network.elmore(node) + flight);
    }

    // 50% delays of an RC tree lie below Elmore's time constant, and an inductance adds about
    // the root of L times the capacitance beyond it
    double step = slowest / 500;
    double stop = 4 * slowest;
    if (energy != EnergyMeasure::none)
        stop = std::max(stop, stop_time(network));

    // each energy also to nine tenths of the run, which check_settled holds against the whole
    auto integrate = [&](const std::string& name, const std::string& power) {
        measures += "let " + power + "\n";
        std::string variable = power.substr(0, power.find(' '));
        measures += "meas tran " + name + " integ " + variable + " from=0 to=" + spice_number(stop) + "\n";
        measures += "meas tran early_" + name + " integ " + variable + " from=0 to=" + spice_number(0.9 * stop) + "\n";
    };
    if (energy == EnergyMeasure::each)
        for (std::size_t k = 0; k < circuit.resistors.size(); ++k)
            integrate("energy" + std::to_string(k),
                      "power" + std::to_string(k) + " = " + power(circuit.resistors[k]));
    if (energy == EnergyMeasure::wire) {
        if (circuit.resistors.empty())
            throw std::runtime_error("network " + network.name + ": its deck has no resistor");
        integrate("driver_energy", "driver_power = " + power(circuit.resistors[0]));
        measures += "let wire_power = 0*time\n";
        for (std::size_t k = 1; k < circuit.resistors.size(); ++k)
            measures += "let wire_power = wire_power + " + power(circuit.resistors[k]) + "\n";
        measures += "meas tran wire_energy integ wire_power from=0 to=" + spice_number(stop) + "\n";
        measures += "meas tran early_wire_energy integ wire_power from=0 to=" + spice_number(0.9 * stop) + "\n";
    }
    measures.pop_back();

    std::map<std::string, std::string> fields = {
        {"title", title},
        {"temp", spice_number(temp)},
        {"vdd", spice_number(network.amplitude)},
        {"source", circuit.source},
        {"network", circuit.elements},
        {"step", spice_number(step)},
        {"stop", spice_number(stop)},
        {"measures", measures}};
    return render(read_text(deck), fields, deck.string());
}

std::string step_deck(const Network& network, const fs::path& deck, double temp, const std::string& title,
                      EnergyMeasure energy) {
    return step_deck(network, deck_circuit(network), deck, temp, title, energy);
}

WireModel model_wire(const RoutingLayer& layer, const Wire& wire) {
    WireModel model;
    model.segmentation = segment(layer, wire);
    model.network = ladder(layer, wire, model.segmentation.segments);
    model.reduction = reduce(model.network);
    return model;
}

namespace {

std::map<std::string, double> wire_receivers(const Spef& spef, const Wire& wire) {
    if (wire.liberty.empty())
        return {};
    ShareLibrary library = read_share_library(wire.liberty);
    return receiver_capacitance(spef.net(wire.spef_net), spef.delimiter, [&](const std::string& cell, const std::string& pin) {
        return load_capacitance(library, cell, pin);
    });
}

}

WireFile read_wire_file(const Wire& wire) {
    WireFile file;
    if (!wire.netlist.empty()) {
        file.parts = read_parts(read_text(wire.netlist), wire.netlist);
        file.network = build_network(file.parts, wire.name, wire.netlist);
        return file;
    }
    Spef spef = read_spef(wire.spef);
    const SpefNet& net = spef.net(wire.spef_net);
    file.parts = spef_parts(net, wire.driver_ohm, wire.amplitude, wire.spef, wire_receivers(spef, wire));
    file.network = spef_network(net, file.parts, wire.spef);
    file.network.name = wire.name;
    return file;
}

std::string wire_heading(const Wire& wire, const std::string& corner) {
    if (!wire.netlist.empty())
        return "net " + wire.name + ": " + wire.netlist;
    if (!wire.spef.empty())
        return "net " + wire.name + ": " + wire.spef_net + " of " + wire.spef + ", driver " + formatted("%g", wire.driver_ohm) +
               " ohm" + (wire.liberty.empty() ? "" : ", receivers of " + wire.liberty);
    return "net " + wire.name + ": " + wire.layer + ", " + formatted("%g", wire.length_um) + " um, driver " +
           formatted("%g", wire.driver_ohm) + " ohm, load " + formatted("%g", wire.load_farad * 1e15) + " fF, " + corner;
}

std::string wire_report(const Network& network, const Reduction& reduction, const Segmentation* segmentation,
                        const std::string& heading) {
    std::ostringstream text;
    text << heading << "\n";
    if (segmentation)
        text << "segments " << segmentation->segments << " of at most " << segment_limit << ", "
             << (segmentation->converged ? "settled" : "not settled") << ", " << network.size() - 1 << " nodes\n";
    if (reduction.current_converged) {
        text << "driver current: q " << reduction.current_order << " of at most " << reduction.limit << "\n";
        text << "driver current poles (1/s) and residues (A)\n";
        for (std::size_t i = 0; i < reduction.current.poles.size(); ++i) {
            auto pole = reduction.current.poles[i];
            auto residue = reduction.current.residues[i];
            text << "  " << formatted("%.6e", pole.real());
            if (pole.imag() != 0)
                text << formatted("%+.6ej", pole.imag());
            text << "  " << formatted("%.6e", residue.real());
            if (residue.imag() != 0)
                text << formatted("%+.6ej", residue.imag());
            text << "\n";
        }
    } else if (!reduction.driver_stable) {
        text << "driver current: no stable order up to q = " << reduction.limit << ", so no poles are printed\n";
    } else {
        text << "driver current: not converged by q = " << reduction.limit << ", last usable q "
             << (reduction.current_order > 0 ? std::to_string(reduction.current_order) : std::string("none"))
             << ", so no poles are printed\n";
    }
    if (!reduction.energies.empty()) {
        Split split = split_energy(network, reduction.energies);
        if (reduction.order == 0)
            text << "energies of q = 1, no order being usable (pJ)";
        else if (!reduction.energies_converged)
            text << "energies not converged by q = " << reduction.limit << ", last usable q " << reduction.order << " (pJ)";
        else
            text << "energies at q " << reduction.order << " (pJ)";
        text << ": driver " << formatted("%.6f", split.driver * 1e12) << ", wire " << formatted("%.6f", split.wire * 1e12)
             << ", total " << formatted("%.6f", split.total * 1e12) << "\n";
        text << "total against 1/2 C VDD^2 of " << formatted("%.6f", split.balance * 1e12) << " pJ: "
             << formatted("%+.1e", split.balance_error_pct()) << "%\n";
        text << "wire fraction " << formatted("%.2f", 100 * split.wire_fraction()) << "%, lumped estimate 0% with the driver at "
             << formatted("%.6f", split.lumped_driver * 1e12) << " pJ (" << formatted("%+.1f", split.lumped_error_pct())
             << "% of the driver's)\n";
        text << "resistor energies (pJ)\n";
        std::vector<Resistor> resistors = network.resistors();
        std::vector<double> each = resistor_energies(network, reduction.energies);
        for (std::size_t r = 0; r < resistors.size(); ++r)
            text << "  " << resistors[r].name << " " << formatted("%.6e", each[r] * 1e12) << "\n";
    }
    for (std::size_t i = 0; i < reduction.nodes.size(); ++i) {
        const NodeReduction& node = reduction.nodes[i];
        text << "node " << network.reported_name(i) << ": ";
        if (network.reported_name(i) != network.nodes[node.node])
            text << "at " << network.nodes[node.node] << ", ";
        if (node.converged)
            text << "q " << node.order << ", 50% delay " << formatted("%.3f", node.delay * 1e12) << " ps";
        else
            text << "not converged by q = " << reduction.limit << ", last usable q " << last_usable(node);
        text << ", Elmore " << formatted("%.3f", node.elmore * 1e12) << " ps\n";
    }
    return text.str();
}

namespace {

std::string figure(double value) {
    return std::isfinite(value) ? formatted("%.6f", value) : std::string("inf");
}

}

std::string bench_table(const std::vector<BenchNet>& nets) {
    std::string table = "net segments q converged model_ps ngspice_ps delay_error_pct energy_q energy_converged "
                        "model_wire_pj ngspice_wire_pj split_error_pct wire_fraction_pct ngspice_wire_fraction_pct "
                        "lumped_error_pct\n";
    for (const BenchNet& net : nets) {
        const BenchNode& far = net.nodes.front();
        char line[400];
        std::snprintf(line, sizeof line, "%s %d %d %s %s %.3f %s %d %s %s %.6f %s %.3f %.3f %.1f\n", net.name.c_str(),
                      net.segments, far.order, far.converged ? "yes" : "no", figure(far.model * 1e12).c_str(),
                      far.spice * 1e12, figure(far.error_pct).c_str(), net.energy_order,
                      net.energies_converged ? "yes" : "no", figure(net.model_wire * 1e12).c_str(),
                      net.spice_wire * 1e12, figure(net.split_error_pct).c_str(), 100 * net.wire_fraction,
                      100 * net.spice_wire_fraction, net.lumped_error_pct);
        table += line;
    }
    return table;
}

std::string node_table(const std::vector<BenchNet>& nets) {
    std::string table = "net node q converged judged model_ps ngspice_ps delay_error_pct\n";
    for (const BenchNet& net : nets)
        for (const BenchNode& node : net.nodes) {
            char line[300];
            std::snprintf(line, sizeof line, "%s %s %d %s %s %s %.3f %s\n", net.name.c_str(), node.name.c_str(),
                          node.order, node.converged ? "yes" : "no", node.judged ? "yes" : "no",
                          figure(node.model * 1e12).c_str(), node.spice * 1e12, figure(node.error_pct).c_str());
            table += line;
        }
    return table;
}

std::string energy_table(const std::vector<BenchNet>& nets) {
    std::string table = "net resistor q converged model_pj ngspice_pj energy_error_pct\n";
    for (const BenchNet& net : nets)
        for (const BenchResistor& resistor : net.resistors)
            table += net.name + " " + resistor.name + " " + std::to_string(net.energy_order) + " " +
                     (net.energies_converged ? "yes" : "no") + " " + figure(resistor.model * 1e12) + " " +
                     formatted("%.6f", resistor.spice * 1e12) + " " + figure(resistor.error_pct) + "\n";
    return table;
}

int unconverged_count(const std::vector<BenchNet>& nets) {
    int count = 0;
    for (const BenchNet& net : nets) {
        count += !net.energies_converged + !net.segments_settled;
        for (const BenchNode& node : net.nodes)
            count += !node.converged;
    }
    return count;
}

// An infinite figure would void the whole run in signoff, so a judged figure that is not finite is
// left out, and the net or node behind it is already counted as unconverged.
std::string bench_figures(const std::vector<BenchNet>& nets) {
    std::string lines;
    auto line = [&](const char* name, double value) {
        if (std::isfinite(value))
            lines += std::string(name) + " = " + figure(value) + "\n";
    };
    for (const BenchNet& net : nets) {
        for (const BenchNode& node : net.nodes)
            if (node.judged)
                line("delay_error_pct", node.error_pct);
        if (!net.energies_judged)
            continue;
        for (const BenchResistor& resistor : net.resistors)
            line("energy_error_pct", resistor.error_pct);
        line("split_error_pct", net.split_error_pct);
    }
    lines += "unconverged_count = " + std::to_string(unconverged_count(nets)) + "\n";
    return lines;
}

BenchNet judged_net(const std::string& name, const Network& network, const Reduction& reduction) {
    BenchNet net;
    net.name = name;
    net.energy_order = reduction.order;
    net.energies_converged = reduction.energies_converged;
    net.energies_judged = reduction.energies_converged || !reduction.driver_stable;
    for (std::size_t i = 0; i < reduction.nodes.size(); ++i) {
        const NodeReduction& node = reduction.nodes[i];
        BenchNode result;
        result.name = network.reported_name(i);
        result.order = node.order;
        result.converged = node.converged;
        result.judged = node.converged || !reduction.driver_stable;
        result.model = result.judged ? bench_delay(reduction, node)
                       : node.order > 0 ? model_delay(node.voltage)
                                        : std::numeric_limits<double>::infinity();
        net.nodes.push_back(result);
    }
    return net;
}

double bench_delay(const Reduction& reduction, const NodeReduction& node) {
    if (node.converged)
        return node.delay;
    if (!reduction.driver_stable)
        return model_delay(node.first);
    return std::numeric_limits<double>::infinity();
}

double delay_error_pct(double model, double spice) {
    if (!std::isfinite(model))
        return std::numeric_limits<double>::infinity();
    return 100 * std::abs(model - spice) / std::max(spice, delay_floor);
}

std::vector<double> bench_energies(const Reduction& reduction, std::size_t branches) {
    if (reduction.energies.size() == branches && (reduction.energies_converged || !reduction.driver_stable))
        return reduction.energies;
    return std::vector<double>(branches, std::numeric_limits<double>::infinity());
}

double energy_error_pct(double model, double spice) {
    if (!std::isfinite(model))
        return std::numeric_limits<double>::infinity();
    return 100 * std::abs(model - spice) / std::max(spice, energy_floor);
}


std::vector<BenchNet> run_wire_bench(const BenchOptions& options, std::string& log) {
    fs::path lef = technology_lef(options.library_folder, options.res, options.cap);
    std::string corner = rc_corner_name(options.res, options.cap);
    auto layers = read_technology_lef(lef);
    auto wires = read_wire_cases(options.cases, options.vdd);
    for (const Wire& wire : wires)
        if (!wire.layer.empty() && !layers.count(wire.layer))
            throw std::runtime_error(options.cases.string() + ": net " + wire.name + " names layer " + wire.layer +
                                     ", which " + lef.string() + " does not have");

    // models, one net after another
    struct Planned {
        Network network;
        DeckCircuit circuit;
        Reduction reduction;
        int own = -1;
        int fine = -1;
    };
    std::vector<BenchNet> nets;
    std::vector<Planned> planned;
    std::vector<Job> jobs;
    fs::path deck = options.decks / "wire_step.sp";
    bool typical = options.res == "typ" && options.cap == "typ";
    for (std::size_t i = 0; i < wires.size(); ++i) {
        const Wire& wire = wires[i];

        // A netlist brings its own step and ideal elements, so no RC corner bears on it, and it
        // runs at the typical corner alone.
        if (!wire.netlist.empty() && !typical) {
            log += "net " + wire.name + ": a netlist is simulated at the typical RC corner only\n";
            continue;
        }
        Planned plan;
        int segments = 0;
        bool settled = true;
        std::string heading = wire_heading(wire, corner);

        if (!wire.layer.empty()) {
            const RoutingLayer& layer = layers.at(wire.layer);
            WireModel model = model_wire(layer, wire);
            plan.network = model.network;
            plan.circuit = deck_circuit(plan.network);
            plan.reduction = model.reduction;
            segments = model.segmentation.segments;
            settled = model.segmentation.converged;
            log += wire_report(plan.network, plan.reduction, &model.segmentation, heading);

            // the finely divided line
            Network fine = ladder(layer, wire, model.segmentation.segments, reference_sections);
            plan.fine = static_cast<int>(jobs.size());
            jobs.push_back({"wire-" + corner + "-" + wire.name + "-fine",
                            step_deck(fine, deck, options.temp, "wire step " + wire.name + " " + corner,
                                      EnergyMeasure::wire),
                            step_names(fine, EnergyMeasure::wire), 1, 1});
        } else {
            // the reference is built from the file's own elements, not from the folded network
            WireFile file = read_wire_file(wire);
            plan.network = std::move(file.network);
            plan.circuit = deck_circuit(file.parts);
            plan.reduction = reduce(plan.network);
            log += wire_report(plan.network, plan.reduction, nullptr, heading);
        }

        // the model's own network
        plan.own = static_cast<int>(jobs.size());
        jobs.push_back({"wire-" + corner + "-" + wire.name,
                        step_deck(plan.network, plan.circuit, deck, options.temp,
                                  "wire energies " + wire.name + " " + corner, EnergyMeasure::each),
                        step_names(plan.network, plan.circuit, EnergyMeasure::each), 1, 1});

        const Reduction& reduction = plan.reduction;
        BenchNet net = judged_net(wire.name, plan.network, reduction);
        net.segments = segments;
        net.segments_settled = settled;
        if (!settled)
            log += "net " + wire.name + ": the segmentation does not settle by " + std::to_string(segment_limit) +
                   " segments\n";
        if (!reduction.driver_stable)
            log += "net " + wire.name + ": the driver's current is stable at no order, so its q = 1 model is judged\n";
        for (const BenchNode& node : net.nodes)
            if (!node.judged)
                log += "net " + wire.name + ": node " + node.name + " did not converge, so its delay is not judged\n";
        if (!net.energies_judged)
            log += "net " + wire.name + ": the energies did not converge, so they are not judged\n";
        nets.push_back(net);
        planned.push_back(std::move(plan));
        std::cerr << "icorra wire bench: " << corner << ": " << i + 1 << " of " << wires.size() << " nets modelled\n";
    }

    // ngspice on the model's networks and the finely divided lines
    Pool pool(options.build / "run" / ("wire-" + corner), options.build / "cache",
              options.jobs > 0 ? options.jobs : available_cores());
    auto outcomes = pool.run(jobs);
    for (std::size_t i = 0; i < nets.size(); ++i) {
        BenchNet& net = nets[i];
        const Planned& plan = planned[i];
        const Network& network = plan.network;
        const Reduction& reduction = plan.reduction;
        auto measured = [&](int job, const std::string& name) {
            const Output& output = outcomes[job].output;
            if (output.missing[0].count(name))
                throw std::runtime_error(jobs[job].name + ": ngspice measured no " + name);
            return output.points[0].at(name);
        };

        // delays against the finely divided line, or the net's own network
        for (std::size_t n = 0; n < net.nodes.size(); ++n) {
            BenchNode& node = net.nodes[n];
            node.spice = measured(plan.fine >= 0 ? plan.fine : plan.own, "delay" + std::to_string(n));
            node.error_pct = delay_error_pct(node.model, node.spice);
        }

        // energies that settled within the run
        check_settled(net.name, energy_names(plan.circuit, EnergyMeasure::each), outcomes[plan.own].output.points[0]);
        if (plan.fine >= 0)
            check_settled(net.name, energy_names(plan.circuit, EnergyMeasure::wire), outcomes[plan.fine].output.points[0]);

        // Each resistor of the reference by name, judged or kept for the record, and any that the
        // model holds beyond them. A q = 1 model without energies gives infinity.
        std::vector<double> energies = reduction.energies;
        if (energies.size() != network.branches.size())
            energies.assign(network.branches.size(), std::numeric_limits<double>::infinity());
        std::vector<Resistor> resistors = network.resistors();
        std::vector<double> each = resistor_energies(network, energies);
        std::map<std::string, double> model;
        for (std::size_t r = 0; r < resistors.size(); ++r)
            model[resistors[r].name] = each[r];
        double own_wire = 0;
        for (std::size_t k = 0; k < plan.circuit.resistors.size(); ++k) {
            BenchResistor resistor;
            resistor.name = plan.circuit.resistors[k].name;
            auto found = model.find(resistor.name);
            resistor.model = found == model.end() ? 0 : found->second;
            if (found != model.end())
                model.erase(found);
            resistor.spice = measured(plan.own, "energy" + std::to_string(k));
            resistor.error_pct = energy_error_pct(resistor.model, resistor.spice);
            if (k > 0)
                own_wire += resistor.spice;
            net.resistors.push_back(resistor);
        }
        for (std::size_t r = 0; r < resistors.size(); ++r)
            if (model.count(resistors[r].name))
                net.resistors.push_back({resistors[r].name, each[r], 0, energy_error_pct(each[r], 0)});

        // the wire's energy against the finely divided line, or the file's own elements
        Split split = split_energy(network, energies);
        net.model_wire = split.wire;
        net.spice_wire = plan.fine >= 0 ? measured(plan.fine, "wire_energy") : own_wire;
        net.split_error_pct = energy_error_pct(net.model_wire, net.spice_wire);

        // the lumped estimate against ngspice's driver energy
        net.wire_fraction = split.wire_fraction();
        net.spice_driver = plan.fine >= 0 ? measured(plan.fine, "driver_energy") : net.resistors.front().spice;
        net.spice_wire_fraction = net.spice_wire / (net.spice_wire + net.spice_driver);
        net.lumped_error_pct = 100 * (split.lumped_driver - net.spice_driver) / net.spice_driver;
    }
    std::cerr << "icorra wire bench: " << corner << ": " << nets.size() << " of " << nets.size() << " nets simulated\n";
    return nets;
}

}
