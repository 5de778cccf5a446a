#pragma once

#include "cell/measure.hpp"

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace icorra {

namespace fs = std::filesystem;

struct Instance {
    std::string cell, name;
    std::vector<std::pair<std::string, std::string>> pins;
    int line = 0;
    const std::string* net(const std::string& pin) const;
};

// Nets are single bits, named as the Verilog names them without escapes: cin, a[0], inv.out.
struct Netlist {
    std::string module;
    std::vector<std::string> inputs, outputs, nets;
    std::vector<Instance> instances;
    const Instance* instance(const std::string& name) const;
    bool input(const std::string& net) const;
    bool output(const std::string& net) const;
};

// A flat netlist exactly as Yosys's write_verilog -noattr writes it; any other line, an assign,
// a constant or a cell outside the library throws with the line.
Netlist parse_mapped(const std::string& text, const std::string& source, const std::set<std::string>& cells);
Netlist read_mapped(const fs::path& file, const std::set<std::string>& cells);

struct PathPin {
    std::string name;
    bool rise = true;
    double arrival = 0, slew = 0;
};

// The first pin is the startpoint port, the last the endpoint port.
struct StaPath {
    std::vector<PathPin> pins;
};

// The worst path of read_mapped.tcl, then the same pins from the opposite start edge where
// it is given, in seconds and farads.
struct PathFile {
    double input_transition = 0, load = 0;
    std::vector<StaPath> paths;
};

PathFile parse_path_file(const std::string& text, const std::string& source);
PathFile read_path_file(const fs::path& file);

// The levels of the section under "from STARTPOINT": every input port but the startpoint. Every
// section of the file must be whole.
Levels parse_vector(const std::string& text, const std::string& source, const Netlist& netlist,
                    const std::string& startpoint);
Levels read_vector(const fs::path& file, const Netlist& netlist, const std::string& startpoint);

struct PinArrival {
    std::string name;
    bool rise = true;
    double sta = 0, spice = 0;
};

struct PathCheck {
    std::string start;
    bool rise = true;
    std::vector<PinArrival> pins;
};

struct PathRun {
    const Netlist& netlist;
    const PathFile& paths;
    const Levels& levels;
    const std::map<std::string, Bench>& cells;
    const Header& written;
};

// One transient with the startpoint rising then falling; each window measures every path pin
// from the startpoint's crossing.
Job path_job(const PathRun& run, const std::string& name);
std::vector<PathCheck> read_path_run(const PathRun& run, const Output& output, const std::string& name);
std::vector<PathCheck> check_paths(const PathRun& run, Pool& pool, Usage& usage, const std::string& name);

// 100 |STA - ngspice| / ngspice of the time from a path pin's arrival to the endpoint's, from the
// startpoint where no pin is named.
double endpoint_error(const PathCheck& check, const std::string& from = "");
bool within_bound(const PathCheck& check, double bound, const std::string& from = "");
std::string path_table(const PathCheck& check, double bound, const std::string& from = "");

}
