#include "liberty/contrast.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using namespace icorra;

namespace {

struct Units {
    std::string time, capacitance;
};

std::string library(const Units& units, const std::string& cells,
                    const std::string& variables = "input_net_transition\"; variable_2 : \"total_output_net_capacitance") {
    return "library (\"contrast\") {\n"
           "  time_unit : \"1" + units.time + "\";\n"
           "  voltage_unit : \"1V\";\n"
           "  leakage_power_unit : \"1nW\";\n"
           "  current_unit : \"1mA\";\n"
           "  pulling_resistance_unit : \"1kohm\";\n"
           "  capacitive_load_unit (1, \"" + units.capacitance + "\");\n"
           "  input_threshold_pct_fall : 50; input_threshold_pct_rise : 50;\n"
           "  output_threshold_pct_fall : 50; output_threshold_pct_rise : 50;\n"
           "  slew_derate_from_library : 1;\n"
           "  slew_lower_threshold_pct_fall : 20; slew_lower_threshold_pct_rise : 20;\n"
           "  slew_upper_threshold_pct_fall : 80; slew_upper_threshold_pct_rise : 80;\n"
           "  default_max_transition : 1.5;\n"
           "  voltage_map (\"VPWR\", 1.8); voltage_map (\"VGND\", 0);\n"
           "  lu_table_template (\"grid\") { variable_1 : \"" + variables + "\"; }\n" +
           cells + "}\n";
}

// one arc A-Y whose four tables hold the same entries
std::string cell(const std::string& name, const std::string& capacitance, const std::string& slews,
                 const std::string& loads, const std::string& values) {
    std::string tables;
    for (const char* type : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
        tables += std::string("      ") + type + " (\"grid\") { index_1 (\"" + slews + "\"); index_2 (\"" + loads +
                  "\"); values (" + values + "); }\n";
    return "  cell (\"" + name + "\") {\n"
           "    pin (\"A\") { direction : \"input\"; capacitance : " + capacitance + "; }\n"
           "    pin (\"Y\") { direction : \"output\"; function : \"!A\";\n"
           "      timing () { related_pin : \"A\"; timing_sense : \"negative_unate\";\n" + tables +
           "      }\n    }\n  }\n";
}

const Units nanoseconds{"ns", "pf"}, picoseconds{"ps", "ff"};

std::string plain_inverter() {
    return cell("sky130_fd_sc_hd__inv_1", "0.002", "0.01, 0.1", "0.001, 0.01", "\"0.020, 0.040\", \"0.030, 0.060\"");
}

const ContrastClass& find_class(const Contrast& contrast, const std::string& kind, const std::string& measure,
                                const std::string& edge) {
    for (const auto& group : contrast.classes)
        if (group.cell_kind == kind && group.measure == measure && group.edge == edge)
            return group;
    FAIL("no class " + kind + " " + measure + " " + edge);
    throw;
}

}

TEST_CASE("contrast of two libraries by hand in other units") {
    // the second library's row at 50 ps is no grid point of the first and must not count
    Group first = parse_liberty(library(nanoseconds, plain_inverter()), "first");
    Group second = parse_liberty(
        library(picoseconds, cell("sky130_fd_sc_hd__inv_1", "2.5", "10, 50, 100", "1, 10",
                                  "\"25, 40\", \"999, 999\", \"27, 66\"")),
        "second");
    Contrast contrast = contrast_libraries(first, second);

    // differences of 25, 0, -10 and 10 % and of 5, 0, -3 and 6 ps
    for (const char* measure : {"delay", "transition"})
        for (const char* edge : {"rise", "fall"}) {
            const auto& group = find_class(contrast, "inv_1", measure, edge);
            CHECK(group.entries == 4);
            CHECK(group.median_pct == Approx(5).epsilon(1e-9));
            CHECK(group.largest_pct.percent() == Approx(25).epsilon(1e-9));
            CHECK(group.largest_pct.slew == Approx(10e-12));
            CHECK(group.largest_pct.load == Approx(1e-15));
            CHECK(group.largest_seconds.seconds() == Approx(6e-12).epsilon(1e-9));
            CHECK(group.largest_seconds.slew == Approx(100e-12));
            CHECK(group.largest_seconds.load == Approx(10e-15));
        }
    CHECK(find_class(contrast, "library", "delay", "rise").entries == 4);
    REQUIRE(contrast.pins.size() == 1);
    CHECK(contrast.pins[0].first == Approx(2e-15));
    CHECK(contrast.pins[0].second == Approx(2.5e-15));
    CHECK(contrast.unmatched.empty());

    std::string text = contrast_table(contrast, "first.lib", "second.lib");
    CHECK_THAT(text, ContainsSubstring("25.00 A-Y 10.00ps 1.00fF"));
    CHECK_THAT(text, ContainsSubstring("6.00 A-Y 100.00ps 10.00fF"));
    CHECK_THAT(text, ContainsSubstring("2.0000     2.5000         25.00"));
}

TEST_CASE("contrast picks the largest difference in either order and sign") {
    Group first = parse_liberty(library(nanoseconds, plain_inverter()), "first");
    auto largest = [&](const std::string& values) {
        Group second = parse_liberty(
            library(nanoseconds, cell("sky130_fd_sc_hd__inv_1", "0.002", "0.01, 0.1", "0.001, 0.01", values)), "second");
        return find_class(contrast_libraries(first, second), "inv_1", "delay", "rise");
    };

    // +50 % and +10 ps at the first entry, +10 % and +6 ps at the last
    auto early = largest("\"0.030, 0.040\", \"0.030, 0.066\"");
    CHECK(early.largest_pct.percent() == Approx(50));
    CHECK(early.largest_pct.slew == Approx(10e-12));
    CHECK(early.largest_seconds.seconds() == Approx(10e-12));

    // +10 % and +2 ps at the first entry, +50 % and +30 ps at the last
    auto late = largest("\"0.022, 0.040\", \"0.030, 0.090\"");
    CHECK(late.largest_pct.percent() == Approx(50));
    CHECK(late.largest_pct.slew == Approx(100e-12));
    CHECK(late.largest_pct.load == Approx(10e-15));
    CHECK(late.largest_seconds.seconds() == Approx(30e-12));

    // a fall of 60 % outweighs a rise of 50 %
    auto falling = largest("\"0.030, 0.016\", \"0.030, 0.060\"");
    CHECK(falling.largest_pct.percent() == Approx(-60));
    CHECK(falling.largest_seconds.seconds() == Approx(-24e-12));
    auto rising = largest("\"0.012, 0.060\", \"0.030, 0.060\"");
    CHECK(rising.largest_pct.percent() == Approx(50));
    CHECK(rising.largest_seconds.seconds() == Approx(20e-12));
}

TEST_CASE("contrast names a cell that either library lacks") {
    std::string nand = cell("sky130_fd_sc_hd__nand2_1", "0.002", "0.01, 0.1", "0.001, 0.01",
                            "\"0.020, 0.040\", \"0.030, 0.060\"");
    std::string nor = cell("sky130_fd_sc_hd__nor3_1", "0.002", "0.01, 0.1", "0.001, 0.01",
                           "\"0.020, 0.040\", \"0.030, 0.060\"");
    Group first = parse_liberty(library(nanoseconds, plain_inverter() + nand), "first");
    Group second = parse_liberty(library(nanoseconds, plain_inverter() + nor), "second");
    Contrast contrast = contrast_libraries(first, second);

    REQUIRE(contrast.unmatched.size() == 2);
    std::string text = contrast_table(contrast, "first.lib", "second.lib");
    CHECK_THAT(text, ContainsSubstring("unmatched: sky130_fd_sc_hd__nand2_1 is only in the first library"));
    CHECK_THAT(text, ContainsSubstring("unmatched: sky130_fd_sc_hd__nor3_1 is only in the second library"));
    CHECK(find_class(contrast, "inv_1", "delay", "rise").entries == 4);
    CHECK(find_class(contrast, "library", "delay", "rise").entries == 4);
}

TEST_CASE("contrast names an arc that either library lacks") {
    std::string positive = plain_inverter();
    positive.replace(positive.find("negative_unate"), 14, "positive_unate");
    std::string nand = cell("sky130_fd_sc_hd__nand2_1", "0.002", "0.01, 0.1", "0.001, 0.01",
                            "\"0.020, 0.040\", \"0.030, 0.060\"");
    Group first = parse_liberty(library(nanoseconds, plain_inverter() + nand), "first");
    Group second = parse_liberty(library(nanoseconds, positive + nand), "second");
    Contrast contrast = contrast_libraries(first, second);
    std::vector<std::string> expected{"sky130_fd_sc_hd__inv_1 arc A-Y is only in the second library",
                                      "sky130_fd_sc_hd__inv_1 arc A-Y is only in the first library"};
    CHECK(contrast.unmatched == expected);
    CHECK(find_class(contrast, "inv_1", "delay", "rise").entries == 0);
    CHECK_THAT(contrast_table(contrast, "first.lib", "second.lib"), ContainsSubstring("inv_1    delay      rise       0"));
}

TEST_CASE("contrast refuses a garbled or disjoint library") {
    Group first = parse_liberty(library(nanoseconds, plain_inverter()), "first");

    Group swapped = parse_liberty(
        library(nanoseconds, plain_inverter(), "total_output_net_capacitance\"; variable_2 : \"input_net_transition"),
        "swapped");
    REQUIRE_THROWS_WITH(contrast_libraries(first, swapped), ContainsSubstring("not indexed by input slew, then load"));

    std::string bare = plain_inverter();
    bare.replace(bare.find("capacitance : 0.002;"), 20, "");
    Group uncharged = parse_liberty(library(nanoseconds, bare), "uncharged");
    REQUIRE_THROWS_WITH(contrast_libraries(first, uncharged), ContainsSubstring("input pin A has no capacitance"));

    Group elsewhere = parse_liberty(
        library(nanoseconds, cell("sky130_fd_sc_hd__inv_1", "0.002", "0.02, 0.2", "0.001, 0.01",
                                  "\"0.020, 0.040\", \"0.030, 0.060\"")),
        "elsewhere");
    REQUIRE_THROWS_WITH(contrast_libraries(first, elsewhere), ContainsSubstring("share no timing table entry"));

    Group zero = parse_liberty(
        library(nanoseconds, cell("sky130_fd_sc_hd__inv_1", "0.002", "0.01, 0.1", "0.001, 0.01",
                                  "\"0, 0.040\", \"0.030, 0.060\"")),
        "zero");
    REQUIRE_THROWS_WITH(contrast_libraries(zero, first), ContainsSubstring("an entry of zero"));
}
