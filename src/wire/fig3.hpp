#pragma once

#include "wire/netlist.hpp"
#include "wire/reduce.hpp"

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace icorra::wire {

namespace fs = std::filesystem;

// The element values that a figure prints, by lower-case name, in ohms, henries and farads, with
// the amplitude of its step in volts.
struct ElementList {
    double step = 0;
    std::map<std::string, double> values;
};

// step = VOLTS and an [elements] table of NAME = VALUE
ElementList read_element_list(const fs::path& file);

// Each resistor and capacitor of the list, and each inductor where inductance is true, must appear
// once with its value to 1e-9 relative, and the step must have the list's amplitude. A missing,
// repeated, foreign or changed element throws with source and its name.
void check_elements(const Parts& parts, const ElementList& list, bool inductance, const std::string& source);

struct Fig3Options {
    fs::path rc = "tests/cases/fig3_rc.sp";
    fs::path rlc = "tests/cases/fig3_rlc.sp";
    fs::path elements = "tests/cases/fig3_elements.toml";
    fs::path decks = "decks";
    fs::path build = "build";
    std::vector<int> orders = {2, 6, 9};
    std::string run = "wire-fig3";
    int jobs = 0;
};

// One network of the figure. model holds the energies that the bench judges (bench_energies),
// each fixed order its own energies on the driver's poles with the state of the driver's model
// (stable, unstable or singular), and half is ½·ΣC·VDD².
struct Fig3Network {
    std::string kind;
    Network network;
    Reduction reduction;
    std::vector<double> model;
    std::map<int, std::vector<double>> fixed;
    std::map<int, std::string> fixed_state;
    std::vector<double> spice;
    double half = 0;
    double model_error_pct = 0;
    double spice_error_pct = 0;
};

// 100·|ΣE − half| / half, infinite when any energy is not finite or there are none
double balance_error_pct(const std::vector<double>& energies, double half);

// the RC network, then the RLC network, each checked against the element list and simulated once
std::vector<Fig3Network> run_fig3_bench(const Fig3Options& options, std::string& log);

// rc_balance_error_pct and rlc_balance_error_pct, icorra's line before ngspice's
std::string fig3_figures(const std::vector<Fig3Network>& networks);

// one line a resistor, as build/wire/fig3/energies.txt holds it
std::string fig3_table(const std::vector<Fig3Network>& networks, const std::vector<int>& orders);

}
