#include "kit/header.hpp"
#include "kit/kit.hpp"
#include "format/liberty.hpp"
#include "liberty/check.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <sstream>

using namespace icorra;
using Catch::Matchers::ContainsSubstring;

namespace {

const char* kit_text = R"lib(library (kit) {
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        cell_footprint : "sky130_fd_sc_hd__inv";
        cell_leakage_power : 0.001;
        driver_waveform_rise : "ramp";
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            clock : "false";
            max_transition : 1.5;
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            power_down_function : "(!VPWR + VGND)";
            max_capacitance : 0.15;
            max_transition : 1.49;
        }
    }
})lib";

// the written inverter in picoseconds, with the pieces that each case leaves out or changes
std::string written_text(const std::string& footprint = "cell_footprint : \"sky130_fd_sc_hd__inv\";",
                         const std::string& transition = "max_transition : 1500;",
                         const std::string& power_down = "power_down_function : \"(!VPWR + VGND)\";",
                         const std::string& output = "Y") {
    std::ostringstream text;
    text << "library (written) {\n cell (\"sky130_fd_sc_hd__inv_1\") {\n area : 3.7536;\n " << footprint
         << "\n cell_leakage_power : 2;\n pg_pin (\"VPWR\") { pg_type : \"primary_power\"; voltage_name : \"VPWR\"; }\n"
         << " pin (\"A\") { direction : \"input\"; clock : \"false\"; " << transition << " capacitance : 2.1; }\n"
         << " pin (\"" << output << "\") { direction : \"output\"; function : \"(!A)\"; " << power_down
         << " max_capacitance : 140; }\n }\n}\n";
    return text.str();
}

Units units_of(double time) {
    Units units;
    units.time.seconds_or_si = time;
    return units;
}

std::vector<std::string> problems_of(const std::string& written, const std::string& kit = kit_text) {
    return kit_attribute_problems(parse_liberty(written, "written"), units_of(1e-12), parse_liberty(kit, "kit"),
                                  units_of(1e-9));
}

}

TEST_CASE("a written cell with the kit's taken attributes in other units passes") {
    REQUIRE(problems_of(written_text()).empty());
}

TEST_CASE("a written cell without the kit's footprint fails") {
    auto problems = problems_of(written_text(""));
    REQUIRE(problems.size() == 1);
    REQUIRE_THAT(problems.front(), ContainsSubstring("sky130_fd_sc_hd__inv_1 has no cell_footprint"));
}

TEST_CASE("a power_down_function other than the kit's fails") {
    auto problems = problems_of(written_text("cell_footprint : \"sky130_fd_sc_hd__inv\";", "max_transition : 1500;",
                                             "power_down_function : \"(!VPWR)\";"));
    REQUIRE(problems.size() == 1);
    REQUIRE_THAT(problems.front(), ContainsSubstring("pin Y power_down_function is (!VPWR)"));
}

TEST_CASE("an input's max_transition just past a millionth of the kit's fails, just within passes") {
    REQUIRE(problems_of(written_text("cell_footprint : \"sky130_fd_sc_hd__inv\";", "max_transition : 1500.0014;")).empty());
    auto past = problems_of(written_text("cell_footprint : \"sky130_fd_sc_hd__inv\";", "max_transition : 1500.0016;"));
    REQUIRE(past.size() == 1);
    REQUIRE_THAT(past.front(), ContainsSubstring("pin A max_transition is 1500.0016"));
    auto none = problems_of(written_text("cell_footprint : \"sky130_fd_sc_hd__inv\";", ""));
    REQUIRE(none.size() == 1);
    REQUIRE_THAT(none.front(), ContainsSubstring("pin A has no max_transition"));
}

TEST_CASE("a max_transition that is no number fails") {
    REQUIRE_THROWS(problems_of(written_text("cell_footprint : \"sky130_fd_sc_hd__inv\";", "max_transition : fast;")));
}

TEST_CASE("a kit pin that the written cell lacks fails") {
    auto problems = problems_of(written_text("cell_footprint : \"sky130_fd_sc_hd__inv\";", "max_transition : 1500;",
                                             "power_down_function : \"(!VPWR + VGND)\";", "Z"));
    REQUIRE_THAT(problems.front(), ContainsSubstring("pin Y is missing"));
}

TEST_CASE("a kit attribute that is neither taken, measured nor left out fails") {
    std::string kit = kit_text;
    kit.replace(kit.find("area : 3.7536;"), 14, "area : 3.7536; dont_use : true;");
    auto problems = problems_of(written_text(), kit);
    REQUIRE(problems.size() == 1);
    REQUIRE_THAT(problems.front(), ContainsSubstring("the kit's dont_use is neither taken"));
}

TEST_CASE("a written cell that the kit lacks, or no cell at all, fails") {
    std::string written = written_text();
    written.replace(written.find("inv_1"), 5, "inv_9");
    REQUIRE_THAT(problems_of(written).front(), ContainsSubstring("sky130_fd_sc_hd__inv_9 is no cell"));
    REQUIRE_THAT(problems_of("library (written) { }").front(), ContainsSubstring("holds no cell"));
}

// each library of lib/ against the kit's cells of its nearest shipped corner
TEST_CASE("every written library carries the kit's footprints, power-down functions and input limits") {
    Kit kit = Kit::open();
    auto shipped = shipped_corners(kit);
    for (const char* name : {"tt_025C_1v80-plain", "tt_025C_1v80-extracted", "tt_085C_1v60-plain", "tt_085C_1v60-extracted"}) {
        std::string library = name;
        std::string corner_name = library.substr(0, library.find('-'));
        fs::path path = "lib/" + library + "/sky130_fd_sc_hd__" + corner_name + ".lib";
        fs::path source = nearest_shipped(shipped, resolve_corner(corner_name, shipped)).file;
        Group written = read_liberty(path), theirs = read_liberty(source);
        auto problems = kit_attribute_problems(written, read_header(written, path).units, theirs,
                                               read_header(theirs, source).units);
        std::string listing;
        for (const auto& problem : problems)
            listing += problem + "\n";
        INFO(path.string() << " against " << source.filename().string() << ":\n" << listing);
        CHECK(problems.empty());
    }
}
