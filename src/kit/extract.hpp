#pragma once

#include "kit/kit.hpp"
#include "kit/netlist.hpp"
#include "spice/process.hpp"

#include <filesystem>
#include <string>
#include <vector>

namespace icorra {

namespace fs = std::filesystem;

// Magic writes nodes such as a_285_47#; the prepared netlist drops the #.
std::string extracted_node(const std::string& node);

// The extraction with its ports in the kit subcircuit's order and # removed from every node.
// A port missing on either side, a repeated port or two nodes that become one throws.
Subcircuit prepare_extracted(const Subcircuit& extracted, const std::vector<std::string>& kit_ports);

// The CDL names devices M with the model's short name; Magic and the kit SPICE call the
// same models as subcircuits named sky130_fd_pr__MODEL.
Subcircuit schematic_from_cdl(const Subcircuit& cdl);

// Each series stack of transistors that all carry m = N, drawn as N stacks of m = 1 with their
// own midpoints. Netgen merges parallel devices but not split stacks, and the kit's layouts
// draw some of the CDL's m = 2 stacks as two stacks.
Subcircuit split_stacks(const Subcircuit& schematic);

// Netgen's final verdict in a comparison report: true only for a unique match with no
// property error.
bool netgen_matched(const std::string& report);

struct Extraction {
    Subcircuit netlist;
    std::string schematic;    // "cdl", or "cdl with split stacks"
    double cpu_seconds = 0;   // Magic's and Netgen's
};

// Netgen's comparison of a prepared extraction with the kit's CDL, in a run folder, first as the
// CDL is written and then with its stacks split. Returns which one matched; throws when neither.
// cpu_seconds, where given, takes Netgen's CPU time.
std::string compare_with_cdl(const Kit& kit, const Subcircuit& layout, const fs::path& folder, const fs::path& scripts,
                             double* cpu_seconds = nullptr);

// a finished program's user and system CPU time in seconds
double cpu_seconds(const Finished& finished);

// Magic extraction of the kit's layout of one cell in a run folder of its own, prepared, and
// compared by Netgen with the kit's CDL. Throws when Magic or Netgen fails or the two differ.
Extraction extract_cell(const Kit& kit, const std::string& cell, const fs::path& folder, const fs::path& scripts);

}
