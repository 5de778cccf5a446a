#include "format/techlef.hpp"
#include "kit/kit.hpp"
#include "wire/delay.hpp"
#include "wire/ladder.hpp"
#include "wire/modal.hpp"
#include "wire/order.hpp"
#include "wire/pade.hpp"
#include "wire/reduce.hpp"

#include <cmath>
#include <map>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

using namespace icorra;
using namespace icorra::wire;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

Network single_rc(double resistance, double capacitance) {
    Network network;
    network.name = "single_rc";
    network.amplitude = 1.8;
    network.nodes = {"source", "out"};
    network.capacitance = {0, capacitance};
    network.branches = {{"driver", 0, resistance, 0}};
    network.reported = {1};
    return network;
}

// twelve nodes with branch points, unequal values and two reported leaves
Network branching_tree() {
    Network network;
    network.name = "branching_tree";
    network.amplitude = 1.8;
    network.nodes = {"source"};
    network.capacitance = {0};
    const int parents[] = {0, 1, 2, 3, 2, 5, 6, 1, 8, 9, 9, 4};
    for (int k = 0; k < 12; ++k) {
        network.nodes.push_back("n" + std::to_string(k + 1));
        network.capacitance.push_back((1.0 + 0.37 * ((k * 5) % 7)) * 1e-15);
        network.branches.push_back({"r" + std::to_string(k + 1), parents[k], (50.0 + 31.0 * ((k * 3) % 11)) * (k == 0 ? 20 : 1), 0});
    }
    network.reported = {7, 11, 12};
    return network;
}

const RoutingLayer& kit_layer(const std::string& name) {
    static const auto layers = read_technology_lef(technology_lef(Kit::open().cells(), "typ", "typ"));
    return layers.at(name);
}

Wire met1_wire(double length_um, double driver_ohm, double load_farad) {
    return {"met1_wire", "met1", 0, length_um, driver_ohm, load_farad, 1.8};
}

}

TEST_CASE("a single RC has the moments, the pole and the 50% delay of the hand calculation", "[wire]") {
    double r = 2e3, c = 10e-15, tau = r * c;
    Network network = single_rc(r, c);
    auto moments = branch_moments(network, 4, 48);
    for (int i = 0; i < 4; ++i)
        REQUIRE(moments[0][i] == Approx(1.8 * c * std::pow(-tau, i)).epsilon(1e-12));

    auto voltage = node_moments(network, 1, 3, 48);
    REQUIRE(voltage[0] == 1);
    REQUIRE(voltage[1] == Approx(-tau).epsilon(1e-12));

    Reduction reduction = reduce(network);
    REQUIRE(reduction.order == 1);
    REQUIRE(reduction.converged);
    REQUIRE(reduction.driver.poles[0].real() == Approx(-1 / tau).epsilon(1e-12));
    REQUIRE(reduction.driver.residues[0].real() == Approx(1.8 / r).epsilon(1e-12));
    REQUIRE(reduction.delays[0] == Approx(0.693147 * tau).epsilon(1e-5));
    REQUIRE(reduction.elmore[0] == Approx(std::log(2.0) * tau).epsilon(1e-12));

    Modal modal(network);
    REQUIRE(modal.delay(1) == Approx(std::log(2.0) * tau).epsilon(1e-9));
    REQUIRE(modal.energy(0) == Approx(0.5 * c * 1.8 * 1.8).epsilon(1e-9));
}

TEST_CASE("the first moment of every branch is the amplitude times its downstream capacitance", "[wire]") {
    Network network = branching_tree();
    auto moments = branch_moments(network, 1, 48);
    auto below = network.downstream_capacitance();
    for (std::size_t k = 0; k < network.branches.size(); ++k)
        REQUIRE(moments[k][0] == Approx(1.8 * below[k]).epsilon(1e-12));
    REQUIRE(below[0] == Approx(network.total_capacitance()).epsilon(1e-12));
}

TEST_CASE("the modal solution of a tree balances its energy and bounds each delay by Elmore's", "[wire]") {
    Network network = branching_tree();
    Modal modal(network);
    double total = 0;
    for (std::size_t k = 0; k < network.branches.size(); ++k)
        total += modal.energy(static_cast<int>(k));
    REQUIRE(total == Approx(0.5 * network.total_capacitance() * 1.8 * 1.8).epsilon(1e-9));
    for (int node : network.reported) {
        REQUIRE(modal.delay(node) < modal.elmore(node));
        REQUIRE(modal.elmore(node) == Approx(-node_moments(network, node, 2, 48)[1]).epsilon(1e-9));
    }
}

TEST_CASE("the reduced delays of a twelve-node tree meet the full-order modal solution", "[wire]") {
    Network network = branching_tree();
    Modal modal(network);
    Reduction reduction = reduce(network);
    REQUIRE(reduction.order > 1);
    REQUIRE(reduction.converged);
    for (std::size_t i = 0; i < network.reported.size(); ++i) {
        double exact = modal.delay(network.reported[i]);
        INFO("node " << network.nodes[network.reported[i]] << " at q = " << reduction.order);
        REQUIRE(std::abs(reduction.delays[i] - exact) <= std::max(0.005 * exact, 0.2e-12));
    }

    // at the full order the model is the network
    Fitted full = fit_order(network, 12, pade_digits(12));
    REQUIRE(full.usable());
    auto rates = modal.rates();
    std::vector<double> poles;
    for (auto pole : full.driver.poles)
        poles.push_back(-pole.real());
    std::sort(poles.begin(), poles.end());
    for (int i = 0; i < 12; ++i)
        REQUIRE(poles[i] == Approx(rates(i)).epsilon(1e-9));
    for (std::size_t i = 0; i < network.reported.size(); ++i)
        REQUIRE(full.delays[i] == Approx(modal.delay(network.reported[i])).epsilon(1e-9));
    REQUIRE(fit_order(network, 13, pade_digits(13)).singular());
}

TEST_CASE("each fitted model holds its poles and residues at twice the digits", "[wire]") {
    Network network = branching_tree();
    for (int order = 1; order <= 12; ++order) {
        Model normal = driver_model(network, order, pade_digits(order));
        Model doubled = driver_model(network, order, 2 * pade_digits(order));
        REQUIRE(normal.solved);
        REQUIRE(doubled.solved);
        for (int i = 0; i < order; ++i) {
            INFO("q = " << order << ", pole " << i);
            REQUIRE(std::abs(normal.poles[i] - doubled.poles[i]) <= 1e-12 * std::abs(doubled.poles[i]));
            REQUIRE(std::abs(normal.residues[i] - doubled.residues[i]) <= 1e-12 * std::abs(doubled.residues[i]));
        }
    }
}

TEST_CASE("the driver's model is stable at every order on 5 mm of met1 with a 10 ohm driver in seven segments", "[wire]") {
    Network network = ladder(kit_layer("met1"), met1_wire(5000, 10, 2e-15), 7);
    REQUIRE(network.size() == 37);
    for (int order = 1; order <= 20; ++order) {
        INFO("q = " << order);
        Model model = driver_model(network, order, pade_digits(order));
        REQUIRE(model.solved);
        REQUIRE(model.stable);
    }
}
