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
