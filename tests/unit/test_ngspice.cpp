#include "inverter_bench.hpp"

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
        std::string models;
        for (const auto& line : bench.models.lines)
            models += line + "\n";
        return {{"cell", cell}, {"models", models}, {"temp", "25"}, {"netlist", bench.netlist.text()},
                {"vdd", "1.8"}, {"side_inputs", ""}, {"input", "A"}, {"output", "Y"},
                {"ports", "A 0 0 supply supply Y"}};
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

TEST_CASE("mux2i_1 input power of still transitions is that of a steadily toggling input") {
    Kit kit = Kit::open();
    Corner corner{"tt_025C_1v80", "tt", 1.8, 25};
    Header header = read_header_file(kit.liberty(corner.name));
    Group library = read_liberty(kit.liberty(corner.name));
    std::string cell = "sky130_fd_sc_hd__mux2i_1";
    Bench bench = make_bench(corner, header, model_section(kit.models(), "tt"), prepare_plain(kit, cell),
                             read_cell_view(library, cell, macro_area(kit.lef(), cell)), "decks");
    Pool pool("build/test/input_power", "build/cache", available_cores());
    std::string name = "mux2i_1.leakage";
    LeakageTable leakage = read_leakage(bench, pool.run({leakage_job(bench, name)}).front().output, name);
    std::string models, ports;
    for (const auto& line : bench.models.lines)
        models += line + "\n";
    for (const auto& port : bench.netlist.ports)
        ports += (ports.empty() ? "" : " ") + bench.ports.at(port);
    double slew = 1e-11, load = 5e-16, settle = 2e-9;

    // rise plus fall energy from icorra's sweep, and the first and third of three cycles
    auto energies = [&](const std::string& input, const Levels& side) {
        Sweep sweep{input + ".still", input, "Y", side, false, false, {{slew, load, settle}}};
        std::vector<size_t> missed;
        auto samples = read_sweep(bench, sweep, pool.run({sweep_job(bench, sweep, "mux2i_1." + input)}).front().output,
                                  leakage, missed);
        REQUIRE(missed.empty());
        std::string sources;
        for (const auto& [pin, high] : side)
            sources += (sources.empty() ? "" : "\n") + ("vside_" + pin + " " + pin + " 0 " + (high ? "1.8" : "0"));
        std::map<std::string, std::string> fields{
            {"cell", cell}, {"models", models}, {"temp", "25"}, {"netlist", bench.netlist.text()}, {"vdd", "1.8"},
            {"side_inputs", sources}, {"input", input}, {"output", "Y"}, {"ports", ports},
            {"ramp", spice_number(header.ramp_of(slew, true))}, {"load", spice_number(load)}};
        std::string deck = "tests/cases/decks/input_cycles.sp";
        Output output = pool.run({Job{"input_cycles." + input, render(read_text(deck), fields, deck), {"first", "third"}, 1, 1}})
                            .front()
                            .output;
        Levels low = side, high = side;
        low[input] = false;
        high[input] = true;
        double leak = 0.5 * (leakage.of(low) + leakage.of(high)) * 2e-8;
        return std::array<double, 3>{samples[0].first.energy + samples[0].second.energy,
                                     -1.8 * output.points[0].at("first") - leak, -1.8 * output.points[0].at("third") - leak};
    };

    // A1 with S low charges a floating inner node in the first cycle only
    auto [table, first, third] = energies("A1", {{"A0", false}, {"S", false}});
    INFO("A1: table " << table * 1e15 << " fJ, first cycle " << first * 1e15 << " fJ, third cycle " << third * 1e15 << " fJ");
    REQUIRE(first > 0.3e-15);
    REQUIRE(std::fabs(table - third) < 0.05e-15);

    // S with both data inputs low switches the select inverter every cycle
    auto [select, select_first, select_third] = energies("S", {{"A0", false}, {"A1", false}});
    INFO("S: table " << select * 1e15 << " fJ, first cycle " << select_first * 1e15 << " fJ, third cycle "
                     << select_third * 1e15 << " fJ");
    REQUIRE(select_third > 1e-15);
    REQUIRE(select == Approx(select_third).epsilon(0.1));
}
