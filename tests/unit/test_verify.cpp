#include "cell/verify.hpp"
#include "inverter_bench.hpp"
#include "liberty/writer.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>

using namespace icorra;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

// inv_1 written, and read back as the library holds it
struct Written : InverterBench {
    Group written_library;
    Header written;
    Usage usage;

    explicit Written(const std::string& label) : InverterBench(label) {
        std::string text = write_header(header, corner, {result}, {"plain", "test"}) + write_cell(result, header) + "}\n";
        written_library = parse_liberty(text, "written inv_1");
        written = read_header(written_library, "written inv_1");
    }
    Group& cell_group() {
        for (auto& group : written_library.groups)
            if (group.type == "cell")
                return group;
        throw std::runtime_error("no cell in the written library");
    }
};

Written& written(const std::string& label) {
    static Written once(label);
    return once;
}

void scale_attribute(Group& group, const std::string& key, double factor) {
    for (auto& [name, text] : group.simple)
        if (name == key)
            text = format_number(factor * group.number(key));
}

}

TEST_CASE("a leakage when names one whole state") {
    std::vector<std::string> inputs{"A", "B"};
    auto levels = state_of("A&!B", inputs);
    REQUIRE(levels.at("A"));
    REQUIRE_FALSE(levels.at("B"));
    REQUIRE_THROWS_WITH(state_of("A", inputs), ContainsSubstring("2 input states"));
    REQUIRE_THROWS_WITH(state_of("A&!A", inputs), ContainsSubstring("0 input states"));
    REQUIRE_THROWS_WITH(state_of("A&!C", inputs), ContainsSubstring("C, which is no input"));
    REQUIRE_THROWS(state_of("A&&", inputs));
}

TEST_CASE("the worst transition wins in either order") {
    DirectCapacitance first, second;
    keep_worst(first, 1.0e-9, "rise");
    keep_worst(first, 1.2e-9, "fall");
    keep_worst(second, 1.2e-9, "fall");
    keep_worst(second, 1.0e-9, "rise");
    REQUIRE(first.worst == 1.2e-9);
    REQUIRE(second.worst == 1.2e-9);
    REQUIRE(first.worst_case == "fall");
    REQUIRE(second.worst_case == "fall");
    REQUIRE_THROWS(keep_worst(first, NAN, "garbled"));
}

TEST_CASE("leakage agrees within its share and misses just past it") {
    VerifyBounds bounds;
    HeldLeakage check{"cell", "A", 1.0499e-12, 1e-12};
    REQUIRE(leakage_miss(check, bounds).empty());
    check.written = 1.0501e-12;
    REQUIRE_THAT(leakage_miss(check, bounds), ContainsSubstring("5.0% apart"));
    check.written = 0.9501e-12;
    REQUIRE(leakage_miss(check, bounds).empty());
    check.written = 0.9499e-12;
    REQUIRE_FALSE(leakage_miss(check, bounds).empty());
    check.held = 0;
    REQUIRE_FALSE(leakage_miss(check, bounds).empty());
}

TEST_CASE("max_capacitance reaches the limit without passing it") {
    VerifyBounds bounds;
    DirectCapacitance check;
    check.limit = 1.5e-9;
    check.worst = 1.5e-9 * 1.0049;
    REQUIRE(capacitance_miss(check, bounds).empty());
    check.worst = 1.5e-9 * 1.0051;
    REQUIRE_THAT(capacitance_miss(check, bounds), ContainsSubstring("passes the limit"));
    check.worst = 1.5e-9 * 0.9801;
    REQUIRE(capacitance_miss(check, bounds).empty());
    check.worst = 1.5e-9 * 0.9799;
    REQUIRE_THAT(capacitance_miss(check, bounds), ContainsSubstring("a larger load is allowed"));
}

TEST_CASE("inv_1 leakage agrees with transients held in each state") {
    auto& inv = written("verify_leakage");
    auto checks = held_leakage(inv.bench, inv.cell_group(), inv.written, inv.pool, inv.usage);
    REQUIRE(checks.size() == 2);
    for (const auto& check : checks) {
        INFO(check.when << ": written " << check.written * 1e12 << " pW, held " << check.held * 1e12 << " pW");
        REQUIRE(leakage_miss(check, {}).empty());
    }

    // a factor of two, and the values of the two states swapped
    Group doubled = inv.cell_group();
    for (auto& group : doubled.groups)
        if (group.type == "leakage_power")
            scale_attribute(group, "value", 2);
    for (const auto& check : held_leakage(inv.bench, doubled, inv.written, inv.pool, inv.usage))
        REQUIRE_FALSE(leakage_miss(check, {}).empty());
    Group swapped = inv.cell_group();
    std::vector<std::string*> values;
    for (auto& group : swapped.groups)
        if (group.type == "leakage_power")
            for (auto& [name, text] : group.simple)
                if (name == "value")
                    values.push_back(&text);
    std::swap(*values.at(0), *values.at(1));
    for (const auto& check : held_leakage(inv.bench, swapped, inv.written, inv.pool, inv.usage))
        REQUIRE_FALSE(leakage_miss(check, {}).empty());
}

TEST_CASE("inv_1 max_capacitance agrees with a direct run at that load") {
    auto& inv = written("verify_capacitance");
    auto check = direct_capacitance(inv.bench, inv.cell_group(), inv.written, "Y", inv.pool, inv.usage);
    INFO("max_capacitance " << check.max_capacitance * 1e15 << " fF, worst transition " << check.worst * 1e12
                            << " ps at " << check.worst_case);
    REQUIRE(capacitance_miss(check, {}).empty());
    REQUIRE_THAT(check.worst_case, ContainsSubstring("output rise"));

    // twice the load passes the limit, half of it leaves room
    for (double factor : {2.0, 0.5}) {
        Group changed = inv.cell_group();
        for (auto& pin : changed.groups)
            if (pin.type == "pin" && pin.name() == "Y")
                scale_attribute(pin, "max_capacitance", factor);
        auto wrong = direct_capacitance(inv.bench, changed, inv.written, "Y", inv.pool, inv.usage);
        REQUIRE_FALSE(capacitance_miss(wrong, {}).empty());
    }
}

TEST_CASE("a written cell without leakage or max_capacitance fails") {
    auto& inv = written("verify_bare");
    Group bare = inv.cell_group();
    bare.groups.erase(std::remove_if(bare.groups.begin(), bare.groups.end(),
                                     [](const Group& group) { return group.type == "leakage_power"; }),
                      bare.groups.end());
    REQUIRE_THROWS_WITH(held_leakage(inv.bench, bare, inv.written, inv.pool, inv.usage),
                        ContainsSubstring("0 leakage_power groups"));
    for (auto& pin : bare.groups)
        if (pin.type == "pin" && pin.name() == "Y")
            pin.simple.erase(std::remove_if(pin.simple.begin(), pin.simple.end(),
                                            [](const auto& pair) { return pair.first == "max_capacitance"; }),
                             pin.simple.end());
    REQUIRE_THROWS_WITH(direct_capacitance(inv.bench, bare, inv.written, "Y", inv.pool, inv.usage),
                        ContainsSubstring("no max_capacitance"));
}
