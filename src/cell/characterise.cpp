#include "cell/characterise.hpp"

#include "cell/grid.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>
#include <stdexcept>

namespace icorra {

namespace {

using Key = std::pair<double, double>;
using Store = std::map<Key, Sample>;

struct Settle {
    double low_load = 0, low = 0, slope = 0;
    double at(double load, double edge) const {
        return std::max(3e-11, std::max(low, low + slope * (load - low_load))) + 0.25 * edge;
    }
};

// a name fit for a run folder: !A&B becomes nA_B
std::string readable(std::string text) {
    for (auto& c : text)
        if (c == '!')
            c = 'n';
        else if (c == '&')
            c = '_';
    return text;
}

// The default group's grid holds every state; where an arc has more than one state, each
// state also has a grid of its own, refined on that state's samples alone.
struct ArcWork {
    TimingArc arc;
    Grid grid;
    std::vector<Store> stores;
    Settle settle;
    std::vector<int> added_slews, added_loads;
    std::vector<Grid> own;
    std::vector<std::vector<int>> own_added_slews, own_added_loads;

    bool conditional() const { return arc.states.size() > 1; }
};

class Characterisation {
public:
    Characterisation(const Bench& bench, Pool& pool, const KitGrids& grids, const Settings& settings)
        : bench_(bench), pool_(pool), grids_(grids), settings_(settings) {}

    CellResult run();

private:
    struct Request {
        size_t arc;
        size_t state;
        std::vector<Point> points;
    };

    std::vector<std::vector<Sample>> simulate(std::vector<Sweep> sweeps, const std::string& stage);
    void fill(const std::vector<Request>& requests, const std::string& stage);
    std::vector<Point> missing(const ArcWork& work, size_t state, const std::vector<double>& slews,
                               const std::vector<double>& loads) const;
    std::vector<Point> missing(const ArcWork& work, size_t state, const std::vector<Grid>& grids) const;
    void probe();
    void grid();
    double max_capacitance(const std::string& output);
    void refine(int pass);
    ArcTables tables(const ArcWork& work) const;
    ArcTables state_tables(const ArcWork& work, size_t state) const;
    std::vector<Sample> samples_at(const ArcWork& work, const Key& key) const;
    std::vector<InputResult> inputs();
    std::string label(size_t arc, size_t state) const;

    const Bench& bench_;
    Pool& pool_;
    const KitGrids& grids_;
    const Settings& settings_;
    CellResult result_;
    std::vector<ArcWork> arcs_;
    std::map<std::pair<std::string, std::string>, std::pair<std::vector<double>, std::vector<Sample>>> still_;
};

std::string Characterisation::label(size_t arc, size_t state) const {
    const auto& work = arcs_[arc];
    std::string text = work.arc.related + "-" + work.arc.output + (work.arc.positive ? ".positive" : ".negative");
    if (!work.arc.states[state].empty())
        text += "." + when_of(work.arc.states[state], bench_.view.input_names());
    return readable(text);
}

std::vector<std::vector<Sample>> Characterisation::simulate(std::vector<Sweep> sweeps, const std::string& stage) {
    std::vector<std::vector<Sample>> found(sweeps.size());
    std::vector<std::vector<size_t>> places(sweeps.size());
    for (size_t k = 0; k < sweeps.size(); ++k) {
        found[k].resize(sweeps[k].points.size());
        for (size_t p = 0; p < sweeps[k].points.size(); ++p)
            places[k].push_back(p);
    }
    for (int attempt = 0;; ++attempt) {
        // a whole sweep in one ngspice process
        std::vector<size_t> owners;
        std::vector<Job> jobs;
        for (size_t k = 0; k < sweeps.size(); ++k)
            if (!sweeps[k].points.empty()) {
                jobs.push_back(sweep_job(bench_, sweeps[k], bench_.view.name + "." + stage + "." + sweeps[k].label +
                                                             (attempt ? ".rerun" + std::to_string(attempt) : "")));
                owners.push_back(k);
            }
        if (jobs.empty())
            return found;
        auto outcomes = pool_.run(jobs);

        // points that missed run again with a longer stop time
        std::vector<Sweep> again = sweeps;
        std::vector<std::vector<size_t>> again_places(sweeps.size());
        for (auto& sweep : again)
            sweep.points.clear();
        for (size_t j = 0; j < jobs.size(); ++j) {
            result_.usage.add(outcomes[j]);
            size_t k = owners[j];
            std::vector<size_t> missed;
            auto samples = read_sweep(bench_, sweeps[k], outcomes[j].output, result_.leakage, missed);
            std::set<size_t> lost(missed.begin(), missed.end());
            for (size_t p = 0; p < samples.size(); ++p) {
                if (!lost.count(p)) {
                    found[k][places[k][p]] = samples[p];
                    continue;
                }
                if (attempt == settings_.reruns) {
                    char text[200];
                    std::snprintf(text, sizeof text, " at slew %.4g ps, load %.4g fF: ",
                                  sweeps[k].points[p].slew * 1e12, sweeps[k].points[p].load * 1e15);
                    std::string reason = "the output stands more than 1% of the supply from its rail";
                    if (!outcomes[j].output.missing[p].empty()) {
                        reason = "no value for";
                        for (const auto& name : outcomes[j].output.missing[p])
                            reason += " " + name;
                    }
                    throw std::runtime_error("deck " + pool_.keep(jobs[j]).string() + text + reason + " after " +
                                             std::to_string(settings_.reruns) + " reruns with a longer stop time");
                }
                Point longer = sweeps[k].points[p];
                longer.settle *= settings_.rerun_factor;
                again[k].points.push_back(longer);
                again_places[k].push_back(places[k][p]);
            }
        }
        sweeps = std::move(again);
        places = std::move(again_places);
    }
}

std::vector<Point> Characterisation::missing(const ArcWork& work, size_t state, const std::vector<double>& slews,
                                             const std::vector<double>& loads) const {
    std::vector<Point> points;
    for (double slew : slews)
        for (double load : loads)
            if (!work.stores[state].count({slew, load}))
                points.push_back({slew, load, work.settle.at(load, bench_.header.edge_time(slew))});
    return points;
}

std::vector<Point> Characterisation::missing(const ArcWork& work, size_t state, const std::vector<Grid>& grids) const {
    std::set<Key> seen;
    std::vector<Point> points;
    for (const auto& grid : grids)
        for (const auto& point : missing(work, state, grid.slews, grid.loads))
            if (seen.insert({point.slew, point.load}).second)
                points.push_back(point);
    return points;
}

void Characterisation::fill(const std::vector<Request>& requests, const std::string& stage) {
    std::vector<Sweep> sweeps;
    for (const auto& request : requests) {
        const auto& arc = arcs_[request.arc].arc;
        sweeps.push_back({label(request.arc, request.state), arc.related, arc.output, arc.states[request.state], true,
                          arc.positive, request.points});
    }
    auto found = simulate(sweeps, stage);
    for (size_t k = 0; k < requests.size(); ++k) {
        auto& store = arcs_[requests[k].arc].stores[requests[k].state];
        for (size_t p = 0; p < requests[k].points.size(); ++p)
            store[{requests[k].points[p].slew, requests[k].points[p].load}] = found[k][p];
    }
}

void Characterisation::probe() {
    std::vector<Sweep> sweeps;
    for (size_t a = 0; a < arcs_.size(); ++a) {
        const auto& work = arcs_[a];
        double slew = work.grid.slews.front(), low = work.grid.loads.front(), high = work.grid.loads.back();
        std::vector<Point> points;
        for (double load : {low, high})
            points.push_back({slew, load, 5e-8 + 2e5 * load});
        sweeps.push_back({label(a, 0), work.arc.related, work.arc.output, work.arc.states.front(), true,
                          work.arc.positive, points});
    }
    auto found = simulate(sweeps, "probe");
    for (size_t a = 0; a < arcs_.size(); ++a) {
        auto span = [](const Sample& sample) {
            return std::max(std::max(sample.first.delay, 0.0) + sample.first.transition,
                            std::max(sample.second.delay, 0.0) + sample.second.transition);
        };
        double low = 4 * span(found[a][0]), high = 4 * span(found[a][1]);
        auto& settle = arcs_[a].settle;
        settle.low_load = arcs_[a].grid.loads.front();
        settle.low = low;
        settle.slope = std::max(0.0, (high - low) / (arcs_[a].grid.loads.back() - arcs_[a].grid.loads.front()));
    }
}

void Characterisation::grid() {
    std::vector<Request> requests;
    for (size_t a = 0; a < arcs_.size(); ++a)
        for (size_t s = 0; s < arcs_[a].arc.states.size(); ++s)
            requests.push_back({a, s, missing(arcs_[a], s, arcs_[a].grid.slews, arcs_[a].grid.loads)});

    std::vector<Sweep> still;
    std::vector<std::pair<std::string, std::string>> keys;
    auto names = bench_.view.input_names();
    for (const auto& pin : bench_.view.inputs) {
        const ArcWork* source = nullptr;
        for (const auto& work : arcs_)
            if (work.arc.related == pin.name && !source)
                source = &work;
        if (!source)
            throw std::runtime_error(bench_.view.name + ": input " + pin.name + " has no timing arc");
        for (const auto& output : bench_.view.outputs)
            for (const auto& state : still_states(Function::parse(output.function), names, pin.name)) {
                std::vector<Point> points;
                double load = source->grid.loads.front();
                for (double slew : source->grid.slews)
                    points.push_back({slew, load, source->settle.at(load, bench_.header.edge_time(slew))});
                still.push_back({readable(pin.name + ".still." + when_of(state.levels, names)), pin.name, output.name,
                                 state.levels, false, false, points});
                keys.emplace_back(pin.name, when_of(state.levels, names));
            }
    }

    std::vector<Sweep> sweeps = still;
    for (const auto& request : requests) {
        const auto& arc = arcs_[request.arc].arc;
        sweeps.push_back({label(request.arc, request.state), arc.related, arc.output, arc.states[request.state], true,
                          arc.positive, request.points});
    }
    auto found = simulate(sweeps, "grid");
    for (size_t k = 0; k < still.size(); ++k) {
        std::vector<double> slews;
        for (const auto& point : still[k].points)
            slews.push_back(point.slew);
        still_[keys[k]] = {slews, found[k]};
    }
    for (size_t k = 0; k < requests.size(); ++k) {
        auto& store = arcs_[requests[k].arc].stores[requests[k].state];
        for (size_t p = 0; p < requests[k].points.size(); ++p)
            store[{requests[k].points[p].slew, requests[k].points[p].load}] = found[still.size() + k][p];
    }
}

double Characterisation::max_capacitance(const std::string& output) {
    double limit = bench_.header.default_max_transition;
    std::vector<size_t> mine;
    for (size_t a = 0; a < arcs_.size(); ++a)
        if (arcs_[a].arc.output == output)
            mine.push_back(a);
    const Grid& grid = arcs_[mine.front()].grid;
    double slew = grid.slews.front();
    for (size_t a : mine)
        if (arcs_[a].grid.slews.front() != slew || arcs_[a].grid.loads != grid.loads)
            throw std::runtime_error(bench_.view.name + ": the arcs of " + output + " start from different grids");

    auto worst_at = [&](double load) {
        std::vector<Sample> samples;
        for (size_t a : mine)
            for (const auto& store : arcs_[a].stores)
                samples.push_back(store.at({slew, load}));
        return worst_transition(samples);
    };
    std::vector<double> loads = grid.loads, transitions;
    for (double load : loads)
        transitions.push_back(worst_at(load));

    double best = 0;
    for (size_t k = 0; k < loads.size(); ++k)
        if (transitions[k] <= limit)
            best = loads[k];
    if (best == 0)
        throw std::runtime_error(bench_.view.name + " " + output + ": the transition passes default_max_transition at the smallest load");

    // The transition grows nearly linearly with load, so a few direct runs aimed just under the limit settle it.
    double target = limit * (1 - 0.0025);
    for (int run = 0; run < settings_.capacitance_runs; ++run) {
        double candidate = load_at_limit(loads, transitions, target);
        if (std::fabs(candidate - best) <= 1e-3 * best)
            break;
        std::vector<Request> requests;
        for (size_t a : mine)
            for (size_t s = 0; s < arcs_[a].arc.states.size(); ++s)
                requests.push_back({a, s, missing(arcs_[a], s, {slew}, {candidate})});
        fill(requests, "max_capacitance." + output + "." + std::to_string(run));
        double reached = worst_at(candidate);
        auto place = std::lower_bound(loads.begin(), loads.end(), candidate) - loads.begin();
        loads.insert(loads.begin() + place, candidate);
        transitions.insert(transitions.begin() + place, reached);
        if (reached <= limit)
            best = std::max(best, candidate);
        if (reached <= limit && reached >= target * (1 - 0.0025))
            break;
    }
    return best;
}

namespace {

// Rows and columns of a grid whose centre misses interpolation by more than half the arc bound.
struct Misses {
    std::set<size_t> rows, columns;
};

bool edges_miss(const ArcTables& current, bool rising_first, double slew, double load, const Edge& first,
                const Edge& second, double share, double floor) {
    const Table& first_delay = rising_first ? current.cell_rise : current.cell_fall;
    const Table& first_slew = rising_first ? current.rise_transition : current.fall_transition;
    const Table& second_delay = rising_first ? current.cell_fall : current.cell_rise;
    const Table& second_slew = rising_first ? current.fall_transition : current.rise_transition;
    return misses(first_delay.interpolate(slew, load), first.delay, share, floor) ||
           misses(first_slew.interpolate(slew, load), first.transition, share, floor) ||
           misses(second_delay.interpolate(slew, load), second.delay, share, floor) ||
           misses(second_slew.interpolate(slew, load), second.transition, share, floor);
}

// The centres of a grid whose first or second edge misses the current tables.
template <typename EdgesAt>
Misses missed_centres(const ArcTables& current, const Grid& centres, bool rising_first, double share, double floor,
                      EdgesAt edges_at) {
    Misses found;
    for (size_t i = 0; i < centres.slews.size(); ++i)
        for (size_t j = 0; j < centres.loads.size(); ++j) {
            double slew = centres.slews[i], load = centres.loads[j];
            auto [first, second] = edges_at(Key{slew, load});
            if (edges_miss(current, rising_first, slew, load, first, second, share, floor)) {
                found.rows.insert(i);
                found.columns.insert(j);
            }
        }
    return found;
}

Grid refined(const Grid& grid, const std::vector<double>& slews, const std::vector<double>& loads, const Misses& found,
             std::vector<int>& added_slews, std::vector<int>& added_loads) {
    std::vector<double> rows, columns;
    for (size_t i : found.rows)
        rows.push_back(slews[i]);
    for (size_t j : found.columns)
        columns.push_back(loads[j]);
    added_slews.push_back(static_cast<int>(rows.size()));
    added_loads.push_back(static_cast<int>(columns.size()));
    return {merged(grid.slews, rows), merged(grid.loads, columns)};
}

}

void Characterisation::refine(int pass) {
    // centres of the default grid for every state, and of each state's own grid for that state
    std::vector<Request> requests;
    std::vector<Grid> centres(arcs_.size());
    std::vector<std::vector<Grid>> own_centres(arcs_.size());
    for (size_t a = 0; a < arcs_.size(); ++a) {
        auto& work = arcs_[a];
        centres[a] = {midpoints(work.grid.slews), midpoints(work.grid.loads)};
        for (size_t s = 0; s < work.arc.states.size(); ++s) {
            std::vector<Grid> grids{centres[a]};
            if (work.conditional()) {
                own_centres[a].push_back({midpoints(work.own[s].slews), midpoints(work.own[s].loads)});
                grids.push_back(own_centres[a].back());
            }
            requests.push_back({a, s, missing(work, s, grids)});
        }
    }
    fill(requests, "refine" + std::to_string(pass));

    double share = settings_.arc_share / 2, floor = settings_.arc_floor / 2;
    requests.clear();
    for (size_t a = 0; a < arcs_.size(); ++a) {
        auto& work = arcs_[a];
        bool rising_first = work.arc.positive;

        // the default group against the slowest state at each centre
        Misses found = missed_centres(tables(work), centres[a], rising_first, share, floor,
                                      [&](const Key& key) { return slowest_edges(samples_at(work, key)); });
        work.grid = refined(work.grid, centres[a].slews, centres[a].loads, found, work.added_slews, work.added_loads);

        // each state's own group against its own samples
        for (size_t s = 0; work.conditional() && s < work.arc.states.size(); ++s) {
            const Grid& middle = own_centres[a][s];
            Misses state_found = missed_centres(state_tables(work, s), middle, rising_first, share, floor, [&](const Key& key) {
                const Sample& sample = work.stores[s].at(key);
                return std::pair<Edge, Edge>{sample.first, sample.second};
            });
            work.own[s] = refined(work.own[s], middle.slews, middle.loads, state_found, work.own_added_slews[s],
                                  work.own_added_loads[s]);
        }

        for (size_t s = 0; s < work.arc.states.size(); ++s) {
            std::vector<Grid> grids{work.grid};
            if (work.conditional())
                grids.push_back(work.own[s]);
            requests.push_back({a, s, missing(work, s, grids)});
        }
    }
    fill(requests, "refined" + std::to_string(pass));
}

std::vector<Sample> Characterisation::samples_at(const ArcWork& work, const Key& key) const {
    std::vector<Sample> samples;
    for (const auto& store : work.stores) {
        auto found = store.find(key);
        if (found == store.end())
            throw std::runtime_error(bench_.view.name + ": no sample at a grid point of " + work.arc.related);
        samples.push_back(found->second);
    }
    return samples;
}

namespace {

ArcTables blank_tables(const TimingArc& arc, const Grid& grid) {
    ArcTables out;
    out.arc = arc;
    out.grid = grid;
    Table blank(grid.slews, grid.loads);
    out.cell_rise = out.cell_fall = out.rise_transition = out.fall_transition = out.rise_power = out.fall_power = blank;
    return out;
}

void put(ArcTables& out, size_t i, size_t j, const Edge& first, const Edge& second) {
    const Edge& rise = out.arc.positive ? first : second;
    const Edge& fall = out.arc.positive ? second : first;
    out.cell_rise.at(i, j) = rise.delay;
    out.rise_transition.at(i, j) = rise.transition;
    out.rise_power.at(i, j) = rise.energy;
    out.cell_fall.at(i, j) = fall.delay;
    out.fall_transition.at(i, j) = fall.transition;
    out.fall_power.at(i, j) = fall.energy;
}

}

ArcTables Characterisation::tables(const ArcWork& work) const {
    ArcTables out = blank_tables(work.arc, work.grid);
    out.added_slews = work.added_slews;
    out.added_loads = work.added_loads;
    for (size_t i = 0; i < work.grid.slews.size(); ++i)
        for (size_t j = 0; j < work.grid.loads.size(); ++j) {
            auto [early, late] = slowest_edges(samples_at(work, {work.grid.slews[i], work.grid.loads[j]}));
            put(out, i, j, early, late);
        }
    return out;
}

ArcTables Characterisation::state_tables(const ArcWork& work, size_t state) const {
    TimingArc arc = work.arc;
    arc.states = {work.arc.states[state]};
    ArcTables out = blank_tables(arc, work.own[state]);
    out.when = work.arc.states[state];
    out.added_slews = work.own_added_slews[state];
    out.added_loads = work.own_added_loads[state];
    const Store& store = work.stores[state];
    for (size_t i = 0; i < out.grid.slews.size(); ++i)
        for (size_t j = 0; j < out.grid.loads.size(); ++j) {
            auto found = store.find({out.grid.slews[i], out.grid.loads[j]});
            if (found == store.end())
                throw std::runtime_error(bench_.view.name + ": no sample at a grid point of " + work.arc.related +
                                         " when " + when_of(out.when, bench_.view.input_names()));
            put(out, i, j, found->second.first, found->second.second);
        }
    return out;
}

std::vector<InputResult> Characterisation::inputs() {
    std::vector<InputResult> found;
    auto names = bench_.view.input_names();
    double vdd = bench_.corner.vdd;
    for (const auto& pin : bench_.view.inputs) {
        InputResult input;
        input.pin = pin.name;
        std::vector<double> rises, falls;
        for (const auto& work : arcs_) {
            if (work.arc.related != pin.name)
                continue;
            Key key{work.grid.slews.front(), work.grid.loads.front()};
            for (const auto& store : work.stores) {
                rises.push_back(store.at(key).first.input_charge / vdd);
                falls.push_back(-store.at(key).second.input_charge / vdd);
            }
        }
        input.rise_capacitance = rises[greatest(rises)];
        input.fall_capacitance = falls[greatest(falls)];
        for (const auto& output : bench_.view.outputs)
            for (const auto& state : still_states(Function::parse(output.function), names, pin.name)) {
                const auto& [slews, samples] = still_.at({pin.name, when_of(state.levels, names)});
                InputPower power;
                power.when = state.levels;
                power.slews = slews;
                for (size_t k = 0; k < samples.size(); ++k) {
                    power.rise.push_back(samples[k].first.energy);
                    power.fall.push_back(samples[k].second.energy);
                }
                input.powers.push_back(power);
            }
        found.push_back(input);
    }
    return found;
}

CellResult Characterisation::run() {
    result_.view = bench_.view;
    auto names = bench_.view.input_names();

    // leakage first, since every energy subtracts it
    auto outcomes = pool_.run({leakage_job(bench_, bench_.view.name + ".leakage")});
    result_.usage.add(outcomes.front());
    result_.leakage = read_leakage(bench_, outcomes.front().output, bench_.view.name + ".leakage");

    // arcs on the kit's grids
    for (const auto& output : bench_.view.outputs)
        for (const auto& arc : timing_arcs(Function::parse(output.function), names, output.name)) {
            auto grid = grids_.find({output.name, arc.related});
            if (grid == grids_.end())
                throw std::runtime_error(bench_.view.name + ": no grid for " + arc.related + " to " + output.name);
            ArcWork work;
            work.arc = arc;
            work.grid = grid->second;
            work.stores.resize(arc.states.size());
            arcs_.push_back(work);
        }

    probe();
    grid();

    // max_capacitance, then the load axis out to it
    for (const auto& output : bench_.view.outputs) {
        OutputResult item;
        item.pin = output.name;
        item.max_capacitance = max_capacitance(output.name);
        for (auto& work : arcs_)
            if (work.arc.output == output.name)
                work.grid.loads = extended_loads(work.grid.loads, item.max_capacitance);
        result_.outputs.push_back(item);
    }
    std::vector<Request> requests;
    for (size_t a = 0; a < arcs_.size(); ++a)
        for (size_t s = 0; s < arcs_[a].arc.states.size(); ++s)
            requests.push_back({a, s, missing(arcs_[a], s, arcs_[a].grid.slews, arcs_[a].grid.loads)});
    fill(requests, "extended");

    // each state's own grid starts from the extended grid
    for (auto& work : arcs_)
        if (work.conditional()) {
            work.own.assign(work.arc.states.size(), work.grid);
            work.own_added_slews.assign(work.arc.states.size(), {});
            work.own_added_loads.assign(work.arc.states.size(), {});
        }
    for (int pass = 1; pass <= settings_.refinement_passes; ++pass)
        refine(pass);

    // conditional groups before the default group of their arc
    for (auto& output : result_.outputs)
        for (const auto& work : arcs_) {
            if (work.arc.output != output.pin)
                continue;
            for (size_t s = 0; work.conditional() && s < work.arc.states.size(); ++s)
                output.arcs.push_back(state_tables(work, s));
            output.arcs.push_back(tables(work));
        }
    result_.inputs = inputs();
    return result_;
}

}

std::pair<Edge, Edge> slowest_edges(const std::vector<Sample>& states) {
    std::vector<double> first, second;
    for (const auto& sample : states) {
        first.push_back(sample.first.delay);
        second.push_back(sample.second.delay);
    }
    return {states[greatest(first)].first, states[greatest(second)].second};
}

double worst_transition(const std::vector<Sample>& samples) {
    std::vector<double> transitions;
    for (const auto& sample : samples) {
        transitions.push_back(sample.first.transition);
        transitions.push_back(sample.second.transition);
    }
    if (transitions.empty())
        throw std::runtime_error("no transition to take the worst of");
    return transitions[greatest(transitions)];
}

CellResult characterise(const Bench& bench, Pool& pool, const KitGrids& grids, const Settings& settings) {
    return Characterisation(bench, pool, grids, settings).run();
}

}
