#include "spice/output.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

using namespace icorra;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string two_points =
    "Circuit: * icorra test\n"
    "icorra_point 0\n"
    "delay_first         =  1.026748e-11 targ=  2.860248e-11 trig=  1.833500e-11\n"
    "final_first         =  -3.493436e-06\n"
    "icorra_point 1\n"
    "delay_first         =  2.5e-11 targ=  2.860248e-11 trig=  1.833500e-11\n"
    "final_first         =  1.8\n"
    "icorra_done\n";

const std::vector<std::string> names{"delay_first", "final_first"};

}

TEST_CASE("measurements are read point by point") {
    Output output = parse_output(two_points, "", names, 2, "deck.sp");
    REQUIRE(output.complete());
    REQUIRE(output.points[0].at("delay_first") == 1.026748e-11);
    REQUIRE(output.points[1].at("final_first") == 1.8);
    Output again = parse_values(format_values(output), names, 2, "cache");
    REQUIRE(again.points == output.points);
}

TEST_CASE("a failed measurement leaves the point incomplete") {
    std::string text = two_points;
    text.erase(text.find("delay_first         =  2.5e-11"), text.find("final_first         =  1.8") - text.find("delay_first         =  2.5e-11"));
    Output output = parse_output(text, "Error: measure  delay_first  trig(TARG) : out of interval\n", names, 2, "deck.sp");
    REQUIRE_FALSE(output.complete());
    REQUIRE(output.missing[1] == std::set<std::string>{"delay_first"});
    REQUIRE(output.missing[0].empty());
}

TEST_CASE("a truncated ngspice output fails with the deck's name") {
    std::string text = two_points.substr(0, two_points.find("icorra_point 1"));
    REQUIRE_THROWS_WITH(parse_output(text, "", names, 2, "build/run/w0/deck.sp"),
                        ContainsSubstring("build/run/w0/deck.sp") && ContainsSubstring("truncated"));
    std::string cut = two_points.substr(0, two_points.find("icorra_done"));
    REQUIRE_THROWS_WITH(parse_output(cut, "", names, 2, "deck.sp"), ContainsSubstring("truncated"));
}

TEST_CASE("an ngspice error line fails the run") {
    REQUIRE_THROWS_WITH(parse_output(two_points, "doAnalyses: TRAN:  Timestep too small\n", names, 2, "deck.sp"),
                        ContainsSubstring("Timestep too small"));
    REQUIRE_THROWS_WITH(parse_output("Error: unknown subckt: x1\n" + two_points, "", names, 2, "deck.sp"),
                        ContainsSubstring("unknown subckt"));
}

TEST_CASE("a value that is not a finite number fails") {
    std::string text = two_points;
    text.replace(text.find("-3.493436e-06"), 13, "nan");
    REQUIRE_THROWS_WITH(parse_output(text, "", names, 2, "deck.sp"), ContainsSubstring("not a finite number"));
    std::string garbled = two_points;
    garbled.replace(garbled.find("-3.493436e-06"), 13, "-3.49x");
    REQUIRE_THROWS(parse_output(garbled, "", names, 2, "deck.sp"));
}

TEST_CASE("points out of order or repeated fail") {
    std::string skipped = two_points;
    skipped.replace(skipped.find("icorra_point 1"), 14, "icorra_point 2");
    REQUIRE_THROWS_WITH(parse_output(skipped, "", names, 3, "deck.sp"), ContainsSubstring("out of order"));
    std::string twice = two_points;
    twice.insert(twice.find("icorra_point 1"), "final_first = 0.5\n");
    REQUIRE_THROWS_WITH(parse_output(twice, "", names, 2, "deck.sp"), ContainsSubstring("given twice"));
    REQUIRE_THROWS(parse_output(two_points, "", names, 1, "deck.sp"));
}
