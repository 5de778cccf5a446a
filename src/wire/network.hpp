#pragma once

#include <string>
#include <vector>

namespace icorra::wire {

// Node 0 is the source. Branch k runs from a parent node to node k + 1, and a parent always
// has a lower number than its child, so a reverse loop over the branches visits every subtree
// before its root. Branch 0, from the source, is the driver. Values are in ohms, henries,
// farads and volts.
struct Branch {
    std::string name;
    int parent = 0;
    double resistance = 0;
    double inductance = 0;
};

struct Network {
    std::string name;
    double amplitude = 0;
    std::vector<std::string> nodes;
    std::vector<double> capacitance;
    std::vector<Branch> branches;
    std::vector<int> reported;

    int size() const { return static_cast<int>(nodes.size()); }
    int node(const std::string& name) const;
    double total_capacitance() const;
    int reactive_elements() const;
    bool has_inductance() const;

    // each branch's capacitance beyond its child node
    std::vector<double> downstream_capacitance() const;

    // the branches from the source to a node, source first
    std::vector<int> path(int node) const;

    // Σ R · downstream C over the path, the first moment of the node's step response
    double elmore(int node) const;

    // throws with the network's name on a broken numbering or a non-positive value
    void validate() const;
};

}
