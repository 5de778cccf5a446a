#include "config.hpp"
#include "liberty/check.hpp"
#include "liberty/compare.hpp"
#include "liberty/lookup.hpp"
#include "format/liberty.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

using namespace icorra;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

TEST_CASE("the configuration keys libraries by corner and netlist kind") {
    Config config = read_config("tests/cases/config/good.toml");
    REQUIRE(config.settings.refinement_passes == 1);
    REQUIRE(config.settings.arc_share == 0.05);
    REQUIRE(config.library("tt_025C_1v80", "plain").folder() == "tt_025C_1v80-plain");
    REQUIRE_THROWS_WITH(config.library("tt_025C_1v80", "extracted"), ContainsSubstring("extracted"));
}

TEST_CASE("a corner and kind that no entry lists take the default cells") {
    Config config = read_config("tests/cases/config/default_cells.toml");
    REQUIRE(config.library("tt_025C_1v80", "plain").cells == std::vector<std::string>{"sky130_fd_sc_hd__inv_1"});
    LibraryEntry other = config.library("tt_070C_1v70", "extracted");
    REQUIRE(other.folder() == "tt_070C_1v70-extracted");
    REQUIRE(other.cells == std::vector<std::string>{"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"});
    REQUIRE_THROWS_WITH(config.library("tt_070C_1v70", "layout"), ContainsSubstring("not layout"));

    // the project's configuration gives the seven cells to any corner
    Config project = read_config("config/sky130_fd_sc_hd.toml");
    REQUIRE(project.library("ff_n40C_1v95", "plain").cells.size() == 7);
    REQUIRE(project.library("ff_n40C_1v95", "plain").cells == project.library("tt_025C_1v80", "plain").cells);
}

TEST_CASE("a sign-off configuration for a new corner names its figures, cells and library, and no limits") {
    Config config = read_config("tests/cases/config/default_cells.toml");
    Corner corner = make_corner("tt", 1.7, 70);
    DriverWaveform edge{{0, 0.25, 1.25, 2}, {0, 0.2, 0.8, 1}};
    std::string extracted = signoff_configuration(corner, config.library(corner.name, "extracted"),
                                                  "build/lib/tt_070C_1v70-extracted/sky130_fd_sc_hd__tt_070C_1v70.lib", edge);
    REQUIRE_THAT(extracted, ContainsSubstring("kind = \"models\"\nkit = \"sky130hd\"\n"));
    REQUIRE_THAT(extracted, ContainsSubstring("name = \"tt_070C_1v70\"\nprocess = \"tt\"\nvdd = 1.7\ntemp = 70\n"
                                              "lib = [\"build/lib/tt_070C_1v70-extracted/sky130_fd_sc_hd__tt_070C_1v70.lib\"]\n"));
    REQUIRE_THAT(extracted, ContainsSubstring("cells = [\"sky130_fd_sc_hd__inv_1\", \"sky130_fd_sc_hd__nand2_1\"]\n"
                                              "parasitics = \"c\"\n"));
    REQUIRE_THAT(extracted, ContainsSubstring("[models]\nwaveform = [[0, 0], [0.25, 0.2], [1.25, 0.8], [2, 1]]\n"));
    REQUIRE(extracted.find("limits") == extracted.find("limits of its own"));
    std::string plain =
        signoff_configuration(make_corner("ss", 1.44, -40), config.library("ss_n40C_1v44", "plain"), "x.lib", edge);
    REQUIRE_THAT(plain, ContainsSubstring("vdd = 1.44\ntemp = -40\n"));
    REQUIRE(plain.find("parasitics") == std::string::npos);
}

TEST_CASE("a bad configuration fails") {
    REQUIRE_THROWS_WITH(read_config("tests/cases/config/unknown_key.toml"), ContainsSubstring("passes_per_row"));
    REQUIRE_THROWS_WITH(read_config("tests/cases/config/negative_count.toml"), ContainsSubstring("reruns"));
    REQUIRE_THROWS(read_config("tests/cases/config/garbled.toml"));
    REQUIRE_THROWS_WITH(read_config("tests/cases/config/none.toml"), ContainsSubstring("does not exist"));
}

TEST_CASE("Liberty groups and attributes parse") {
    Group library = parse_liberty(
        "library (x) {\n  time_unit : \"1ns\" ;\n  capacitive_load_unit (1, \"pf\");\n"
        "  cell (c) { area : 2; pin (Y) { values (\"1, 2\", \\\n \"3, 4\"); } }\n}\n",
        "inline");
    REQUIRE(library.name() == "x");
    REQUIRE(library.text("time_unit") == "1ns");
    REQUIRE(library.complex_attribute("capacitive_load_unit")->at(1) == "pf");
    const Group* cell = library.find("cell", "c");
    REQUIRE(cell);
    REQUIRE(cell->number("area") == 2);
    REQUIRE(numbers_of(*cell->find("pin", "Y")->complex_attribute("values"), "values") ==
            std::vector<double>{1, 2, 3, 4});
    REQUIRE_THROWS_WITH(parse_liberty("library (x) {\n cell (c) {\n", "inline"), ContainsSubstring("inline:"));
    REQUIRE_THROWS(parse_liberty("library (x) { a : 1; } extra", "inline"));
    REQUIRE_THROWS(number_of("1.5ns", "x"));
}

TEST_CASE("a number that is not finite fails wherever it is read") {
    REQUIRE(number_of(" 1e-3 ", "x") == 1e-3);
    for (const char* text : {"nan", "inf", "-inf", "1e999", ""})
        REQUIRE_THROWS_WITH(number_of(text, "where"), ContainsSubstring("where: \"" + std::string(text) + "\" is no number"));
    Group library = parse_liberty("library (x) { cell (c) { area : nan; } }", "inline");
    REQUIRE_THROWS(library.find("cell", "c")->number("area"));
}

namespace {

std::string library_with(const std::string& max_capacitance, const std::string& loads, const std::string& values) {
    return "library (x) { time_unit : \"1ns\"; cell (c) { pin (Y) { direction : output; " + max_capacitance +
           " timing () { related_pin : \"A\"; timing_sense : negative_unate; cell_fall (t) { index_1 (\"0.01, 0.1\"); "
           "index_2 (\"" + loads + "\"); values (" + values + "); } } } } }";
}

}

TEST_CASE("max_capacitance may not pass the last load of a table") {
    auto problems = [](const std::string& text) { return library_problems(parse_liberty(text, "inline")); };
    REQUIRE(problems(library_with("max_capacitance : 0.1;", "0.01, 0.1", "\"1, 2\", \"3, 4\"")).empty());
    REQUIRE(problems(library_with("max_capacitance : 0.10001;", "0.01, 0.1", "\"1, 2\", \"3, 4\"")).size() == 1);
    REQUIRE(problems(library_with("", "0.01, 0.1", "\"1, 2\", \"3, 4\"")).size() == 1);
}

TEST_CASE("table shifts are taken at shared grid points") {
    Group before = parse_liberty(library_with("max_capacitance : 0.1;", "0.01, 0.1", "\"0.1, 0.2\", \"0.3, 0.4\""), "before");
    Group after = parse_liberty(
        library_with("max_capacitance : 0.1;", "0.01, 0.05, 0.1", "\"0.1051, 0.9, 0.2\", \"0.3, 0.9, 0.4021\""), "after");
    auto shifts = table_shifts(before, after, 0.05, 2e-12);
    REQUIRE(shifts.size() == 4);
    REQUIRE(shifts[0].past);
    REQUIRE_FALSE(shifts[1].past);
    REQUIRE_FALSE(shifts[3].past);
    auto reverse = table_shifts(after, before, 0.05, 2e-12);
    REQUIRE(reverse.size() == 4);
    REQUIRE_THROWS(table_shifts(before, after, 0.05, 2e-12, "nocell"));
}

TEST_CASE("a side state selects its own timing group, or the default where none names it") {
    Group cell = parse_liberty(R"(cell (x) { pin (Y) {
        timing () { related_pin : "A1"; when : "!A0&S"; cell_rise (t) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); } }
        timing () { related_pin : "A1"; when : "A0&S"; }
        timing () { related_pin : "A1"; }
        timing () { related_pin : "S"; }
    } })", "groups");
    const Group& pin = *cell.find("pin", "Y");
    REQUIRE(timing_group_of_state(pin, "A1", {{"A0", false}, {"S", true}}).text("when") == "!A0&S");
    REQUIRE(timing_group_of_state(pin, "A1", {{"A0", true}, {"S", true}}).text("when") == "A0&S");
    REQUIRE_FALSE(timing_group_of_state(pin, "A1", {{"A0", true}, {"S", false}}).attribute("when"));
    REQUIRE(timing_group(pin, "A1", "") == &timing_group_of_state(pin, "A1", {{"A0", false}, {"S", false}}));
    REQUIRE(timing_group(pin, "B", "") == nullptr);
    REQUIRE_THROWS_WITH(timing_group_of_state(pin, "B", {}), ContainsSubstring("no timing group from B"));

    Table table = liberty_table(*timing_group(pin, "A1", "!A0&S")->all("cell_rise").front(), "cell_rise");
    REQUIRE(table.interpolate(1.5, 1.5) == Approx(2.5));

    Group twice = parse_liberty(R"(pin (Y) { timing () { related_pin : "A"; } timing () { related_pin : "A"; } })", "twice");
    REQUIRE_THROWS_WITH(timing_group(twice, "A", ""), ContainsSubstring("two timing groups from A"));
    Group short_values = parse_liberty(R"(cell_rise (t) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3"); })", "short");
    REQUIRE_THROWS_WITH(liberty_table(short_values, "short"), ContainsSubstring("do not fill the index"));
}
