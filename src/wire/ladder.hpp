#pragma once

#include "format/techlef.hpp"
#include "wire/network.hpp"

#include <string>
#include <vector>

namespace icorra::wire {

// A net of a layer, one read from a SPEF file, which brings its own wire and loads, or a netlist,
// which also brings its source and driver.
struct Wire {
    std::string name;
    std::string layer;
    double width_um = 0;
    double length_um = 0;
    double driver_ohm = 0;
    double load_farad = 0;
    double amplitude = 0;
    std::string spef;
    std::string spef_net;
    std::string netlist;
    std::string liberty = "";
};

inline constexpr int sections_per_segment = 5;
inline constexpr int segment_limit = 8;
inline constexpr double segment_tolerance = 0.005;

// Segment lengths double from the driver end, and each segment is cut into equal π sections.
Network ladder(const RoutingLayer& layer, const Wire& wire, int segments, int sections = sections_per_segment);

struct Segmentation {
    int segments = 0;
    bool converged = false;
    std::vector<double> delays;
    std::vector<double> driver_energies;
};

// n rises from 1 until the far node's 50% delay and the driver's energy, both from the modal
// solution, move by less than the tolerance from n to n + 1.
Segmentation segment(const RoutingLayer& layer, const Wire& wire, int limit = segment_limit);

}
