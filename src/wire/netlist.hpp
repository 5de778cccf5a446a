#pragma once

#include "wire/network.hpp"

#include <filesystem>
#include <string>
#include <vector>

namespace icorra::wire {

inline constexpr int ground_node = -1;

// A resistor ('r') or an inductor ('l') joins two nodes, and a capacitor ('c') runs from a node to
// ground. Nodes are numbered into the names of Parts, and line is the element's line in its file.
struct Part {
    std::string name;
    char kind = 0;
    int from = ground_node;
    int to = ground_node;
    double value = 0;
    int line = 0;
};

// The elements of a tree and the step that drives it at the root node. Every value is positive.
struct Parts {
    std::vector<std::string> nodes;
    std::vector<Part> parts;
    int root = 0;
    std::string driver;
    double amplitude = 0;
};

// The tree of the parts, oriented away from the root and numbered depth first, the first child of
// each node first, with each node that holds no capacitance folded into the series branch through
// it, which keeps the elements that it folds. A subtree that holds no capacitance, such as a load
// pin of a PIN_CAP NONE SPEF, hangs from the node it leaves. Its leaves are reported. Loops,
// floating nodes, a load on the root and a bare node that cannot fold throw with source and the
// line of the element into it.
Network build_network(const Parts& parts, const std::string& name, const std::string& source);

// The elements of a netlist as written, one V source and R, L and C elements with positive values.
// A repeated name, an unknown card or a malformed line throws with source and the line.
Parts read_parts(const std::string& text, const std::string& source);

Network read_network(const std::filesystem::path& file);

// source names the text in every error, and its stem names the network
Network parse_network(const std::string& text, const std::string& source);

}
