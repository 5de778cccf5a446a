#include "spice/deck.hpp"
#include "wire/bench.hpp"
#include "wire/fig3.hpp"
#include "wire/netlist.hpp"
#include "wire/pade.hpp"
#include "wire/reduce.hpp"

#include <cmath>
#include <complex>
#include <filesystem>
#include <limits>
#include <regex>
#include <string>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

using namespace icorra;
using namespace icorra::wire;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const char* elements_file = "tests/cases/fig3_elements.toml";

std::string rc_text() { return read_text("tests/cases/fig3_rc.sp"); }
std::string rlc_text() { return read_text("tests/cases/fig3_rlc.sp"); }

// the netlist's elements checked against the figure's list
void check(const std::string& text, bool inductance) {
    check_elements(read_parts(text, "edited.sp"), read_element_list(elements_file), inductance, "edited.sp");
}

std::string replaced(const std::string& text, const std::string& pattern, const std::string& by) {
    std::string result = std::regex_replace(text, std::regex(pattern), by);
    REQUIRE(result != text);
    return result;
}

std::filesystem::path write_case(const std::string& name, const std::string& text) {
    std::filesystem::path folder = std::filesystem::temp_directory_path() / "icorra-fig3-cases";
    std::filesystem::create_directories(folder);
    write_text(folder / name, text);
    return folder / name;
}

double balance_at(const Network& network, int order) {
    OrderMoments moments(network, order, pade_digits(order));
    double half = 0.5 * network.total_capacitance() * network.amplitude * network.amplitude;
    return balance_error_pct(moments.energies(), half);
}

}

TEST_CASE("both netlists of Fig. 3 hold exactly the figure's elements", "[fig3]") {
    ElementList list = read_element_list(elements_file);
    REQUIRE(list.step == 3.3);
    REQUIRE(list.values.size() == 29);
    REQUIRE_NOTHROW(check(rc_text(), false));
    REQUIRE_NOTHROW(check(rlc_text(), true));
}

TEST_CASE("a netlist missing, repeating, adding or changing an element of Fig. 3 is refused by name", "[fig3]") {
    REQUIRE_THROWS_WITH(check(replaced(rc_text(), "c5 n5 0 0.007p\n", ""), false),
                        ContainsSubstring("element c5 of the list is missing"));
    REQUIRE_THROWS_WITH(check(replaced(rlc_text(), "l7 m7 n7 9.75n\n", "r7b m7 n7 1e-6\n"), true),
                        ContainsSubstring("r7b is not an element of the list"));
    REQUIRE_THROWS_WITH(check(replaced(rc_text(), "r3 n2 n3 34\n", "r3 n2 n3 34\nr3 n2 n3 34\n"), false),
                        ContainsSubstring("element r3 repeats the name"));
    REQUIRE_THROWS_WITH(check(replaced(rc_text(), "r3 n2 n3 34\n", "r3 n2 n3 34\nR3 n3 n4 34\n"), false),
                        ContainsSubstring("repeats the name"));
    REQUIRE_THROWS_WITH(check(replaced(rc_text(), "r7 n6 n7 120\n", "r7 n6 n7 12\n"), false),
                        ContainsSubstring("r7 is 12 where the element list gives 120"));
    REQUIRE_THROWS_WITH(check(replaced(rc_text(), "vstep in 0 3.3", "vstep in 0 1.8"), false),
                        ContainsSubstring("the step of vstep is 1.8 V where the element list gives 3.3 V"));

    // parts built elsewhere than the netlist reader, which refuses a repeated name itself
    Parts parts = read_parts(rc_text(), "built.sp");
    parts.parts.push_back(parts.parts.front());
    REQUIRE_THROWS_WITH(check_elements(parts, read_element_list(elements_file), false, "built.sp"),
                        ContainsSubstring("built.sp: r1 appears twice"));

    // the RC tree carries no inductor, and the RLC tree every one
    REQUIRE_THROWS_WITH(check(rlc_text(), false), ContainsSubstring("inductor l2 in a network without inductance"));
    REQUIRE_THROWS_WITH(check(rc_text(), true), ContainsSubstring("element l10 of the list is missing"));
}

TEST_CASE("an element list that is missing, garbled or repeats a name is refused", "[fig3]") {
    namespace fs = std::filesystem;
    fs::path folder = fs::temp_directory_path() / "icorra-fig3-lists";
    fs::create_directories(folder);
    auto list = [&](const std::string& name, const std::string& text) {
        write_text(folder / name, text);
        return folder / name;
    };
    REQUIRE_THROWS_WITH(read_element_list(folder / "absent.toml"), ContainsSubstring("does not exist"));
    REQUIRE_THROWS(read_element_list(list("garbled.toml", "step = 3.3\n[elements\nR1 = 10\n")));
    REQUIRE_THROWS_WITH(read_element_list(list("twice.toml", "step = 3.3\n[elements]\nR1 = 10.0\nr1 = 10.0\n")),
                        ContainsSubstring("1 is listed twice"));
    REQUIRE_THROWS_WITH(read_element_list(list("no_step.toml", "[elements]\nR1 = 10.0\n")),
                        ContainsSubstring("needs a positive step"));
    REQUIRE_THROWS_WITH(read_element_list(list("source.toml", "step = 3.3\n[elements]\nV1 = 3.3\n")),
                        ContainsSubstring("V1 is no resistor, inductor or capacitor"));
    REQUIRE_THROWS_WITH(read_element_list(list("zero.toml", "step = 3.3\n[elements]\nC1 = 0.0\n")),
                        ContainsSubstring("C1 needs a positive value"));
    fs::remove_all(folder);
}

TEST_CASE("both trees of Fig. 3 balance within 0.1% at q = 1 and at the reported q", "[fig3]") {
    for (const char* file : {"tests/cases/fig3_rc.sp", "tests/cases/fig3_rlc.sp"}) {
        INFO(file);
        Network network = read_network(file);
        double half = 0.5 * network.total_capacitance() * 3.3 * 3.3;
        REQUIRE(half == Approx(18.1482e-12).epsilon(1e-5));
        REQUIRE(balance_at(network, 1) < 0.1);

        Reduction reduction = reduce(network);
        REQUIRE(reduction.energies_converged);
        REQUIRE(reduction.order <= network.reactive_elements());
        CHECK(balance_error_pct(reduction.energies, half) < 0.1);
    }
    REQUIRE(read_network("tests/cases/fig3_rlc.sp").reactive_elements() == 19);
}

TEST_CASE("the RLC tree of Fig. 3 skips its unstable orders and settles at q = 13", "[fig3]") {
    Network network = read_network("tests/cases/fig3_rlc.sp");
    for (int order : {7, 8}) {
        INFO("q = " << order);
        OrderMoments moments(network, order, pade_digits(order));
        Model driver = moments.driver();
        REQUIRE(driver.solved);
        REQUIRE_FALSE(driver.stable);
    }
    Reduction reduction = reduce(network);
    REQUIRE(reduction.limit == 19);
    REQUIRE(reduction.order == 13);
    REQUIRE(reduction.energies_converged);
    REQUIRE(reduction.driver.stable);
}

TEST_CASE("every driver's model and energies of the RLC tree of Fig. 3 hold at twice the digits", "[fig3]") {
    Network network = read_network("tests/cases/fig3_rlc.sp");
    for (int order = 1; order <= network.reactive_elements(); ++order) {
        INFO("q = " << order);
        OrderMoments normal(network, order, pade_digits(order));
        OrderMoments doubled(network, order, 2 * pade_digits(order));
        Model first = normal.driver(), second = doubled.driver();
        REQUIRE(first.solved == second.solved);
        if (!first.solved)
            continue;
        REQUIRE(first.stable == second.stable);

        // each pole against the nearest of the other set, since a conjugate pair may come in either order
        for (std::size_t i = 0; i < first.poles.size(); ++i) {
            std::size_t nearest = 0;
            for (std::size_t j = 1; j < second.poles.size(); ++j)
                if (std::abs(first.poles[i] - second.poles[j]) < std::abs(first.poles[i] - second.poles[nearest]))
                    nearest = j;
            INFO("pole " << first.poles[i]);
            REQUIRE(std::abs(first.poles[i] - second.poles[nearest]) <= 1e-12 * std::abs(second.poles[nearest]));
            REQUIRE(std::abs(first.residues[i] - second.residues[nearest]) <= 1e-10 * std::abs(second.residues[nearest]));
        }
        auto energies = normal.energies(), again = doubled.energies();
        REQUIRE(energies.size() == again.size());
        for (std::size_t k = 0; k < energies.size(); ++k)
            REQUIRE(energies[k] == Approx(again[k]).epsilon(1e-10));
    }
}

TEST_CASE("a balance is infinite when an energy is infinite or there are none", "[fig3]") {
    double inf = std::numeric_limits<double>::infinity();
    REQUIRE(balance_error_pct({1.0, 2.0}, 3.0) == Approx(0).margin(1e-12));
    REQUIRE(balance_error_pct({1.0, 2.0}, 2.5) == Approx(20));
    REQUIRE(balance_error_pct({2.0, 1.0}, 3.5) == Approx(100.0 / 7));
    REQUIRE(std::isinf(balance_error_pct({1.0, inf}, 3.0)));
    REQUIRE(std::isinf(balance_error_pct({}, 3.0)));
}

TEST_CASE("a series RLC's complex pole pair has the poles, residues and energy of the hand calculation", "[fig3]") {
    // 10 ohm, 1 nH and 1 pF ring with a damping ratio of 0.158
    double r = 10, l = 1e-9, c = 1e-12, vdd = 1.8;
    Network network = read_network(write_case("series_rlc.sp", "series RLC\nvstep in 0 1.8\nr1 in mid 10\nl1 mid out 1n\nc1 out 0 1p\n.end\n"));
    REQUIRE(network.branches.size() == 1);

    // I(s) = (V/L) / ((s − p)(s − p*)) with p = −R/2L + jω
    double sigma = -r / (2 * l);
    double omega = std::sqrt(1 / (l * c) - sigma * sigma);
    OrderMoments moments(network, 2, pade_digits(2));
    Model driver = moments.driver();
    REQUIRE(driver.stable);
    REQUIRE(driver.poles.size() == 2);
    for (const auto& pole : driver.poles) {
        REQUIRE(pole.real() == Approx(sigma).epsilon(1e-9));
        REQUIRE(std::abs(pole.imag()) == Approx(omega).epsilon(1e-9));
    }
    for (std::size_t i = 0; i < 2; ++i) {
        std::complex<double> hand = (vdd / l) / (2.0 * std::complex<double>(0, driver.poles[i].imag()));
        REQUIRE(std::abs(driver.residues[i] - hand) < 1e-9 * std::abs(hand));
    }

    // R ∫ i² dt = R (V/L)² / (2 (R/L) (1/LC)) = ½ C V², by Theorem 2 on the pair
    auto energies = moments.energies();
    REQUIRE(energies.size() == 1);
    REQUIRE(energies[0] == Approx(0.5 * c * vdd * vdd).epsilon(1e-9));
}

TEST_CASE("the RLC tree of Fig. 3 stores the RC tree's total energy to 0.01% in ngspice", "[fig3][ngspice]") {
    Fig3Options options;
    options.build = std::filesystem::temp_directory_path() / "icorra-fig3-bench";
    options.jobs = 2;
    std::string log;
    auto networks = run_fig3_bench(options, log);
    REQUIRE(networks.size() == 2);
    REQUIRE(networks[0].kind == "rc");
    REQUIRE(networks[1].kind == "rlc");
    double rc = 0, rlc = 0;
    for (double energy : networks[0].spice)
        rc += energy;
    for (double energy : networks[1].spice)
        rlc += energy;
    REQUIRE(std::abs(rlc - rc) / rc < 1e-4);
    REQUIRE(networks[0].spice_error_pct < 0.1);
    REQUIRE(networks[1].spice_error_pct < 0.1);

    // Table 4 of the paper gives R1 2.53 pJ with RC and 2.09 pJ with RLC; a swapped network would show
    REQUIRE(networks[0].spice[0] * 1e12 == Approx(2.53).margin(0.01));
    REQUIRE(networks[1].spice[0] * 1e12 == Approx(2.09).margin(0.01));

    // The balance would hold for an RLC tree modelled without its inductors, so each resistor is
    // held to ngspice as the wire bench holds them, over the larger of its energy and 0.4 pJ.
    for (const Fig3Network& network : networks)
        for (std::size_t k = 0; k < network.spice.size(); ++k) {
            INFO(network.kind << " " << network.network.branches[k].name);
            CHECK(energy_error_pct(network.model[k], network.spice[k]) < 1);
        }

    // the table's rows of orders and model states
    std::string table = fig3_table(networks, options.orders);
    REQUIRE_THAT(table, ContainsSubstring("network resistor ngspice_pj q2_pj q6_pj q9_pj reported_pj\n"));
    REQUIRE_THAT(table, ContainsSubstring("\nrc order - 2 6 9 5\nrc model - stable stable stable converged\n"));
    REQUIRE_THAT(table, ContainsSubstring("\nrlc order - 2 6 9 13\nrlc model - stable stable stable converged\n"));
    REQUIRE_THAT(table, ContainsSubstring("\nrlc r1 2.0838 1.6565 1.5505 2.0838 2.0837\n"));
    std::filesystem::remove_all(options.build);
}

TEST_CASE("a fixed order outside one to the network's reactive elements is refused", "[fig3]") {
    for (int order : {0, 11}) {
        INFO("order " << order);
        Fig3Options options;
        options.orders.assign(1, order);
        options.build = std::filesystem::temp_directory_path() / "icorra-fig3-orders";
        std::string log;
        REQUIRE_THROWS_WITH(run_fig3_bench(options, log), ContainsSubstring("lies outside 1 to 10"));
    }
}
