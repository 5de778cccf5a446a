#include "wire/fig3.hpp"
#include "wire/modal.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <mutex>
#include <string>
#include <thread>
#include <vector>

using namespace icorra::wire;

namespace {

// Table 4 of the paper, the SPICE energy of each resistor of the RC tree in pJ
constexpr double table4[10] = {2.53, 9.01, 0.90, 2.48, 1.80, 0.25, 0.44, 0.01, 0.51, 0.24};

struct Match {
    double worst = 0;
    std::vector<int> parents;
    std::vector<double> energies;
};

// R1 runs from the source to n1 and each Rk ends at nk, which holds Ck; parents[k] is the node at
// the near end of R(k+1), with n1 as 0
std::vector<double> tree_energies(const std::vector<int>& parents, const double* resistance, const double* capacitance,
                                  double step) {
    Network network;
    network.name = "fig3_candidate";
    network.amplitude = step;
    network.nodes = {"source", "n1"};
    network.capacitance = {0, capacitance[0]};
    network.branches = {{"r1", 0, resistance[0], 0}};
    std::vector<int> number(10, -1), branch_of(10, -1);
    number[0] = 1;
    branch_of[0] = 0;
    std::vector<int> queue{0};
    for (std::size_t next = 0; next < queue.size(); ++next)
        for (int child = 1; child < 10; ++child)
            if (parents[child] == queue[next]) {
                number[child] = network.size();
                branch_of[child] = static_cast<int>(network.branches.size());
                network.nodes.push_back("n" + std::to_string(child + 1));
                network.capacitance.push_back(capacitance[child]);
                network.branches.push_back({"r" + std::to_string(child + 1), number[queue[next]], resistance[child], 0});
                queue.push_back(child);
            }
    network.reported.assign(1, network.size() - 1);
    Modal modal(network);
    std::vector<double> energies(10);
    for (int k = 0; k < 10; ++k)
        energies[k] = modal.energy(branch_of[k]) * 1e12;
    return energies;
}

}

// Every tree on n1 to n10 rooted at n1, against Table 4: those within the tolerance in pJ, best first.
int main(int argc, char** argv) {
    std::string file = argc > 1 ? argv[1] : "tests/cases/fig3_elements.toml";
    int threads = argc > 2 ? std::atoi(argv[2]) : 2;
    double tolerance = argc > 3 ? std::atof(argv[3]) : 0.05;
    ElementList list = read_element_list(file);
    double resistance[10], capacitance[10];
    for (int k = 0; k < 10; ++k) {
        resistance[k] = list.values.at("r" + std::to_string(k + 1));
        capacitance[k] = list.values.at("c" + std::to_string(k + 1));
    }

    std::vector<Match> matches;
    std::mutex lock;
    std::vector<std::thread> workers;
    long total = 1000000000;
    for (int worker = 0; worker < threads; ++worker)
        workers.emplace_back([&, worker] {
            std::vector<int> parents(10, -1);
            for (long code = worker; code < total; code += threads) {
                // parents of n2 to n10 as nine decimal digits, then every loop refused
                long digits = code;
                bool tree = true;
                for (int k = 1; k < 10; ++k, digits /= 10) {
                    parents[k] = static_cast<int>(digits % 10);
                    tree = tree && parents[k] != k;
                }
                for (int k = 1; k < 10 && tree; ++k) {
                    int node = k, steps = 0;
                    while (node != 0 && steps++ < 10)
                        node = parents[node];
                    tree = node == 0;
                }
                if (!tree)
                    continue;

                auto energies = tree_energies(parents, resistance, capacitance, list.step);
                double worst = 0;
                for (int k = 0; k < 10; ++k)
                    worst = std::max(worst, std::abs(energies[k] - table4[k]));
                if (worst < tolerance) {
                    std::lock_guard<std::mutex> guard(lock);
                    matches.push_back({worst, parents, energies});
                }
                if (worker == 0 && code % 50000000 == 0)
                    std::fprintf(stderr, "fig3_topology: %ld of %ld codes\n", code, total);
            }
        });
    for (auto& worker : workers)
        worker.join();

    std::sort(matches.begin(), matches.end(), [](const Match& a, const Match& b) { return a.worst < b.worst; });
    for (const Match& match : matches) {
        std::printf("worst %.4f pJ:", match.worst);
        for (int k = 1; k < 10; ++k)
            std::printf(" r%d from n%d", k + 1, match.parents[k] + 1);
        std::printf(";");
        for (double energy : match.energies)
            std::printf(" %.3f", energy);
        std::printf("\n");
    }
    return matches.empty() ? 1 : 0;
}
