#include "spice/pool.hpp"
#include "wire/bench.hpp"
#include "wire/energy.hpp"
#include "wire/ladder.hpp"
#include "wire/modal.hpp"
#include "wire/order.hpp"
#include "wire/pade.hpp"
#include "wire/reduce.hpp"
#include "wire_networks.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

using namespace icorra;
using namespace icorra::wire;
using Catch::Approx;

namespace {

// ten nodes with two branch points, unequal values of 0.2 to 0.62 pF, and a 2 kohm driver
Network ten_node_tree() {
    return numbered_tree(
        "ten_node_tree", {0, 1, 2, 3, 2, 5, 6, 1, 8, 9}, [](int k) { return (200.0 + 70.0 * ((k * 5) % 7)) * 1e-15; },
        [](int k) { return k == 0 ? 2000.0 : 100.0 + 37.0 * ((k * 3) % 11); }, {4, 7, 10});
}

// a driver and a stem into three equal arms of two sections, so that the network's modes repeat
Network symmetric_tree() {
    Network network;
    network.name = "symmetric_tree";
    network.amplitude = 1.8;
    network.nodes = {"source", "stem"};
    network.capacitance = {0, 50e-15};
    network.branches = {{"driver", 0, 500, 0}};
    for (int arm = 0; arm < 3; ++arm) {
        int parent = 1;
        for (int section = 0; section < 2; ++section) {
            network.nodes.push_back("arm" + std::to_string(arm) + "_" + std::to_string(section));
            network.capacitance.push_back(section == 0 ? 30e-15 : 80e-15);
            network.branches.push_back({"r" + std::to_string(arm) + std::to_string(section), parent, section == 0 ? 300.0 : 700.0, 0});
            parent = network.size() - 1;
        }
    }
    network.reported = {3, 5, 7};
    return network;
}

Network met1_5mm_10_ohm() {
    Wire wire{"met1_5mm_10", "met1", 0, 5000, 10, 2e-15, 1.8, "", "", ""};
    return ladder(kit_layer("met1"), wire, 7);
}

// the bench's measure, 100·|model − exact| / max(exact, floor)
double error_pct(double model, double exact, double floor) {
    return 100 * std::abs(model - exact) / std::max(exact, floor);
}

}

TEST_CASE("a single RC puts one half of C VDD squared in its resistor whatever its value", "[energy]") {
    double c = 10e-15;
    for (double r : {1.0, 1e3, 1e6}) {
        INFO("R = " << r << " ohm");
        Network network = single_rc(r, c);
        Reduction reduction = reduce(network);
        REQUIRE(reduction.order == 1);
        REQUIRE(reduction.energies_converged);
        REQUIRE(reduction.energies.size() == 1);
        REQUIRE(reduction.energies[0] == Approx(0.5 * c * 1.8 * 1.8).epsilon(1e-12));
        Split split = split_energy(network, reduction.energies);
        REQUIRE(split.driver == reduction.energies[0]);
        REQUIRE(split.wire == 0);
        REQUIRE(split.balance_error_pct() == Approx(0).margin(1e-9));
    }
}

TEST_CASE("the square integral of simple, repeated, nearly repeated and complex poles", "[energy]") {
    // e^−t − e^−2t
    REQUIRE(square_integral({1}, {2, 3, 1}, 48) == Approx(1.0 / 12).epsilon(1e-15));

    // t e^−t and t² e^−t / 2, by Theorem 1
    REQUIRE(square_integral({1}, {1, 2, 1}, 48) == Approx(0.25).epsilon(1e-15));
    REQUIRE(square_integral({1}, {1, 3, 3, 1}, 48) == Approx(0.1875).epsilon(1e-15));

    // poles 0.5e-9 apart are one repeated pole, 2e-9 apart two simple ones, and both sums agree
    for (double apart : {0.5e-9, 2e-9}) {
        INFO("poles " << apart << " apart");
        double second = 1 + apart;
        REQUIRE(square_integral({1}, {second, 1 + second, 1}, 48) == Approx(0.25).epsilon(1e-8));
    }

    // e^−t sin(2t) / 2
    REQUIRE(square_integral({1}, {5, 2, 1}, 48) == Approx(0.05).epsilon(1e-15));

    REQUIRE_THROWS(square_integral({1, 1}, {1, 1}, 48));
    REQUIRE_THROWS(square_integral({1}, {1, 2}, 48));
}

TEST_CASE("every resistor of a ten-node tree meets the modal solution at q = 1 and at the reported q", "[energy]") {
    Network network = ten_node_tree();
    Modal modal(network);
    Reduction reduction = reduce(network);
    REQUIRE(reduction.energies_converged);
    REQUIRE(reduction.order > 1);
    OrderMoments first(network, 1, pade_digits(1));
    auto elmore = first.energies();
    for (std::size_t k = 0; k < network.branches.size(); ++k) {
        double exact = modal.energy(static_cast<int>(k));
        INFO("branch " << network.branches[k].name << ": modal " << exact << " J, q = 1 " << elmore[k]
                       << " J, q = " << reduction.order << " " << reduction.energies[k] << " J");
        REQUIRE(error_pct(elmore[k], exact, 0.4e-12) < 5);
        REQUIRE(error_pct(reduction.energies[k], exact, 0.4e-12) < 1);
    }
    REQUIRE(split_energy(network, reduction.energies).balance_error_pct() == Approx(0).margin(1e-6));
    REQUIRE(split_energy(network, elmore).balance_error_pct() == Approx(0).margin(1e-6));
}

TEST_CASE("every resistor of 5 mm of met1 behind 10 ohm in seven segments meets the modal solution", "[energy]") {
    Network network = met1_5mm_10_ohm();
    Modal modal(network);
    Reduction reduction = reduce(network);
    REQUIRE(reduction.energies_converged);
    auto elmore = OrderMoments(network, 1, pade_digits(1)).energies();
    double worst_first = 0, worst_reported = 0;
    for (std::size_t k = 0; k < network.branches.size(); ++k) {
        double exact = modal.energy(static_cast<int>(k));
        worst_first = std::max(worst_first, error_pct(elmore[k], exact, 0.4e-12));
        worst_reported = std::max(worst_reported, error_pct(reduction.energies[k], exact, 0.4e-12));
    }
    INFO("q = " << reduction.order << ": worst " << worst_first << "% at q = 1, " << worst_reported << "% at q = "
                << reduction.order);
    REQUIRE(worst_first < 5);
    REQUIRE(worst_reported < 1);
    // the driver's energy lies in the fastest modes and converges last, so it is the worst here
    Split split = split_energy(network, reduction.energies);
    double exact_wire = 0;
    for (std::size_t k = 1; k < network.branches.size(); ++k)
        exact_wire += modal.energy(static_cast<int>(k));
    REQUIRE(error_pct(split.driver, modal.energy(0), 0.4e-12) < 1);
    REQUIRE(error_pct(split.wire, exact_wire, 0.4e-12) < 1);
    REQUIRE(split.balance_error_pct() == Approx(0).margin(1e-6));
}

TEST_CASE("a symmetric tree whose modes repeat meets the modal solution", "[energy]") {
    Network network = symmetric_tree();
    Modal modal(network);
    auto rates = modal.rates();
    int repeated = 0;
    for (int i = 1; i < modal.modes(); ++i)
        repeated += std::abs(rates(i) - rates(i - 1)) <= 1e-9 * rates(i);
    REQUIRE(repeated >= 2);

    // the arms' odd modes never reach the driver, so three poles are the whole network
    REQUIRE(OrderMoments(network, 4, pade_digits(4)).driver().singular);
    auto full = OrderMoments(network, 3, pade_digits(3)).energies();
    Reduction reduction = reduce(network);
    REQUIRE(reduction.energies_converged);
    REQUIRE(reduction.order <= 3);
    for (std::size_t k = 0; k < network.branches.size(); ++k) {
        double exact = modal.energy(static_cast<int>(k));
        INFO("branch " << network.branches[k].name << ": modal " << exact << " J, q = 3 " << full[k] << " J, q = "
                       << reduction.order << " " << reduction.energies[k] << " J");
        REQUIRE(full[k] == Approx(exact).epsilon(1e-9));
        REQUIRE(error_pct(reduction.energies[k], exact, 0.4e-12) < 1);
    }
}

TEST_CASE("the energy rule just past each of its limits", "[energy]") {
    double pj = 1e-12;
    auto figures = [pj](std::vector<double> energies, double balance = 4e-12) {
        OrderFigures result{true, false, {}};
        result.energies = energies;
        for (double energy : energies)
            result.total += energy;
        result.balance = balance;
        return result;
    };
    SECTION("0.5% of an energy") {
        REQUIRE(energies_agree(figures({1.00497 * pj, 2.99503 * pj}), figures({1 * pj, 3 * pj})));
        REQUIRE_FALSE(energies_agree(figures({1.00503 * pj, 2.99497 * pj}), figures({1 * pj, 3 * pj})));
        REQUIRE_FALSE(energies_agree(figures({1 * pj, 3 * pj}), figures({1.00503 * pj, 2.99497 * pj})));
    }
    SECTION("0.002 pJ below 0.4 pJ") {
        REQUIRE(energies_agree(figures({0.1019 * pj, 3.9981 * pj}), figures({0.1 * pj, 4 * pj})));
        REQUIRE_FALSE(energies_agree(figures({0.1021 * pj, 3.9979 * pj}), figures({0.1 * pj, 4 * pj})));
        REQUIRE_FALSE(energies_agree(figures({0.1 * pj, 4 * pj}), figures({0.1021 * pj, 3.9979 * pj})));
    }
    SECTION("0.01% of one half of the summed capacitance times the step squared, above and below") {
        REQUIRE(energies_balance(figures({1.0003 * pj, 3.00009 * pj})));
        REQUIRE(energies_balance(figures({0.9997 * pj, 2.99991 * pj})));
        REQUIRE_FALSE(energies_balance(figures({1.0003 * pj, 3.00011 * pj})));
        REQUIRE_FALSE(energies_balance(figures({0.9997 * pj, 2.99989 * pj})));
    }
    SECTION("a balance that is missing or not finite fails, and figures without energies need none") {
        REQUIRE_FALSE(energies_balance(figures({1 * pj, 3 * pj}, 0)));
        REQUIRE_FALSE(energies_balance(figures({1 * pj, 3 * pj}, INFINITY)));
        REQUIRE(energies_balance(OrderFigures{true, false, {100e-12}}));
    }
    SECTION("an infinite energy agrees with nothing and balances nothing") {
        double inf = std::numeric_limits<double>::infinity();
        REQUIRE_FALSE(energies_agree(figures({inf, 3 * pj}), figures({1 * pj, 3 * pj})));
        REQUIRE_FALSE(energies_agree(figures({1 * pj, 3 * pj}), figures({1 * pj, inf})));
        REQUIRE_FALSE(energies_balance(figures({inf, 3 * pj})));
    }
    SECTION("the search takes the least order that agrees with the next two usable ones and balances") {
        std::map<int, OrderFigures> offered = {{1, figures({1.2 * pj, 2.8 * pj})},
                                               {2, {false, false, {}}},
                                               {3, figures({1.01 * pj, 2.99 * pj})},
                                               {4, figures({1.0101 * pj, 2.9899 * pj})},
                                               {5, figures({1.0102 * pj, 2.9898 * pj})}};
        OrderChoice choice = choose_order(20, [&](int order) { return offered.at(order); });
        REQUIRE(choice.order == 3);
        REQUIRE(choice.converged);
    }
    SECTION("orders that agree on a total off the balance are passed over") {
        auto offered = [&](int order) {
            return order < 4 ? figures({1.002 * pj, 3.002 * pj}) : figures({1.0001 * pj, 3 * pj});
        };
        OrderChoice choice = choose_order(20, offered);
        REQUIRE(choice.order == 4);
        REQUIRE(choice.converged);
        OrderChoice never = choose_order(20, [&](int) { return figures({1.002 * pj, 3.002 * pj}); });
        REQUIRE(never.order == 20);
        REQUIRE_FALSE(never.converged);
    }
}

TEST_CASE("the split gives the first branch to the driver and every other to the wire", "[energy]") {
    Network network = ten_node_tree();
    std::vector<double> energies;
    for (std::size_t k = 0; k < network.branches.size(); ++k)
        energies.push_back((k + 1) * 1e-15);
    Split split = split_energy(network, energies);
    REQUIRE(split.driver == 1e-15);
    REQUIRE(split.wire == Approx(54e-15).epsilon(1e-12));
    REQUIRE(split.total == Approx(55e-15).epsilon(1e-12));
    REQUIRE(split.balance == Approx(0.5 * network.total_capacitance() * 1.8 * 1.8).epsilon(1e-12));
    REQUIRE(split.lumped_driver == split.balance);
    REQUIRE(split.wire_fraction() == Approx(54.0 / 55).epsilon(1e-12));
    energies.pop_back();
    REQUIRE_THROWS(split_energy(network, energies));
}

TEST_CASE("the bench judges converged energies, infinity where orders never agree, and q = 1 without a stable driver",
          "[energy]") {
    Reduction reduction;
    reduction.energies = {1e-13, 2e-13};
    reduction.order = 4;
    reduction.driver_stable = true;
    reduction.energies_converged = true;
    REQUIRE(bench_energies(reduction, 2) == reduction.energies);
    reduction.energies_converged = false;
    for (double energy : bench_energies(reduction, 2))
        REQUIRE(std::isinf(energy));
    reduction.order = 0;
    for (double energy : bench_energies(reduction, 2))
        REQUIRE(std::isinf(energy));
    reduction.driver_stable = false;
    REQUIRE(bench_energies(reduction, 2) == reduction.energies);

    // a q = 1 model without energies
    reduction.energies.clear();
    auto missing = bench_energies(reduction, 2);
    REQUIRE(missing.size() == 2);
    for (double energy : missing)
        REQUIRE(std::isinf(energy));

    double inf = std::numeric_limits<double>::infinity();
    OrderFigures finite{true, false, {}};
    finite.energies = {1e-13, 2e-13};
    finite.total = 3e-13;
    OrderFigures infinite = finite;
    infinite.energies[1] = inf;
    infinite.total = inf;
    REQUIRE_FALSE(energies_agree(infinite, finite));
    REQUIRE_FALSE(energies_agree(finite, infinite));

    REQUIRE(energy_error_pct(0.41e-12, 0.4e-12) == Approx(2.5));
    REQUIRE(energy_error_pct(0.11e-12, 0.1e-12) == Approx(2.5));
    REQUIRE(energy_error_pct(0.9e-12, 1e-12) == Approx(10));
    REQUIRE(std::isinf(energy_error_pct(inf, 1e-12)));
}

TEST_CASE("ngspice's integral of i squared R on the ten-node tree meets the modal solution", "[energy]") {
    Network network = ten_node_tree();
    Modal modal(network);
    Pool pool("build/test/wire_energy", "build/test/wire_energy_cache", 1);
    Job job{"ten_node_tree", step_deck(network, "decks/wire_step.sp", 25, "wire energies ten_node_tree", EnergyMeasure::each),
            step_names(network, EnergyMeasure::each), 1, 1};
    Job wire_job{"ten_node_tree_wire",
                 step_deck(network, "decks/wire_step.sp", 25, "wire energy ten_node_tree", EnergyMeasure::wire),
                 step_names(network, EnergyMeasure::wire), 1, 1};
    auto outcomes = pool.run({job, wire_job});
    REQUIRE(outcomes[0].output.complete());
    double wire = 0;
    for (std::size_t k = 0; k < network.branches.size(); ++k) {
        double exact = modal.energy(static_cast<int>(k));
        double spice = outcomes[0].output.points[0].at("energy" + std::to_string(k));
        INFO("branch " << network.branches[k].name << ": modal " << exact << " J, ngspice " << spice << " J");
        REQUIRE(spice == Approx(exact).epsilon(1e-3));
        if (k > 0)
            wire += exact;
    }
    REQUIRE(outcomes[1].output.points[0].at("wire_energy") == Approx(wire).epsilon(1e-3));
    REQUIRE(outcomes[1].output.points[0].at("driver_energy") == Approx(modal.energy(0)).epsilon(1e-3));
}
