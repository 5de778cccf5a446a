#pragma once

#include "kit/corner.hpp"

#include <filesystem>
#include <string>
#include <vector>

namespace icorra {

namespace fs = std::filesystem;

struct Kit {
    std::string name;
    fs::path root;
    std::string library = "sky130_fd_sc_hd";

    // $PDK_ROOT/NAME; the name defaults to $PDK, then sky130A.
    static Kit open(const std::string& name = "");

    fs::path cells() const { return root / "libs.ref" / library; }
    fs::path liberty(const std::string& corner) const;
    fs::path spice() const { return cells() / "spice" / (library + ".spice"); }
    fs::path lef() const { return cells() / "lef" / (library + ".lef"); }
    fs::path models() const { return root / "libs.tech" / "combined" / "sky130.lib.spice"; }
    fs::path mag(const std::string& cell) const { return cells() / "mag" / (cell + ".mag"); }
    fs::path cdl() const { return cells() / "cdl" / (library + ".cdl"); }
    fs::path magicrc() const { return root / "libs.tech" / "magic" / (name + ".magicrc"); }
    fs::path netgen_setup() const { return root / "libs.tech" / "netgen" / (name + "_setup.tcl"); }
};

struct ShippedCorner {
    Corner corner;
    fs::path file;
};

// From each Liberty file's operating_conditions; ccsnoise variants are left out.
std::vector<ShippedCorner> shipped_corners(const Kit& kit);

// The shipped corner of the same process nearest in supply, then in temperature.
ShippedCorner nearest_shipped(const std::vector<ShippedCorner>& shipped, const Corner& corner);

// A corner given by name is the shipped one of that name, else the name's own figures.
Corner resolve_corner(const std::string& name, const std::vector<ShippedCorner>& shipped);

// the sections of the kit's model file, such as tt and ss, in the file's order
std::vector<std::string> model_sections(const Kit& kit);

// Throws naming the input when the kit's model file has no section for the corner's process, or
// when its supply lies outside the supplies of the kit's shipped corners, the range in which the
// kit itself uses its models.
void check_corner(const Kit& kit, const std::vector<ShippedCorner>& shipped, const Corner& corner);

struct CornerStatus {
    Corner corner;
    const ShippedCorner* shipped = nullptr;
    const ShippedCorner* nearest = nullptr;
};

CornerStatus corner_status(const std::vector<ShippedCorner>& shipped, const Corner& corner);
std::string corner_listing(const std::vector<ShippedCorner>& shipped);
std::string status_line(const CornerStatus& status);

}
