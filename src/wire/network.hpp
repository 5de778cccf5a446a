#pragma once

#include <string>
#include <vector>

namespace icorra::wire {

// Node 0 is the source. Branch k runs from a parent node to node k + 1, and a parent always
// has a lower number than its child, so a reverse loop over the branches visits every subtree
// before its root. Branch 0, from the source, is the driver. Values are in ohms, henries,
// farads and volts.
// One element of a branch, from the parent outward, with the node it leads to. A branch folded
// through nodes that hold no capacitance keeps each of its elements, so that every resistor keeps
// its own energy and a written SPEF keeps every pin. A branch without a list is one resistor, with
// its inductance behind it.
struct Element {
    std::string name;
    char kind = 'r';
    double value = 0;
    std::string node;
};

struct Branch {
    std::string name;
    int parent = 0;
    double resistance = 0;
    double inductance = 0;
    std::vector<Element> series = {};

    // the series list, or the one resistor and inductance that a branch without it stands for
    std::vector<Element> elements(const std::string& child) const;
};

// An element of a subtree that holds no capacitance, from its near node outward, and the node of
// the network that the subtree hangs from. It carries no current, so each of its nodes has that
// node's voltage and its resistors take no energy (finding 36).
struct Hanging {
    Element element;
    std::string near;
    int node = 0;
};

// A resistor of the network and its part of its branch's resistance. Every element of a branch
// carries the branch's current, so a resistor takes that part of the branch's energy.
struct Resistor {
    std::string name;
    // -1 for a resistor that hangs without current
    int branch = 0;
    double resistance = 0;
    double share = 0;
};

struct Network {
    std::string name;
    double amplitude = 0;
    std::vector<std::string> nodes;
    std::vector<double> capacitance;
    std::vector<Branch> branches;
    std::vector<Hanging> hanging;
    std::vector<int> reported;
    // a name for each reported node where one hangs from it, or none at all
    std::vector<std::string> reported_names = {};

    int size() const { return static_cast<int>(nodes.size()); }
    int node(const std::string& name) const;

    // the node of that name, or the node that a hanging node of that name takes its voltage from
    int locate(const std::string& name) const;

    // the name under which the i-th reported node is reported
    std::string reported_name(std::size_t i) const;
    double total_capacitance() const;
    int reactive_elements() const;
    bool has_inductance() const;

    // every resistor, branch by branch, the driver's first, then the hanging ones
    std::vector<Resistor> resistors() const;

    // each branch's capacitance beyond its child node
    std::vector<double> downstream_capacitance() const;

    // the branches from the source to a node, source first
    std::vector<int> path(int node) const;

    // Σ R · downstream C over the path, the first moment of the node's step response
    double elmore(int node) const;

    // throws with the network's name on a broken numbering, a non-positive value or a series list
    // that does not add up to its branch
    void validate() const;
};

}
