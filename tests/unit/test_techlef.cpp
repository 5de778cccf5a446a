#include "format/techlef.hpp"
#include "kit/kit.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

using namespace icorra;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string cases = "tests/cases/techlef/";

std::map<std::string, RoutingLayer> kit_layers(const std::string& rc) {
    return read_technology_lef(technology_lef(Kit::open().cells(), rc, rc));
}

}

TEST_CASE("met1 of the nominal file at its own width, by hand from the file's numbers", "[techlef]") {
    auto layers = kit_layers("typ");
    const RoutingLayer& met1 = layers.at("met1");
    REQUIRE(met1.width_um == Approx(0.14));
    REQUIRE(met1.resistance_per_um(met1.width_um) == Approx(0.125 / 0.14));
    REQUIRE(met1.capacitance_per_um(met1.width_um) == Approx((25.7784e-6 * 0.14 + 2 * 40.567e-6) * 1e-12));

    // a millimetre of met1
    REQUIRE(1000 * met1.capacitance_per_um(met1.width_um) == Approx(84.7e-15).epsilon(1e-3));
}

TEST_CASE("each RC corner's file holds the six layers, and met1 resists more from low to high", "[techlef]") {
    std::map<std::string, double> met1;
    for (const std::string rc : {"low", "typ", "high"}) {
        auto layers = kit_layers(rc);
        for (const std::string name : {"li1", "met1", "met2", "met3", "met4", "met5"}) {
            INFO(rc << " lacks " << name);
            REQUIRE(layers.count(name) == 1);
            REQUIRE(layers.at(name).name == name);
        }
        met1[rc] = layers.at("met1").resistance_per_um(0.14);
    }
    REQUIRE(met1["low"] < met1["typ"]);
    REQUIRE(met1["typ"] < met1["high"]);
}

TEST_CASE("an RC corner names the kit's file and the corner", "[techlef]") {
    fs::path folder = Kit::open().cells();
    REQUIRE(technology_lef(folder, "typ", "typ") == folder / "techlef" / "sky130_fd_sc_hd__nom.tlef");
    REQUIRE(technology_lef(folder, "low", "low").filename() == "sky130_fd_sc_hd__min.tlef");
    REQUIRE(technology_lef(folder, "high", "high").filename() == "sky130_fd_sc_hd__max.tlef");
    REQUIRE(technology_lef(folder / "", "typ", "typ") == folder / "techlef" / "sky130_fd_sc_hd__nom.tlef");
    REQUIRE(rc_corner_name("typ", "typ") == "rc_typical");
    REQUIRE(rc_corner_name("low", "low") == "rc_low");
    REQUIRE(rc_corner_name("high", "high") == "rc_high");
}

TEST_CASE("a wider wire resists less and holds more charge", "[techlef]") {
    const RoutingLayer met1 = kit_layers("typ").at("met1");
    REQUIRE(met1.resistance_per_um(0.28) == Approx(met1.resistance_per_um(0.14) / 2));
    REQUIRE(met1.capacitance_per_um(0.28) > met1.capacitance_per_um(0.14));
    REQUIRE(met1.capacitance_per_um(0.28) - met1.capacitance_per_um(0.14) == Approx(25.7784e-6 * 0.14 * 1e-12));
}

TEST_CASE("a wire width that is not positive fails naming the layer", "[techlef]") {
    const RoutingLayer met1 = kit_layers("typ").at("met1");
    REQUIRE_THROWS_WITH(met1.resistance_per_um(0), ContainsSubstring("LAYER met1") && ContainsSubstring("0 um"));
    REQUIRE_THROWS_WITH(met1.capacitance_per_um(-0.14), ContainsSubstring("LAYER met1") && ContainsSubstring("-0.14 um"));
}

TEST_CASE("a technology LEF that does not exist fails by name", "[techlef]") {
    REQUIRE_THROWS_WITH(read_technology_lef(cases + "absent.tlef"),
                        ContainsSubstring(cases + "absent.tlef") && ContainsSubstring("does not exist"));

    Kit nokit{"nokit", Kit::open().root.parent_path() / "nokit"};
    REQUIRE_THROWS_WITH(read_technology_lef(technology_lef(nokit.cells(), "typ", "typ")),
                        ContainsSubstring("nokit/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"));
}

TEST_CASE("a garbled statement fails naming the file, the layer and the line", "[techlef]") {
    REQUIRE_THROWS_WITH(read_technology_lef(cases + "garbled_resistance.tlef"),
                        ContainsSubstring(cases + "garbled_resistance.tlef:11:") &&
                            ContainsSubstring("LAYER met1") && ContainsSubstring("\"RESISTANCE RPERSQ abc ;\""));

    // the WIDTH without its ";" runs on into the AREA statement
    REQUIRE_THROWS_WITH(read_technology_lef(cases + "missing_semicolon.tlef"),
                        ContainsSubstring(cases + "missing_semicolon.tlef:8:") && ContainsSubstring("LAYER met1") &&
                            ContainsSubstring("\"WIDTH 0.14 AREA 0.083 ;\""));
}

TEST_CASE("a value that is not positive fails naming the file, the layer and the line", "[techlef]") {
    REQUIRE_THROWS_WITH(read_technology_lef(cases + "negative_capacitance.tlef"),
                        ContainsSubstring(cases + "negative_capacitance.tlef:10:") &&
                            ContainsSubstring("LAYER met2") && ContainsSubstring("CAPACITANCE CPERSQDIST -16.9423E-6"));
}

TEST_CASE("a layer the project needs that is missing fails by name", "[techlef]") {
    REQUIRE_THROWS_WITH(read_technology_lef(cases + "no_met3.tlef"),
                        ContainsSubstring(cases + "no_met3.tlef") && ContainsSubstring("LAYER met3"));
}

TEST_CASE("a layer without EDGECAPACITANCE fails naming the layer and the statement", "[techlef]") {
    REQUIRE_THROWS_WITH(read_technology_lef(cases + "no_edge_capacitance.tlef"),
                        ContainsSubstring(cases + "no_edge_capacitance.tlef") && ContainsSubstring("LAYER li1") &&
                            ContainsSubstring("EDGECAPACITANCE"));
}

TEST_CASE("capacitance in units other than single picofarads fails", "[techlef]") {
    REQUIRE_THROWS_WITH(read_technology_lef(cases + "capacitance_units.tlef"),
                        ContainsSubstring(cases + "capacitance_units.tlef:2:") &&
                            ContainsSubstring("CAPACITANCE PICOFARADS 1 ;") &&
                            ContainsSubstring("\"CAPACITANCE PICOFARADS 10 ;\""));
}

TEST_CASE("an RC corner of mixed or unknown words fails naming both", "[techlef]") {
    fs::path folder = Kit::open().cells();
    REQUIRE_THROWS_WITH(technology_lef(folder, "typ", "high"),
                        ContainsSubstring("SIGNOFF_RES=typ") && ContainsSubstring("SIGNOFF_CAP=high"));
    REQUIRE_THROWS_WITH(rc_corner_name("typ", "high"),
                        ContainsSubstring("SIGNOFF_RES=typ") && ContainsSubstring("SIGNOFF_CAP=high"));
    REQUIRE_THROWS_WITH(rc_corner_name("typical", "typical"),
                        ContainsSubstring("SIGNOFF_RES=typical") && ContainsSubstring("SIGNOFF_CAP=typical"));
}
