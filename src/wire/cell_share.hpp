#pragma once

#include "cell/measure.hpp"
#include "format/liberty.hpp"
#include "format/techlef.hpp"
#include "kit/corner.hpp"
#include "kit/header.hpp"
#include "spice/pool.hpp"
#include "wire/network.hpp"
#include "wire/reduce.hpp"

#include <filesystem>
#include <functional>
#include <string>
#include <vector>

namespace icorra::wire {

namespace fs = std::filesystem;

// a written library with its header
struct ShareLibrary {
    fs::path path;
    Group library;
    Header header;
};

ShareLibrary read_share_library(const fs::path& path);

// an input pin's capacitance attribute in farads
double load_capacitance(const ShareLibrary& library, const std::string& cell, const std::string& pin);

// The input edge that gives an output edge of a single-input cell, and its ramp from 0 to 100%
// for a table slew under the library's slew thresholds.
struct CellEdge {
    std::string input, output, edge;
    bool input_rises = true;
    double ramp = 0;
};

CellEdge cell_edge(const ShareLibrary& library, const std::string& cell, const std::string& pin,
                   const std::string& edge, double slew);

struct ShareNet {
    std::string cell, layer, edge;
    double length_um = 0;
    std::string name() const;
};

struct ShareSetup {
    fs::path liberty;
    std::string pin;
    double slew = 0;
    double load = 0;
    double vdd = 0;
    double temp = 0;
    fs::path decks = "decks";
};

// One net before ngspice: the driver resistance from the Liberty slope, the model of icorra wire
// and the finely divided line on the model's segments.
struct SharePlan {
    ShareNet net;
    double driver_ohm = 0;
    Network model;
    Reduction reduction;
    Network fine;
    int segments = 0;
    double model_share = 0;
};

// E_wire / (½·ΣC·VDD²), every branch but the first being the wire's
double wire_share(const Network& network, double wire_energy);

// throws where the energies of the model have no converged order
SharePlan plan_share(const ShareSetup& setup, const RoutingLayer& layer, const ShareNet& net);

// decks/wire_step.sp on the finely divided line behind the resistor driver
Job resistor_job(const SharePlan& plan, const ShareSetup& setup);
double resistor_share(const SharePlan& plan, const Output& output, const std::string& where);

// decks/wire_cell.sp: the cell's netlist drives the finely divided line without the driver
// resistor, from a ramp on its input
Job cell_job(const SharePlan& plan, const Bench& bench, const CellEdge& edge, const ShareSetup& setup);
double cell_share(const SharePlan& plan, const CellEdge& edge, const Output& output, const std::string& where);

struct ShareRow {
    ShareNet net;
    double driver_ohm = 0;
    double model_share = 0;
    double resistor_share = 0;
    double cell_share = 0;
};

struct ShareOptions {
    fs::path liberty;
    std::vector<std::string> cells;
    std::string pin;
    double slew_ps = 0;
    std::vector<std::string> layers;
    std::vector<double> lengths_um;
    std::string load_cell, load_pin;
    std::string res = "typ", cap = "typ";
    Corner corner;
    fs::path kit_cells;
    fs::path decks = "decks";
    fs::path build = "build";
    int jobs = 1;
};

// Each net and output edge of every cell, layer and length, with each cell's bench made once its
// arcs have been read. Fails with every net whose run failed, naming its deck.
std::vector<ShareRow> run_share(const ShareOptions& options, const std::function<Bench(const std::string&)>& bench_of);

std::string share_table(const std::vector<ShareRow>& rows);

}
