#include "liberty/driver.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>

using namespace icorra;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string cases = "tests/cases/driver/";
const std::string nanoseconds = cases + "inverter_ns_pf.lib", picoseconds = cases + "inverter_ps_ff.lib";
const std::string faults = cases + "faults.lib";

DriverArc inverter(const std::string& edge, double slew_ps) {
    return {"hand_inv", "A", "", edge, slew_ps * 1e-12};
}

// Loads of 1, 4 and 12 fF lie -14/3, -5/3 and 19/3 fF from their mean, whose squares sum to
// 582/9, so the least-squares slope of delays in ps is 3·(-14·y0 - 5·y1 + 19·y2)/582 kΩ.
double by_hand(double first, double second, double third) {
    return 3 * (-14 * first - 5 * second + 19 * third) / 582 * 1e3 / std::log(2.0);
}

void require_failure(const std::string& file, const DriverArc& arc, const std::string& reason) {
    try {
        driver_resistance(file, arc);
        FAIL("no error for " + arc.cell + " in " + file);
    } catch (const std::runtime_error& error) {
        std::string message = error.what();
        INFO(message);
        REQUIRE_THAT(message, ContainsSubstring(file + ": " + arc.cell + " " + arc.related + " to "));
        REQUIRE_THAT(message, ContainsSubstring(reason));
    }
}

}

TEST_CASE("driver resistance by hand between the first two slews", "[driver]") {
    // a quarter of the way from 20 to 100 ps
    DriverFit fit = driver_resistance(nanoseconds, inverter("rise", 40));
    REQUIRE(fit.ohm == Approx(by_hand(0.75 * 30 + 0.25 * 41, 0.75 * 62 + 0.25 * 75, 0.75 * 135 + 0.25 * 152)));
    REQUIRE_THAT(fit.source, ContainsSubstring("hand_inv A to Y cell_rise at 40 ps"));
    REQUIRE_THAT(fit.source, ContainsSubstring("over 3 loads of " + nanoseconds));
}

TEST_CASE("driver resistance by hand in the last slew interval", "[driver]") {
    // half way from 100 to 500 ps
    REQUIRE(driver_resistance(nanoseconds, inverter("rise", 300)).ohm ==
            Approx(by_hand(0.5 * 41 + 0.5 * 90, 0.5 * 75 + 0.5 * 131, 0.5 * 152 + 0.5 * 221)));
    REQUIRE(driver_resistance(nanoseconds, inverter("fall", 300)).ohm ==
            Approx(by_hand(0.5 * 29 + 0.5 * 65, 0.5 * 47 + 0.5 * 88, 0.5 * 93 + 0.5 * 139)));
}

TEST_CASE("driver resistance by hand on a grid row", "[driver]") {
    REQUIRE(driver_resistance(nanoseconds, inverter("rise", 100)).ohm == Approx(by_hand(41, 75, 152)));
    REQUIRE(driver_resistance(nanoseconds, inverter("fall", 100)).ohm == Approx(by_hand(29, 47, 93)));
    REQUIRE(driver_resistance(nanoseconds, inverter("rise", 20)).ohm == Approx(by_hand(30, 62, 135)));
    REQUIRE(driver_resistance(nanoseconds, inverter("rise", 500)).ohm == Approx(by_hand(90, 131, 221)));
}

TEST_CASE("driver resistance in ns and pF equals that in ps and fF", "[driver]") {
    for (const char* edge : {"rise", "fall"})
        for (double slew : {20.0, 40.0, 100.0, 300.0, 500.0}) {
            INFO(edge << " at " << slew << " ps");
            double first = driver_resistance(nanoseconds, inverter(edge, slew)).ohm;
            double second = driver_resistance(picoseconds, inverter(edge, slew)).ohm;
            REQUIRE(second == Approx(first).epsilon(1e-12));
        }
}

TEST_CASE("driver resistance of each output edge from its own table", "[driver]") {
    double rise = driver_resistance(nanoseconds, inverter("rise", 40)).ohm;
    double fall = driver_resistance(nanoseconds, inverter("fall", 40)).ohm;
    REQUIRE(fall == Approx(by_hand(0.75 * 21 + 0.25 * 29, 0.75 * 38 + 0.25 * 47, 0.75 * 81 + 0.25 * 93)));
    REQUIRE(rise > 1.4 * fall);
    REQUIRE_THAT(driver_resistance(nanoseconds, inverter("fall", 40)).source, ContainsSubstring("cell_fall"));
}

TEST_CASE("driver resistance of a named output", "[driver]") {
    DriverArc named = inverter("rise", 100);
    named.pin = "Y";
    REQUIRE(driver_resistance(nanoseconds, named).ohm == Approx(by_hand(41, 75, 152)));
    named.cell = "two_outputs";
    REQUIRE(driver_resistance(faults, named).ohm == Approx(by_hand(41, 75, 152)));
}

TEST_CASE("driver resistance just outside the slew index", "[driver]") {
    for (const auto& file : {nanoseconds, picoseconds}) {
        require_failure(file, inverter("rise", 500.001), "slew 500.001 ps lies outside index_1, 20 ps to 500 ps");
        require_failure(file, inverter("fall", 19.999), "slew 19.999 ps lies outside index_1, 20 ps to 500 ps");
    }
}

TEST_CASE("driver resistance of missing inputs", "[driver]") {
    require_failure(cases + "absent.lib", inverter("rise", 100), "hand_inv A to its output cell_rise: no such file");

    DriverArc arc = inverter("rise", 100);
    arc.cell = "absent_cell";
    require_failure(nanoseconds, arc, "absent_cell A to its output cell_rise: no such cell");

    arc = inverter("rise", 100);
    arc.related = "B";
    require_failure(nanoseconds, arc, "hand_inv B to its output cell_rise: the cell has no pin B");

    arc = inverter("fall", 100);
    arc.pin = "Z";
    require_failure(nanoseconds, arc, "hand_inv A to Z cell_fall: the cell has no pin Z");

    require_failure(nanoseconds, inverter("up", 100), "hand_inv A to its output edge \"up\": the edge must be rise or fall");
}

TEST_CASE("driver resistance of garbled tables and arcs", "[driver]") {
    auto arc = [](const std::string& cell) { return DriverArc{cell, "A", "", "rise", 100e-12}; };
    require_failure(faults, arc("two_outputs"), "two_outputs A to its output cell_rise: the cell has outputs X and Y");
    require_failure(faults, arc("bad_number"), "bad_number A to Y cell_rise: cell_rise: \" 0.07x5\" is no number");
    require_failure(faults, arc("short_values"), "short_values A to Y cell_rise: cell_rise: the values do not fill");
    require_failure(faults, arc("unsorted_slews"), "unsorted_slews A to Y cell_rise: index_1 does not rise");
    require_failure(faults, arc("one_load"), "one_load A to Y cell_rise: index_2 holds fewer than two points");
    require_failure(faults, arc("load_first"), "template load_by_slew is not indexed by input slew, then load");
    require_failure(faults, arc("falling_delay"), "falling_delay A to Y cell_rise: the delay does not grow with load");
    require_failure(faults, arc("conditional_only"), "conditional_only A to Y cell_rise: no timing group without when");
}

TEST_CASE("driver resistance of inv_1 in the committed tt_025C_1v80 library", "[driver]") {
    const std::string library = "lib/tt_025C_1v80-plain/sky130_fd_sc_hd__tt_025C_1v80.lib";
    DriverFit rise = driver_resistance(library, {"sky130_fd_sc_hd__inv_1", "A", "", "rise", 100e-12});
    DriverFit fall = driver_resistance(library, {"sky130_fd_sc_hd__inv_1", "A", "", "fall", 100e-12});
    INFO(rise.source);
    INFO(fall.source);
    INFO("rise " << rise.ohm << " ohm, fall " << fall.ohm << " ohm");
    REQUIRE(rise.ohm > fall.ohm);
    for (double ohm : {rise.ohm, fall.ohm}) {
        REQUIRE(ohm > 1e3);
        REQUIRE(ohm < 20e3);
    }
}
