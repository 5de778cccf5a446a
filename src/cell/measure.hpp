#pragma once

#include "cell/arcs.hpp"
#include "cell/view.hpp"
#include "kit/header.hpp"
#include "kit/netlist.hpp"
#include "spice/deck.hpp"
#include "spice/pool.hpp"

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace icorra {

namespace fs = std::filesystem;

struct Bench {
    Corner corner;
    Header header;
    ModelSet models;
    Subcircuit netlist;
    CellView view;
    fs::path decks;
    std::map<std::string, std::string> ports;
};

Bench make_bench(const Corner& corner, const Header& header, const ModelSet& models, const Subcircuit& netlist,
                 const CellView& view, const fs::path& decks);

struct Point {
    double slew = 0;
    double load = 0;
    double settle = 0;
};

// One output edge: delay and transition are zero for an input that leaves the output still.
struct Edge {
    double delay = 0;
    double transition = 0;
    double energy = 0;
    double input_charge = 0;
};

// The input rises first and falls second.
struct Sample {
    Edge first, second;
};

struct Sweep {
    std::string label;
    std::string related;
    std::string output;
    Levels side;
    bool switching = true;
    bool positive = false;
    std::vector<Point> points;
};

struct LeakageTable {
    std::vector<Levels> states;
    std::vector<double> watts;
    double of(const Levels& levels) const;
};

Job sweep_job(const Bench& bench, const Sweep& sweep, const std::string& name);
std::vector<std::string> sweep_names(bool switching);

// Samples of a finished sweep; a point that misses a crossing or has not settled is left out
// and named in missed.
std::vector<Sample> read_sweep(const Bench& bench, const Sweep& sweep, const Output& output,
                               const LeakageTable& leakage, std::vector<size_t>& missed);

Job leakage_job(const Bench& bench, const std::string& name);

// The fields that every deck of a bench shares: models, temp, netlist, vdd, cell and ports.
void bench_fields(const Bench& bench, std::map<std::string, std::string>& fields);

// Models, netlist and a DC source on each input but the switching one, whose levels a control
// loop sets state by state with alter. Returns what each state leaves in the sources.
std::vector<Held> state_fields(const Bench& bench, const std::vector<Levels>& states,
                               std::map<std::string, std::string>& fields, const std::string& switching = "");

std::string vector_lines(const std::string& name, std::vector<double> values);
LeakageTable read_leakage(const Bench& bench, const Output& output, const std::string& name);

}
