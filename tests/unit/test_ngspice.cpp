#include "inverter_bench.hpp"
#include "kit/extract.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <array>
#include <cmath>

using namespace icorra;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

struct Inverter : InverterBench {
    using InverterBench::InverterBench;

    std::map<std::string, std::string> fields() const {
        std::map<std::string, std::string> text{{"side_inputs", ""}, {"input", "A"}, {"output", "Y"}};
        bench_fields(bench, text);
        return text;
    }

    Output run(const std::string& deck, std::map<std::string, std::string> extra, const std::vector<std::string>& names,
               int points) {
        auto text = fields();
        text.insert(extra.begin(), extra.end());
        Job job{"own_check", render(read_text(deck), text, deck), names, points, 1};
        return pool.run({job}).front().output;
    }
};

Inverter& inverter(const std::string& label) {
    static Inverter once(label);
    return once;
}

}

TEST_CASE("a deck runs through the pool and its result is cached") {
    std::string deck =
        "* pool test\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho icorra_point 0\nlet current = i(v1)\nprint current\n"
        "echo icorra_done\nquit\n.endc\n.end\n";
    Pool pool("build/test/pool_cached", "build/test/pool_cache", 1);
    Job job{"pool_test", deck, {"current"}, 1, 0};
    auto first = pool.run({job}).front();
    REQUIRE(first.output.points[0].at("current") == Approx(-1e-3));
    auto second = pool.run({job}).front();
    REQUIRE(second.cached);
    REQUIRE(second.output.points == first.output.points);
}

TEST_CASE("an ngspice error fails the job and names its deck") {
    std::string deck = "* broken\nv1 a 0 1\nx1 a nosuchcell\n.control\nop\necho icorra_done\nquit\n.endc\n.end\n";
    Pool pool("build/test/pool_error", "build/test/pool_cache", 1);
    REQUIRE_THROWS_WITH(pool.run({Job{"broken", deck, {"x"}, 1, 0}}), ContainsSubstring("failed/broken/deck.sp"));
    REQUIRE_THROWS_WITH(Pool("build/test/pool_error", "build/test/pool_cache", 1), ContainsSubstring("in use"));
}

TEST_CASE("inv_1 pin capacitance agrees with a small-signal integral over the swing") {
    auto& inv = inverter("capacitance");
    const int count = 181;
    Output output = inv.run("tests/cases/decks/input_ac.sp",
                            {{"count", std::to_string(count)}, {"load", spice_number(inv.grid.loads.front())}},
                            {"capacitance"}, count);
    double charge = 0;
    for (int k = 1; k < count; ++k)
        charge += 0.5 * (output.points[k - 1].at("capacitance") + output.points[k].at("capacitance")) * 1.8 / (count - 1);
    double second = charge / 1.8;
    const auto& input = inv.result.inputs.at(0);
    INFO("small-signal " << second * 1e15 << " fF, rise " << input.rise_capacitance * 1e15 << " fF, fall "
                         << input.fall_capacitance * 1e15 << " fF");
    REQUIRE(input.rise_capacitance == Approx(second).epsilon(0.03));
    REQUIRE(input.fall_capacitance == Approx(second).epsilon(0.03));
}

TEST_CASE("inv_1 internal power at the largest load agrees with a second simulation") {
    auto& inv = inverter("energy");
    const auto& arc = inv.result.outputs.at(0).arcs.at(0);
    double slew = inv.grid.slews.front(), load = inv.grid.loads.back(), vdd = 1.8;
    double ramp = inv.header.ramp_of(slew, true), stop = 2e-8;
    auto edge = [&](bool input_rises) {
        Output output = inv.run("tests/cases/decks/output_edge.sp",
                                {{"start", input_rises ? "0" : "1.8"}, {"end", input_rises ? "1.8" : "0"},
                                 {"ramp", spice_number(ramp)}, {"load", spice_number(load)},
                                 {"stop", spice_number(stop)}, {"finish", spice_number(stop * 0.99999)}},
                                {"charge", "final"}, 1);
        REQUIRE(output.points[0].at("final") == Approx(input_rises ? 0.0 : vdd).margin(1e-3));
        return -vdd * output.points[0].at("charge");
    };
    // the output rises on the input's fall: the supply gives the load C V^2 and the cell's own share
    double rise = edge(false) - load * vdd * vdd, fall = edge(true);
    size_t last = arc.grid.loads.size() - 1;
    while (arc.grid.loads[last] != load)
        --last;
    double table_rise = arc.rise_power.at(0, last), table_fall = arc.fall_power.at(0, last);
    INFO("second simulation: rise " << rise * 1e15 << " fJ, fall " << fall * 1e15 << " fJ; table: rise "
                                    << table_rise * 1e15 << " fJ, fall " << table_fall * 1e15 << " fJ");
    REQUIRE(table_rise == Approx(rise).epsilon(0.1));
    REQUIRE(table_fall == Approx(fall).epsilon(0.1));

    // hand estimate: the cell's own drain charge, sized like its gate charge, times V^2
    double own = inv.result.inputs.at(0).rise_capacitance * vdd * vdd;
    REQUIRE(table_rise > 0.5 * own);
    REQUIRE(table_rise < 2.0 * own);
    REQUIRE(std::fabs(table_fall) < std::fabs(table_rise));
}

namespace {

// rise plus fall energy of a still input from icorra's sweep, and the first and third of three
// whole cycles of a separate deck that starts from either level
struct StillEnergies {
    double table = 0, first_from_low = 0, first_from_high = 0, third = 0;
};

std::string side_sources(const Levels& side, double vdd) {
    std::string sources;
    for (const auto& [pin, high] : side)
        sources += (sources.empty() ? "" : "\n") + ("vside_" + pin + " " + pin + " 0 " + (high ? spice_number(vdd) : "0"));
    return sources;
}

StillEnergies still_energies(const Bench& bench, const Header& header, Pool& pool, const std::string& input,
                             const Levels& side) {
    const std::string& cell = bench.view.name;
    LeakageTable leakage =
        read_leakage(bench, pool.run({leakage_job(bench, cell + ".leakage")}).front().output, cell + ".leakage");
    double slew = 1e-11, load = 5e-16, settle = 2e-9, vdd = bench.corner.vdd;

    Sweep sweep{input + ".still", input, "Y", side, false, false, {{slew, load, settle}}};
    std::vector<size_t> missed;
    auto samples =
        read_sweep(bench, sweep, pool.run({sweep_job(bench, sweep, cell + "." + input)}).front().output, leakage, missed);
    REQUIRE(missed.empty());

    std::string sources = side_sources(side, vdd);
    Levels low = side, high = side;
    low[input] = false;
    high[input] = true;
    double leak = 0.5 * (leakage.of(low) + leakage.of(high)) * 2e-8;
    auto cycles = [&](bool from_high) {
        std::map<std::string, std::string> fields{
            {"side_inputs", sources}, {"input", input}, {"output", "Y"},
            {"ramp", spice_number(header.ramp_of(slew, true))}, {"load", spice_number(load)},
            {"start", from_high ? spice_number(vdd) : "0"}, {"other", from_high ? "0" : spice_number(vdd)}};
        bench_fields(bench, fields);
        std::string deck = "tests/cases/decks/input_cycles.sp";
        std::string name = cell + ".cycles." + input + (from_high ? ".high" : ".low");
        return pool.run({Job{name, render(read_text(deck), fields, deck), {"first", "third"}, 1, 1}}).front().output.points[0];
    };
    auto from_low = cycles(false), from_high = cycles(true);
    return {samples[0].first.energy + samples[0].second.energy, -vdd * from_low.at("first") - leak,
            -vdd * from_high.at("first") - leak, -vdd * from_low.at("third") - leak};
}

// the floating node at the DC points of a still input high and low, and the last of sixteen
// whole cycles of the input toggling from low with a long half-period, less the leakage of the
// two DC points of the same deck
struct StillCase {
    std::string cell, input;
    Levels side;
    std::string node;
};

struct SlowCycles {
    double node_high = 0, node_low = 0, last = 0;
};

SlowCycles slow_cycles(const Bench& bench, const Header& header, Pool& pool, const std::string& input,
                       const Levels& side, const std::string& node, double half) {
    const int cycles = 16;
    double slew = 1e-11, load = 5e-16, ramp = header.ramp_of(slew, true), period = 2 * half;

    // ngspice refines the step at each edge of the pulse. A step limit of a fiftieth of the
    // half-period with reltol 1e-5 moves a cycle's energy by 0.04 fJ, and a limit ten times
    // finer than this one moves it by less than 0.001 fJ
    std::map<std::string, std::string> fields{
        {"side_inputs", side_sources(side, bench.corner.vdd)}, {"input", input}, {"output", "Y"}, {"node", "xdut." + node},
        {"ramp", spice_number(ramp)}, {"load", spice_number(load)}, {"cycles", std::to_string(cycles)},
        {"half", spice_number(half)}, {"high_width", spice_number(half - ramp)}, {"period", spice_number(period)},
        {"maximum", spice_number(half / 1000)}, {"stop", spice_number(1e-9 + cycles * period)},
        {"last_start", spice_number(5e-10 + (cycles - 1) * period)},
        {"last_end", spice_number(5e-10 + cycles * period)}};
    bench_fields(bench, fields);
    std::string deck = "tests/cases/decks/input_slow_cycles.sp";
    Job job{bench.view.name + ".slow_cycles." + input, render(read_text(deck), fields, deck),
            {"node_high", "node_low", "leakage_high", "leakage_low", "last"}, 1, 1};
    auto values = pool.run({job}).front().output.points[0];
    double leak = (values.at("leakage_high") + values.at("leakage_low")) * half;
    return {values.at("node_high"), values.at("node_low"), -bench.corner.vdd * values.at("last") - leak};
}

}

TEST_CASE("mux2i_1 input power of still transitions is that of a steadily toggling input") {
    Kit kit = Kit::open();
    Header header = read_header_file(kit.liberty("tt_025C_1v80"));
    Bench bench = tt_bench(kit, prepare_plain(kit, "sky130_fd_sc_hd__mux2i_1"));
    Pool pool("build/test/input_power", "build/cache", available_cores());

    // A1 with S low charges a floating inner node in the first cycle only
    auto data = still_energies(bench, header, pool, "A1", {{"A0", false}, {"S", false}});
    INFO("A1: table " << data.table * 1e15 << " fJ, first cycle " << data.first_from_low * 1e15 << " fJ, third cycle "
                      << data.third * 1e15 << " fJ");
    REQUIRE(data.first_from_low > 0.3e-15);
    REQUIRE(std::fabs(data.table - data.third) < 0.05e-15);

    // S with both data inputs low switches the select inverter every cycle
    auto select = still_energies(bench, header, pool, "S", {{"A0", false}, {"A1", false}});
    INFO("S: table " << select.table * 1e15 << " fJ, first cycle " << select.first_from_low * 1e15
                     << " fJ, third cycle " << select.third * 1e15 << " fJ");
    REQUIRE(select.third > 1e-15);
    REQUIRE(select.table == Approx(select.third).epsilon(0.1));
}

// signoff starts each edge from the DC point, where a floating node of these stacks has leaked
// to a rail; these are the stand-in checks for its energy items of the extracted library
namespace {

const std::vector<StillCase> floating_nodes{
    {"sky130_fd_sc_hd__a21oi_2", "B1", {{"A1", true}, {"A2", true}}, "a_27_297#"},
    {"sky130_fd_sc_hd__nor3_1", "C", {{"A", true}, {"B", false}}, "a_109_297#"}};

// the extracted cell at a corner, with the header of the nearest shipped one
Bench extracted_bench(const Kit& kit, const Corner& corner, const std::string& cell, const fs::path& folder) {
    fs::path source = nearest_shipped(shipped_corners(kit), corner).file;
    Extraction extraction = extract_cell(kit, cell, folder / cell, "tcl");
    Header header = read_header_file(source);
    return make_bench(corner, header, model_section(kit.models(), "tt"), extraction.netlist,
                      read_cell_view(read_liberty(source), header.units, cell, macro_area(kit.lef(), cell)), "decks");
}

// The written figure must be the toggling one: within 0.05 fJ of the third cycle with 10 ns
// half-periods and of the sixteenth with 1 us half-periods, while the first cycle from the high
// DC point discharges the node that leakage charged.
SlowCycles require_toggling_figure(const Bench& bench, Pool& pool, const StillCase& one) {
    auto data = still_energies(bench, bench.header, pool, one.input, one.side);
    INFO(bench.corner.name << " " << one.cell << " " << one.input << ": table " << data.table * 1e15
                           << " fJ, third cycle " << data.third * 1e15 << " fJ, first cycle from low "
                           << data.first_from_low * 1e15 << " fJ, from high " << data.first_from_high * 1e15 << " fJ");
    REQUIRE(std::fabs(data.table - data.third) < 0.05e-15);
    REQUIRE(data.first_from_high > 2e-15);
    REQUIRE(std::fabs(data.first_from_low) < 0.05e-15);

    // from low the cycles reach their steady energy by about the twelfth
    std::string node = extracted_node(one.node);
    auto slow = slow_cycles(bench, bench.header, pool, one.input, one.side, node, 1e-6);
    INFO("DC point: " << node << " at " << slow.node_high << " V with " << one.input << " high and " << slow.node_low
                      << " V with it low; 1 us half-periods: sixteenth cycle " << slow.last * 1e15 << " fJ");
    REQUIRE(std::fabs(slow.last) < 0.02e-15);
    REQUIRE(std::fabs(data.table - slow.last) < 0.05e-15);
    return slow;
}

}

TEST_CASE("extracted a21oi_2 B1 and nor3_1 C still energies are those of a steadily toggling input") {
    Kit kit = Kit::open();
    Pool pool("build/test/input_power_extracted", "build/cache", available_cores());
    for (const auto& one : floating_nodes) {
        Bench bench = extracted_bench(kit, {"tt_025C_1v80", "tt", 1.8, 25}, one.cell, "build/test/extract/energy");
        auto slow = require_toggling_figure(bench, pool, one);

        // the node sits at VPWR at the DC point, yet toggling with 1 us half-periods never lets it fill
        INFO(one.cell << ": node at " << slow.node_high << " V");
        REQUIRE(std::fabs(slow.node_high - 1.8) < 0.01);
    }
}

TEST_CASE("extracted a21oi_2 B1 and nor3_1 C still energies at tt_085C_1v60 are those of a steadily toggling input") {
    Kit kit = Kit::open();
    Pool pool("build/test/input_power_extracted_new", "build/cache", available_cores());
    for (const auto& one : floating_nodes)
        require_toggling_figure(extracted_bench(kit, make_corner("tt", 1.6, 85), one.cell, "build/test/extract/energy_new"),
                                pool, one);
}

// a listed miss: the DC point leaves nor3_1's node 2.1 % below VPWR at 85 C
TEST_CASE("the DC point leaves the extracted pull-up nodes within 2 % of VPWR at tt_085C_1v60", "[!mayfail]") {
    Kit kit = Kit::open();
    Corner corner = make_corner("tt", 1.6, 85);
    Pool pool("build/test/dc_node_new", "build/cache", available_cores());
    for (const auto& one : floating_nodes) {
        Bench bench = extracted_bench(kit, corner, one.cell, "build/test/extract/dc_node");
        auto slow = slow_cycles(bench, bench.header, pool, one.input, one.side, extracted_node(one.node), 1e-6);
        INFO(one.cell << ": " << one.node << " at " << slow.node_high << " V with " << one.input << " high");
        CHECK(slow.node_high > 0.98 * corner.vdd);
    }
}

TEST_CASE("a21oi_2 A1-Y rise starts from the DC point, as after a long idle") {
    Kit kit = Kit::open();
    Corner corner = make_corner("tt", 1.6, 85);
    fs::path source = nearest_shipped(shipped_corners(kit), corner).file;
    Header header = read_header_file(source);
    Group library = read_liberty(source);
    std::string cell = "sky130_fd_sc_hd__a21oi_2";
    Bench bench = make_bench(corner, header, model_section(kit.models(), "tt"), prepare_plain(kit, cell),
                             read_cell_view(library, header.units, cell, macro_area(kit.lef(), cell)), "decks");
    Pool pool("build/test/edge_after_idle", "build/cache", available_cores());
    double slew = 23.05e-12, load = 1.271e-15, ramp = header.ramp_of(slew, false);

    // icorra's sweep: A1 rises, then falls from its own DC point
    Levels side{{"A2", true}, {"B1", false}};
    Sweep sweep{"A1.fall", "A1", "Y", side, true, false, {{slew, load, 1e-9}}};
    LeakageTable leakage = read_leakage(bench, pool.run({leakage_job(bench, cell + ".leakage")}).front().output,
                                        cell + ".leakage");
    std::vector<size_t> missed;
    auto samples = read_sweep(bench, sweep, pool.run({sweep_job(bench, sweep, cell + ".A1")}).front().output, leakage,
                              missed);
    REQUIRE(missed.empty());
    double table = samples[0].second.delay;

    // a second deck: the same fall after a long idle, and 0.3 ns after A1 rose
    struct Fall {
        double node, delay;
    };
    auto fall = [&](bool recent) {
        std::string ramp_text = spice_number(ramp);
        std::string wave = "0 1.6 1e-9 1.6 '1e-9+" + ramp_text + "' 0";
        if (recent)
            wave = "0 0 '0.7e-9-" + ramp_text + "' 0 0.7e-9 1.6 1e-9 1.6 '1e-9+" + ramp_text + "' 0";
        std::map<std::string, std::string> fields{
            {"side_inputs", "vside_A2 A2 0 1.6\nvside_B1 B1 0 0"}, {"input", "A1"}, {"output", "Y"},
            {"wave", wave}, {"edge", "1e-9"}, {"stop", "2e-9"}, {"load", spice_number(load)},
            {"node", "xdut.a_27_297#"}};
        bench_fields(bench, fields);
        std::string deck = "tests/cases/decks/edge_after_idle.sp";
        Job job{cell + (recent ? ".recent" : ".idle"), render(read_text(deck), fields, deck), {"node", "delay"}, 1, 1};
        auto values = pool.run({job}).front().output.points[0];
        return Fall{values.at("node"), values.at("delay")};
    };
    Fall idle = fall(false), recent = fall(true);
    INFO("sweep " << table * 1e12 << " ps; after a long idle " << idle.delay * 1e12 << " ps with the pull-up node at "
                  << idle.node << " V; 0.3 ns after A1 rose " << recent.delay * 1e12 << " ps with the node at "
                  << recent.node << " V");
    REQUIRE(table == Approx(idle.delay).epsilon(0.005));
    REQUIRE(recent.delay < 0.97 * idle.delay);
    REQUIRE(recent.node > idle.node + 0.2);
}

