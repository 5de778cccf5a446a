#include "wire/bench.hpp"

#include "spice/deck.hpp"
#include "spice/pool.hpp"
#include "wire/delay.hpp"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <limits>
#include <sstream>
#include <stdexcept>

namespace icorra::wire {

namespace {

constexpr int reference_sections = 100;
constexpr double delay_floor = 40e-12;

std::string format(const char* pattern, double value) {
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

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
        if (wire.name.empty() || wire.layer.empty())
            throw std::runtime_error(where + " needs a name and a layer");
        where = file.string() + ": net " + wire.name;
        for (const auto& [key, value] : *net) {
            static const std::vector<std::string> known = {"name", "layer", "width_um", "length_um", "driver_ohm", "load_ff"};
            if (std::find(known.begin(), known.end(), std::string(key.str())) == known.end())
                throw std::runtime_error(where + " has an unknown key " + std::string(key.str()));
        }
        for (const Wire& other : wires)
            if (other.name == wire.name)
                throw std::runtime_error(where + " is listed twice");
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

// A merged branch is named like R1+L1, which is no SPICE name, so each element takes its branch's
// number. An inductance sits behind the resistance through a node of its own.
std::string spice_elements(const Network& network) {
    std::ostringstream lines;
    for (std::size_t k = 0; k < network.branches.size(); ++k) {
        const Branch& branch = network.branches[k];
        std::string number = std::to_string(k + 1);
        std::string near = network.nodes[branch.parent];
        std::string far = network.nodes[k + 1];
        if (branch.inductance > 0) {
            std::string middle = "branch" + number + "_inner";
            lines << "l" << number << " " << middle << " " << far << " " << spice_number(branch.inductance) << "\n";
            far = middle;
        }
        lines << "r" << number << " " << near << " " << far << " " << spice_number(branch.resistance) << "\n";
    }
    for (int node = 1; node < network.size(); ++node)
        lines << "c" << node << " " << network.nodes[node] << " 0 " << spice_number(network.capacitance[node]) << "\n";
    return lines.str();
}

std::string step_deck(const Network& network, const fs::path& deck, double temp, const std::string& title) {
    std::string measures;
    double half = 0.5 * network.amplitude;
    double slowest = 0;
    auto below = network.downstream_capacitance();
    for (std::size_t i = 0; i < network.reported.size(); ++i) {
        int node = network.reported[i];
        measures += "meas tran delay" + std::to_string(i) + " trig v(" + network.nodes[0] + ") val=" + spice_number(half) +
                    " rise=1 targ v(" + network.nodes[node] + ") val=" + spice_number(half) + " rise=1\n";
        double flight = 0;
        for (int k : network.path(node))
            flight += std::sqrt(network.branches[k].inductance * below[k]);
        slowest = std::max(slowest, network.elmore(node) + flight);
    }
    measures.pop_back();

    // 50% delays of an RC tree lie below Elmore's time constant, and an inductance adds about
    // the root of L times the capacitance beyond it
    std::map<std::string, std::string> fields = {
        {"title", title},
        {"temp", spice_number(temp)},
        {"vdd", spice_number(network.amplitude)},
        {"source", network.nodes[0]},
        {"network", spice_elements(network)},
        {"step", spice_number(slowest / 500)},
        {"stop", spice_number(4 * slowest)},
        {"measures", measures}};
    return render(read_text(deck), fields, deck.string());
}

WireModel model_wire(const RoutingLayer& layer, const Wire& wire) {
    WireModel model;
    model.segmentation = segment(layer, wire);
    model.network = ladder(layer, wire, model.segmentation.segments);
    model.reduction = reduce(model.network);
    return model;
}

std::string wire_heading(const Wire& wire, const std::string& corner) {
    return "net " + wire.name + ": " + wire.layer + ", " + format("%g", wire.length_um) + " um, driver " +
           format("%g", wire.driver_ohm) + " ohm, load " + format("%g", wire.load_farad * 1e15) + " fF, " + corner;
}

std::string wire_report(const Network& network, const Reduction& reduction, const Segmentation* segmentation,
                        const std::string& heading) {
    std::ostringstream text;
    text << heading << "\n";
    if (segmentation)
        text << "segments " << segmentation->segments << " of at most " << segment_limit << ", "
             << (segmentation->converged ? "settled" : "not settled") << ", " << network.size() - 1 << " nodes\n";
    if (reduction.order == 0)
        text << "driver current: no stable order up to q = " << reduction.limit << "; the poles below are of q = 1\n";
    else
        text << "driver current: q " << reduction.order << " of at most " << reduction.limit << "\n";
    text << "driver current poles (1/s) and residues (A)\n";
    for (std::size_t i = 0; i < reduction.driver.poles.size(); ++i) {
        auto pole = reduction.driver.poles[i];
        auto residue = reduction.driver.residues[i];
        text << "  " << format("%.6e", pole.real());
        if (pole.imag() != 0)
            text << format("%+.6ej", pole.imag());
        text << "  " << format("%.6e", residue.real());
        if (residue.imag() != 0)
            text << format("%+.6ej", residue.imag());
        text << "\n";
    }
    for (const NodeReduction& node : reduction.nodes) {
        text << "node " << network.nodes[node.node] << ": ";
        if (node.converged)
            text << "q " << node.order << ", 50% delay " << format("%.3f", node.delay * 1e12) << " ps";
        else
            text << "not converged by q = " << reduction.limit << ", last usable q " << last_usable(node);
        text << ", Elmore " << format("%.3f", node.elmore * 1e12) << " ps\n";
    }
    return text.str();
}

std::string bench_table(const std::vector<BenchNet>& nets) {
    std::string table = "net segments q converged model_ps ngspice_ps delay_error_pct\n";
    for (const BenchNet& net : nets) {
        char line[240];
        std::snprintf(line, sizeof line, "%s %d %d %s %.3f %.3f %.3f\n", net.name.c_str(), net.segments, net.order,
                      net.converged ? "yes" : "no", net.model_delay * 1e12, net.spice_delay * 1e12, net.error_pct);
        table += line;
    }
    return table;
}

double bench_delay(const Reduction& reduction, const NodeReduction& node) {
    if (node.converged)
        return node.delay;
    if (reduction.order == 0)
        return model_delay(node.first);
    return std::numeric_limits<double>::infinity();
}

double delay_error_pct(double model, double spice) {
    if (!std::isfinite(model))
        return std::numeric_limits<double>::infinity();
    return 100 * std::abs(model - spice) / std::max(spice, delay_floor);
}

std::vector<BenchNet> run_wire_bench(const BenchOptions& options, std::string& log) {
    fs::path lef = technology_lef(options.library_folder, options.res, options.cap);
    std::string corner = rc_corner_name(options.res, options.cap);
    auto layers = read_technology_lef(lef);
    auto wires = read_wire_cases(options.cases, options.vdd);
    for (const Wire& wire : wires)
        if (!layers.count(wire.layer))
            throw std::runtime_error(options.cases.string() + ": net " + wire.name + " names layer " + wire.layer +
                                     ", which " + lef.string() + " does not have");

    // models, one net after another
    std::vector<BenchNet> nets;
    std::vector<Job> jobs;
    fs::path deck = options.decks / "wire_step.sp";
    for (std::size_t i = 0; i < wires.size(); ++i) {
        const Wire& wire = wires[i];
        const RoutingLayer& layer = layers.at(wire.layer);
        WireModel model = model_wire(layer, wire);
        BenchNet net;
        net.name = wire.name;
        net.segments = model.segmentation.segments;
        const NodeReduction& far = model.reduction.nodes.front();
        net.order = far.order;
        net.converged = far.converged;
        net.model_delay = bench_delay(model.reduction, far);
        nets.push_back(net);
        log += wire_report(model.network, model.reduction, &model.segmentation, wire_heading(wire, corner));
        if (model.reduction.order == 0 && !far.converged)
            log += "net " + wire.name + ": unstable at every order, so its q = 1 model is judged\n";
        else if (!far.converged)
            log += "net " + wire.name + ": the far node did not converge, so its figure is inf\n";

        // the finely divided line
        Network fine = ladder(layer, wire, model.segmentation.segments, reference_sections);
        jobs.push_back({"wire-" + corner + "-" + wire.name,
                        step_deck(fine, deck, options.temp, "wire step " + wire.name + " " + corner), {"delay0"}, 1, 1});
        std::cerr << "icorra wire bench: " << corner << ": " << i + 1 << " of " << wires.size() << " nets modelled\n";
    }

    // ngspice on the finely divided lines
    Pool pool(options.build / "run" / ("wire-" + corner), options.build / "cache",
              options.jobs > 0 ? options.jobs : available_cores());
    auto outcomes = pool.run(jobs);
    for (std::size_t i = 0; i < nets.size(); ++i) {
        if (!outcomes[i].output.missing[0].empty())
            throw std::runtime_error(jobs[i].name + ": the far node never crossed half the step");
        nets[i].spice_delay = outcomes[i].output.points[0].at("delay0");
        nets[i].error_pct = delay_error_pct(nets[i].model_delay, nets[i].spice_delay);
    }
    std::cerr << "icorra wire bench: " << corner << ": " << nets.size() << " of " << nets.size() << " nets simulated\n";
    return nets;
}

}
