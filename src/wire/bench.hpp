#pragma once

#include "format/techlef.hpp"
#include "wire/ladder.hpp"
#include "wire/netlist.hpp"
#include "wire/network.hpp"
#include "wire/reduce.hpp"

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace icorra::wire {

namespace fs = std::filesystem;

// [[net]] tables with name, layer, length_um, driver_ohm, load_ff and an optional width_um, with
// name, spef, net and driver_ohm for a net read from a SPEF file, or with name and netlist for a
// network of R, L, C and its own step source, whose every leaf is reported
std::vector<Wire> read_wire_cases(const fs::path& file, double amplitude);

// π sections a segment of the finely divided line that the reference decks simulate
inline constexpr int reference_sections = 100;

// A step deck's R, L and C elements, each numbered by its kind, the node that the step drives, the
// SPICE name of each node of the network or file and each resistor with the nodes across it.
struct DeckResistor {
    std::string name;
    std::string near;
    std::string far;
    double resistance = 0;
};

struct DeckCircuit {
    std::string elements;
    std::string source;
    std::map<std::string, std::string> nodes;
    std::vector<DeckResistor> resistors;
};

// every element of each branch of a network, the driver's resistor first
DeckCircuit deck_circuit(const Network& network);

// The elements of a netlist or SPEF net as the file gives them, each capacitor on its own. A SPEF
// net's driver resistor comes first.
DeckCircuit deck_circuit(const Parts& parts);

// the R, L and C lines of deck_circuit
std::string spice_elements(const Network& network);

// What a step deck integrates besides the delays: nothing, each resistor's i²R as energy0,
// energy1 and so on in the order of DeckCircuit::resistors, or the first resistor's as
// driver_energy and the sum over every other as wire_energy. Each energy is also integrated to
// nine tenths of the run as early_energy0 and so on.
enum class EnergyMeasure { none, each, wire };

// The stop time of an energy deck: ten times the larger of Σ R·downstream C + √(L·downstream C)
// over the branches, which bounds an RC tree's slowest time constant, and of 2L/R of the least
// damped inductive branch, the time constant of a series RLC's ringing envelope.
double stop_time(const Network& network);

// decks/wire_step.sp on a network: the step rising in 1 fs and the 50% delay of each reported
// node, measured as delay0, delay1 and so on, on the network's own elements or on a circuit of the
// same network, such as the file that it was read from
std::string step_deck(const Network& network, const fs::path& deck, double temp, const std::string& title,
                      EnergyMeasure energy = EnergyMeasure::none);
std::string step_deck(const Network& network, const DeckCircuit& circuit, const fs::path& deck, double temp,
                      const std::string& title, EnergyMeasure energy);

// the names that a step deck measures, and its energies without their early twins
std::vector<std::string> step_names(const Network& network, EnergyMeasure energy);
std::vector<std::string> step_names(const Network& network, const DeckCircuit& circuit, EnergyMeasure energy);
std::vector<std::string> energy_names(const DeckCircuit& circuit, EnergyMeasure energy);

// the growth of an energy over the last tenth of the run that a settled deck stays within
inline constexpr double settle_growth = 1e-4;

// Throws naming the net when an energy of names grows by more than settle_growth of its value over
// the last tenth of the run, or when it or its early twin is missing, negative or not finite.
void check_settled(const std::string& net, const std::vector<std::string>& names,
                   const std::map<std::string, double>& measured);

struct WireModel {
    Network network;
    Segmentation segmentation;
    Reduction reduction;
};

WireModel model_wire(const RoutingLayer& layer, const Wire& wire);

// A net of the bench read from its netlist or SPEF file: the file's elements, a SPEF net's behind its
// driver resistance and with its receivers, and the network folded from them, named like the wire.
struct WireFile {
    Parts parts;
    Network network;
};

WireFile read_wire_file(const Wire& wire);

// the layer, length, driver, load and RC corner of a wire, on one line
std::string wire_heading(const Wire& wire, const std::string& corner);

// a short text report of one net's model
std::string wire_report(const Network& network, const Reduction& reduction, const Segmentation* segmentation,
                        const std::string& heading);

struct BenchOptions {
    fs::path cases = "tests/cases/wires.toml";
    fs::path library_folder;
    fs::path decks = "decks";
    fs::path build = "build";
    std::string res = "typ";
    std::string cap = "typ";
    double vdd = 1.8;
    double temp = 25;
    int jobs = 0;
};

struct BenchResistor {
    std::string name;
    double model = 0;
    double spice = 0;
    double error_pct = 0;
};

// A reported node. An unconverged one keeps the delay of its last usable order for the record, and
// is judged only on a net whose driver's current is stable at no order, at q = 1.
struct BenchNode {
    std::string name;
    int order = 0;
    bool converged = false;
    bool judged = false;
    double model = 0;
    double spice = 0;
    double error_pct = 0;
};

// A SPEF net or a netlist is its own reference, so its segments are 0 and its delays and split come
// from its own network. The first node is the far end of a layer wire.
struct BenchNet {
    std::string name;
    int segments = 0;
    bool segments_settled = true;
    std::vector<BenchNode> nodes;
    int energy_order = 0;
    bool energies_converged = false;
    bool energies_judged = false;
    std::vector<BenchResistor> resistors;
    double model_wire = 0;
    double spice_wire = 0;
    double spice_driver = 0;
    double split_error_pct = 0;
    double wire_fraction = 0;
    double spice_wire_fraction = 0;
    double lumped_error_pct = 0;
};

// one line a net, as build/wire/CORNER/bench.txt holds it
std::string bench_table(const std::vector<BenchNet>& nets);

// one line a reported node, as build/wire/CORNER/nodes.txt holds it
std::string node_table(const std::vector<BenchNet>& nets);

// one line a resistor, as build/wire/CORNER/energies.txt holds it
std::string energy_table(const std::vector<BenchNet>& nets);

// reported nodes, nets' energies and segmentations that did not converge
int unconverged_count(const std::vector<BenchNet>& nets);

// The figures that signoff reads, one "name = value" line each: the errors of every judged node
// and net that are finite, then unconverged_count.
std::string bench_figures(const std::vector<BenchNet>& nets);

// a net's reported nodes and energies as the bench judges them, before ngspice
BenchNet judged_net(const std::string& name, const Network& network, const Reduction& reduction);

// A node's converged delay. A node that did not converge gives infinity, except on a net whose
// driver's current has no stable order, where the q = 1 figure stands so that a planted fault in
// the Padé solve fails on a value.
double bench_delay(const Reduction& reduction, const NodeReduction& node);

// 100·|model − ngspice| / max(ngspice, 40 ps) against the finely divided line
double delay_error_pct(double model, double spice);

// 100·|model − ngspice| / max(ngspice, 0.4 pJ), of a resistor or of a net's wire
double energy_error_pct(double model, double spice);

// The energies that the bench judges: those of the driver's order when it converged, of q = 1
// when the driver's current is stable at no order, and infinity where usable orders never agreed
// or q = 1 gave none.
std::vector<double> bench_energies(const Reduction& reduction, std::size_t branches);


std::vector<BenchNet> run_wire_bench(const BenchOptions& options, std::string& log);

}
