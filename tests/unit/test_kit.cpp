#include "cell/view.hpp"
#include "kit/corner.hpp"
#include "kit/header.hpp"
#include "kit/kit.hpp"
#include "kit/lef.hpp"
#include "kit/netlist.hpp"
#include "spice/deck.hpp"

#include <algorithm>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

using namespace icorra;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const Group& kit_library() {
    static const Group library = read_liberty(Kit::open().liberty("tt_025C_1v80"));
    return library;
}

const Units& kit_units() {
    static const Units units = read_header(kit_library(), Kit::open().liberty("tt_025C_1v80")).units;
    return units;
}

}

TEST_CASE("corner names parse as the kit writes them") {
    auto corner = parse_corner_name("tt_025C_1v80");
    REQUIRE(corner);
    REQUIRE(corner->process == "tt");
    REQUIRE(corner->vdd == Approx(1.8));
    REQUIRE(corner->temp == 25);
    auto cold = parse_corner_name("ss_n40C_1v60");
    REQUIRE(cold);
    REQUIRE(cold->temp == -40);
    REQUIRE_FALSE(parse_corner_name("tt_25C_1v80x"));
    REQUIRE_FALSE(parse_corner_name("xx_025C_1v80"));
    REQUIRE_FALSE(parse_corner_name("typical"));
}

TEST_CASE("a corner of process, supply and temperature is named as the kit names its corners") {
    REQUIRE(make_corner("tt", 1.6, 85).name == "tt_085C_1v60");
    REQUIRE(make_corner("ss", 1.6, -40).name == "ss_n40C_1v60");
    REQUIRE(make_corner("tt", 1.8, 150).name == "tt_150C_1v80");
    Corner tenth = make_corner("tt", 1.8, 125.1);
    REQUIRE(tenth.name == "tt_125p1C_1v80");
    auto parsed = parse_corner_name(tenth.name);
    REQUIRE(parsed);
    REQUIRE(parsed->temp == Approx(125.1));
    REQUIRE(parse_corner_name("tt_n41C_1v80")->temp == -41);
    REQUIRE_THROWS_WITH(make_corner("xx", 1.8, 25), ContainsSubstring("xx"));
    REQUIRE_THROWS_WITH(make_corner("tt", 1.805, 25), ContainsSubstring("10 mV"));
    REQUIRE_THROWS_WITH(make_corner("tt", 1.8, 25.05), ContainsSubstring("0.1 C"));
    REQUIRE_THROWS_WITH(make_corner("tt", 0, 25), ContainsSubstring("10 mV"));
}

TEST_CASE("temperatures outside -40 to 125 C are flagged as extrapolated") {
    REQUIRE(extrapolated(make_corner("tt", 1.8, -41)));
    REQUIRE_FALSE(extrapolated(make_corner("tt", 1.8, -40)));
    REQUIRE_FALSE(extrapolated(make_corner("tt", 1.8, 125)));
    REQUIRE(extrapolated(make_corner("tt", 1.8, 125.1)));
    REQUIRE(extrapolated(*parse_corner_name("tt_n41C_1v80")));
    REQUIRE_FALSE(extrapolated(*parse_corner_name("tt_085C_1v60")));
    REQUIRE_THAT(extrapolation_note(make_corner("tt", 1.8, 125.1)), ContainsSubstring("125.1 C"));
}

TEST_CASE("a requested corner is shipped or takes the header of the nearest of its process") {
    auto shipped = shipped_corners(Kit::open());
    auto status = corner_status(shipped, make_corner("tt", 1.8, 100));
    REQUIRE(status.shipped);
    REQUIRE(status.shipped->corner.name == "tt_100C_1v80");
    REQUIRE_THAT(status_line(status), ContainsSubstring("is shipped in sky130_fd_sc_hd__tt_100C_1v80.lib"));

    // nearest in supply before temperature, in both orders of the two
    auto fresh = corner_status(shipped, resolve_corner("tt_085C_1v60", shipped));
    REQUIRE_FALSE(fresh.shipped);
    REQUIRE(fresh.nearest->corner.name == "tt_100C_1v80");
    REQUIRE(corner_status(shipped, make_corner("tt", 1.6, 40)).nearest->corner.name == "tt_025C_1v80");
    REQUIRE(corner_status(shipped, make_corner("ss", 1.5, 100)).nearest->corner.name == "ss_n40C_1v44");
    REQUIRE(corner_status(shipped, make_corner("ss", 1.58, 100)).nearest->corner.name == "ss_100C_1v60");

    auto hot = corner_status(shipped, make_corner("tt", 1.8, 150));
    REQUIRE_THAT(status_line(hot), ContainsSubstring("not shipped") && ContainsSubstring("extrapolated"));
    REQUIRE_THAT(status_line(corner_status(shipped, make_corner("tt", 1.8, 125))),
                 !ContainsSubstring("extrapolated"));
    auto foreign = corner_status(shipped, make_corner("sf", 1.8, 25));
    REQUIRE_FALSE(foreign.nearest);
    REQUIRE_THAT(status_line(foreign), ContainsSubstring("nor is any corner of its process"));
}

TEST_CASE("a requested corner name that does not parse fails by name") {
    auto shipped = shipped_corners(Kit::open());
    REQUIRE_THROWS_WITH(resolve_corner("tt_85C_1v6", shipped), ContainsSubstring("\"tt_85C_1v6\" is no corner name"));
}

TEST_CASE("a corner needs a model section for its process and a supply within the kit's shipped corners") {
    Kit kit = Kit::open();
    auto shipped = shipped_corners(kit);
    auto sections = model_sections(kit);
    REQUIRE(std::find(sections.begin(), sections.end(), "tt") != sections.end());
    REQUIRE(std::find(sections.begin(), sections.end(), "ss") != sections.end());
    REQUIRE_NOTHROW(check_corner(kit, shipped, make_corner("tt", 1.7, 70)));

    // just inside and just past each end of 1.28 to 1.95 V
    REQUIRE_NOTHROW(check_corner(kit, shipped, make_corner("ss", 1.28, 25)));
    REQUIRE_NOTHROW(check_corner(kit, shipped, make_corner("ff", 1.95, 25)));
    REQUIRE_THROWS_WITH(check_corner(kit, shipped, make_corner("ss", 1.27, 25)),
                        ContainsSubstring("corner ss_025C_1v27: the supply of 1.27 V lies outside the 1.28 to 1.95 V"));
    REQUIRE_THROWS_WITH(check_corner(kit, shipped, make_corner("ff", 1.96, 25)),
                        ContainsSubstring("corner ff_025C_1v96: the supply of 1.96 V lies outside"));

    // a model file with a typical section alone
    Kit nokit{"nokit", "tests/cases/kit/nokit"};
    REQUIRE(model_sections(nokit) == std::vector<std::string>{"tt"});
    REQUIRE_NOTHROW(check_corner(nokit, shipped, make_corner("tt", 1.8, 25)));
    REQUIRE_THROWS_WITH(check_corner(nokit, shipped, make_corner("ss", 1.6, 25)),
                        ContainsSubstring("has no section for process ss"));
    Kit absent{"nokit", "tests/cases/kit/absent"};
    REQUIRE_THROWS_WITH(model_sections(absent), ContainsSubstring("does not exist"));
}

TEST_CASE("a kit that is not on the machine fails by name") {
    REQUIRE_THROWS_WITH(Kit::open("nokit"), ContainsSubstring("nokit"));
}

TEST_CASE("shipped corners come from the operating conditions") {
    auto shipped = shipped_corners(Kit::open());
    bool found = false;
    for (const auto& one : shipped)
        if (one.corner.name == "tt_025C_1v80") {
            found = true;
            REQUIRE(one.corner.vdd == Approx(1.8));
            REQUIRE(one.corner.temp == Approx(25));
        }
    REQUIRE(found);
    Corner wanted = *parse_corner_name("tt_085C_1v60");
    REQUIRE(nearest_shipped(shipped, wanted).corner.name == "tt_100C_1v80");
    Corner odd{"xx", "sf", 1.8, 25};
    REQUIRE_THROWS(nearest_shipped(shipped, odd));
}

TEST_CASE("the kit's header gives units and thresholds") {
    Header header = read_header_file(Kit::open().liberty("tt_025C_1v80"));
    REQUIRE(header.units.time.seconds_or_si == 1e-9);
    REQUIRE(header.units.capacitance == 1e-12);
    REQUIRE(header.units.leakage_power.seconds_or_si == 1e-9);
    REQUIRE(header.thresholds.lower_rise == Approx(0.2));
    REQUIRE(header.thresholds.upper_fall == Approx(0.8));
    REQUIRE(header.slew_derate == 1);
    REQUIRE(header.default_max_transition == Approx(1.5e-9));
    REQUIRE(header.ramp_of(0.6e-9, true) == Approx(1e-9));
    auto supplies = header.supply_names();
    REQUIRE(std::find(supplies.begin(), supplies.end(), std::string("VPWR")) != supplies.end());
    auto grounds = header.ground_names();
    REQUIRE(std::find(grounds.begin(), grounds.end(), std::string("VGND")) != grounds.end());
}

TEST_CASE("a missing header file fails clearly") {
    REQUIRE_THROWS_WITH(read_header_file("tests/cases/no_such_header.lib"), ContainsSubstring("does not exist"));
}

TEST_CASE("units that do not parse fail") {
    REQUIRE(parse_unit("10ps", "time").seconds_or_si == Approx(1e-11));
    REQUIRE_THROWS(parse_unit("1xs", "time"));
    REQUIRE_THROWS(parse_unit("ns", "time"));
}

TEST_CASE("an unknown cell name fails in every view") {
    const std::string cell = "sky130_fd_sc_hd__nocell_1";
    REQUIRE_THROWS_WITH(read_cell_view(kit_library(), kit_units(), cell, 1.0), ContainsSubstring("no cell " + cell));
    REQUIRE_THROWS_WITH(read_subcircuit(Kit::open().spice(), cell), ContainsSubstring("no subcircuit " + cell));
    REQUIRE_THROWS_WITH(macro_area(Kit::open().lef(), cell), ContainsSubstring(cell));
}

TEST_CASE("structure of inv_1 and nand2_1 from the kit") {
    CellView view = read_cell_view(kit_library(), kit_units(), "sky130_fd_sc_hd__nand2_1", 3.7536);
    REQUIRE(view.input_names() == std::vector<std::string>{"A", "B"});
    REQUIRE(view.outputs.size() == 1);
    REQUIRE(view.power_pins.size() == 4);
    REQUIRE(view.footprint == "sky130_fd_sc_hd__nand2");
    REQUIRE(view.inputs.front().clock == "false");
    REQUIRE(view.inputs.front().max_transition == Approx(1.5e-9));
    REQUIRE(view.outputs.front().power_down_function == "(!VPWR + VGND)");
    REQUIRE(macro_area(Kit::open().lef(), "sky130_fd_sc_hd__inv_1") == Approx(1.38 * 2.72));
    Header kit = read_header_file(Kit::open().liberty("tt_025C_1v80"));
    Grid grid = kit_grid(kit_library(), kit.units, "sky130_fd_sc_hd__nand2_1", "Y", "A");
    REQUIRE(grid.slews.size() == 7);
    REQUIRE(grid.slews.front() == Approx(1e-11));
    REQUIRE(grid.loads.front() == Approx(5e-16));
}

TEST_CASE("the plain netlist is the kit's subcircuit") {
    Subcircuit nand = prepare_plain(Kit::open(), "sky130_fd_sc_hd__nand2_1");
    REQUIRE(nand.ports == std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"});
    REQUIRE(nand.elements.size() == 4);
    REQUIRE(nand.elements[3].text() == "X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u");
    REQUIRE(parse_spice_value("150000u") == Approx(0.15));
    REQUIRE(parse_spice_value("1e+06u") == Approx(1.0));
    REQUIRE(parse_spice_value("2.5meg") == Approx(2.5e6));
    REQUIRE(parse_spice_value("3fF") == Approx(3e-15));
    REQUIRE_THROWS(parse_spice_value("3x"));
    REQUIRE_THROWS(parse_spice_value("u"));
}

TEST_CASE("a model section is written out with whole paths") {
    ModelSet set = model_section("tests/cases/models/sections.lib.spice", "tt");
    REQUIRE(set.lines.size() == 3);
    REQUIRE(set.lines[0] == ".param corner_factor=1");
    REQUIRE(set.files.size() == 2);
    REQUIRE(set.files[1].filename() == "passives.spice");
    REQUIRE_THROWS_WITH(model_section("tests/cases/models/sections.lib.spice", "ff"), ContainsSubstring("no section ff"));
}

TEST_CASE("deck fields must all be known") {
    REQUIRE(render("* {title}\nr1 a b 'r'\n", {{"title", "t"}}, "test") == "* t\nr1 a b 'r'\n");
    REQUIRE_THROWS_WITH(render("* {title} {missing}\n", {{"title", "t"}}, "test"), ContainsSubstring("missing"));
    REQUIRE_THROWS(render("* {title\n", {{"title", "t"}}, "test"));
}
