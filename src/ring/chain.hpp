#pragma once

#include "cell/function.hpp"
#include "kit/header.hpp"
#include "format/liberty.hpp"

#include <string>
#include <vector>

namespace icorra {

// A stage passes an edge from its input to its output. The side inputs in side are tied to
// their levels, and any other input of the cell is free.
struct ChainStage {
    std::string cell, input, output;
    Levels side;
};

struct StageEdge {
    bool rise = true;
    double arrival = 0, slew = 0;
};

// The edge at each stage's output for an input edge with the given slew, the last stage
// driving the given load, in seconds and farads, from the library's tables as OpenSTA times
// them through tcl/time_chain.tcl without parasitics. Each stage takes the greatest delay and
// the greatest slew over the timing groups that its tied inputs leave enabled. A stage that its
// tied inputs do not sensitise, one whose free inputs also drive its output, a non-unate stage
// and a point outside a table throw.
std::vector<StageEdge> time_chain(const Group& library, const Header& header, const std::vector<ChainStage>& stages,
                                  bool rise, double input_slew, double load);

}
