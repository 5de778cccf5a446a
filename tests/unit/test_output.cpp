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

TEST_CASE("a PWL source with times out of order fails the run") {
    REQUIRE_THROWS_WITH(parse_output(two_points, "Warning : voltage source vin has non-increasing PWL time points.\n",
                                     names, 2, "deck.sp"),
                        ContainsSubstring("non-increasing"));
}

namespace {

const std::string held_points =
    "icorra_point 0\n"
    "held_load = 2.000000e-15\n"
    "held_wave = (  0.000000e+00\t0.000000e+00\t2.000000e-11\t0.000000e+00\t7.000000e-11\t1.800000e+00\t)\n"
    "icorra_point 1\n"
    "held_load = 1.000000e-13\n"
    "held_wave = (  0.000000e+00\t1.800000e+00\t2.000000e-11\t1.800000e+00\t5.200000e-10\t0.000000e+00\t)\n"
    "icorra_done\n";

std::vector<Held> held_plan() {
    return {{{"held_load", {2e-15}}, {"held_wave", {0, 0, 2e-11, 0, 7e-11, 1.8}}},
            {{"held_load", {1e-13}}, {"held_wave", {0, 1.8, 2e-11, 1.8, 5.2e-10, 0}}}};
}

}

TEST_CASE("what a point's alter commands leave in the circuit is held to the plan") {
    REQUIRE_NOTHROW(check_held(held_points, held_plan(), "deck.sp"));

    // just inside and just past the printed precision, at each point
    for (int point : {0, 1}) {
        auto plan = held_plan();
        plan[point]["held_load"][0] *= 1 + 0.9e-6;
        REQUIRE_NOTHROW(check_held(held_points, plan, "deck.sp"));
        plan[point]["held_load"][0] = held_plan()[point]["held_load"][0] * (1 + 1.1e-6);
        REQUIRE_THROWS_WITH(check_held(held_points, plan, "deck.sp"),
                            ContainsSubstring("deck.sp: point " + std::to_string(point) + ": held_load holds"));
    }

    auto longer = held_plan();
    longer[1]["held_wave"].push_back(0);
    REQUIRE_THROWS_WITH(check_held(held_points, longer, "deck.sp"), ContainsSubstring("point 1: held_wave holds (0 1.8"));
    auto level = held_plan();
    level[0]["held_wave"][5] = 1.6;
    REQUIRE_THROWS_WITH(check_held(held_points, level, "deck.sp"), ContainsSubstring("not the planned (0 0 2e-11 0 7e-11 1.6)"));
}

TEST_CASE("a held value that is missing, repeated or garbled fails with its point") {
    std::string missing = held_points;
    missing.erase(missing.find("held_load = 1.000000e-13\n"), 25);
    REQUIRE_THROWS_WITH(check_held(missing, held_plan(), "deck.sp"), ContainsSubstring("point 1: held_load was not printed"));

    std::string twice = held_points;
    twice.insert(twice.find("icorra_point 1"), "held_load = 2.000000e-15\n");
    REQUIRE_THROWS_WITH(check_held(twice, held_plan(), "deck.sp"), ContainsSubstring("point 0: held_load printed twice"));

    std::string unclosed = held_points;
    unclosed.erase(unclosed.find("0.000000e+00\t)\n"), 14);
    REQUIRE_THROWS_WITH(check_held(unclosed, held_plan(), "deck.sp"), ContainsSubstring("point 1: held_wave: an unclosed vector"));

    std::string garbled = held_points;
    garbled.replace(garbled.find("7.000000e-11"), 12, "7.0000x0e-11");
    REQUIRE_THROWS_WITH(check_held(garbled, held_plan(), "deck.sp"), ContainsSubstring("\"7.0000x0e-11\" is not a finite number"));

    std::string empty = held_points;
    empty.replace(empty.find("2.000000e-15"), 12, "");
    REQUIRE_THROWS_WITH(check_held(empty, held_plan(), "deck.sp"), ContainsSubstring("point 0: held_load: no value"));

    std::string extra = held_points;
    extra.insert(extra.find("icorra_done"), "icorra_point 2\n");
    REQUIRE_THROWS_WITH(check_held(extra, held_plan(), "deck.sp"), ContainsSubstring("more points than the 2 planned"));
}
