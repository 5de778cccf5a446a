#include "cell/measure.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace icorra {

double LeakageTable::of(const Levels& levels) const {
    for (size_t k = 0; k < states.size(); ++k)
        if (states[k] == levels)
            return watts[k];
    throw std::runtime_error("no leakage for the state " + when_of(levels, {}));
}

Bench make_bench(const Corner& corner, const Header& header, const ModelSet& models, const Subcircuit& netlist,
                 const CellView& view, const fs::path& decks) {
    Bench bench{corner, header, models, netlist, view, decks, {}};
    std::map<std::string, bool> voltages(header.voltages.begin(), header.voltages.end());
    for (const auto& power : view.power_pins) {
        auto found = voltages.find(power.voltage_name);
        if (found == voltages.end())
            throw std::runtime_error(view.name + " pg_pin " + power.name + " names voltage " + power.voltage_name +
                                     ", which voltage_map lacks");
        bench.ports[power.name] = found->second ? "supply" : "0";
    }
    for (const auto& pin : view.inputs)
        bench.ports[pin.name] = pin.name;
    for (const auto& pin : view.outputs)
        bench.ports[pin.name] = pin.name;
    for (const auto& port : netlist.ports)
        if (!bench.ports.count(port))
            throw std::runtime_error(view.name + " subcircuit port " + port + " is no pin of its Liberty view");
    return bench;
}

void bench_fields(const Bench& bench, std::map<std::string, std::string>& fields) {
    std::string models;
    for (const auto& line : bench.models.lines)
        models += line + "\n";
    models.pop_back();
    fields["models"] = models;
    fields["temp"] = spice_number(bench.corner.temp);
    fields["netlist"] = bench.netlist.text();
    fields["vdd"] = spice_number(bench.corner.vdd);
    fields["cell"] = bench.view.name;
    std::string ports;
    for (const auto& port : bench.netlist.ports)
        ports += (ports.empty() ? "" : " ") + bench.ports.at(port);
    fields["ports"] = ports;
}

// ngspice takes a vector of one value for a scalar and refuses to index it, so such a
// vector repeats its value.
std::string vector_lines(const std::string& name, std::vector<double> values) {
    if (values.size() == 1)
        values.push_back(values.front());
    std::string text = "let " + name + " = vector(" + std::to_string(values.size()) + ")\n";
    for (size_t k = 0; k < values.size(); ++k)
        text += "let " + name + "[" + std::to_string(k) + "] = " + spice_number(values[k]) + "\n";
    return text;
}

std::vector<std::string> sweep_names(bool switching) {
    std::vector<std::string> names{"final_first", "final_second", "supply_first", "supply_second",
                                   "load_first",  "load_second",  "input_first",  "input_second"};
    if (switching)
        names.insert(names.end(), {"delay_first", "transition_first", "delay_second", "transition_second"});
    return names;
}

// The largest time step. Breakpoints at the input's corners and the local truncation
// error keep the steps short through the edges, so this bounds only the quiet stretches.
static double window_step(double ramp, double settle) {
    return std::max(5e-14, (ramp + settle) / 50);
}

Job sweep_job(const Bench& bench, const Sweep& sweep, const std::string& name) {
    if (sweep.points.empty())
        throw std::runtime_error(name + ": a sweep with no point");
    std::map<std::string, std::string> fields;
    bench_fields(bench, fields);
    double vdd = bench.corner.vdd;
    const auto& limits = bench.header.thresholds;
    fields["title"] = name + ": " + sweep.related + " to " + sweep.output +
                      (sweep.side.empty() ? "" : " when " + when_of(sweep.side, bench.view.input_names())) +
                      (sweep.switching ? "" : ", output still");
    std::string side;
    for (const auto& [pin, high] : sweep.side)
        side += "vside_" + pin + " " + bench.ports.at(pin) + " 0 " + (high ? spice_number(vdd) : "0") + "\n";
    if (!side.empty())
        side.pop_back();
    fields["side_inputs"] = side;
    fields["input"] = bench.ports.at(sweep.related);
    fields["output"] = bench.ports.at(sweep.output);

    // one entry a point in each control vector, and each point's input wave in a flat one
    std::vector<double> rises, falls, settles, loads, steps, starts, stops, waves, waves_first, waves_second;
    std::vector<Held> held;
    auto append = [](std::vector<double>& wave, const std::vector<double>& edge) {
        wave.insert(wave.end(), edge.begin(), edge.end());
    };
    for (const auto& point : sweep.points) {
        double rise = bench.header.edge_time(point.slew), fall = rise;
        double cycle = rise + fall + 2 * point.settle;
        double start = 2e-11 + (sweep.switching ? 0 : cycle);
        rises.push_back(rise);
        falls.push_back(fall);
        settles.push_back(point.settle);
        loads.push_back(point.load);
        steps.push_back(window_step(std::min(rise, fall), point.settle));
        starts.push_back(start);
        stops.push_back(start + cycle);
        Held planned{{"held_load", {point.load}}};
        if (sweep.switching) {
            std::vector<double> first{0, 0}, second{0, vdd};
            append(first, bench.header.edge(point.slew, true, start, vdd));
            append(second, bench.header.edge(point.slew, false, start, vdd));
            waves_first.insert(waves_first.end(), first.begin(), first.end());
            waves_second.insert(waves_second.end(), second.begin(), second.end());
            planned["held_wave_first"] = first;
            planned["held_wave_second"] = second;
        } else {
            double end = start + rise + point.settle;
            std::vector<double> wave{0, 0};
            append(wave, bench.header.edge(point.slew, true, 2e-11, vdd));
            append(wave, bench.header.edge(point.slew, false, 2e-11 + rise + point.settle, vdd));
            append(wave, bench.header.edge(point.slew, true, start, vdd));
            append(wave, bench.header.edge(point.slew, false, end, vdd));
            waves.insert(waves.end(), wave.begin(), wave.end());
            planned["held_wave"] = wave;
        }
        held.push_back(planned);
    }
    fields["count"] = std::to_string(sweep.points.size());
    size_t edge_size = 2 * bench.header.waveform.times.size();
    size_t wave_size = 2 + (sweep.switching ? 1 : 4) * edge_size;
    fields["wave_size"] = std::to_string(wave_size);
    fields["wave_last"] = std::to_string(wave_size - 1);
    // a switching deck ends each of its two transients by the edge's own length and settling time
    fields["vectors"] = vector_lines("rises", rises) + vector_lines("falls", falls) + vector_lines("settles", settles) +
                        vector_lines("loads", loads) + vector_lines("steps", steps) + vector_lines("starts", starts) +
                        (sweep.switching ? vector_lines("waves_first", waves_first) + vector_lines("waves_second", waves_second)
                                         : vector_lines("stops", stops) + vector_lines("waves", waves));

    Job job;
    job.name = name;
    job.names = sweep_names(sweep.switching);
    job.points = static_cast<int>(sweep.points.size());
    job.held = held;
    auto finish = [&](const std::string& text, const std::string& key) {
        std::string rendered = render(text, fields, "measurement block of " + name);
        if (!rendered.empty() && rendered.back() == '\n')
            rendered.pop_back();
        fields[key] = rendered;
    };

    // Each output edge starts from the DC point of the input's level before it. A floating inner
    // node keeps the charge of the last edge for microseconds, and the long-idle DC state is the
    // slowest and the one that signoff simulates.
    if (sweep.switching) {
        fs::path deck = bench.decks / "switching.sp";
        std::string block = read_text(bench.decks / "measure_edge.sp");
        auto edge = [&](const std::string& suffix, bool input_rises, bool output_rises) {
            fields["suffix"] = suffix;
            fields["input_edge"] = input_rises ? "rise" : "fall";
            fields["input_level"] = spice_number(vdd * (input_rises ? limits.input_rise : limits.input_fall));
            fields["edge"] = output_rises ? "rise" : "fall";
            fields["output_level"] = spice_number(vdd * (output_rises ? limits.output_rise : limits.output_fall));
            fields["from"] = spice_number(vdd * (output_rises ? limits.lower_rise : limits.upper_fall));
            fields["to"] = spice_number(vdd * (output_rises ? limits.upper_rise : limits.lower_fall));
            finish(block, "measure_" + suffix);
        };
        edge("first", true, sweep.positive);
        edge("second", false, !sweep.positive);
        job.deck = render(read_text(deck), fields, deck.string());
        job.transients = 2 * job.points;
        return job;
    }

    // An input that leaves the output still can charge a floating inner node once and never
    // again, so such a sweep toggles the input one whole cycle before the measured one.
    finish(read_text(bench.decks / "measure_energy.sp"), "measure");
    fs::path deck = bench.decks / "transient.sp";
    job.deck = render(read_text(deck), fields, deck.string());
    job.transients = job.points;
    return job;
}

std::vector<Sample> read_sweep(const Bench& bench, const Sweep& sweep, const Output& output,
                               const LeakageTable& leakage, std::vector<size_t>& missed) {
    double vdd = bench.corner.vdd;
    Levels before = sweep.side, after = sweep.side;
    before[sweep.related] = false;
    after[sweep.related] = true;
    double leak_mean = 0.5 * (leakage.of(before) + leakage.of(after));
    Function function = Function::parse(bench.view.output(sweep.output).function);
    bool level_before = function.evaluate(before), level_after = function.evaluate(after);
    if (sweep.switching && (level_before == level_after || level_after != sweep.positive))
        throw std::runtime_error(bench.view.name + ": the sweep from " + sweep.related + " does not switch " +
                                 sweep.output + " as its sense says");
    if (!sweep.switching && level_before != level_after)
        throw std::runtime_error(bench.view.name + ": the still sweep from " + sweep.related + " switches " + sweep.output);

    std::vector<Sample> samples(sweep.points.size());
    missed.clear();
    for (size_t k = 0; k < sweep.points.size(); ++k) {
        const Values& values = output.points[k];
        if (!output.missing[k].empty()) {
            missed.push_back(k);
            continue;
        }
        double rise = bench.header.edge_time(sweep.points[k].slew), fall = rise;
        double settle = sweep.points[k].settle;
        bool settled = std::fabs(values.at("final_first") - (level_after ? vdd : 0.0)) <= 0.01 * vdd &&
                       std::fabs(values.at("final_second") - (level_before ? vdd : 0.0)) <= 0.01 * vdd;
        if (!settled) {
            missed.push_back(k);
            continue;
        }
        // energy and charge of each window
        auto edge = [&](const std::string& suffix, bool output_rises, double window) {
            Edge found;
            double supplied = -vdd * values.at("supply_" + suffix);
            double charged = output_rises && sweep.switching ? vdd * values.at("load_" + suffix) : 0.0;
            found.energy = supplied - charged - leak_mean * window;
            found.input_charge = -values.at("input_" + suffix);
            if (sweep.switching) {
                found.delay = values.at("delay_" + suffix);
                found.transition = values.at("transition_" + suffix) / bench.header.slew_derate;
            }
            return found;
        };
        samples[k].first = edge("first", level_after, rise + settle);
        samples[k].second = edge("second", level_before, fall + settle);
    }
    return samples;
}

std::vector<Held> state_fields(const Bench& bench, const std::vector<Levels>& states,
                               std::map<std::string, std::string>& fields, const std::string& switching) {
    bench_fields(bench, fields);
    auto inputs = bench.view.input_names();
    fields["count"] = std::to_string(states.size());
    std::vector<Held> held(states.size());
    std::string sources, vectors, alters, printed;
    for (const auto& pin : inputs) {
        if (pin == switching)
            continue;
        std::string source = "v_" + pin, name = "held_" + pin;
        std::transform(name.begin(), name.end(), name.begin(), ::tolower);
        sources += source + " " + bench.ports.at(pin) + " 0 0\n";
        std::vector<double> values;
        for (size_t k = 0; k < states.size(); ++k) {
            values.push_back(states[k].at(pin) ? bench.corner.vdd : 0.0);
            held[k][name] = std::vector<double>(1, values.back());
        }
        vectors += vector_lines("levels_" + pin, values);
        alters += "  alter " + source + " dc = levels_" + pin + "[point]\n  let " + name + " = @" + source + "[dc]\n";
        printed += " " + name;
    }
    if (!printed.empty())
        alters += "  print line" + printed + "\n";
    for (auto* text : {&sources, &vectors, &alters})
        if (!text->empty())
            text->pop_back();
    fields["inputs"] = sources;
    fields["vectors"] = vectors;
    fields["alters"] = alters;
    if (printed.empty())
        held.clear();
    return held;
}

Job leakage_job(const Bench& bench, const std::string& name) {
    std::map<std::string, std::string> fields;
    auto states = all_states(bench.view.input_names());
    auto held = state_fields(bench, states, fields);
    fields["title"] = name + ": supply power of every input state";
    std::string outputs;
    for (const auto& pin : bench.view.outputs)
        outputs += "  let output_" + pin.name + " = v(" + bench.ports.at(pin.name) + ")\n  print output_" + pin.name + "\n";
    if (!outputs.empty())
        outputs.pop_back();
    fields["outputs"] = outputs;

    Job job;
    job.name = name;
    job.deck = render(read_text(bench.decks / "leakage.sp"), fields, (bench.decks / "leakage.sp").string());
    job.names = {"leakage"};
    for (const auto& pin : bench.view.outputs)
        job.names.push_back("output_" + pin.name);
    std::transform(job.names.begin(), job.names.end(), job.names.begin(), [](std::string name) {
        std::transform(name.begin(), name.end(), name.begin(), ::tolower);
        return name;
    });
    job.points = static_cast<int>(states.size());
    job.held = held;
    return job;
}

LeakageTable read_leakage(const Bench& bench, const Output& output, const std::string& name) {
    auto inputs = bench.view.input_names();
    LeakageTable table;
    table.states = all_states(inputs);
    double vdd = bench.corner.vdd;
    for (size_t k = 0; k < table.states.size(); ++k) {
        if (!output.missing[k].empty())
            throw std::runtime_error(name + ": state " + when_of(table.states[k], inputs) + " gave no operating point");
        const Values& values = output.points[k];
        for (const auto& pin : bench.view.outputs) {
            std::string key = "output_" + pin.name;
            std::transform(key.begin(), key.end(), key.begin(), ::tolower);
            bool expected = Function::parse(pin.function).evaluate(table.states[k]);
            double volts = values.at(key);
            if (std::fabs(volts - (expected ? vdd : 0.0)) > 0.1 * vdd)
                throw std::runtime_error(name + ": in state " + when_of(table.states[k], inputs) + " " + pin.name +
                                         " stands at " + spice_number(volts) + " V, not at its rail");
        }
        table.watts.push_back(values.at("leakage"));
    }
    return table;
}

}
