#pragma once

#include <filesystem>
#include <map>
#include <string>

namespace icorra {

struct RoutingLayer {
    std::string name;
    double width_um = 0;
    double rpersq_ohm = 0;
    double cpersqdist_pf_per_um2 = 0;
    double edge_pf_per_um = 0;

    // ohm per um, RPERSQ / W
    double resistance_per_um(double width_um) const;
    // farad per um, CPERSQDIST W + 2 EDGECAPACITANCE
    double capacitance_per_um(double width_um) const;
};

// Routing layers by name. li1 and met1 to met5 must each give WIDTH, RESISTANCE RPERSQ,
// CAPACITANCE CPERSQDIST and EDGECAPACITANCE; another routing layer short of one is left out.
std::map<std::string, RoutingLayer> read_technology_lef(const std::filesystem::path& path);

// The RC corner as signoff gives it in SIGNOFF_RES and SIGNOFF_CAP: typ, low or high, both the same.
std::filesystem::path technology_lef(const std::filesystem::path& library_folder, const std::string& res,
                                     const std::string& cap);
std::string rc_corner_name(const std::string& res, const std::string& cap);

}
