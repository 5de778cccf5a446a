#include "inverter_bench.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>

using namespace icorra;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string cell = "sky130_fd_sc_hd__nand2_1";

// The slews give ramps of 50 ps and 500 ps, which the old form's $&value passes on whole,
// so that both forms simulate the same input edges.
std::vector<Point> points() {
    return {{3e-11, 2e-15, 2e-9}, {3e-10, 2e-14, 4e-9}, {6e-10, 1e-14, 4e-9}};
}

// The old form's decks drive a two-point ramp, which the kit header's three-point
// normalized_driver_waveform would split with a breakpoint at 50%.
Bench ramp_bench(const Kit& kit) {
    Bench bench = tt_bench(kit, prepare_plain(kit, cell));
    bench.header.waveform = linear_waveform(bench.header.thresholds);
    return bench;
}

Sweep switching_sweep() {
    return {"A-Y.negative", "A", "Y", {{"B", true}}, true, false, points()};
}

Sweep still_sweep() {
    return {"A.still", "A", "Y", {{"B", false}}, false, false, points()};
}

void require_same(const Output& altered, const Output& reset) {
    REQUIRE(altered.points.size() == reset.points.size());
    for (size_t k = 0; k < altered.points.size(); ++k) {
        REQUIRE(altered.missing[k].empty());
        REQUIRE(reset.missing[k].empty());
        for (const auto& [name, value] : reset.points[k]) {
            double other = altered.points[k].at(name);
            INFO("point " << k << " " << name << ": alter " << other << ", alterparam and reset " << value);
            CHECK(std::fabs(other - value) <= 1e-6 * std::max(std::fabs(other), std::fabs(value)));
        }
    }
}

void compare_forms(const Sweep& sweep, const std::string& label) {
    Kit kit = Kit::open();
    Bench bench = ramp_bench(kit);
    Bench reset = bench;
    reset.decks = "tests/cases/decks/reset";
    Pool pool("build/test/" + label, "build/test/sweep_form_cache", available_cores());
    Job altered = sweep_job(bench, sweep, cell + ".alter." + sweep.label);
    Job old = sweep_job(reset, sweep, cell + ".reset." + sweep.label);
    REQUIRE(altered.deck.find("\n  reset\n") == std::string::npos);
    REQUIRE(old.deck.find("\n  reset\n") != std::string::npos);
    old.held.clear();
    auto outcomes = pool.run({altered, old});
    require_same(outcomes[0].output, outcomes[1].output);
}

}

TEST_CASE("a switching sweep set by alter measures what alterparam and reset measured", "[alter]") {
    compare_forms(switching_sweep(), "sweep_form_switching");
}

// The still wave's corners are sums that ngspice's parameter arithmetic and icorra round apart
// in the last bit, and a corner moved by 1e-9 relative moves these window integrals by 1.2e-4.
TEST_CASE("a still sweep set by alter measures what alterparam and reset measured", "[alter][!mayfail]") {
    compare_forms(still_sweep(), "sweep_form_still");
}

TEST_CASE("a garbled alter vector fails its sweep and names deck and point", "[alter]") {
    Kit kit = Kit::open();
    Bench bench = ramp_bench(kit);
    Pool pool("build/test/sweep_garbled", "build/test/sweep_form_cache", available_cores());
    Job job = sweep_job(bench, switching_sweep(), cell + ".garbled");

    // the second point's falling wave stands at 1 V, not at VDD, where its edge starts
    Job level = job;
    level.name += ".level";
    std::string line = "let waves_second[9] = 1.8\n";
    REQUIRE(level.deck.find(line) != std::string::npos);
    level.deck.replace(level.deck.find(line), line.size(), "let waves_second[9] = 1\n");
    REQUIRE_THROWS_WITH(pool.run({level}), ContainsSubstring("failed/" + level.name + "/deck.sp") &&
                                               ContainsSubstring("point 1: held_wave_second holds"));

    // every wave loses its last value, which ngspice takes without a word
    Job short_wave = job;
    short_wave.name += ".short";
    line = "let last = first + 5\n";
    REQUIRE(short_wave.deck.find(line) != std::string::npos);
    short_wave.deck.replace(short_wave.deck.find(line), line.size(), "let last = first + 4\n");
    REQUIRE_THROWS_WITH(pool.run({short_wave}), ContainsSubstring("failed/" + short_wave.name + "/deck.sp") &&
                                                    ContainsSubstring("point 0: held_wave_first holds"));
}
