#include "inverter_bench.hpp"

#include "format/techlef.hpp"
#include "spice/output.hpp"
#include "wire/cell_share.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <sstream>

using namespace icorra;
using namespace icorra::wire;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string extracted = "lib/tt_025C_1v80-extracted/sky130_fd_sc_hd__tt_025C_1v80.lib";
const std::string hand_library = "tests/cases/driver/inverter_ps_ff.lib";
const std::string inverter = "sky130_fd_sc_hd__inv_1";

// 50 ohm a square on a 1 um width is 5 kohm over 100 um, and 1e-3 fF a micron is a thousandth
// of the 100 fF load, so the wire is close to one resistor in series with the driver
RoutingLayer hand_layer() {
    return {"hand", 1.0, 50.0, 1e-6, 0.0};
}

ShareSetup hand_setup() {
    ShareSetup setup;
    setup.liberty = hand_library;
    setup.pin = "A";
    setup.slew = 100e-12;
    setup.load = 100e-15;
    setup.vdd = 1.8;
    setup.temp = 25;
    return setup;
}

// the least-squares slope of hand_inv's row at 100 ps over loads of 1, 4 and 12 fF, over ln 2
double hand_driver(double first, double second, double third) {
    return 3 * (-14 * first - 5 * second + 19 * third) / 582 * 1e3 / std::log(2.0);
}

ShareSetup tt_setup() {
    ShareSetup setup;
    setup.liberty = extracted;
    setup.pin = "A";
    setup.slew = 10e-12;
    setup.load = 2.422203e-15;
    setup.vdd = 1.8;
    setup.temp = 25;
    return setup;
}

RoutingLayer met1() {
    Kit kit = Kit::open();
    return read_technology_lef(technology_lef(kit.cells(), "typ", "typ")).at("met1");
}

std::size_t count_of(const std::string& text, const std::string& part) {
    std::size_t count = 0;
    for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1))
        ++count;
    return count;
}

template <typename Call>
void require_failure(Call call, const std::string& reason) {
    try {
        call();
        FAIL("no error, where one names " + reason);
    } catch (const std::runtime_error& error) {
        INFO(error.what());
        REQUIRE_THAT(std::string(error.what()), ContainsSubstring(reason));
    }
}

}

TEST_CASE("the cell deck of inv_1 on 100 um of met1 fills every field and integrates every wire resistor", "[table3]") {
    ShareSetup setup = tt_setup();
    SharePlan plan = plan_share(setup, met1(), {inverter, "met1", "rise", 100});
    ShareLibrary library = read_share_library(extracted);
    CellEdge edge = cell_edge(library, inverter, "A", "rise", setup.slew);
    Kit kit = Kit::open();
    Bench bench = tt_bench(kit, prepare_plain(kit, inverter));
    Job job = cell_job(plan, bench, edge, setup);
    const std::string& deck = job.deck;
    INFO(deck.substr(0, 400));

    REQUIRE(deck.find('{') == std::string::npos);
    REQUIRE(deck.find('}') == std::string::npos);
    REQUIRE_THAT(deck, ContainsSubstring(".option noinit klu method=gear"));
    REQUIRE_THAT(deck, ContainsSubstring(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y"));
    REQUIRE_THAT(deck, ContainsSubstring("xdriver A 0 0 supply supply Y sky130_fd_sc_hd__inv_1\n"));
    REQUIRE_THAT(deck, ContainsSubstring("echo icorra_done"));

    // a rising output behind an inverter takes a falling input, 10 ps over 20 to 80% being 16.67 ps
    REQUIRE(!edge.input_rises);
    REQUIRE(edge.ramp == Approx(10e-12 / 0.6));
    REQUIRE_THAT(deck, ContainsSubstring("vin A 0 pwl(0 1.8 2e-11 1.8 3.66666667e-11 0)"));

    // every wire resistor and no driver resistor, the near end on Y
    std::size_t resistors = plan.fine.branches.size() - 1;
    REQUIRE(resistors == 100);
    REQUIRE(count_of(deck, "\nr") == resistors);
    REQUIRE(deck.find("\nr1 ") == std::string::npos);
    REQUIRE_THAT(deck, ContainsSubstring("\nr2 Y w2 "));
    REQUIRE(count_of(deck, "let wire_power = wire_power + (v(") == resistors);
    REQUIRE_THAT(deck, ContainsSubstring("meas tran wire_energy integ wire_power from=0 to="));
    REQUIRE_THAT(deck, ContainsSubstring("meas tran far_final find v(w101) at="));
    REQUIRE(job.names == std::vector<std::string>{"wire_energy", "far_final"});

    Job resistor = resistor_job(plan, setup);
    REQUIRE(resistor.deck.find('{') == std::string::npos);
    REQUIRE_THAT(resistor.deck, ContainsSubstring("meas tran wire_energy integ wire_power"));
    REQUIRE_THAT(resistor.deck, ContainsSubstring("meas tran driver_energy integ driver_power"));
}

TEST_CASE("a buffer's rising output takes a rising input", "[table3]") {
    ShareLibrary library = read_share_library(extracted);
    CellEdge rise = cell_edge(library, "sky130_fd_sc_hd__buf_8", "A", "rise", 10e-12);
    CellEdge fall = cell_edge(library, "sky130_fd_sc_hd__buf_8", "A", "fall", 10e-12);
    REQUIRE(rise.input_rises);
    REQUIRE(!fall.input_rises);
    REQUIRE(rise.output == "X");
    REQUIRE(load_capacitance(library, inverter, "A") == Approx(2.422203e-15).epsilon(1e-12));
    require_failure([&] { cell_edge(library, "sky130_fd_sc_hd__nand2_1", "A", "rise", 10e-12); },
                    "sky130_fd_sc_hd__nand2_1 has 2 inputs, where one is driven");
}

TEST_CASE("a missing library, cell or pin fails with a clear message", "[table3]") {
    require_failure([] { read_share_library("tests/cases/driver/absent.lib"); },
                    "Liberty file tests/cases/driver/absent.lib does not exist");
    ShareLibrary library = read_share_library(hand_library);
    require_failure([&] { load_capacitance(library, "absent_cell", "A"); }, hand_library + " has no cell absent_cell");
    require_failure([&] { load_capacitance(library, "hand_inv", "B"); }, hand_library + ": hand_inv has no pin B");
    require_failure([&] { load_capacitance(library, "hand_inv", "Y"); }, hand_library + ": hand_inv pin Y is no input");
    require_failure([&] { cell_edge(library, "absent_cell", "A", "rise", 100e-12); },
                    hand_library + " has no cell absent_cell");
    require_failure([&] { cell_edge(library, "hand_inv", "B", "rise", 100e-12); },
                    "hand_inv has the input A and no input B");
    require_failure([&] { cell_edge(library, "hand_inv", "A", "up", 100e-12); }, "edge \"up\" is neither rise nor fall");
    require_failure([] { plan_share(hand_setup(), hand_layer(), {"absent_cell", "hand", "rise", 100}); },
                    "absent_cell A to its output cell_rise: no such cell");
    ShareSetup slow = hand_setup();
    slow.slew = 600e-12;
    require_failure([&] { plan_share(slow, hand_layer(), {"hand_inv", "hand", "fall", 100}); },
                    "slew 600 ps lies outside index_1, 20 ps to 500 ps");
}

TEST_CASE("a garbled or short ngspice output fails with the deck's name", "[table3]") {
    ShareSetup setup = tt_setup();
    SharePlan plan = plan_share(setup, met1(), {inverter, "met1", "fall", 100});
    CellEdge edge = cell_edge(read_share_library(extracted), inverter, "A", "fall", setup.slew);
    std::vector<std::string> names = {"wire_energy", "far_final"};

    require_failure([&] { parse_output("icorra_point 0\nwire_energy = 1.2e-1x3\nfar_final = 0\nicorra_done\n", "", names, 1, "deck one"); },
                    "deck one: point 0: wire_energy is not a finite number (\"1.2e-1x3\")");

    Output failed = parse_output("icorra_point 0\nError: measure  wire_energy  :  out of interval\nfar_final = 0\nicorra_done\n",
                                 "", names, 1, "deck two");
    require_failure([&] { cell_share(plan, edge, failed, "deck two"); }, "deck two: ngspice measured no wire_energy");
    require_failure([&] { resistor_share(plan, failed, "deck two"); }, "deck two: ngspice measured no wire_energy");

    Output short_run = parse_output("icorra_point 0\nwire_energy = 1e-16\nfar_final = 0.01\nicorra_done\n", "", names, 1,
                                    "deck three");
    require_failure([&] { cell_share(plan, edge, short_run, "deck three"); },
                    "deck three: the far end ends at 0.01 V, short of the 0 V of its fall");

    Output settled = parse_output("icorra_point 0\nwire_energy = 1e-16\nfar_final = 0.001\nicorra_done\n", "", names, 1,
                                  "deck four");
    REQUIRE(cell_share(plan, edge, settled, "deck four") ==
            Approx(1e-16 / (0.5 * plan.fine.total_capacitance() * 1.8 * 1.8)));
}

TEST_CASE("the share behind hand_inv is the two-resistor split of a lumped RC on each edge", "[table3]") {
    Pool pool("build/test/table3", "build/test/table3_cache", 1);
    ShareSetup setup = hand_setup();
    struct Case {
        const char* edge;
        double driver;
    };
    for (const Case& one : {Case{"rise", hand_driver(41, 75, 152)}, Case{"fall", hand_driver(29, 47, 93)}}) {
        SharePlan plan = plan_share(setup, hand_layer(), {"hand_inv", "hand", one.edge, 100});
        double split = 5e3 / (one.driver + 5e3);
        INFO(one.edge << ": driver " << plan.driver_ohm << " ohm, split " << split << ", model " << plan.model_share);
        REQUIRE(plan.driver_ohm == Approx(one.driver).epsilon(1e-9));
        REQUIRE(plan.fine.total_capacitance() == Approx(100.1e-15).epsilon(1e-9));
        REQUIRE(plan.model_share == Approx(split).epsilon(2e-3));

        Job job = resistor_job(plan, setup);
        Outcome outcome = pool.run({job}).front();
        double spice = resistor_share(plan, outcome.output, job.name);
        INFO("ngspice " << spice);
        REQUIRE(spice == Approx(split).epsilon(2e-3));
    }

    // the rising edge's pull-up is the weaker, so its wire takes the smaller share
    REQUIRE(5e3 / (hand_driver(41, 75, 152) + 5e3) == Approx(0.2575).epsilon(1e-3));
    REQUIRE(5e3 / (hand_driver(29, 47, 93) + 5e3) == Approx(0.3739).epsilon(1e-3));
}

TEST_CASE("the cell deck behind a switch and the Liberty resistance gives the resistor deck's share", "[table3]") {
    // In place of inv_1's transistors, a source that switches to VPWR as A falls through half the
    // supply and a resistor of the driver's value: the cell deck's share must then be the resistor
    // deck's on the same line.
    Pool pool("build/test/table3_switch", "build/test/table3_cache", 1);
    ShareSetup setup = hand_setup();
    SharePlan plan = plan_share(setup, hand_layer(), {"hand_inv", "hand", "rise", 100});
    CellEdge edge = cell_edge(read_share_library(hand_library), "hand_inv", "A", "rise", setup.slew);
    REQUIRE(!edge.input_rises);

    Kit kit = Kit::open();
    Bench bench = tt_bench(kit, prepare_plain(kit, inverter));
    Subcircuit& netlist = bench.netlist;
    netlist.elements.clear();
    netlist.elements.push_back({"bswitch", {"inner", "VGND"}, {{"v", "v(VPWR,VGND)/(1+exp((v(A,VGND)-0.9)/0.005))"}}});
    netlist.elements.push_back({"rdriver", {"inner", "Y", spice_number(plan.driver_ohm)}, {}});

    std::vector<Job> jobs = {resistor_job(plan, setup), cell_job(plan, bench, edge, setup)};
    auto outcomes = pool.run(jobs);
    double resistor = resistor_share(plan, outcomes[0].output, jobs[0].name);
    double cell = cell_share(plan, edge, outcomes[1].output, jobs[1].name);
    INFO("resistor " << resistor << ", cell " << cell);
    REQUIRE(resistor == Approx(5e3 / (plan.driver_ohm + 5e3)).epsilon(2e-3));
    REQUIRE(cell == Approx(resistor).epsilon(5e-3));
}
