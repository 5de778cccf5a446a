#include "cell/verify.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace icorra {

Levels state_of(const std::string& when, const std::vector<std::string>& inputs) {
    Function condition = Function::parse(when);
    for (const auto& name : condition.variables())
        if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
            throw std::runtime_error("when \"" + when + "\" names " + name + ", which is no input");
    std::vector<Levels> found;
    for (const auto& levels : all_states(inputs))
        if (condition.evaluate(levels))
            found.push_back(levels);
    if (found.size() != 1)
        throw std::runtime_error("when \"" + when + "\" holds in " + std::to_string(found.size()) +
                                 " input states, not in one");
    return found.front();
}

static double written_number(const Group& group, const std::string& key, const std::string& where) {
    if (!group.attribute(key))
        throw std::runtime_error(where + " has no " + key);
    return group.number(key);
}

std::vector<HeldLeakage> held_leakage(const Bench& bench, const Group& cell, const Header& written, Pool& pool,
                                      Usage& usage) {
    auto inputs = bench.view.input_names();
    std::vector<HeldLeakage> checks;
    std::vector<Levels> states;
    for (const Group* group : cell.all("leakage_power")) {
        HeldLeakage check;
        check.cell = cell.name();
        check.when = group->text("when");
        check.written = written_number(*group, "value", check.cell + " leakage_power " + check.when) *
                        written.units.leakage_power.seconds_or_si;
        states.push_back(state_of(check.when, inputs));
        checks.push_back(check);
    }
    if (checks.size() != all_states(inputs).size())
        throw std::runtime_error(cell.name() + " has " + std::to_string(checks.size()) + " leakage_power groups for " +
                                 std::to_string(all_states(inputs).size()) + " input states");

    // the transient starts at the state's own operating point and is held there
    std::map<std::string, std::string> fields;
    auto held = state_fields(bench, states, fields);
    std::string name = cell.name() + ".verify.leakage";
    fields["title"] = name + ": supply power of every leakage state held for 100 ns";
    fields["stop"] = "1e-7";
    fields["from"] = "9e-8";
    fs::path deck = bench.decks / "leakage_held.sp";
    Job job{name, render(read_text(deck), fields, deck.string()), {"current"}, static_cast<int>(states.size()),
            static_cast<int>(states.size()), held};
    Outcome outcome = pool.run({job}).front();
    usage.add(outcome);
    for (size_t k = 0; k < checks.size(); ++k) {
        if (!outcome.output.missing[k].empty())
            throw std::runtime_error(name + ": no supply current held in state " + checks[k].when);
        checks[k].held = -bench.corner.vdd * outcome.output.points[k].at("current");
    }
    return checks;
}

void keep_worst(DirectCapacitance& check, double transition, const std::string& where) {
    if (!std::isfinite(transition))
        throw std::runtime_error(check.cell + " " + check.pin + ": a transition that is not finite at " + where);
    if (check.worst_case.empty() || transition > check.worst) {
        check.worst = transition;
        check.worst_case = where;
    }
}

DirectCapacitance direct_capacitance(const Bench& bench, const Group& cell, const Header& written,
                                     const std::string& output, Pool& pool, Usage& usage) {
    const auto& units = written.units;
    const Group* pin = cell.find("pin", output);
    if (!pin)
        throw std::runtime_error(cell.name() + " has no pin " + output + " in the written library");
    DirectCapacitance check;
    check.cell = cell.name();
    check.pin = output;
    check.max_capacitance = written_number(*pin, "max_capacitance", cell.name() + " " + output) * units.capacitance;
    check.limit = written.default_max_transition;
    if (!(check.max_capacitance > 0) || !(check.limit > 0))
        throw std::runtime_error(cell.name() + " " + output + ": max_capacitance and default_max_transition must be positive");

    // smallest slew of the pin's timing tables
    check.slew = INFINITY;
    for (const Group* timing : pin->all("timing"))
        for (const auto& table : timing->groups)
            if (const auto* slews = table.complex_attribute("index_1"))
                for (double slew : numbers_of(*slews, cell.name() + " " + output + " " + table.type))
                    check.slew = std::min(check.slew, slew * units.time.seconds_or_si);
    if (!std::isfinite(check.slew))
        throw std::runtime_error(cell.name() + " " + output + " has no timing table");

    double vdd = bench.corner.vdd, window = 10 * check.limit;
    double edge = written.edge_time(check.slew);
    double start = 1e-9, middle = start + edge + window, stop = middle + edge + window;
    std::string wave = spice_list(written.pulse(check.slew, start, middle, vdd));
    const auto& limits = written.thresholds;
    auto inputs = bench.view.input_names();
    for (const auto& arc : timing_arcs(Function::parse(bench.view.output(output).function), inputs, output)) {
        std::map<std::string, std::string> fields;
        auto held = state_fields(bench, arc.states, fields, arc.related);
        std::string name = cell.name() + ".verify.max_capacitance." + arc.related + "-" + output +
                           (arc.positive ? ".positive" : ".negative");
        fields["title"] = name + ": " + arc.related + " switching into max_capacitance";
        fields["input"] = bench.ports.at(arc.related);
        fields["output"] = bench.ports.at(output);
        fields["load"] = spice_number(check.max_capacitance);
        fields["wave"] = wave;
        fields["start"] = spice_number(start);
        fields["middle"] = spice_number(middle);
        fields["stop"] = spice_number(stop);
        fields["step"] = spice_number(check.limit / 200);

        // the transient runs a step past the last measurement, which can fail at its very last point
        fields["finish"] = spice_number(stop + check.limit / 200);
        auto edge = [&](bool rising, const std::string& suffix) {
            fields["edge_" + suffix] = rising ? "rise" : "fall";
            fields["from_" + suffix] = spice_number(vdd * (rising ? limits.lower_rise : limits.upper_fall));
            fields["to_" + suffix] = spice_number(vdd * (rising ? limits.upper_rise : limits.lower_fall));
        };
        edge(arc.positive, "first");
        edge(!arc.positive, "second");
        fs::path deck = bench.decks / "max_capacitance.sp";
        Job job{name, render(read_text(deck), fields, deck.string()), {"first", "second", "final_first", "final_second"},
                static_cast<int>(arc.states.size()), static_cast<int>(arc.states.size()), held};
        Outcome outcome = pool.run({job}).front();
        usage.add(outcome);

        for (size_t k = 0; k < arc.states.size(); ++k) {
            std::string state = arc.related + (arc.states[k].empty() ? "" : " when " + when_of(arc.states[k], inputs));
            if (!outcome.output.missing[k].empty())
                throw std::runtime_error(name + ": no output transition for " + state);
            const Values& values = outcome.output.points[k];
            double after = arc.positive ? vdd : 0.0, before = vdd - after;
            if (std::fabs(values.at("final_first") - after) > 0.01 * vdd ||
                std::fabs(values.at("final_second") - before) > 0.01 * vdd)
                throw std::runtime_error(name + ": the output has not settled for " + state);
            keep_worst(check, values.at("first") / written.slew_derate,
                       state + (arc.positive ? ", output rise" : ", output fall"));
            keep_worst(check, values.at("second") / written.slew_derate,
                       state + (arc.positive ? ", output fall" : ", output rise"));
        }
    }
    return check;
}

std::string leakage_miss(const HeldLeakage& check, const VerifyBounds& bounds) {
    if (!(check.held > 0) || !std::isfinite(check.written))
        return "the held transient gives no positive supply power";
    double share = std::fabs(check.written - check.held) / check.held;
    if (share <= bounds.leakage_share)
        return "";
    char text[160];
    std::snprintf(text, sizeof text, "written %.4g pW, held %.4g pW, %.1f%% apart", check.written * 1e12,
                  check.held * 1e12, 100 * share);
    return text;
}

std::string capacitance_miss(const DirectCapacitance& check, const VerifyBounds& bounds) {
    char text[200];
    if (check.worst > check.limit * (1 + bounds.over_limit)) {
        std::snprintf(text, sizeof text, "transition %.4g ps passes the limit %.4g ps at max_capacitance", check.worst * 1e12,
                      check.limit * 1e12);
        return text;
    }
    if (check.worst < check.limit * (1 - bounds.under_limit)) {
        std::snprintf(text, sizeof text, "transition %.4g ps lies %.2f%% under the limit %.4g ps, so a larger load is allowed",
                      check.worst * 1e12, 100 * (1 - check.worst / check.limit), check.limit * 1e12);
        return text;
    }
    return "";
}

}
