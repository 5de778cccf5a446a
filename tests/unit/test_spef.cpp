#include "format/spef.hpp"
#include "format/techlef.hpp"
#include "kit/kit.hpp"
#include "wire/ladder.hpp"
#include "wire/cell_share.hpp"
#include "wire/energy.hpp"
#include "wire/reduce.hpp"
#include "wire/spef_net.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <limits>
#include <map>

using namespace icorra;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string cases = "tests/cases/spef/";

std::string header(const std::string& units = "*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n") {
    return "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"inline\"\n*DATE \"\"\n*VENDOR \"icorra\"\n*PROGRAM \"icorra\"\n"
           "*VERSION \"\"\n*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n" +
           units;
}

// header() is 14 lines long, so the first line after it is line 15
Spef parsed(const std::string& body) {
    return parse_spef(header() + body, "inline.spef");
}

const std::string chain = "*D_NET chain 3\n"
                          "*CONN\n*I u1:Y O\n*I u2:A I\n"
                          "*CAP\n1 u1:Y 1\n2 u2:A 2\n"
                          "*RES\n1 u1:Y u2:A 10\n"
                          "*END\n";

wire::Network network_of(const std::string& file, double driver_ohm, const std::string& net = "tree") {
    return wire::spef_network(read_spef(file).net(net), driver_ohm, 1.8, file);
}

void same_network(const wire::Network& read, const wire::Network& written, bool names) {
    REQUIRE(read.size() == written.size());
    REQUIRE(read.amplitude == Approx(written.amplitude));
    REQUIRE(read.reported == written.reported);
    for (int node = 1; node < read.size(); ++node) {
        INFO("node " << node);
        REQUIRE(read.capacitance[node] == Approx(written.capacitance[node]));
        const wire::Branch& got = read.branches[node - 1];
        const wire::Branch& wanted = written.branches[node - 1];
        REQUIRE(got.parent == wanted.parent);
        REQUIRE(got.resistance == Approx(wanted.resistance));
        REQUIRE(got.inductance == Approx(wanted.inductance));
        if (names)
            REQUIRE(read.nodes[node] == written.nodes[node]);
    }
}

double total_resistance(const SpefNet& net) {
    double total = 0;
    for (const SpefElement& resistor : net.resistors)
        total += resistor.value;
    return total;
}

double total_capacitance(const SpefNet& net) {
    double total = 0;
    for (const SpefCapacitor& capacitor : net.capacitors)
        total += capacitor.value;
    return total;
}

}

TEST_CASE("one net in pF, in fF, and in 10 fF and 0.5 kohm with a name map gives one network", "[spef]") {
    for (const std::string file : {"tree_pf.spef", "tree_ff.spef", "tree_kohm.spef"}) {
        INFO(file);
        wire::Network network = network_of(cases + file, 250);
        REQUIRE(network.name == "tree");
        REQUIRE(network.amplitude == 1.8);
        REQUIRE(network.nodes == std::vector<std::string>{"source", "u1:Y", "tree:1", "tree:2", "u2:A", "u3:A"});
        REQUIRE(network.capacitance[0] == 0);
        std::vector<double> capacitance{2e-15, 5e-15, 4e-15, 3e-15, 1.5e-15};
        std::vector<std::string> names{"driver", "R1", "R2", "R3+L1", "R4"};
        std::vector<int> parents{0, 1, 2, 3, 2};
        std::vector<double> resistance{250, 40, 60, 80, 120};
        std::vector<double> inductance{0, 0, 0, 2e-10, 0};
        for (std::size_t k = 0; k < names.size(); ++k) {
            INFO("branch " << k);
            REQUIRE(network.capacitance[k + 1] == Approx(capacitance[k]));
            REQUIRE(network.branches[k].name == names[k]);
            REQUIRE(network.branches[k].parent == parents[k]);
            REQUIRE(network.branches[k].resistance == Approx(resistance[k]));
            REQUIRE(network.branches[k].inductance == Approx(inductance[k]));
        }
        REQUIRE(network.reported == std::vector<int>{4, 5});
        REQUIRE(read_spef(cases + file).net("tree").total_capacitance == Approx(15.5e-15));
    }
}

TEST_CASE("the reader keeps the header, the name map's names and the attributes of *CONN", "[spef]") {
    Spef spef = read_spef(cases + "tree_kohm.spef");
    REQUIRE(spef.source == cases + "tree_kohm.spef");
    REQUIRE(spef.design == "tree");
    REQUIRE(spef.date == "none");
    REQUIRE(spef.program_version == "1");
    REQUIRE(spef.design_flow == std::vector<std::string>{"NETLIST_TYPE_VERILOG", "PIN_CAP NONE"});
    REQUIRE(spef.divider == '/');
    REQUIRE(spef.delimiter == ':');
    REQUIRE(spef.bus_delimiter == "[]");
    REQUIRE(spef.units.time == Approx(10e-12));
    REQUIRE(spef.units.capacitance == Approx(10e-15));
    REQUIRE(spef.units.resistance == Approx(500));
    REQUIRE(spef.units.inductance == Approx(1e-3));

    const SpefNet& net = spef.net("tree");
    REQUIRE(net.line == 24);
    REQUIRE(net.pins.size() == 3);
    REQUIRE(net.pins[0].name == "u1:Y");
    REQUIRE(net.pins[0].direction == 'O');
    REQUIRE_FALSE(net.pins[0].port);
    REQUIRE(net.pins[0].cell == "sky130_fd_sc_hd__inv_1");
    REQUIRE(net.pins[1].load == Approx(2.3e-15));
    REQUIRE(net.pins[2].load == Approx(2.3e-15));
    REQUIRE(net.resistors[3].from == "tree:1");
    REQUIRE(net.resistors[3].to == "u3:A");
    REQUIRE(net.resistors[3].line == 42);
}

TEST_CASE("every unit of the standard is read with its multiplier", "[spef]") {
    struct Unit {
        std::string line;
        double SpefUnits::*field;
        double size;
    };
    const std::vector<Unit> units = {
        {"*T_UNIT 2 NS", &SpefUnits::time, 2e-9},           {"*T_UNIT 2 PS", &SpefUnits::time, 2e-12},
        {"*C_UNIT 2 PF", &SpefUnits::capacitance, 2e-12},   {"*C_UNIT 2 FF", &SpefUnits::capacitance, 2e-15},
        {"*R_UNIT 2 OHM", &SpefUnits::resistance, 2},       {"*R_UNIT 2 KOHM", &SpefUnits::resistance, 2e3},
        {"*L_UNIT 2 HENRY", &SpefUnits::inductance, 2},     {"*L_UNIT 2 MH", &SpefUnits::inductance, 2e-3},
        {"*L_UNIT 2 UH", &SpefUnits::inductance, 2e-6},     {"*C_UNIT 1e-9 FF", &SpefUnits::capacitance, 1e-24}};
    for (const Unit& unit : units) {
        INFO(unit.line);
        std::string lines = "*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n";
        std::string keyword = unit.line.substr(0, 7);
        lines.replace(lines.find(keyword), lines.find('\n', lines.find(keyword)) - lines.find(keyword), unit.line);
        Spef spef = parse_spef(header(lines), "units.spef");
        REQUIRE(spef.units.*unit.field == Approx(unit.size));
    }
}

TEST_CASE("a unit outside the standard or a multiplier that is not positive is refused", "[spef]") {
    auto with = [](const std::string& line) {
        std::string lines = "*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n";
        std::string keyword = line.substr(0, 7);
        std::size_t at = lines.find(keyword);
        lines.replace(at, lines.find('\n', at) - at, line);
        return header(lines) + chain;
    };
    REQUIRE_THROWS_WITH(parse_spef(with("*C_UNIT 1 NF"), "units.spef"),
                        ContainsSubstring("units.spef: line 12") && ContainsSubstring("*C_UNIT must be in FF, PF, not NF"));
    REQUIRE_THROWS_WITH(parse_spef(with("*T_UNIT 1 US"), "units.spef"),
                        ContainsSubstring("line 11") && ContainsSubstring("*T_UNIT must be in NS, PS, not US"));
    REQUIRE_THROWS_WITH(parse_spef(with("*R_UNIT 1 MOHM"), "units.spef"), ContainsSubstring("*R_UNIT must be in KOHM, OHM"));
    REQUIRE_THROWS_WITH(parse_spef(with("*L_UNIT 1 NH"), "units.spef"), ContainsSubstring("*L_UNIT must be in HENRY, MH, UH"));
    REQUIRE_THROWS_WITH(parse_spef(with("*R_UNIT 0 OHM"), "units.spef"),
                        ContainsSubstring("line 13") && ContainsSubstring("*R_UNIT needs a positive multiplier, not 0"));
    REQUIRE_THROWS_WITH(parse_spef(with("*L_UNIT -1 HENRY"), "units.spef"),
                        ContainsSubstring("*L_UNIT needs a positive multiplier, not -1"));
    REQUIRE_THROWS_WITH(parse_spef(with("*C_UNIT FF"), "units.spef"), ContainsSubstring("*C_UNIT has too few fields"));
    REQUIRE_THROWS_WITH(parse_spef(with("*C_UNIT one FF"), "units.spef"), ContainsSubstring("no readable number: one"));
}

TEST_CASE("a garbled line fails naming the file and the line", "[spef]") {
    REQUIRE(parsed(chain).nets.size() == 1);

    // the *RES entry is line 23
    auto garbled = [](const std::string& entry) {
        std::string body = chain;
        body.replace(body.find("1 u1:Y u2:A 10"), 14, entry);
        return parsed(body);
    };
    REQUIRE_THROWS_WITH(garbled("1 u1:Y u2:A"),
                        ContainsSubstring("inline.spef: line 23: 1 has too few fields; write ID NODE NODE VALUE"));
    REQUIRE_THROWS_WITH(garbled("1 u1:Y u2:A 1O"), ContainsSubstring("inline.spef: line 23: resistor 1 has no readable number: 1O"));
    REQUIRE_THROWS_WITH(garbled("1 u1:Y u2:A 10 11"), ContainsSubstring("line 23: 1 has an unexpected field 11"));
    REQUIRE_THROWS_WITH(garbled("1 u1:Y u2:A 9:10:11"), ContainsSubstring("line 23: resistor 1 9:10:11 is a min:typ:max triplet"));
    REQUIRE_THROWS_WITH(garbled("one u1:Y u2:A 10"), ContainsSubstring("line 23: an element's id must be a positive integer, not one"));
    REQUIRE_THROWS_WITH(garbled("0 u1:Y u2:A 10"), ContainsSubstring("line 23: an element's id must be a positive integer, not 0"));
    REQUIRE_THROWS_WITH(garbled("1 u1:Y u2:A inf"), ContainsSubstring("line 23: resistor 1 has no readable number: inf"));
    REQUIRE_THROWS_WITH(garbled("1 u1:Y u2:A 10\n1 u2:A u1:Y 10"), ContainsSubstring("line 24: *RES 1 repeats line 23"));
    REQUIRE_THROWS_WITH(garbled("1 *7:Y u2:A 10"), ContainsSubstring("line 23: name *7 is not in *NAME_MAP"));
    REQUIRE_THROWS_WITH(garbled("*FOO 1"), ContainsSubstring("line 23: unknown keyword *FOO"));
    REQUIRE_THROWS_WITH(garbled("*CAP"), ContainsSubstring("line 23: *CAP repeats line 19"));
}

TEST_CASE("a *CONN entry, a header line and a net line each need their fields", "[spef]") {
    REQUIRE_THROWS_WITH(parsed("*D_NET chain 3\n*CONN\n*I u1:Y X\n*END\n"),
                        ContainsSubstring("line 17: a connection's direction must be one of IOB, not X"));
    REQUIRE_THROWS_WITH(parsed("*D_NET chain 3\n*CONN\n*I u1:Y\n*END\n"), ContainsSubstring("line 17: *I has too few fields"));
    REQUIRE_THROWS_WITH(parsed("*D_NET chain 3\n*CONN\n*I u1:Y O *C 1\n*END\n"),
                        ContainsSubstring("line 17: *C of u1:Y has too few fields"));
    REQUIRE_THROWS_WITH(parsed("*D_NET chain 3\n*CONN\n*I u1:Y O *Q 1\n*END\n"),
                        ContainsSubstring("line 17: unknown attribute *Q of u1:Y"));
    REQUIRE_THROWS_WITH(parsed("*D_NET chain 3\n*CONN\nu1:Y O\n*END\n"),
                        ContainsSubstring("line 17: a *CONN entry starts with *P, *I or *N, not u1:Y"));
    REQUIRE_THROWS_WITH(parsed("*D_NET chain 3\n*CONN\n*I u1:Y O\n*I u1:Y I\n*END\n"),
                        ContainsSubstring("line 18: net chain connects u1:Y twice, here and on line 17"));
    REQUIRE_THROWS_WITH(parsed("*D_NET chain\n*END\n"), ContainsSubstring("line 15: *D_NET has too few fields"));
    REQUIRE_THROWS_WITH(parsed("*D_NET chain 3 *X 1\n*END\n"), ContainsSubstring("line 15: *D_NET has an unreadable routing confidence"));
    REQUIRE_THROWS_WITH(parsed("*D_NET chain 3\n1 u1:Y 2\n*END\n"),
                        ContainsSubstring("line 16: net chain holds 1 outside *CONN, *CAP, *RES and *INDUC"));
    REQUIRE_THROWS_WITH(parsed(chain + chain), ContainsSubstring("line 25: net chain repeats the net of line 15"));
    REQUIRE_THROWS_WITH(parsed(chain + "1 u1:Y 2\n"), ContainsSubstring("line 25: unexpected line starting 1"));
    REQUIRE_THROWS_WITH(parse_spef("*SPEF IEEE\n", "bare.spef"), ContainsSubstring("bare.spef: line 1: *SPEF takes a quoted string, not IEEE"));
    REQUIRE_THROWS_WITH(parsed(chain + "*DIVIDER /\n"), ContainsSubstring("line 25: header keyword *DIVIDER after the header"));
    REQUIRE_THROWS_WITH(parse_spef(header() + "*DELIMITER :\n" + chain, "twice.spef"),
                        ContainsSubstring("twice.spef: line 15: *DELIMITER repeats line 9"));
    REQUIRE_THROWS_WITH(parse_spef("*DELIMITER #\n", "bare.spef"), ContainsSubstring("line 1: *DELIMITER must be one of ./:|, not #"));
}

TEST_CASE("a header without its units, a reduced or physical net and a net without *END are refused", "[spef]") {
    std::string short_header = header("*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n");
    REQUIRE_THROWS_WITH(parse_spef(short_header + chain, "short.spef"),
                        ContainsSubstring("short.spef: line 14: the header lacks *L_UNIT"));
    REQUIRE_THROWS_WITH(parse_spef("// a comment\n*SPEF \"IEEE 1481-1998\"\n", "short.spef"),
                        ContainsSubstring("short.spef: line 2: the header lacks *DESIGN *DATE *VENDOR"));
    REQUIRE_THROWS_WITH(parse_spef("// nothing but a comment\n\n", "empty.spef"), ContainsSubstring("empty.spef holds no SPEF"));
    REQUIRE_THROWS_WITH(parse_spef("", "empty.spef"), ContainsSubstring("empty.spef holds no SPEF"));
    REQUIRE_THROWS_WITH(parsed("*R_NET chain 3\n*END\n"), ContainsSubstring("line 15: *R_NET holds a reduced net, which this reader does not take"));
    REQUIRE_THROWS_WITH(parsed("*D_PNET chain 3\n*END\n"), ContainsSubstring("line 15: *D_PNET holds a physical net"));
    REQUIRE_THROWS_WITH(parsed("*POWER_NETS VDD\n" + chain), ContainsSubstring("line 15: *POWER_NETS holds power nets"));

    std::string open = chain.substr(0, chain.find("*END"));
    REQUIRE_THROWS_WITH(parsed(open), ContainsSubstring("inline.spef: line 15: net chain has no *END"));
    REQUIRE_THROWS_WITH(parsed(open + chain), ContainsSubstring("inline.spef: line 15: net chain has no *END before the *D_NET of line 24"));
    REQUIRE_THROWS_WITH(parsed(chain + "*NAME_MAP\n*1 a\n"), ContainsSubstring("line 25: *NAME_MAP after the first net"));
}

TEST_CASE("a net that the file lacks and a file that does not exist are named", "[spef]") {
    REQUIRE_THROWS_WITH(read_spef(cases + "tree_ff.spef").net("absent"),
                        ContainsSubstring(cases + "tree_ff.spef holds no net absent"));
    REQUIRE_THROWS_WITH(read_spef(cases + "absent.spef"), ContainsSubstring(cases + "absent.spef does not exist"));
}

TEST_CASE("a net without a driver pin, or with two, stops naming the net and the file", "[spef]") {
    REQUIRE_THROWS_WITH(network_of(cases + "no_driver.spef", 500, "undriven"),
                        ContainsSubstring("net undriven of " + cases + "no_driver.spef has no driver pin"));
    Spef two = parsed("*D_NET chain 3\n*CONN\n*I u1:Y O\n*P in I\n*I u2:A I\n*CAP\n1 u1:Y 1\n2 u2:A 2\n3 in 1\n"
                      "*RES\n1 u1:Y u2:A 10\n2 in u1:Y 10\n*END\n");
    REQUIRE_THROWS_WITH(wire::spef_network(two.net("chain"), 500, 1.8, "inline.spef"),
                        ContainsSubstring("net chain of inline.spef has two driver pins, u1:Y (line 17) and in (line 18)"));
}

TEST_CASE("a SPEF net without a driver resistance stops naming the net and the file", "[spef]") {
    const SpefNet net = read_spef(cases + "tree_ff.spef").net("tree");
    for (double driver : {0.0, -500.0, std::numeric_limits<double>::quiet_NaN(), std::numeric_limits<double>::infinity()}) {
        INFO(driver);
        REQUIRE_THROWS_WITH(wire::spef_network(net, driver, 1.8, cases + "tree_ff.spef"),
                            ContainsSubstring("net tree of " + cases + "tree_ff.spef holds no driver; give its driver resistance"));
    }
    REQUIRE(wire::spef_network(net, 1e-3, 1.8, cases + "tree_ff.spef").branches[0].resistance == 1e-3);
}

TEST_CASE("coupling capacitors are grounded at the net's own node and counted", "[spef]") {
    Spef spef = read_spef(cases + "coupling.spef");
    const SpefNet& tree = spef.net("tree");
    REQUIRE(tree.capacitors[5].other == "aggressor:3");
    REQUIRE(tree.capacitors[6].other == "u3:A");

    wire::Coupling coupling = wire::grounded_coupling(tree);
    REQUIRE(coupling.count == 2);
    REQUIRE(coupling.capacitance == Approx(1e-15));
    wire::Network network = wire::spef_network(tree, 250, 1.8, spef.source);
    REQUIRE(network.capacitance[network.node("tree:2")] == Approx(4.7e-15));
    REQUIRE(network.capacitance[network.node("u3:A")] == Approx(1.8e-15));
    REQUIRE(network.total_capacitance() == Approx(16.5e-15));
    REQUIRE(wire::grounded_coupling(read_spef(cases + "tree_ff.spef").net("tree")).count == 0);

    // the aggressor is driven by its input port
    wire::Network aggressor = wire::spef_network(spef.net("aggressor"), 100, 1.8, spef.source);
    REQUIRE(aggressor.nodes[1] == "in");
    REQUIRE(aggressor.reported == std::vector<int>{aggressor.node("out")});
    REQUIRE(aggressor.capacitance[aggressor.node("aggressor:3")] == Approx(0.9e-15));
    REQUIRE(aggressor.capacitance[aggressor.node("aggressor:5")] == Approx(0.5e-15));
}

TEST_CASE("a capacitor that the net cannot ground and a pin that it cannot report are refused", "[spef]") {
    auto network = [](const std::string& entries) {
        Spef spef = parsed("*D_NET chain 3\n*CONN\n*I u1:Y O\n*I u2:A I\n*CAP\n1 u1:Y 1\n2 u2:A 2\n" + entries + "*END\n");
        return wire::spef_network(spef.net("chain"), 500, 1.8, "inline.spef");
    };
    REQUIRE(network("*RES\n1 u1:Y u2:A 10\n").size() == 3);
    REQUIRE_THROWS_WITH(network("3 u1:Y u2:A 0.5\n*RES\n1 u1:Y u2:A 10\n"),
                        ContainsSubstring("inline.spef: line 22: capacitor 3 of net chain joins u1:Y and u2:A, two nodes of the net"));
    REQUIRE_THROWS_WITH(network("3 other:1 other:2 0.5\n*RES\n1 u1:Y u2:A 10\n"),
                        ContainsSubstring("line 22: coupling capacitor 3 of net chain touches no node of the net"));
    REQUIRE_THROWS_WITH(network("3 u2:A -0.5\n*RES\n1 u1:Y u2:A 10\n"),
                        ContainsSubstring("line 22: capacitor 3 of net chain must not be negative"));
    REQUIRE_THROWS_WITH(network("*RES\n1 u1:Y u2:A 0\n"), ContainsSubstring("line 23: resistor 1 of net chain must be positive"));
    REQUIRE_THROWS_WITH(network("*RES\n1 u1:Y chain:1 10\n2 chain:1 u1:Y 10\n"),
                        ContainsSubstring("inline.spef: net chain: ") && ContainsSubstring("closes a loop"));
    REQUIRE_THROWS_WITH(network("*RES\n1 u1:Y chain:1 10\n"),
                        ContainsSubstring("inline.spef: net chain: node u2:A of C2 floats"));
    Spef unjoined = parsed("*D_NET chain 3\n*CONN\n*I u1:Y O\n*I u2:A I\n*I u3:A I\n*CAP\n1 u1:Y 1\n2 u2:A 2\n"
                           "*RES\n1 u1:Y u2:A 10\n*END\n");
    REQUIRE_THROWS_WITH(wire::spef_network(unjoined.net("chain"), 500, 1.8, "inline.spef"),
                        ContainsSubstring("net chain of inline.spef connects u3:A (line 19), which is on no resistor, "
                                          "inductor or grounded capacitor of the net"));

    // u2:A lies on the way to chain:1 and holds nothing, so it folds into the branch
    Spef folded = parsed("*D_NET chain 3\n*CONN\n*I u1:Y O\n*I u2:A I\n*CAP\n1 u1:Y 1\n2 chain:1 2\n"
                         "*RES\n1 u1:Y u2:A 10\n2 u2:A chain:1 10\n*END\n");
    REQUIRE_THROWS_WITH(wire::spef_network(folded.net("chain"), 500, 1.8, "inline.spef"),
                        ContainsSubstring("connects u2:A (line 18), which holds no capacitance and folds into a series branch"));
}

TEST_CASE("the SPEF of a layer wire holds the layer's r and c times its length", "[spef]") {
    auto layers = read_technology_lef(technology_lef(Kit::open().cells(), "typ", "typ"));
    const RoutingLayer& met1 = layers.at("met1");
    wire::Wire line;
    line.name = "met1_500um";
    line.layer = "met1";
    line.length_um = 500;
    line.driver_ohm = 1000;
    line.amplitude = 1.8;
    for (int segments : {1, 3}) {
        INFO(segments << " segments");
        wire::Network network = wire::ladder(met1, line, segments);
        Spef written = parse_spef(write_spef(wire::network_spef(network, "icorra", "driver:Y", {"load:A"})), "written.spef");
        const SpefNet& net = written.net("met1_500um");
        REQUIRE(written.design == "icorra");
        REQUIRE(total_resistance(net) == Approx(met1.resistance_per_um(met1.width_um) * 500));
        REQUIRE(total_capacitance(net) == Approx(met1.capacitance_per_um(met1.width_um) * 500));
        REQUIRE(net.total_capacitance == Approx(met1.capacitance_per_um(met1.width_um) * 500));
        REQUIRE(net.pins.size() == 2);
        REQUIRE(net.pins[0].name == "driver:Y");
        REQUIRE(net.pins[0].direction == 'O');
        REQUIRE(net.pins[1].name == "load:A");
        REQUIRE(net.pins[1].direction == 'I');
    }
}

TEST_CASE("a network written as SPEF reads back as the same network", "[spef]") {
    auto layers = read_technology_lef(technology_lef(Kit::open().cells(), "typ", "typ"));
    wire::Wire line;
    line.name = "met3_2000um";
    line.layer = "met3";
    line.length_um = 2000;
    line.driver_ohm = 300;
    line.load_farad = 2e-15;
    line.amplitude = 1.8;
    wire::Network ladder = wire::ladder(layers.at("met3"), line, 4);
    std::string text = write_spef(wire::network_spef(ladder, "icorra", "u1:Y", {"u2:A"}));
    same_network(wire::spef_network(parse_spef(text, "ladder.spef").net("met3_2000um"), 300, 1.8, "ladder.spef"), ladder,
                 false);

    // a branching RLC net with a port at each end, read, written and read again
    wire::Network tree = network_of(cases + "tree_kohm.spef", 250);
    Spef spef = wire::network_spef(tree, "tree", "u1:Y", {"u2:A", "u3:A"});
    REQUIRE(spef.nets[0].inductors.size() == 1);
    same_network(wire::spef_network(parse_spef(write_spef(spef), "tree.spef").net("tree"), 250, 1.8, "tree.spef"), tree,
                 true);

    Spef ports = wire::network_spef(tree, "tree", "in", {"u2:A", "out"});
    REQUIRE(ports.ports.size() == 2);
    REQUIRE(ports.ports[0].direction == 'I');
    REQUIRE(ports.ports[1].direction == 'O');
    Spef read = parse_spef(write_spef(ports), "ports.spef");
    REQUIRE(read.ports.size() == 2);
    same_network(wire::spef_network(read.net("tree"), 250, 1.8, "ports.spef"), tree, false);
}

TEST_CASE("the SPEF writer needs one load pin a reported node and distinct names", "[spef]") {
    wire::Network tree = network_of(cases + "tree_ff.spef", 250);
    REQUIRE_THROWS_WITH(wire::network_spef(tree, "tree", "u1:Y", {"u2:A"}),
                        ContainsSubstring("network tree reports 2 nodes, where 1 load pins are named"));
    REQUIRE_THROWS_WITH(wire::network_spef(tree, "tree", "u1:Y", {"u2:A", "u1:Y"}),
                        ContainsSubstring("network tree: its pins and nodes need distinct names"));
    tree.reported = std::vector<int>(1, 1);
    REQUIRE_THROWS_WITH(wire::network_spef(tree, "tree", "u1:Y", {"u2:A"}),
                        ContainsSubstring("network tree reports node 1, where the driver pin u1:Y stands"));
}

TEST_CASE("the wire bench's SPEF net holds met2 and met3 of the nominal technology LEF", "[spef]") {
    auto layers = read_technology_lef(technology_lef(Kit::open().cells(), "typ", "typ"));
    const RoutingLayer& met2 = layers.at("met2");
    const RoutingLayer& met3 = layers.at("met3");
    Spef spef = read_spef(cases + "bench_net.spef");
    const SpefNet& net = spef.net("bench_tree");

    // via2's RESISTANCE in the same file, which the reader of routing layers does not take
    double via2 = 3.41;
    REQUIRE(total_capacitance(net) ==
            Approx(300 * met2.capacitance_per_um(met2.width_um) + 400 * met3.capacitance_per_um(met3.width_um)).epsilon(1e-5));
    REQUIRE(total_resistance(net) ==
            Approx(300 * met2.resistance_per_um(met2.width_um) + 400 * met3.resistance_per_um(met3.width_um) + via2)
                .epsilon(1e-5));

    wire::Network network = wire::spef_network(net, 500, 1.8, spef.source);
    REQUIRE(network.size() == 9);
    REQUIRE(network.nodes[1] == "u1:Y");
    REQUIRE(network.reported == std::vector<int>{network.node("u2:A"), network.node("u3:A"), network.node("u4:A")});
    REQUIRE(network.total_capacitance() == Approx(net.total_capacitance).epsilon(1e-5));
}

TEST_CASE("a driver pin without capacitance keeps the driver's resistor apart from the first wire resistor", "[spef]") {
    // by hand in the review's notes: driver 0.00249 pJ, R1 0.0249 pJ, R2 0.00506 pJ, wire share 92.3%
    const std::string file = "tests/fixtures/wire_review/driver_pin_without_capacitance.spef";
    wire::Network network = network_of(file, 100, "bare");
    wire::Reduction reduction = wire::reduce(network);
    REQUIRE(reduction.energies_converged);
    auto resistors = network.resistors();
    auto energies = wire::resistor_energies(network, reduction.energies);
    REQUIRE(resistors.size() == 3);
    std::map<std::string, double> hand = {{"driver", 0.00249e-12}, {"R1", 0.0249e-12}, {"R2", 0.00506e-12}};
    for (std::size_t r = 0; r < resistors.size(); ++r) {
        INFO(resistors[r].name);
        REQUIRE(energies[r] == Approx(hand.at(resistors[r].name)).epsilon(0.003));
    }
    wire::Split split = wire::split_energy(network, reduction.energies);
    REQUIRE(resistors[0].name == "driver");
    REQUIRE(100 * split.wire_fraction() == Approx(92.3).margin(0.05));

    // written with its own pins and every resistor, and read back to the same delays
    Spef written = wire::network_spef(network, "bare", "u1:Y", {"u2:A"});
    const SpefNet& net = written.nets[0];
    REQUIRE(net.pins[0].name == "u1:Y");
    REQUIRE(net.resistors.size() == 2);
    REQUIRE(total_resistance(net) == Approx(2000));
    REQUIRE(total_capacitance(net) == Approx(20e-15));
    wire::Network again = wire::spef_network(parse_spef(write_spef(written), "bare.spef").net("bare"), 100, 1.8, "bare.spef");
    same_network(again, network, true);
    wire::Reduction read_back = wire::reduce(again);
    REQUIRE(read_back.nodes.size() == reduction.nodes.size());
    for (std::size_t i = 0; i < reduction.nodes.size(); ++i)
        REQUIRE(read_back.nodes[i].delay == Approx(reduction.nodes[i].delay).epsilon(1e-12));
}

TEST_CASE("a load pin without capacitance takes its parent's delay and its resistor no energy", "[spef]") {
    // the pin u2:A hangs from chain:1 through 50 ohm, with no capacitance of its own (PIN_CAP NONE)
    Spef spef = parsed("*D_NET chain 12\n*CONN\n*I u1:Y O\n*I u2:A I\n*I u3:A I\n"
                       "*CAP\n1 chain:1 10\n2 u3:A 2\n"
                       "*RES\n1 u1:Y chain:1 100\n2 chain:1 u2:A 50\n3 chain:1 u3:A 20\n*END\n");
    wire::Network network = wire::spef_network(spef.net("chain"), 500, 1.8, "inline.spef");
    REQUIRE(network.reported.size() == 2);
    REQUIRE(network.reported_name(0) == "u2:A");
    REQUIRE(network.nodes[network.reported[0]] == "chain:1");
    REQUIRE(network.reported_name(1) == "u3:A");
    wire::Reduction reduction = wire::reduce(network);
    REQUIRE(reduction.converged());

    // the same net without the pin's resistor, reported at chain:1
    Spef bare = parsed("*D_NET chain 12\n*CONN\n*I u1:Y O\n*I u3:A I\n*I chain:1 I\n"
                       "*CAP\n1 chain:1 10\n2 u3:A 2\n*RES\n1 u1:Y chain:1 100\n3 chain:1 u3:A 20\n*END\n");
    wire::Network parent = wire::spef_network(bare.net("chain"), 500, 1.8, "inline.spef");
    wire::Reduction expected = wire::reduce(parent);
    REQUIRE(parent.nodes[parent.reported[1]] == "chain:1");
    REQUIRE(reduction.nodes[0].delay == Approx(expected.nodes[1].delay).epsilon(1e-12));
    REQUIRE(reduction.nodes[1].delay == Approx(expected.nodes[0].delay).epsilon(1e-12));

    auto resistors = network.resistors();
    auto energies = wire::resistor_energies(network, reduction.energies);
    REQUIRE(resistors.back().name == "R2");
    REQUIRE(energies.back() == 0);

    // written with the hanging pin and read back to the same delays
    Spef written = wire::network_spef(network, "inline", "u1:Y", {"u2:A", "u3:A"});
    REQUIRE(written.nets[0].resistors.size() == 3);
    wire::Network again = wire::spef_network(parse_spef(write_spef(written), "again.spef").net("chain"), 500, 1.8, "again.spef");
    REQUIRE(again.hanging.size() == 1);
    REQUIRE(again.reported_name(0) == "u2:A");
    wire::Reduction read_back = wire::reduce(again);
    REQUIRE(read_back.nodes[0].delay == Approx(reduction.nodes[0].delay).epsilon(1e-12));
}

TEST_CASE("a bare node of a SPEF net with two branches is refused naming the net and the line", "[spef]") {
    Spef spef = parsed("*D_NET fork 2\n*CONN\n*I u1:Y O\n*I u2:A I\n*I u3:A I\n"
                       "*CAP\n1 u2:A 1\n2 u3:A 1\n"
                       "*RES\n1 u1:Y fork:1 10\n2 fork:1 u2:A 10\n3 fork:1 u3:A 10\n*END\n");
    REQUIRE_THROWS_WITH(wire::spef_network(spef.net("fork"), 500, 1.8, "inline.spef"),
                        ContainsSubstring("inline.spef: net fork: line 24: node fork:1 has no capacitance and leads to 2 branches"));
}

namespace {

const std::string gcd = "tests/fixtures/flow_gcd/gcd_trimmed.spef";
const std::string written_library = "lib/tt_025C_1v80-plain/sky130_fd_sc_hd__tt_025C_1v80.lib";

// a pin's capacitance as the library's text gives it, in pF, read apart from the Liberty reader
double library_capacitance(const std::string& cell, const std::string& pin) {
    std::ifstream file(written_library);
    std::stringstream text;
    text << file.rdbuf();
    std::string body = text.str();
    auto at = body.find("cell (\"" + cell + "\")");
    REQUIRE(at != std::string::npos);
    at = body.find("pin (\"" + pin + "\")", at);
    REQUIRE(at != std::string::npos);
    at = body.find("capacitance :", at);
    REQUIRE(at != std::string::npos);
    return std::stod(body.substr(at + 13, 20));
}

}

TEST_CASE("every net of the flow's trimmed gcd SPEF is read", "[spef]") {
    Spef spef = read_spef(gcd);
    REQUIRE(spef.nets.size() == 30);
    REQUIRE(std::find(spef.design_flow.begin(), spef.design_flow.end(), "PIN_CAP NONE") != spef.design_flow.end());
    int hanging = 0;
    int without = 0;
    for (const SpefNet& net : spef.nets) {
        INFO(net.name);
        wire::Network network = wire::spef_network(net, 1000, 1.8, gcd);
        REQUIRE(network.reported.size() + 1 == net.pins.size());
        hanging += !network.hanging.empty();
        without += wire::loads_without_capacitance(net);
    }
    REQUIRE(hanging == 18);
    REQUIRE(without >= hanging);
}

TEST_CASE("the receivers of a SPEF net take their pin capacitance from a written library", "[spef]") {
    Spef spef = read_spef(gcd);
    const SpefNet& net = spef.net("net160");
    wire::ShareLibrary library = wire::read_share_library(written_library);
    auto capacitance = [&](const std::string& cell, const std::string& pin) { return wire::load_capacitance(library, cell, pin); };
    auto receivers = wire::receiver_capacitance(net, spef.delimiter, capacitance);
    REQUIRE(receivers.size() == 4);
    double expected = library_capacitance("sky130_fd_sc_hd__mux2i_1", "S") * 1e-12;
    REQUIRE(expected > 1e-15);
    for (const auto& [pin, value] : receivers) {
        REQUIRE(pin.substr(pin.size() - 2) == ":S");
        REQUIRE(value == Approx(expected).epsilon(1e-9));
    }

    // the delay against the file's net with that capacitance placed at one pin by hand
    std::string pin = receivers.begin()->first;
    wire::Network with = wire::spef_network(net, 1000, 1.8, gcd, {{pin, expected}});
    wire::Parts parts = wire::spef_parts(net, 1000, 1.8, gcd);
    int node = static_cast<int>(std::find(parts.nodes.begin(), parts.nodes.end(), pin) - parts.nodes.begin());
    parts.parts.push_back({"by hand", 'c', node, wire::ground_node, expected, 0});
    wire::Network hand = wire::build_network(parts, "net160", gcd);
    hand.reported = with.reported;
    hand.reported_names = with.reported_names;
    wire::Reduction first = wire::reduce(with);
    wire::Reduction second = wire::reduce(hand);
    for (std::size_t i = 0; i < first.nodes.size(); ++i)
        REQUIRE(first.nodes[i].delay == Approx(second.nodes[i].delay).epsilon(1e-12));
    wire::Reduction without = wire::reduce(wire::spef_network(net, 1000, 1.8, gcd));
    REQUIRE(first.nodes.front().delay > without.nodes.front().delay);

    // a cell that the library lacks is named
    REQUIRE_THROWS_WITH(wire::receiver_capacitance(spef.net("clknet_0_clk"), spef.delimiter, capacitance),
                        ContainsSubstring("has no cell sky130_fd_sc_hd__clkbuf_"));
}
