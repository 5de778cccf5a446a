#include "kit/extract.hpp"
#include "kit/kit.hpp"
#include "kit/netlist.hpp"

#include <algorithm>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

using namespace icorra;
using Catch::Matchers::ContainsSubstring;

namespace {

const fs::path cases = "tests/cases/extract";

const std::vector<std::string> nand2_ports{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"};

Subcircuit prepared(const std::string& file, const std::string& cell = "sky130_fd_sc_hd__nand2_1") {
    return prepare_extracted(read_subcircuit(cases / file, cell), nand2_ports);
}

const Element& element(const Subcircuit& subcircuit, const std::string& name) {
    auto found = std::find_if(subcircuit.elements.begin(), subcircuit.elements.end(),
                              [&](const Element& one) { return one.name == name; });
    REQUIRE(found != subcircuit.elements.end());
    return *found;
}

fs::path fresh_folder(const std::string& name) {
    fs::path folder = fs::path("build/test/extract") / name;
    fs::remove_all(folder);
    return folder;
}

}

TEST_CASE("an extraction takes the kit subcircuit's port order and loses its #") {
    Subcircuit netlist = prepared("reordered.spice");
    REQUIRE(netlist.ports == nand2_ports);
    REQUIRE(netlist.ports == read_subcircuit(Kit::open().spice(), "sky130_fd_sc_hd__nand2_1").ports);
    REQUIRE(element(netlist, "X2").words == std::vector<std::string>{"VGND", "B", "a_113_47", "VNB", "sky130_fd_pr__nfet_01v8"});
    REQUIRE(element(netlist, "X3").words[0] == "a_113_47");
    REQUIRE(netlist.text().find('#') == std::string::npos);

    // device sizes and junctions are kept as Magic wrote them
    REQUIRE(*element(netlist, "X2").parameter("as") == "0.06825");
    REQUIRE(*element(netlist, "X2").parameter("w") == "0.65");
    REQUIRE(extracted_node("a_27_297#") == "a_27_297");
    REQUIRE(extracted_node("VPWR") == "VPWR");
}

TEST_CASE("capacitors come in one order whatever order Magic wrote") {
    Subcircuit netlist = prepared("reordered.spice");
    REQUIRE(netlist.text() == prepared("shuffled.spice").text());

    // nodes of each capacitor in order, zero capacitors dropped, and names renumbered
    REQUIRE(element(netlist, "C0").words == std::vector<std::string>{"VGND", "VNB", "0.25f"});
    REQUIRE(element(netlist, "C1").words == std::vector<std::string>{"VPWR", "Y", "0.2f"});
    REQUIRE(element(netlist, "C2").words == std::vector<std::string>{"Y", "a_113_47", "0.00421f"});
    REQUIRE(netlist.elements.size() == 7);
}

TEST_CASE("an extraction with a missing port fails") {
    REQUIRE_THROWS_WITH(prepared("missing_port.spice"), ContainsSubstring("has no port VNB"));
}

TEST_CASE("an extraction with a port that the kit lacks fails") {
    REQUIRE_THROWS_WITH(prepared("extra_port.spice"), ContainsSubstring("port a_113_47#, which the kit's subcircuit lacks"));
}

TEST_CASE("an extraction that names a port twice fails") {
    REQUIRE_THROWS_WITH(prepared("twice_port.spice"), ContainsSubstring("names port Y twice"));
}

TEST_CASE("two nodes that differ only by # fail") {
    REQUIRE_THROWS_WITH(prepared("merged_nodes.spice"), ContainsSubstring("both become a_113_47"));
}

TEST_CASE("a garbled, negative or foreign element in an extraction fails") {
    REQUIRE_THROWS_WITH(prepared("garbled.spice"), ContainsSubstring("0.1ff0"));
    REQUIRE_THROWS_WITH(prepared("garbled.spice", "negative"), ContainsSubstring("C0 has a negative value"));
    REQUIRE_THROWS_WITH(prepared("garbled.spice", "foreign"), ContainsSubstring("unexpected element Q0"));
    REQUIRE_THROWS_WITH(prepared("absent.spice"), ContainsSubstring("absent.spice"));
}

TEST_CASE("CDL devices become the kit's device subcircuits") {
    Subcircuit schematic = schematic_from_cdl(read_subcircuit(cases / "stacks.cdl", "split"));
    REQUIRE(element(schematic, "XMMNA0").words ==
            std::vector<std::string>{"Y", "A1", "sndA1", "VNB", "sky130_fd_pr__nfet_01v8"});
    REQUIRE(element(schematic, "XMMNA0").transistor());
    REQUIRE_THROWS_WITH(schematic_from_cdl(read_subcircuit(cases / "stacks.cdl", "wrong")),
                        ContainsSubstring("MMNA0 has not four nodes and a model"));
}

TEST_CASE("a stack of m = 2 is drawn as two stacks with their own midpoints") {
    Subcircuit split = split_stacks(schematic_from_cdl(read_subcircuit(cases / "stacks.cdl", "split")));
    REQUIRE(split.elements.size() == 5);
    REQUIRE(element(split, "XMMNA0_1").words[2] == "sndA1_1");
    REQUIRE(element(split, "XMMNA1_1").words[0] == "sndA1_1");
    REQUIRE(element(split, "XMMNA0_2").words[2] == "sndA1_2");
    REQUIRE(element(split, "XMMNA1_2").words[0] == "sndA1_2");
    REQUIRE(*element(split, "XMMNA1_2").parameter("m") == "1");

    // a lone device of m = 2 has no midpoint and stays as it is
    REQUIRE(*element(split, "XMMNB0").parameter("m") == "2");
}

TEST_CASE("stacks that are not alike stay whole") {
    for (const char* name : {"unequal", "gated", "single"}) {
        Subcircuit schematic = schematic_from_cdl(read_subcircuit(cases / "stacks.cdl", name));
        REQUIRE(split_stacks(schematic).text() == schematic.text());
    }
    REQUIRE_THROWS_WITH(split_stacks(schematic_from_cdl(read_subcircuit(cases / "stacks.cdl", "garbled"))),
                        ContainsSubstring("two"));
}

TEST_CASE("only a unique match without property errors is a Netgen match") {
    REQUIRE(netgen_matched("Cell pin lists are equivalent.\nFinal result: Circuits match uniquely.\n"));
    REQUIRE_FALSE(netgen_matched("Final result: Netlists do not match.\n"));
    REQUIRE_FALSE(netgen_matched("Property errors were found.\nFinal result: Circuits match uniquely.\n"));
    REQUIRE_FALSE(netgen_matched("Final result: Top level cell failed pin matching.\n"));
    REQUIRE_FALSE(netgen_matched("Circuits match uniquely.\n"));
    REQUIRE_FALSE(netgen_matched(""));
}

TEST_CASE("inv_1 extracted by Magic matches the kit's CDL") {
    Kit kit = Kit::open();
    Extraction extraction = extract_cell(kit, "sky130_fd_sc_hd__inv_1", fresh_folder("inv_1"), "tcl");
    REQUIRE(extraction.schematic == "cdl");
    REQUIRE(extraction.netlist.ports == read_subcircuit(kit.spice(), "sky130_fd_sc_hd__inv_1").ports);
    int transistors = 0, capacitors = 0;
    for (const auto& one : extraction.netlist.elements) {
        transistors += one.transistor();
        capacitors += one.name[0] == 'C';
    }
    REQUIRE(transistors == 2);
    REQUIRE(capacitors > 5);
}

TEST_CASE("a21oi_2 matches the CDL once its stacks are split") {
    Extraction extraction = extract_cell(Kit::open(), "sky130_fd_sc_hd__a21oi_2", fresh_folder("a21oi_2"), "tcl");
    REQUIRE(extraction.schematic == "cdl with split stacks");
}

TEST_CASE("a layout with a wrong gate or a missing device fails Netgen") {
    Kit kit = Kit::open();
    Extraction extraction = extract_cell(kit, "sky130_fd_sc_hd__inv_1", fresh_folder("inv_1_source"), "tcl");

    Subcircuit wrong_gate = extraction.netlist;
    for (auto& one : wrong_gate.elements)
        if (one.name == "X0")
            one.words[1] = "Y";
    REQUIRE_THROWS_WITH(compare_with_cdl(kit, wrong_gate, fresh_folder("wrong_gate"), "tcl"),
                        ContainsSubstring("unlike the kit's CDL"));

    Subcircuit missing = extraction.netlist;
    missing.elements.erase(std::remove_if(missing.elements.begin(), missing.elements.end(),
                                          [](const Element& one) { return one.name == "X1"; }),
                           missing.elements.end());
    REQUIRE_THROWS_WITH(compare_with_cdl(kit, missing, fresh_folder("missing_device"), "tcl"),
                        ContainsSubstring("unlike the kit's CDL"));
}

TEST_CASE("a21oi_2 with a wrong gate fails Netgen with its stacks split too") {
    Kit kit = Kit::open();
    Extraction extraction = extract_cell(kit, "sky130_fd_sc_hd__a21oi_2", fresh_folder("a21oi_2_source"), "tcl");
    for (auto& one : extraction.netlist.elements)
        if (one.name == "X2")
            one.words[1] = "A2";
    fs::path folder = fresh_folder("a21oi_2_wrong_gate");
    REQUIRE_THROWS_WITH(compare_with_cdl(kit, extraction.netlist, folder, "tcl"), ContainsSubstring("unlike the kit's CDL"));
    REQUIRE(fs::exists(folder / "comparison_split.out"));
}

TEST_CASE("an extraction without Magic's script fails") {
    REQUIRE_THROWS_WITH(extract_cell(Kit::open(), "sky130_fd_sc_hd__inv_1", fresh_folder("no_script"), "tests/cases/extract"),
                        ContainsSubstring("magic"));
    REQUIRE_THROWS_WITH(extract_cell(Kit::open(), "sky130_fd_sc_hd__nokit_1", fresh_folder("no_layout"), "tcl"),
                        ContainsSubstring("has no layout"));
}
