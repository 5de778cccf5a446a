#include "wire/cell_share.hpp"

#include "liberty/driver.hpp"
#include "liberty/lookup.hpp"
#include "spice/deck.hpp"
#include "wire/bench.hpp"
#include "wire/energy.hpp"
#include "wire/ladder.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <map>
#include <mutex>
#include <stdexcept>
#include <thread>

namespace icorra::wire {

namespace {

constexpr double input_start = 2e-11;
constexpr double cell_settle = 1e-9;
constexpr double settled_fraction = 1e-3;

const Group& cell_of(const ShareLibrary& library, const std::string& cell) {
    const Group* found = library.library.find("cell", cell);
    if (!found)
        throw std::runtime_error(library.path.string() + " has no cell " + cell);
    return *found;
}

std::vector<const Group*> pins_of(const Group& cell, const std::string& direction) {
    std::vector<const Group*> pins;
    for (const Group* pin : cell.all("pin"))
        if (pin->attribute("direction") && pin->text("direction") == direction)
            pins.push_back(pin);
    return pins;
}

double measured(const Output& output, const std::string& name, const std::string& where) {
    if (output.points.size() != 1 || output.missing.front().count(name) || !output.points.front().count(name))
        throw std::runtime_error(where + ": ngspice measured no " + name);
    return output.points.front().at(name);
}

std::string wire_name(const std::string& layer, double length_um) {
    return layer + "_" + std::to_string(static_cast<long>(std::lround(length_um))) + "um";
}

}

ShareLibrary read_share_library(const fs::path& path) {
    ShareLibrary library;
    library.path = path;
    library.library = read_liberty(path);
    library.header = read_header(library.library, path);
    return library;
}

double load_capacitance(const ShareLibrary& library, const std::string& cell, const std::string& pin) {
    const Group* found = cell_of(library, cell).find("pin", pin);
    std::string where = library.path.string() + ": " + cell + " pin " + pin;
    if (!found)
        throw std::runtime_error(library.path.string() + ": " + cell + " has no pin " + pin);
    if (!found->attribute("direction") || found->text("direction") != "input")
        throw std::runtime_error(where + " is no input");
    if (!found->attribute("capacitance"))
        throw std::runtime_error(where + " gives no capacitance");
    double value = number_of(found->text("capacitance"), where + " capacitance") * library.header.units.capacitance;
    if (!(value > 0))
        throw std::runtime_error(where + " has no positive capacitance");
    return value;
}

CellEdge cell_edge(const ShareLibrary& library, const std::string& cell, const std::string& pin,
                   const std::string& edge, double slew) {
    std::string where = library.path.string() + ": " + cell;
    if (edge != "rise" && edge != "fall")
        throw std::runtime_error(where + ": edge \"" + edge + "\" is neither rise nor fall");
    const Group& group = cell_of(library, cell);
    auto inputs = pins_of(group, "input");
    auto outputs = pins_of(group, "output");
    if (outputs.size() != 1)
        throw std::runtime_error(where + " has " + std::to_string(outputs.size()) + " outputs, where one is driven");

    // other inputs would need side levels, which nothing here sets
    if (inputs.size() != 1)
        throw std::runtime_error(where + " has " + std::to_string(inputs.size()) + " inputs, where one is driven");
    if (inputs.front()->name() != pin)
        throw std::runtime_error(where + " has the input " + inputs.front()->name() + " and no input " + pin);

    CellEdge result;
    result.input = pin;
    result.output = outputs.front()->name();
    result.edge = edge;
    const Group* timing = timing_group(*outputs.front(), pin, "");
    if (!timing)
        throw std::runtime_error(where + " has no timing group from " + pin + " without when");
    std::string sense = timing->text("timing_sense");
    if (sense != "positive_unate" && sense != "negative_unate")
        throw std::runtime_error(where + ": " + pin + " to " + result.output + " is " + sense + ", not unate");
    result.input_rises = (edge == "rise") == (sense == "positive_unate");
    result.ramp = library.header.ramp_of(slew, result.input_rises);
    return result;
}

std::string ShareNet::name() const {
    return cell + "-" + wire_name(layer, length_um) + "-" + edge;
}

double wire_share(const Network& network, double wire_energy) {
    return wire_energy / (0.5 * network.total_capacitance() * network.amplitude * network.amplitude);
}

SharePlan plan_share(const ShareSetup& setup, const RoutingLayer& layer, const ShareNet& net) {
    SharePlan plan;
    plan.net = net;
    plan.driver_ohm = driver_resistance(setup.liberty, {net.cell, setup.pin, "", net.edge, setup.slew}).ohm;

    Wire wire;
    wire.name = wire_name(net.layer, net.length_um);
    wire.layer = net.layer;
    wire.length_um = net.length_um;
    wire.driver_ohm = plan.driver_ohm;
    wire.load_farad = setup.load;
    wire.amplitude = setup.vdd;
    WireModel model = model_wire(layer, wire);
    const Reduction& reduction = model.reduction;
    if (reduction.order == 0 || !reduction.energies_converged)
        throw std::runtime_error(net.name() + ": the model's energies do not converge by q = " +
                                 std::to_string(reduction.limit));
    plan.model = model.network;
    plan.reduction = reduction;
    plan.segments = model.segmentation.segments;
    plan.model_share = wire_share(plan.model, split_energy(plan.model, reduction.energies).wire);
    plan.fine = ladder(layer, wire, plan.segments, reference_sections);
    return plan;
}

Job resistor_job(const SharePlan& plan, const ShareSetup& setup) {
    std::string name = "share-" + plan.net.name() + "-resistor";
    return {name,
            step_deck(plan.fine, setup.decks / "wire_step.sp", setup.temp, name + " behind " +
                      formatted("%.6g", plan.driver_ohm) + " ohm", EnergyMeasure::wire),
            step_names(plan.fine, EnergyMeasure::wire), 1, 1};
}

double resistor_share(const SharePlan& plan, const Output& output, const std::string& where) {
    double energy = measured(output, "wire_energy", where);
    check_settled(plan.net.name(), {"driver_energy", "wire_energy"}, output.points[0]);
    return wire_share(plan.fine, energy);
}

Job cell_job(const SharePlan& plan, const Bench& bench, const CellEdge& edge, const ShareSetup& setup) {
    const Network& fine = plan.fine;
    std::string name = "share-" + plan.net.name() + "-cell";
    std::map<std::string, std::string> fields;
    bench_fields(bench, fields);
    fields["title"] = name + ": " + edge.input + " " + (edge.input_rises ? "rising" : "falling") + " in " +
                      formatted("%.6g", edge.ramp * 1e12) + " ps";
    fields["input"] = bench.ports.at(edge.input);

    // the input ramp from the rail that leaves the output at the start of its edge
    double vdd = setup.vdd;
    std::string from = spice_number(edge.input_rises ? 0.0 : vdd), to = spice_number(edge.input_rises ? vdd : 0.0);
    fields["wave"] = "0 " + from + " " + spice_number(input_start) + " " + from + " " +
                     spice_number(input_start + edge.ramp) + " " + to;

    // the line without its driver resistor, its near end on the cell's output
    auto node = [&](int number) { return number == 1 ? bench.ports.at(edge.output) : "w" + std::to_string(number); };
    std::string wire, power;
    for (std::size_t k = 1; k < fine.branches.size(); ++k) {
        const Branch& branch = fine.branches[k];
        if (branch.parent < 1 || branch.inductance > 0)
            throw std::runtime_error(name + ": branch " + branch.name + " is no wire resistor");
        std::string near = node(branch.parent), far = node(static_cast<int>(k) + 1);
        std::string ohm = spice_number(branch.resistance);
        wire += "r" + std::to_string(k + 1) + " " + near + " " + far + " " + ohm + "\n";
        power += "let wire_power = wire_power + (v(" + near + ")-v(" + far + "))^2/" + ohm + "\n";
    }
    for (int number = 1; number < fine.size(); ++number)
        wire += "c" + std::to_string(number) + " " + node(number) + " 0 " + spice_number(fine.capacitance[number]) + "\n";
    wire.pop_back();
    fields["wire"] = wire;

    // Σ R·downstream C behind the Liberty driver bounds the slowest mode, and twenty of those leave
    // e^−20 of it. The cell's own delay is given a nanosecond before that.
    auto below = fine.downstream_capacitance();
    double bound = 0;
    for (std::size_t k = 0; k < fine.branches.size(); ++k)
        bound += fine.branches[k].resistance * below[k];
    double end = input_start + edge.ramp + cell_settle + 20 * bound;
    double step = (edge.ramp + fine.elmore(fine.size() - 1)) / 200;
    fields["step"] = spice_number(step);
    fields["stop"] = spice_number(end + step);

    std::string measures = "let wire_power = 0*time\n" + power;
    measures += "meas tran wire_energy integ wire_power from=0 to=" + spice_number(end) + "\n";
    measures += "meas tran far_final find v(" + node(fine.size() - 1) + ") at=" + spice_number(end);
    fields["measures"] = measures;

    fs::path deck = bench.decks / "wire_cell.sp";
    Job job;
    job.name = name;
    job.deck = render(read_text(deck), fields, deck.string());
    job.names = {"wire_energy", "far_final"};
    job.points = 1;
    job.transients = 1;
    return job;
}

double cell_share(const SharePlan& plan, const CellEdge& edge, const Output& output, const std::string& where) {
    double energy = measured(output, "wire_energy", where);
    double final = measured(output, "far_final", where);
    double vdd = plan.fine.amplitude;
    double rail = edge.edge == "rise" ? vdd : 0.0;
    if (std::abs(final - rail) > settled_fraction * vdd)
        throw std::runtime_error(where + ": the far end ends at " + formatted("%.6g", final) + " V, short of the " +
                                 formatted("%g", rail) + " V of its " + edge.edge);
    return wire_share(plan.fine, energy);
}

std::vector<ShareRow> run_share(const ShareOptions& options, const std::function<Bench(const std::string&)>& bench_of) {
    ShareLibrary library = read_share_library(options.liberty);
    const Group& head = library.library;
    for (const auto& [key, wanted] : {std::pair<const char*, double>{"nom_voltage", options.corner.vdd},
                                      std::pair<const char*, double>{"nom_temperature", options.corner.temp}})
        if (std::abs(head.number(key) - wanted) > 1e-9 * std::max(1.0, std::abs(wanted)))
            throw std::runtime_error(options.liberty.string() + " gives " + key + " " + head.text(key) +
                                     ", and corner " + options.corner.name + " " + formatted("%g", wanted));
    ShareSetup setup;
    setup.liberty = options.liberty;
    setup.pin = options.pin;
    setup.slew = options.slew_ps * 1e-12;
    setup.load = load_capacitance(library, options.load_cell, options.load_pin);
    setup.vdd = options.corner.vdd;
    setup.temp = options.corner.temp;
    setup.decks = options.decks;

    // layers of the RC corner
    fs::path lef = technology_lef(options.kit_cells, options.res, options.cap);
    auto layers = read_technology_lef(lef);
    for (const auto& layer : options.layers)
        if (!layers.count(layer))
            throw std::runtime_error(lef.string() + " has no routing layer " + layer);

    // nets by cell, layer, length and edge, each modelled before any run
    std::vector<ShareNet> nets;
    std::map<std::pair<std::string, std::string>, CellEdge> edges;
    std::map<std::string, Bench> benches;
    for (const auto& cell : options.cells) {
        for (const char* edge : {"rise", "fall"})
            edges[{cell, edge}] = cell_edge(library, cell, options.pin, edge, setup.slew);
        for (const auto& layer : options.layers)
            for (double length : options.lengths_um)
                for (const char* edge : {"rise", "fall"})
                    nets.push_back({cell, layer, edge, length});
        benches.emplace(cell, bench_of(cell));
    }
    std::vector<SharePlan> plans;
    for (const ShareNet& net : nets) {
        plans.push_back(plan_share(setup, layers.at(net.layer), net));
        std::cerr << "icorra wire share: " << plans.size() << " of " << nets.size() << " nets modelled\n";
    }

    // two runs a net, one thread a net, all sharing the pool
    Pool pool(options.build / "run" / "wire-share", options.build / "cache", options.jobs);
    std::vector<ShareRow> rows(nets.size());
    std::vector<std::string> failures(nets.size());
    std::vector<std::thread> threads;
    std::mutex progress;
    std::size_t done = 0;
    for (std::size_t i = 0; i < nets.size(); ++i)
        threads.emplace_back([&, i] {
            const SharePlan& plan = plans[i];
            const CellEdge& edge = edges.at({plan.net.cell, plan.net.edge});
            ShareRow& row = rows[i];
            row.net = plan.net;
            row.driver_ohm = plan.driver_ohm;
            row.model_share = plan.model_share;
            try {
                std::vector<Job> jobs = {resistor_job(plan, setup), cell_job(plan, benches.at(plan.net.cell), edge, setup)};
                auto outcomes = pool.run(jobs);
                auto read = [&](std::size_t k, auto share) {
                    try {
                        return share(outcomes[k].output, jobs[k].name);
                    } catch (const std::exception& error) {
                        throw std::runtime_error(std::string(error.what()) + " (deck " + pool.keep(jobs[k]).string() + ")");
                    }
                };
                row.resistor_share = read(0, [&](const Output& output, const std::string& where) {
                    return resistor_share(plan, output, where);
                });
                row.cell_share = read(1, [&](const Output& output, const std::string& where) {
                    return cell_share(plan, edge, output, where);
                });
            } catch (const std::exception& error) {
                failures[i] = error.what();
            }
            std::lock_guard<std::mutex> lock(progress);
            std::cerr << "icorra wire share: " << ++done << " of " << nets.size() << " nets done (" << plan.net.name()
                      << (failures[i].empty() ? ")" : ", failed)") << "\n";
        });
    for (auto& thread : threads)
        thread.join();

    std::string failed;
    for (std::size_t i = 0; i < nets.size(); ++i)
        if (!failures[i].empty())
            failed += (failed.empty() ? "" : "\n") + ("net " + nets[i].name() + ": " + failures[i]);
    if (!failed.empty())
        throw std::runtime_error(failed);
    return rows;
}

std::string share_table(const std::vector<ShareRow>& rows) {
    char line[300];
    std::snprintf(line, sizeof line, "%-24s %-5s %9s %-4s %10s %10s %20s %16s %10s\n", "cell", "layer", "length_um",
                  "edge", "driver_ohm", "icorra_pct", "ngspice_resistor_pct", "ngspice_cell_pct", "lumped_pct");
    std::string table = line;
    for (const ShareRow& row : rows) {
        std::snprintf(line, sizeof line, "%-24s %-5s %9g %-4s %10.1f %10.2f %20.2f %16.2f %10d\n", row.net.cell.c_str(),
                      row.net.layer.c_str(), row.net.length_um, row.net.edge.c_str(), row.driver_ohm,
                      100 * row.model_share, 100 * row.resistor_share, 100 * row.cell_share, 0);
        table += line;
    }
    return table;
}

}
