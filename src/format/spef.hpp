#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace icorra {

namespace fs = std::filesystem;

// The size of one unit of each kind, in seconds, farads, ohms and henries.
struct SpefUnits {
    double time = 0;
    double capacitance = 0;
    double resistance = 0;
    double inductance = 0;
};

// A port of *PORTS or an entry of a net's *CONN. Direction is I, O or B, and load (*L) is in
// farads.
struct SpefPin {
    std::string name;
    char direction = 0;
    bool port = false;
    double load = 0;
    std::string cell;
    int line = 0;
};

// A capacitor to ground, or with other set a coupling capacitor from node to a node of another net.
struct SpefCapacitor {
    std::string id;
    std::string node;
    std::string other;
    double value = 0;
    int line = 0;

    bool coupling() const { return !other.empty(); }
};

// a resistor or an inductor between two nodes
struct SpefElement {
    std::string id;
    std::string from;
    std::string to;
    double value = 0;
    int line = 0;
};

// Names are as the file means them, with *NAME_MAP indices resolved, and values are in SI.
struct SpefNet {
    std::string name;
    double total_capacitance = 0;
    std::vector<SpefPin> pins;
    std::vector<SpefCapacitor> capacitors;
    std::vector<SpefElement> resistors;
    std::vector<SpefElement> inductors;
    int line = 0;
};

struct Spef {
    std::string source;
    std::string version = "IEEE 1481-1998";
    std::string design;
    std::string date;
    std::string vendor = "icorra";
    std::string program = "icorra";
    std::string program_version;
    std::vector<std::string> design_flow = {"NETLIST_TYPE_VERILOG"};
    char divider = '/';
    char delimiter = ':';
    std::string bus_delimiter = "[]";
    SpefUnits units;
    std::vector<SpefPin> ports;
    std::vector<SpefNet> nets;

    // throws naming the source and the net when the file holds no such net
    const SpefNet& net(const std::string& name) const;
};

// IEEE 1481 with *D_NET nets only. Anything the reader does not take throws with the source and
// the line.
Spef parse_spef(const std::string& text, const std::string& source);
Spef read_spef(const fs::path& file);

// Each *D_NET in femtofarads, ohms and henries, with times in picoseconds.
std::string write_spef(const Spef& spef);

}
