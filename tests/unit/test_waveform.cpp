#include "config.hpp"
#include "kit/header.hpp"
#include "kit/kit.hpp"
#include "format/liberty.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <toml++/toml.hpp>

#include <string>

using namespace icorra;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

// 20 to 80% in one unit, as the thresholds of the kit's header ask
const DriverWaveform tailed{{0, 0.25, 1.25, 2}, {0, 0.2, 0.8, 1}};

Header header_with(const DriverWaveform& waveform, double derate = 1) {
    Header header;
    header.slew_derate = derate;
    header.waveform = waveform;
    return header;
}

// a header whose normalized_driver_waveform holds the given rows for slews of 0.1 and 0.3 ns
Group library_with(const std::string& rows) {
    return parse_liberty(R"lib(library (edges) {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    default_max_transition : 1.5;
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;
    voltage_map ("VGND", 0);
    voltage_map ("VPWR", 1.8);
    normalized_driver_waveform ("edges") {
        index_1 ("0.1, 0.3");
        index_2 ("0, 0.2, 0.8, 1");
        values ()lib" + rows + R"lib();
    }
})lib",
                         "edges.lib");
}

DriverWaveform points_of(const toml::array& points) {
    DriverWaveform waveform;
    for (const auto& node : points) {
        waveform.times.push_back(*(*node.as_array())[0].value<double>());
        waveform.shares.push_back(*(*node.as_array())[1].value<double>());
    }
    return waveform;
}

}

TEST_CASE("an edge is the waveform scaled by the slew and the derate, a falling one turned over") {
    Header header = header_with(tailed);
    REQUIRE(header.edge_time(1e-10) == Approx(2e-10));
    auto rising = header.edge(1e-10, true, 1e-9, 1.8);
    std::vector<double> expected{1e-9, 0, 1.025e-9, 0.36, 1.125e-9, 1.44, 1.2e-9, 1.8};
    REQUIRE(rising.size() == expected.size());
    for (size_t k = 0; k < expected.size(); ++k)
        CHECK(rising[k] == Approx(expected[k]).margin(1e-15));
    auto falling = header.edge(1e-10, false, 1e-9, 1.8);
    CHECK(falling[1] == Approx(1.8));
    CHECK(falling[3] == Approx(1.44));
    CHECK(falling[7] == Approx(0).margin(1e-12));
    CHECK(header_with(tailed, 0.5).edge_time(1e-10) == Approx(1e-10));

    // a pulse holds 0 V from time 0, then the rising edge, then the falling one
    auto pulse = header.pulse(1e-10, 1e-9, 3e-9, 1.8);
    REQUIRE(pulse.size() == 2 + 2 * expected.size());
    CHECK(pulse[0] == 0);
    CHECK(pulse[2] == Approx(1e-9));
    CHECK(pulse[9] == Approx(1.8));
    CHECK(pulse[10] == Approx(3e-9));
    CHECK(pulse[11] == Approx(1.8));
    CHECK(pulse[16] == Approx(3.2e-9));
    CHECK(pulse[17] == Approx(0).margin(1e-12));
}

TEST_CASE("a waveform must rise from 0 to 1 and span one unit between the slew thresholds") {
    Thresholds limits;
    REQUIRE_NOTHROW(check_waveform(tailed, limits, "tailed"));
    REQUIRE_NOTHROW(check_waveform(linear_waveform(limits), limits, "linear"));
    REQUIRE_NOTHROW(check_waveform({{0, 0.25, 1.2509, 2}, {0, 0.2, 0.8, 1}}, limits, "just within"));
    REQUIRE_THROWS_WITH(check_waveform({{0, 0.25, 1.2511, 2}, {0, 0.2, 0.8, 1}}, limits, "just past"),
                        ContainsSubstring("just past: the driver waveform takes 1.0011"));
    REQUIRE_THROWS_WITH(check_waveform({{0, 0.25, 1.25, 2}, {0, 0.2, 0.8, 0.9}}, limits, "short"),
                        ContainsSubstring("ends at share 1"));
    REQUIRE_THROWS_WITH(check_waveform({{0, 1.25, 0.25, 2}, {0, 0.2, 0.8, 1}}, limits, "back"),
                        ContainsSubstring("must rise at every point"));
    REQUIRE_THROWS_WITH(check_waveform({{0, 1}, {0, 0.5, 1}}, limits, "uneven"), ContainsSubstring("as many times as shares"));
}

TEST_CASE("a library's normalized_driver_waveform reads back as one shape") {
    Group library = library_with(R"("0, 0.025, 0.125, 0.2", "0, 0.075, 0.375, 0.6")");
    Header header = read_header(library, "edges.lib");
    REQUIRE(header.waveform.times.size() == 4);
    for (size_t k = 0; k < 4; ++k) {
        CHECK(header.waveform.times[k] == Approx(tailed.times[k]));
        CHECK(header.waveform.shares[k] == Approx(tailed.shares[k]));
    }
    REQUIRE_THROWS_WITH(read_header(library_with(R"("0, 0.025, 0.125, 0.2", "0, 0.075, 0.4, 0.6")"), "two.lib"),
                        ContainsSubstring("different shapes"));
    REQUIRE_THROWS_WITH(read_header(library_with(R"("0, 0.025, 0.125, 0.2")"), "short.lib"),
                        ContainsSubstring("not one for each of its slews and voltages"));
    REQUIRE_THROWS(read_header(library_with(R"("0, 0.025, fast, 0.2", "0, 0.075, 0.375, 0.6")"), "garbled.lib"));
}

TEST_CASE("the kit's header gives the linear ramp of its thresholds") {
    Header kit = read_header_file(Kit::open().liberty("tt_025C_1v80"));
    REQUIRE(kit.waveform.shares == std::vector<double>{0, 0.5, 1});
    CHECK(kit.waveform.times[1] == Approx(0.5 / 0.6));
    CHECK(kit.waveform.times[2] == Approx(1 / 0.6));
    CHECK(kit.edge_time(1.5e-9) == Approx(kit.ramp_of(1.5e-9, true)));
}

TEST_CASE("a garbled driver waveform in the configuration fails") {
    REQUIRE_THROWS_WITH(read_config("tests/cases/config/garbled_waveform.toml"),
                        ContainsSubstring("each point of driver_waveform is a [time, share] pair"));
}

// the configuration's edge is the one that each sign-off configuration and each library of lib/ declare
TEST_CASE("the configuration, the sign-off configurations and the written libraries hold one driver waveform") {
    Config config = read_config("config/sky130_fd_sc_hd.toml");
    Header kit = read_header_file(Kit::open().liberty("tt_025C_1v80"));
    REQUIRE_NOTHROW(check_waveform(config.waveform, kit.thresholds, "config/sky130_fd_sc_hd.toml"));
    auto same = [&](const DriverWaveform& other, const std::string& where) {
        INFO(where);
        REQUIRE(other.times.size() == config.waveform.times.size());
        for (size_t k = 0; k < other.times.size(); ++k) {
            CHECK(other.times[k] == Approx(config.waveform.times[k]).margin(1e-6));
            CHECK(other.shares[k] == Approx(config.waveform.shares[k]).margin(1e-9));
        }
    };
    for (const char* name : {"hd_tt_plain", "hd_tt_extracted", "hd_new", "hd_new_extracted"}) {
        std::string path = std::string("signoff/") + name + ".toml";
        toml::table table = toml::parse_file(path);
        const auto* points = table["models"]["waveform"].as_array();
        REQUIRE(points);
        same(points_of(*points), path);
    }
    for (const char* path : {"lib/tt_025C_1v80-plain/sky130_fd_sc_hd__tt_025C_1v80.lib",
                             "lib/tt_025C_1v80-extracted/sky130_fd_sc_hd__tt_025C_1v80.lib",
                             "lib/tt_085C_1v60-plain/sky130_fd_sc_hd__tt_085C_1v60.lib",
                             "lib/tt_085C_1v60-extracted/sky130_fd_sc_hd__tt_085C_1v60.lib"})
        same(read_header_file(path).waveform, path);
}
