#include "wire/netlist.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

using namespace icorra::wire;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::filesystem::path cases = "tests/cases/wire_netlist";

Network parsed(const std::string& elements) {
    return parse_network("inline tree\n" + elements, "inline.sp");
}

}

TEST_CASE("a branch point splits an RC tree into two arms", "[netlist]") {
    Network network = read_network(cases / "branch_point.sp");
    REQUIRE(network.name == "branch_point");
    REQUIRE(network.amplitude == Approx(1.8));
    REQUIRE(network.nodes == std::vector<std::string>{"in", "mid", "near", "far"});
    REQUIRE(network.capacitance[0] == 0);
    REQUIRE(network.branches.size() == 3);

    const Branch& drive = network.branches[0];
    REQUIRE(drive.name == "Rdrive");
    REQUIRE(drive.parent == 0);
    REQUIRE(drive.resistance == Approx(120));
    REQUIRE(drive.inductance == 0);
    REQUIRE(network.capacitance[1] == Approx(2.5e-15));

    const Branch& near = network.branches[1];
    REQUIRE(near.name == "Rnear");
    REQUIRE(near.parent == 1);
    REQUIRE(near.resistance == Approx(250));
    REQUIRE(near.inductance == 0);
    REQUIRE(network.capacitance[2] == Approx(1.5e-15));

    // Cfar is written ground first
    const Branch& far = network.branches[2];
    REQUIRE(far.name == "Rfar");
    REQUIRE(far.parent == 1);
    REQUIRE(far.resistance == Approx(400));
    REQUIRE(far.inductance == 0);
    REQUIRE(network.capacitance[3] == Approx(3e-15));

    REQUIRE(network.reported == std::vector<int>{2, 3});
}

TEST_CASE("a resistor and an inductor through a bare node are one branch", "[netlist]") {
    Network network = read_network(cases / "series_inductor.sp");
    REQUIRE(network.name == "series_inductor");
    REQUIRE(network.amplitude == Approx(1.2));
    REQUIRE(network.nodes == std::vector<std::string>{"in", "out"});
    REQUIRE(network.branches.size() == 1);
    REQUIRE(network.branches[0].name == "Rdrive+Ldrive");
    REQUIRE(network.branches[0].parent == 0);
    REQUIRE(network.branches[0].resistance == Approx(50));
    REQUIRE(network.branches[0].inductance == Approx(2e-9));
    REQUIRE(network.capacitance[1] == Approx(10e-15));
    REQUIRE(network.has_inductance());
    REQUIRE(network.reported == std::vector<int>{1});
}

TEST_CASE("two series resistors through a bare node are summed", "[netlist]") {
    Network network = parsed("V1 in 0 1\n"
                             "R1 in a 10\n"
                             "C1 a 0 1f\n"
                             "R2 a bare 20\n"
                             "R3 bare b 30\n"
                             "L3 b c 1n\n"
                             "L4 c d 2n\n"
                             "C2 d 0 2f\n");
    REQUIRE(network.name == "inline");
    REQUIRE(network.nodes == std::vector<std::string>{"in", "a", "d"});
    REQUIRE(network.branches[1].name == "R2+R3+L3+L4");
    REQUIRE(network.branches[1].parent == 1);
    REQUIRE(network.branches[1].resistance == Approx(50));
    REQUIRE(network.branches[1].inductance == Approx(3e-9));
}

TEST_CASE("a bare node with two children is refused by name", "[netlist]") {
    REQUIRE_THROWS_WITH(parsed("V1 in 0 1\n"
                               "R1 in fork 10\n"
                               "R2 fork a 10\n"
                               "R3 fork b 10\n"
                               "C1 a 0 1f\n"
                               "C2 b 0 1f\n"),
                        ContainsSubstring("inline.sp: line 3: node fork has no capacitance and leads to 2 branches"));

    // a stub without capacitance still leaves fork with two branches that hold some
    REQUIRE_THROWS_WITH(parsed("V1 in 0 1\nR1 in fork 10\nR2 fork a 10\nR3 fork b 10\nR4 fork stub 10\n"
                               "C1 a 0 1f\nC2 b 0 1f\n"),
                        ContainsSubstring("line 3: node fork has no capacitance and leads to 2 branches"));

    // a subtree without capacitance cannot hang inside a series branch, whose inner nodes have no voltage of their own
    REQUIRE_THROWS_WITH(parsed("V1 in 0 1\nR1 in a 10\nC1 a 0 1f\nR2 a inner 10\nR3 inner b 10\nC2 b 0 1f\nR4 inner pin 5\n"),
                        ContainsSubstring("line 5: node inner has no capacitance and lies inside a series branch"));
}

TEST_CASE("a leaf without capacitance, and a chain of them, hang from the node they leave", "[netlist]") {
    Network network = parsed("V1 in 0 1\nR1 in a 10\nC1 a 0 1f\nR2 a stub 10\nR3 a x 5\nL3 x y 1n\nR4 y pin 7\n");
    REQUIRE(network.nodes == std::vector<std::string>{"in", "a"});
    REQUIRE(network.reported == std::vector<int>{1});
    REQUIRE(network.hanging.size() == 4);
    for (const Hanging& hung : network.hanging)
        REQUIRE(hung.node == 1);
    REQUIRE(network.hanging[0].element.name == "R2");
    REQUIRE(network.hanging[0].near == "a");
    REQUIRE(network.hanging[3].element.node == "pin");
    REQUIRE(network.hanging[3].near == "y");
    REQUIRE(network.locate("pin") == 1);
    REQUIRE(network.locate("stub") == 1);
    REQUIRE_THROWS_WITH(network.locate("absent"), ContainsSubstring("has no node absent"));

    // the hanging resistors come after the branches' and take no energy
    auto resistors = network.resistors();
    REQUIRE(resistors.size() == 4);
    REQUIRE(resistors[1].name == "R2");
    REQUIRE(resistors[1].branch == -1);
    REQUIRE(resistors[1].share == 0);

    REQUIRE_THROWS_WITH(parsed("V1 in 0 1\nR1 in a 10\n"), ContainsSubstring("no node of the tree holds capacitance"));
}

TEST_CASE("nodes are numbered depth first from the source", "[netlist]") {
    Network network = parsed("V1 in 0 1\n"
                             "R1 in a 10\n"
                             "R2 a b 10\n"
                             "R3 a c 10\n"
                             "R4 b d 10\n"
                             "C1 a 0 1f\nC2 b 0 1f\nC3 c 0 1f\nC4 d 0 1f\n");
    REQUIRE(network.nodes == std::vector<std::string>{"in", "a", "b", "d", "c"});
    REQUIRE(network.branches[2].name == "R4");
    REQUIRE(network.branches[2].parent == 2);
    REQUIRE(network.branches[3].parent == 1);
    REQUIRE(network.reported == std::vector<int>{3, 4});
}

TEST_CASE("SPICE scale suffixes are read in either case", "[netlist]") {
    Network network = parsed("v1 in gnd dc 3.3\n"
                             "R1 in a 10k\n"
                             "C1 a 0 2.5f\n"
                             "R2 a b 1meg\n"
                             "L2 b c 3N\n"
                             "C2 c 0 1e-15\n"
                             "R3 a d 1M\n"
                             "C3 d GND .5P\n");
    REQUIRE(network.amplitude == Approx(3.3));
    REQUIRE(network.branches[0].resistance == Approx(10e3));
    REQUIRE(network.capacitance[1] == Approx(2.5e-15));
    REQUIRE(network.branches[1].resistance == Approx(1e6));
    REQUIRE(network.branches[1].inductance == Approx(3e-9));
    REQUIRE(network.capacitance[2] == Approx(1e-15));

    // M is milli, as in SPICE
    REQUIRE(network.branches[2].resistance == Approx(1e-3));
    REQUIRE(network.capacitance[3] == Approx(0.5e-12));
}

TEST_CASE("the first line is a title and comments, blanks and what follows .end are skipped", "[netlist]") {
    Network network = parse_network("R9 not an element\n"
                                    "* a comment\n"
                                    "\n"
                                    "V1 in 0 1\r\n"
                                    "R1 in a 10\n"
                                    "C1 a 0 1f\n"
                                    ".END\n"
                                    "Q1 after the end\n",
                                    "folder/titled.sp");
    REQUIRE(network.name == "titled");
    REQUIRE(network.size() == 2);
}

TEST_CASE("a loop is refused", "[netlist]") {
    REQUIRE_THROWS_WITH(parsed("V1 in 0 1\n"
                               "R1 in a 10\n"
                               "R2 a b 10\n"
                               "R3 b c 10\n"
                               "R4 c a 10\n"
                               "C1 a 0 1f\nC2 b 0 1f\nC3 c 0 1f\n"),
                        ContainsSubstring("closes a loop") && ContainsSubstring("inline.sp"));
    REQUIRE_THROWS_WITH(parsed("V1 in 0 1\nR1 in a 10\nR2 in a 20\nC1 a 0 1f\n"),
                        ContainsSubstring("R2 closes a loop"));
}

TEST_CASE("a floating node is refused", "[netlist]") {
    REQUIRE_THROWS_WITH(parsed("V1 in 0 1\n"
                               "R1 in a 10\n"
                               "C1 a 0 1f\n"
                               "R2 x y 10\n"
                               "C2 y 0 1f\n"),
                        ContainsSubstring("node x of R2 floats"));
    REQUIRE_THROWS_WITH(parsed("V1 in 0 1\nR1 in a 10\nC1 a 0 1f\nC2 lone 0 1f\n"), ContainsSubstring("C2"));
}

TEST_CASE("a second source is refused", "[netlist]") {
    REQUIRE_THROWS_WITH(parsed("V1 in 0 1\nR1 in a 10\nC1 a 0 1f\nV2 a 0 1\n"),
                        ContainsSubstring("line 5") && ContainsSubstring("V2 is a second source"));
    REQUIRE_THROWS_WITH(parsed("R1 in a 10\nC1 a 0 1f\n"), ContainsSubstring("no V source"));
}

TEST_CASE("a zero or negative value is refused by element", "[netlist]") {
    REQUIRE_THROWS_WITH(parsed("V1 in 0 1\nR1 in a 0\nC1 a 0 1f\n"),
                        ContainsSubstring("R1 must have a positive value"));
    REQUIRE_THROWS_WITH(parsed("V1 in 0 1\nR1 in a 10\nC1 a 0 -1f\n"),
                        ContainsSubstring("C1 must have a positive value"));
    REQUIRE_THROWS_WITH(parsed("V1 in 0 -1.8\nR1 in a 10\nC1 a 0 1f\n"),
                        ContainsSubstring("V1 must have a positive value"));
}

TEST_CASE("an unknown element and a repeated name are refused", "[netlist]") {
    REQUIRE_THROWS_WITH(parsed("V1 in 0 1\nR1 in a 10\nQ1 a b c npn\nC1 a 0 1f\n"),
                        ContainsSubstring("line 4") && ContainsSubstring("unknown element Q1"));
    REQUIRE_THROWS_WITH(parsed("V1 in 0 1\nR1 in a 10\nC1 a 0 1f\nr1 a b 10\n"),
                        ContainsSubstring("element r1 repeats the name given on line 3"));
}

TEST_CASE("a missing file is refused", "[netlist]") {
    REQUIRE_THROWS_WITH(read_network(cases / "absent.sp"), ContainsSubstring("absent.sp does not exist"));
}

TEST_CASE("a malformed line is refused with its number", "[netlist]") {
    REQUIRE_THROWS_WITH(parsed("V1 in 0 1\nR1 in a\nC1 a 0 1f\n"),
                        ContainsSubstring("inline.sp: line 3") && ContainsSubstring("R1 needs two nodes and a value"));
    REQUIRE_THROWS_WITH(parsed("V1 in 0 1\nR1 in a 10\nC1 a 0 10pF\n"),
                        ContainsSubstring("line 4") && ContainsSubstring("C1 has no readable value 10pF"));
    REQUIRE_THROWS_WITH(parsed("V1 in 0 1\nR1 in a b 10\nC1 a 0 1f\n"), ContainsSubstring("line 3"));
    REQUIRE_THROWS_WITH(parsed("V1 in 0 1\n.tran 1p 1n\n"), ContainsSubstring("line 3: unexpected card .tran"));
}

TEST_CASE("a source is a DC step from one node to ground", "[netlist]") {
    REQUIRE_THROWS_WITH(parsed("V1 in 0 PULSE(0 1 0 1p 1p 1n 2n)\nR1 in a 10\nC1 a 0 1f\n"),
                        ContainsSubstring("V1 must be a step written VALUE, DC VALUE or pwl(0 0 T VALUE) with T of at "
                                          "most 1 ps"));
    REQUIRE_THROWS_WITH(parsed("V1 in 0 AC 1\nR1 in a 10\nC1 a 0 1f\n"), ContainsSubstring("V1 must be a step"));
    REQUIRE_THROWS_WITH(parsed("V1 0 in 1\nR1 in a 10\nC1 a 0 1f\n"), ContainsSubstring("V1 must drive a node"));
}

TEST_CASE("a deck's PWL step is read as a step, and a ramp is refused", "[netlist]") {
    for (const char* source : {"V1 in 0 pwl(0 0 1e-15 1.8)", "V1 in 0 PWL (0 0 1f 1.8)", "V1 in 0 pwl(0,0,1p,1.8)",
                               "V1 in 0 pwl( 0 0 1p 1.8 )"}) {
        INFO(source);
        Network network = parsed(std::string(source) + "\nR1 in a 10\nC1 a 0 1f\n");
        REQUIRE(network.amplitude == 1.8);
    }
    REQUIRE_THROWS_WITH(parsed("V1 in 0 pwl(0 0 10p 1.8)\nR1 in a 10\nC1 a 0 1f\n"),
                        ContainsSubstring("V1 rises in 10 ps, but the method takes a step"));
    REQUIRE_THROWS_WITH(parsed("V1 in 0 pwl(0 0 1.001p 1.8)\nR1 in a 10\nC1 a 0 1f\n"),
                        ContainsSubstring("V1 rises in 1.001 ps"));
    for (const char* source : {"V1 in 0 pwl(0 0 1p 1.8 2n 0)", "V1 in 0 pwl(0 0.2 1p 1.8)", "V1 in 0 pwl(1p 0 2p 1.8)",
                               "V1 in 0 pwl(0 0 0 1.8)", "V1 in 0 pwl(0 0 1p)", "V1 in 0 pwl(0 0 1p 1.8",
                               "V1 in 0 pwl(0 0 1p 1x8)"}) {
        INFO(source);
        REQUIRE_THROWS_WITH(parsed(std::string(source) + "\nR1 in a 10\nC1 a 0 1f\n"),
                            ContainsSubstring("V1 must be a step written VALUE, DC VALUE or pwl(0 0 T VALUE)"));
    }
    REQUIRE_THROWS_WITH(parsed("V1 in 0 pwl(0 0 1p 0)\nR1 in a 10\nC1 a 0 1f\n"),
                        ContainsSubstring("V1 must have a positive value"));
}

TEST_CASE("the source drives one branch and carries no load", "[netlist]") {
    REQUIRE_THROWS_WITH(parsed("V1 in 0 1\nR1 in a 10\nR2 in b 10\nC1 a 0 1f\nC2 b 0 1f\n"),
                        ContainsSubstring("V1 drives 2 branches at node in"));
    REQUIRE_THROWS_WITH(parsed("V1 in 0 1\nR1 in a 10\nC1 a 0 1f\nC0 in 0 1f\n"),
                        ContainsSubstring("C0 loads the source node in"));
}

TEST_CASE("capacitors go to ground and branches join two nodes", "[netlist]") {
    REQUIRE_THROWS_WITH(parsed("V1 in 0 1\nR1 in a 10\nR2 a b 10\nC1 a b 1f\nC2 b 0 1f\n"),
                        ContainsSubstring("C1 must run from a node to ground"));
    REQUIRE_THROWS_WITH(parsed("V1 in 0 1\nR1 in a 10\nC1 a 0 1f\nR2 a 0 1k\n"),
                        ContainsSubstring("R2 runs to ground"));
    REQUIRE_THROWS_WITH(parsed("V1 in 0 1\nL1 in a 1n\nC1 a 0 1f\n"),
                        ContainsSubstring("branch L1 into node a has no resistance"));
}
