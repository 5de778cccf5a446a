#include "cell/characterise.hpp"
#include "cell/grid.hpp"
#include "cell/table.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

using namespace icorra;
using Catch::Approx;

namespace {

// f(x, y) = 1 + 2x + 3y + 5xy is bilinear, so interpolation must reproduce it exactly,
// and its four corners on any cell all differ.
Table bilinear_table() {
    Table table({0.0, 1.0, 3.0}, {0.0, 2.0, 5.0});
    for (size_t i = 0; i < 3; ++i)
        for (size_t j = 0; j < 3; ++j) {
            double x = table.index_1[i], y = table.index_2[j];
            table.at(i, j) = 1 + 2 * x + 3 * y + 5 * x * y;
        }
    return table;
}

}

TEST_CASE("bilinear interpolation off the grid in both axes") {
    Table table = bilinear_table();
    REQUIRE(table.interpolate(0.25, 0.5) == Approx(1 + 0.5 + 1.5 + 0.625));
    REQUIRE(table.interpolate(0.0, 2.0) == Approx(7.0));
}

TEST_CASE("bilinear interpolation in the last interval of both axes") {
    Table table = bilinear_table();
    double x = 2.5, y = 4.0;
    REQUIRE(table.interpolate(x, y) == Approx(1 + 2 * x + 3 * y + 5 * x * y));
    REQUIRE(table.interpolate(3.0, 5.0) == Approx(1 + 6 + 15 + 75));
}

TEST_CASE("interpolation weighs the four corners of the cell") {
    Table table({1.0, 2.0}, {10.0, 20.0});
    table.at(0, 0) = 1;
    table.at(1, 0) = 2;
    table.at(0, 1) = 4;
    table.at(1, 1) = 8;
    REQUIRE(table.interpolate(1.25, 17.5) == Approx(0.75 * 0.25 * 1 + 0.25 * 0.25 * 2 + 0.75 * 0.75 * 4 + 0.25 * 0.75 * 8));
}

TEST_CASE("no extrapolation past the table") {
    Table table = bilinear_table();
    REQUIRE_THROWS(table.interpolate(3.0001, 1.0));
    REQUIRE_THROWS(table.interpolate(1.0, -0.0001));
}

TEST_CASE("the greatest value wins in either order") {
    REQUIRE(greatest({1.0, 3.0}) == 1);
    REQUIRE(greatest({3.0, 1.0}) == 0);
    REQUIRE(greatest({2.0, 5.0, 4.0}) == 1);
    REQUIRE(greatest({-1.0, -2.0}) == 0);
    REQUIRE(greatest({7.0, 7.0}) == 0);
    REQUIRE_THROWS(greatest({}));
}

TEST_CASE("midpoints are the means of neighbours") {
    auto found = midpoints({1.0, 3.0, 7.0});
    REQUIRE(found == std::vector<double>{2.0, 5.0});
    REQUIRE(merged({1.0, 3.0}, {2.0, 3.0}) == std::vector<double>{1.0, 2.0, 3.0});
}

TEST_CASE("a miss is judged against half of the arc bound") {
    double share = 0.025, floor = 1e-12;
    REQUIRE_FALSE(misses(102.49e-12, 100e-12, share, floor));
    REQUIRE(misses(102.51e-12, 100e-12, share, floor));
    REQUIRE(misses(97.49e-12, 100e-12, share, floor));
    REQUIRE_FALSE(misses(10.99e-12, 10e-12, share, floor));
    REQUIRE(misses(11.01e-12, 10e-12, share, floor));
    REQUIRE(misses(8.99e-12, 10e-12, share, floor));
}

TEST_CASE("the load axis reaches max_capacitance") {
    std::vector<double> loads{1e-15, 1e-14, 1e-13};
    REQUIRE(extended_loads(loads, 1.0000001e-13).size() == 4);
    REQUIRE(extended_loads(loads, 1.0000001e-13).back() == 1.0000001e-13);
    REQUIRE(extended_loads(loads, 1e-13) == loads);
    REQUIRE(extended_loads(loads, 5e-14) == loads);
}

TEST_CASE("the load at the transition limit") {
    std::vector<double> loads{1.0, 2.0, 4.0};
    REQUIRE(load_at_limit(loads, {10, 20, 40}, 30) == Approx(3.0));
    REQUIRE(load_at_limit(loads, {10, 20, 40}, 50) == Approx(5.0));
    REQUIRE(load_at_limit(loads, {10, 20, 40}, 40) == Approx(4.0));
    REQUIRE_THROWS(load_at_limit(loads, {60, 70, 80}, 50));
    REQUIRE_THROWS(load_at_limit(loads, {10, 20, 20}, 50));
    REQUIRE_THROWS(load_at_limit({1.0}, {10}, 50));
}

TEST_CASE("the slowest side state gives every figure of its edge") {
    Sample slow_fall, slow_rise;
    slow_fall.first = {30e-12, 10e-12, 1e-15, 2e-15};
    slow_fall.second = {20e-12, 40e-12, 3e-15, -2e-15};
    slow_rise.first = {25e-12, 50e-12, 5e-15, 2e-15};
    slow_rise.second = {28e-12, 15e-12, 4e-15, -2e-15};
    for (const auto& states : {std::vector<Sample>{slow_fall, slow_rise}, std::vector<Sample>{slow_rise, slow_fall}}) {
        auto [early, late] = slowest_edges(states);
        REQUIRE(early.delay == 30e-12);
        REQUIRE(early.transition == 10e-12);
        REQUIRE(early.energy == 1e-15);
        REQUIRE(late.delay == 28e-12);
        REQUIRE(late.transition == 15e-12);
        REQUIRE(late.energy == 4e-15);
    }
}

TEST_CASE("max_capacitance follows the longest transition of any state and edge") {
    Sample slow_rise, slow_fall;
    slow_rise.first.transition = 1.4e-9;
    slow_rise.second.transition = 0.9e-9;
    slow_fall.first.transition = 1.1e-9;
    slow_fall.second.transition = 1.45e-9;
    REQUIRE(worst_transition({slow_rise, slow_fall}) == 1.45e-9);
    REQUIRE(worst_transition({slow_fall, slow_rise}) == 1.45e-9);
    slow_fall.second.transition = 0.5e-9;
    REQUIRE(worst_transition({slow_rise, slow_fall}) == 1.4e-9);
    REQUIRE(worst_transition({slow_fall, slow_rise}) == 1.4e-9);
    REQUIRE_THROWS(worst_transition({}));
}
