#include "wire/fig3.hpp"

#include "spice/deck.hpp"
#include "spice/pool.hpp"
#include "wire/bench.hpp"
#include "wire/pade.hpp"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <limits>
#include <set>
#include <stdexcept>

namespace icorra::wire {

namespace {

std::string lowered(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

bool same_value(double first, double second) {
    return std::abs(first - second) <= 1e-9 * std::max(std::abs(first), std::abs(second));
}

std::string number(double value) { return formatted("%g", value); }

std::string figure(double value, const char* pattern = "%.6f") {
    return std::isfinite(value) ? formatted(pattern, value) : std::string("inf");
}

}

ElementList read_element_list(const fs::path& file) {
    if (!fs::exists(file))
        throw std::runtime_error(file.string() + " does not exist");
    toml::table root;
    try {
        root = toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw std::runtime_error(file.string() + ": " + std::string(error.description()));
    }
    for (const auto& [key, value] : root)
        if (key.str() != "step" && key.str() != "elements")
            throw std::runtime_error(file.string() + " has an unknown key " + std::string(key.str()));

    ElementList list;
    list.step = root["step"].value<double>().value_or(0);
    if (!(list.step > 0) || !std::isfinite(list.step))
        throw std::runtime_error(file.string() + " needs a positive step in volts");
    const toml::table* elements = root["elements"].as_table();
    if (!elements || elements->empty())
        throw std::runtime_error(file.string() + " lists no [elements]");
    for (const auto& [key, node] : *elements) {
        std::string name = lowered(std::string(key.str()));
        auto value = node.value<double>();
        if (name.empty() || (name[0] != 'r' && name[0] != 'l' && name[0] != 'c'))
            throw std::runtime_error(file.string() + ": " + std::string(key.str()) + " is no resistor, inductor or capacitor");
        if (!value || !(*value > 0) || !std::isfinite(*value))
            throw std::runtime_error(file.string() + ": " + std::string(key.str()) + " needs a positive value");
        if (!list.values.emplace(name, *value).second)
            throw std::runtime_error(file.string() + ": " + std::string(key.str()) + " is listed twice");
    }
    return list;
}

void check_elements(const Parts& parts, const ElementList& list, bool inductance, const std::string& source) {
    auto fail = [&](const std::string& what) { throw std::runtime_error(source + ": " + what); };
    if (!same_value(parts.amplitude, list.step))
        fail("the step of " + parts.driver + " is " + number(parts.amplitude) + " V where the element list gives " +
             number(list.step) + " V");

    std::set<std::string> seen;
    for (const Part& part : parts.parts) {
        std::string name = lowered(part.name);
        if (part.kind == 'l' && !inductance)
            fail("inductor " + part.name + " in a network without inductance");
        auto listed = list.values.find(name);
        if (listed == list.values.end())
            fail(part.name + " is not an element of the list");
        if (!seen.insert(name).second)
            fail(part.name + " appears twice");
        if (!same_value(part.value, listed->second))
            fail(part.name + " is " + number(part.value) + " where the element list gives " + number(listed->second));
    }
    for (const auto& [name, value] : list.values)
        if ((name[0] != 'l' || inductance) && !seen.count(name))
            fail("element " + name + " of the list is missing");
}

double balance_error_pct(const std::vector<double>& energies, double half) {
    double total = 0;
    for (double energy : energies)
        total += energy;
    if (energies.empty() || !std::isfinite(total))
        return std::numeric_limits<double>::infinity();
    return 100 * std::abs(total - half) / half;
}

std::vector<Fig3Network> run_fig3_bench(const Fig3Options& options, std::string& log) {
    ElementList list = read_element_list(options.elements);
    struct Planned {
        std::string kind;
        fs::path file;
        bool inductance;
    };
    const std::vector<Planned> plans = {{"rc", options.rc, false}, {"rlc", options.rlc, true}};

    // models, then one energy deck each
    std::vector<Fig3Network> networks;
    std::vector<Job> jobs;
    fs::path deck = options.decks / "wire_step.sp";
    for (const Planned& plan : plans) {
        if (!fs::exists(plan.file))
            throw std::runtime_error(plan.file.string() + " does not exist");
        Parts parts = read_parts(read_text(plan.file), plan.file.string());
        check_elements(parts, list, plan.inductance, plan.file.string());

        Fig3Network result;
        result.kind = plan.kind;
        result.network = build_network(parts, plan.file.stem().string(), plan.file.string());
        const Network& network = result.network;
        result.reduction = reduce(network);
        result.model = bench_energies(result.reduction, network.branches.size());
        result.half = 0.5 * network.total_capacitance() * network.amplitude * network.amplitude;
        result.model_error_pct = balance_error_pct(result.model, result.half);
        for (int order : options.orders) {
            if (order < 1 || order > order_cap(network))
                throw std::runtime_error("order " + std::to_string(order) + " lies outside 1 to " +
                                         std::to_string(order_cap(network)) + " for " + plan.file.string());
            OrderMoments moments(network, order, pade_digits(order));
            Model driver = moments.driver();
            result.fixed[order] = driver.solved ? moments.energies() : std::vector<double>{};
            result.fixed_state[order] = !driver.solved ? "singular" : driver.stable ? "stable" : "unstable";
        }
        log += wire_report(network, result.reduction, nullptr, "net " + network.name + ": " + plan.file.string());
        jobs.push_back({"fig3-" + plan.kind,
                        step_deck(network, deck, 25, "fig3 energies " + plan.kind, EnergyMeasure::each),
                        step_names(network, EnergyMeasure::each), 1, 1});
        networks.push_back(std::move(result));
        std::cerr << "icorra wire fig3: " << networks.size() << " of " << plans.size() << " networks modelled\n";
    }

    Pool pool(options.build / "run" / options.run, options.build / "cache",
              options.jobs > 0 ? options.jobs : std::min(2, available_cores()));
    auto outcomes = pool.run(jobs);
    for (std::size_t i = 0; i < networks.size(); ++i) {
        Fig3Network& result = networks[i];
        const Output& output = outcomes[i].output;
        DeckCircuit circuit = deck_circuit(result.network);
        check_settled(result.network.name, energy_names(circuit, EnergyMeasure::each), output.points[0]);

        // each resistor's energy, summed by branch
        std::vector<Resistor> resistors = result.network.resistors();
        result.spice.assign(result.network.branches.size(), 0);
        for (std::size_t r = 0; r < resistors.size(); ++r) {
            std::string name = "energy" + std::to_string(r);
            if (output.missing[0].count(name))
                throw std::runtime_error(jobs[i].name + ": ngspice measured no " + name);
            result.spice[resistors[r].branch] += output.points[0].at(name);
        }
        result.spice_error_pct = balance_error_pct(result.spice, result.half);
    }
    std::cerr << "icorra wire fig3: " << networks.size() << " of " << networks.size() << " networks simulated\n";
    return networks;
}

std::string fig3_figures(const std::vector<Fig3Network>& networks) {
    std::string lines;
    for (const Fig3Network& network : networks) {
        lines += network.kind + "_balance_error_pct = " + figure(network.model_error_pct) + "\n";
        lines += network.kind + "_balance_error_pct = " + figure(network.spice_error_pct) + "\n";
    }
    return lines;
}

std::string fig3_table(const std::vector<Fig3Network>& networks, const std::vector<int>& orders) {
    std::string table = "network resistor ngspice_pj";
    for (int order : orders)
        table += " q" + std::to_string(order) + "_pj";
    table += " reported_pj\n";
    for (const Fig3Network& network : networks) {
        std::size_t branches = network.network.branches.size();
        auto row = [&](const std::string& name, auto value) {
            table += network.kind + " " + name + " " + figure(value(network.spice) * 1e12, "%.4f");
            for (int order : orders)
                table += " " + figure(value(network.fixed.at(order)) * 1e12, "%.4f");
            table += " " + figure(value(network.model) * 1e12, "%.4f") + "\n";
        };
        for (std::size_t k = 0; k < branches; ++k)
            row(network.network.branches[k].name, [&](const std::vector<double>& energies) {
                return k < energies.size() ? energies[k] : std::numeric_limits<double>::infinity();
            });
        row("total", [&](const std::vector<double>& energies) {
            double total = 0;
            for (double energy : energies)
                total += energy;
            return energies.size() == branches ? total : std::numeric_limits<double>::infinity();
        });
        table += network.kind + " order -";
        for (int order : orders)
            table += " " + std::to_string(order);
        table += " " + std::to_string(network.reduction.order) + "\n";
        table += network.kind + " model -";
        for (int order : orders)
            table += " " + network.fixed_state.at(order);
        table += network.reduction.energies_converged ? " converged\n" : " unconverged\n";
    }
    return table;
}

}
