#include "cell/arcs.hpp"
#include "cell/function.hpp"

#include <catch2/catch_test_macros.hpp>

using namespace icorra;

TEST_CASE("Liberty functions evaluate with their precedence") {
    auto nand = Function::parse("(!A) | (!B)");
    REQUIRE(nand.evaluate({{"A", true}, {"B", true}}) == false);
    REQUIRE(nand.evaluate({{"A", false}, {"B", true}}) == true);
    auto aoi = Function::parse("!((A1&A2) | B1)");
    REQUIRE(aoi.evaluate({{"A1", true}, {"A2", true}, {"B1", false}}) == false);
    REQUIRE(aoi.evaluate({{"A1", true}, {"A2", false}, {"B1", false}}) == true);
    auto mixed = Function::parse("A B' + C ^ D");
    REQUIRE(mixed.evaluate({{"A", true}, {"B", false}, {"C", false}, {"D", false}}) == true);
    REQUIRE(mixed.evaluate({{"A", false}, {"B", false}, {"C", true}, {"D", false}}) == true);
    REQUIRE(mixed.evaluate({{"A", false}, {"B", false}, {"C", true}, {"D", true}}) == false);
    REQUIRE(Function::parse("A*B+C").evaluate({{"A", false}, {"B", true}, {"C", true}}) == true);
    REQUIRE(nand.variables() == std::vector<std::string>{"A", "B"});
}

TEST_CASE("a garbled function fails") {
    REQUIRE_THROWS(Function::parse("(A & B"));
    REQUIRE_THROWS(Function::parse("A & "));
    REQUIRE_THROWS(Function::parse("A # B"));
    REQUIRE_THROWS(Function::parse("A").evaluate({{"B", true}}));
}

TEST_CASE("nand2 has one negative arc and one side state per input") {
    auto arcs = timing_arcs(Function::parse("(!A) | (!B)"), {"A", "B"}, "Y");
    REQUIRE(arcs.size() == 2);
    REQUIRE(arcs[0].related == "A");
    REQUIRE_FALSE(arcs[0].positive);
    REQUIRE(arcs[0].states == std::vector<Levels>{{{"B", true}}});
    REQUIRE(arcs[1].states == std::vector<Levels>{{{"A", true}}});
}

TEST_CASE("xnor2 has both senses on each input") {
    auto arcs = timing_arcs(Function::parse("!(A ^ B)"), {"A", "B"}, "Y");
    REQUIRE(arcs.size() == 4);
    REQUIRE(arcs[0].positive);
    REQUIRE(arcs[0].states == std::vector<Levels>{{{"B", true}}});
    REQUIRE_FALSE(arcs[1].positive);
    REQUIRE(arcs[1].states == std::vector<Levels>{{{"B", false}}});
}

TEST_CASE("a21oi B1 has three side states") {
    auto arcs = timing_arcs(Function::parse("(!A1&!B1) | (!A2&!B1)"), {"A1", "A2", "B1"}, "Y");
    REQUIRE(arcs.back().related == "B1");
    REQUIRE(arcs.back().states.size() == 3);
}

TEST_CASE("still states are where the input leaves the output") {
    auto found = still_states(Function::parse("(!A) | (!B)"), {"A", "B"}, "A");
    REQUIRE(found.size() == 1);
    REQUIRE(found[0].levels == Levels{{"B", false}});
    REQUIRE(found[0].output == true);
    REQUIRE(still_states(Function::parse("!A"), {"A"}, "A").empty());
    REQUIRE(when_of({{"A", false}, {"B", true}}, {"A", "B"}) == "!A&B");
}

TEST_CASE("a function that names no input fails") {
    REQUIRE_THROWS(timing_arcs(Function::parse("!C"), {"A"}, "Y"));
}

TEST_CASE("mux2i has two side states on each data input and both senses on its select") {
    auto arcs = timing_arcs(Function::parse("(!A0&!S) | (!A1&S)"), {"A0", "A1", "S"}, "Y");
    REQUIRE(arcs.size() == 4);
    REQUIRE(arcs[0].related == "A0");
    REQUIRE_FALSE(arcs[0].positive);
    REQUIRE(arcs[0].states == std::vector<Levels>{{{"A1", false}, {"S", false}}, {{"A1", true}, {"S", false}}});
    REQUIRE(arcs[1].states == std::vector<Levels>{{{"A0", false}, {"S", true}}, {{"A0", true}, {"S", true}}});
    REQUIRE(arcs[2].related == "S");
    REQUIRE(arcs[2].positive);
    REQUIRE(arcs[2].states == std::vector<Levels>{{{"A0", true}, {"A1", false}}});
    REQUIRE_FALSE(arcs[3].positive);
    REQUIRE(arcs[3].states == std::vector<Levels>{{{"A0", false}, {"A1", true}}});
    REQUIRE(when_any(arcs[0].states, {"A0", "A1", "S"}) == "(!A1&!S) | (A1&!S)");
    REQUIRE(when_any(arcs[2].states, {"A0", "A1", "S"}) == "A0&!A1");
    REQUIRE_THROWS(when_any({}, {"A0"}));
}

TEST_CASE("nor3 has one side state on each of three inputs") {
    auto arcs = timing_arcs(Function::parse("(!A&!B&!C)"), {"A", "B", "C"}, "Y");
    REQUIRE(arcs.size() == 3);
    for (const auto& arc : arcs) {
        REQUIRE_FALSE(arc.positive);
        REQUIRE(arc.states.size() == 1);
        for (const auto& [pin, level] : arc.states.front())
            REQUIRE_FALSE(level);
    }
    REQUIRE(still_states(Function::parse("(!A&!B&!C)"), {"A", "B", "C"}, "A").size() == 3);
}

TEST_CASE("a side state as an SDF condition, in pin order") {
    REQUIRE(sdf_condition({{"S", true}, {"A0", false}}, {"A0", "A1", "S"}) == "A0 == 1'b0 && S == 1'b1");
    REQUIRE(sdf_condition({{"A1", true}}, {"A0", "A1", "S"}) == "A1 == 1'b1");
    REQUIRE_THROWS(sdf_condition({{"B", true}}, {"A0", "A1", "S"}));
}
