#pragma once

#include "cell/arcs.hpp"
#include "cell/measure.hpp"
#include "cell/table.hpp"
#include "cell/view.hpp"
#include "spice/pool.hpp"

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace icorra {

struct Settings {
    int refinement_passes = 2;
    int reruns = 2;
    double rerun_factor = 4;
    double arc_share = 0.05;
    double arc_floor = 2e-12;
    int capacitance_runs = 4;
};

// A timing group: with an empty when, the default group, whose entries are those of the
// slowest state at each point; otherwise the group of the one state that when names.
struct ArcTables {
    TimingArc arc;
    Levels when;
    Grid grid;
    Table cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power;
    std::vector<int> added_slews, added_loads;
};

struct InputPower {
    Levels when;
    std::vector<double> slews, rise, fall;
};

struct InputResult {
    std::string pin;
    double rise_capacitance = 0, fall_capacitance = 0;
    std::vector<InputPower> powers;
};

struct OutputResult {
    std::string pin;
    double max_capacitance = 0;
    std::vector<ArcTables> arcs;
};

struct CellResult {
    CellView view;
    std::vector<InputResult> inputs;
    std::vector<OutputResult> outputs;
    LeakageTable leakage;
    Usage usage;
    std::vector<std::string> notes;
};

using KitGrids = std::map<std::pair<std::string, std::string>, Grid>;

CellResult characterise(const Bench& bench, Pool& pool, const KitGrids& grids, const Settings& settings);

// Of the side states at one point, the first edge of the state whose first delay is greatest
// and the second edge of the state whose second delay is greatest, each whole.
std::pair<Edge, Edge> slowest_edges(const std::vector<Sample>& states);

// The longest output transition of either edge over the side states at one point.
double worst_transition(const std::vector<Sample>& samples);

}
