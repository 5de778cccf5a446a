#include "spice/deck.hpp"
#include "spice/pool.hpp"
#include "wire/bench.hpp"
#include "wire/delay.hpp"
#include "wire/energy.hpp"
#include "wire/netlist.hpp"
#include "wire/reduce.hpp"

#include <cmath>
#include <complex>
#include <limits>
#include <map>
#include <string>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

using namespace icorra;
using namespace icorra::wire;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string lightly_damped = "tests/fixtures/wire_review/rlc_lightly_damped.sp";

Network series_rlc(double ohm, double henry, double farad) {
    return parse_network("series rlc\nV1 in 0 1.8\nR1 in a " + spice_number(ohm) + "\nL1 a b " + spice_number(henry) +
                             "\nC1 b 0 " + spice_number(farad) + "\n",
                         "series_rlc.sp");
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    for (auto at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
        text.replace(at, from.size(), to);
    return text;
}

Values run_deck(const std::string& name, const std::string& deck, const std::vector<std::string>& names) {
    Pool pool("build/test/" + name, "build/test/" + name + "_cache", 1);
    Outcome outcome = pool.run({{name, deck, names, 1, 1}}).front();
    REQUIRE(outcome.output.missing[0].empty());
    return outcome.output.points[0];
}

}

TEST_CASE("the energy deck's stop time covers ten times 2L/R of a lightly damped branch", "[wire]") {
    // 5 ohm, 2 nH, 1 pF: 2L/R is 800 ps, where the RC and LC terms give 49.7 ps
    REQUIRE(stop_time(read_network(lightly_damped)) == Approx(8e-9).epsilon(1e-12));

    // an RC chain: ten times Σ R·downstream C by hand, 1 kΩ·3 fF + 2 kΩ·2 fF
    Network chain = parse_network("chain\nV1 in 0 1\nR1 in a 1k\nC1 a 0 1f\nR2 a b 2k\nC2 b 0 2f\n", "chain.sp");
    REQUIRE(stop_time(chain) == Approx(10 * (1e3 * 3e-15 + 2e3 * 2e-15)).epsilon(1e-12));
}

TEST_CASE("the lightly damped series RLC integrates half C VDD squared, and the deck cut short fails", "[wire]") {
    Network network = read_network(lightly_damped);
    std::string deck = step_deck(network, "decks/wire_step.sp", 25, "wire energies rlc_lightly_damped", EnergyMeasure::each);
    std::vector<std::string> names = step_names(network, EnergyMeasure::each);
    DeckCircuit circuit = deck_circuit(network);
    Values settled = run_deck("lightly_damped", deck, names);
    double half = 0.5 * 1e-12 * 1.8 * 1.8;
    REQUIRE(std::abs(settled.at("energy0") - half) <= 1e-4 * half);
    REQUIRE_NOTHROW(check_settled(network.name, energy_names(circuit, EnergyMeasure::each), settled));

    // the stop time of the sum of RC and LC terms alone, 497 ps, as the review found the deck
    double stop = stop_time(network);
    std::string short_deck = replaced(replaced(deck, "=" + spice_number(0.9 * stop), "=4.47e-10"),
                                      spice_number(stop), "4.97e-10");
    REQUIRE(short_deck != deck);
    Values cut = run_deck("lightly_damped_short", short_deck, names);
    REQUIRE(cut.at("energy0") < 0.8 * half);
    REQUIRE_THROWS_WITH(check_settled(network.name, energy_names(circuit, EnergyMeasure::each), cut),
                        ContainsSubstring("net rlc_lightly_damped: energy0 still grows by"));
}

TEST_CASE("an energy that grows just past 0.01% over the last tenth fails, and a missing or garbled one", "[wire]") {
    std::vector<std::string> names = {"energy0", "energy1"};
    auto measured = [](double first, double first_early, double second, double second_early) {
        return Values{{"energy0", first}, {"early_energy0", first_early}, {"energy1", second}, {"early_energy1", second_early}};
    };
    REQUIRE_NOTHROW(check_settled("net", names, measured(1.0, 1 - 0.99e-4, 2.0, 2.0)));
    REQUIRE_NOTHROW(check_settled("net", names, measured(0.0, 0.0, 2.0, 2 * (1 - 0.99e-4))));

    // either energy past the limit, in both orders
    REQUIRE_THROWS_WITH(check_settled("net", names, measured(1.0, 1 - 1.01e-4, 2.0, 2.0)), ContainsSubstring("net net: energy0"));
    REQUIRE_THROWS_WITH(check_settled("net", names, measured(1.0, 1.0, 2.0, 2 * (1 - 1.01e-4))),
                        ContainsSubstring("net net: energy1"));

    // missing or garbled
    Values missing = measured(1.0, 1.0, 2.0, 2.0);
    missing.erase("early_energy1");
    REQUIRE_THROWS_WITH(check_settled("net", names, missing), ContainsSubstring("gives no early_energy1"));
    missing.erase("energy0");
    REQUIRE_THROWS_WITH(check_settled("net", names, missing), ContainsSubstring("gives no energy0"));
    REQUIRE_THROWS(check_settled("net", names, measured(std::nan(""), 1.0, 2.0, 2.0)));
    REQUIRE_THROWS(check_settled("net", names, measured(1.0, -1.0, 2.0, 2.0)));
    REQUIRE_THROWS(check_settled("net", names, measured(std::numeric_limits<double>::infinity(), 1.0, 2.0, 2.0)));
}

TEST_CASE("a series RLC's driver current converges on its complex pair and peak", "[wire]") {
    // 10 ohm, 1 nH, 1 pF: p = −R/2L ± j√(1/LC − R²/4L²), i = V/(ωL)·e^(−αt)·sin ωt
    double ohm = 10, henry = 1e-9, farad = 1e-12, vdd = 1.8;
    Network network = series_rlc(ohm, henry, farad);
    Reduction reduction = reduce(network);
    REQUIRE(reduction.current_converged);
    REQUIRE(reduction.current_order == 2);
    double alpha = ohm / (2 * henry);
    double omega = std::sqrt(1 / (henry * farad) - alpha * alpha);
    const Model& current = reduction.current;
    REQUIRE(current.poles.size() == 2);
    for (auto pole : current.poles) {
        REQUIRE(pole.real() == Approx(-alpha).epsilon(1e-9));
        REQUIRE(std::abs(pole.imag()) == Approx(omega).epsilon(1e-9));
    }

    // the model's peak on a fine grid against the closed form's
    double peak_time = std::atan(omega / alpha) / omega;
    double peak = vdd / (omega * henry) * std::exp(-alpha * peak_time) * std::sin(omega * peak_time);
    double best = 0, best_time = 0;
    for (int step = 0; step <= 20000; ++step) {
        double time = step * 5e-15;
        std::complex<double> sum = 0;
        for (std::size_t i = 0; i < current.poles.size(); ++i)
            sum += current.residues[i] * std::exp(current.poles[i] * time);
        if (sum.real() > best) {
            best = sum.real();
            best_time = time;
        }
    }
    REQUIRE(peak == Approx(45.40e-3).epsilon(1e-3));
    REQUIRE(best == Approx(peak).epsilon(1e-6));
    REQUIRE(best_time == Approx(peak_time).margin(5e-15));

    // the current starts at zero, where a q = 1 model of the energies' poles starts at V/R
    std::complex<double> start = 0;
    for (auto residue : current.residues)
        start += residue;
    REQUIRE(std::abs(start) < 1e-9);
}

TEST_CASE("the charge times of a single RC's current are those of its exponential", "[wire]") {
    Network network = parse_network("rc\nV1 in 0 1.8\nR1 in a 1k\nC1 a 0 1p\n", "rc.sp");
    Reduction reduction = reduce(network);
    REQUIRE(reduction.current_converged);
    auto times = charge_times(reduction.current);
    double tau = 1e3 * 1e-12;
    REQUIRE(times[0] == Approx(tau * std::log(1 / 0.9)).epsilon(1e-6));
    REQUIRE(times[1] == Approx(tau * std::log(2.0)).epsilon(1e-6));
    REQUIRE(times[2] == Approx(tau * std::log(10.0)).epsilon(1e-6));
    Model unsolved;
    REQUIRE(std::isinf(charge_times(unsolved)[1]));
}

TEST_CASE("the report prints the driver current's poles only where the current converged", "[wire]") {
    Network network = series_rlc(10, 1e-9, 1e-12);
    Reduction reduction = reduce(network);
    std::string report = wire_report(network, reduction, nullptr, "net series_rlc");
    REQUIRE_THAT(report, ContainsSubstring("driver current: q 2 of at most 2\ndriver current poles (1/s) and residues (A)\n"
                                           "  -5.000000e+09+3.122499e+10j"));
    reduction.current_converged = false;
    reduction.current_order = 1;
    report = wire_report(network, reduction, nullptr, "net series_rlc");
    REQUIRE_THAT(report, ContainsSubstring("driver current: not converged by q = 2, last usable q 1, so no poles are printed"));
    REQUIRE(report.find("residues") == std::string::npos);
}

TEST_CASE("a folded branch keeps each resistor's share of its energy, the driver's first", "[wire]") {
    Network network = parse_network("folded\nV1 in 0 1\nRdriver in pin 100\nR1 pin a 1k\nC1 a 0 10f\nR2 a b 1k\nC2 b 0 10f\n",
                                    "folded.sp");
    REQUIRE(network.branches.size() == 2);
    auto resistors = network.resistors();
    REQUIRE(resistors.size() == 3);
    REQUIRE(resistors[0].name == "Rdriver");
    REQUIRE(resistors[0].share == Approx(1.0 / 11));
    REQUIRE(resistors[1].name == "R1");
    REQUIRE(resistors[1].share == Approx(10.0 / 11));
    REQUIRE(resistors[2].branch == 1);

    Split split = split_energy(network, {1.1e-12, 0.5e-12});
    REQUIRE(split.driver == Approx(0.1e-12));
    REQUIRE(split.wire == Approx(1.5e-12));
    REQUIRE(resistor_energies(network, {1.1e-12, 0.5e-12})[1] == Approx(1e-12));

    // a series list that does not add up to its branch
    network.branches[0].series[1].value = 999;
    REQUIRE_THROWS_WITH(network.validate(), ContainsSubstring("do not add up to its resistance and inductance"));
}

TEST_CASE("a deck built from a file's elements keeps every resistor, the driver's first", "[wire]") {
    Parts parts = read_parts("file\nV1 in 0 1\nC1 a 0 10f\nR1 pin a 1k\nRdriver in pin 100\nC2 a 0 5f\n", "file.sp");
    DeckCircuit circuit = deck_circuit(parts);
    REQUIRE(circuit.resistors.size() == 2);
    REQUIRE(circuit.resistors[0].name == "Rdriver");
    REQUIRE(circuit.resistors[1].name == "R1");
    REQUIRE_THAT(circuit.elements, ContainsSubstring("c1 a 0 1e-14\n") && ContainsSubstring("c2 a 0 5e-15\n"));

    Parts inductive = read_parts("file\nV1 in 0 1\nL1 in a 1n\nR1 a b 10\nC1 b 0 1p\n", "inductive.sp");
    REQUIRE_THROWS_WITH(deck_circuit(inductive), ContainsSubstring("the step at node in drives no resistor"));
}
