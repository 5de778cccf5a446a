#include "wire/network.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace icorra::wire {

int Network::node(const std::string& wanted) const {
    auto found = std::find(nodes.begin(), nodes.end(), wanted);
    if (found == nodes.end())
        throw std::runtime_error("network " + name + " has no node " + wanted);
    return static_cast<int>(found - nodes.begin());
}

int Network::locate(const std::string& wanted) const {
    auto found = std::find(nodes.begin(), nodes.end(), wanted);
    if (found != nodes.end())
        return static_cast<int>(found - nodes.begin());
    for (const Hanging& hung : hanging)
        if (hung.element.node == wanted)
            return hung.node;
    throw std::runtime_error("network " + name + " has no node " + wanted);
}

std::string Network::reported_name(std::size_t i) const {
    if (i < reported_names.size() && !reported_names[i].empty())
        return reported_names[i];
    return nodes.at(reported.at(i));
}

double Network::total_capacitance() const {
    double total = 0;
    for (double value : capacitance)
        total += value;
    return total;
}

int Network::reactive_elements() const {
    int count = 0;
    for (std::size_t node = 1; node < capacitance.size(); ++node)
        count += capacitance[node] > 0;
    for (const Branch& branch : branches)
        count += branch.inductance > 0;
    return count;
}

bool Network::has_inductance() const {
    return std::any_of(branches.begin(), branches.end(), [](const Branch& branch) { return branch.inductance > 0; });
}

std::vector<Element> Branch::elements(const std::string& child) const {
    if (!series.empty())
        return series;
    if (inductance > 0)
        return {{name, 'r', resistance, name + "_inner"}, {name, 'l', inductance, child}};
    return {{name, 'r', resistance, child}};
}

std::vector<Resistor> Network::resistors() const {
    std::vector<Resistor> result;
    for (std::size_t k = 0; k < branches.size(); ++k)
        for (const Element& element : branches[k].elements(nodes[k + 1]))
            if (element.kind == 'r')
                result.push_back({element.name, static_cast<int>(k), element.value,
                                  element.value / branches[k].resistance});
    for (const Hanging& hung : hanging)
        if (hung.element.kind == 'r')
            result.push_back({hung.element.name, -1, hung.element.value, 0});
    return result;
}

std::vector<double> Network::downstream_capacitance() const {
    std::vector<double> below(capacitance.begin(), capacitance.end());
    for (int k = static_cast<int>(branches.size()) - 1; k >= 0; --k)
        if (branches[k].parent > 0)
            below[branches[k].parent] += below[k + 1];
    std::vector<double> result(branches.size());
    for (std::size_t k = 0; k < branches.size(); ++k)
        result[k] = below[k + 1];
    return result;
}

std::vector<int> Network::path(int target) const {
    if (target <= 0 || target >= size())
        throw std::runtime_error("network " + name + " has no node numbered " + std::to_string(target));
    std::vector<int> branches_on_path;
    for (int node = target; node > 0; node = branches[node - 1].parent)
        branches_on_path.push_back(node - 1);
    std::reverse(branches_on_path.begin(), branches_on_path.end());
    return branches_on_path;
}

double Network::elmore(int target) const {
    auto below = downstream_capacitance();
    double total = 0;
    for (int k : path(target))
        total += branches[k].resistance * below[k];
    return total;
}

void Network::validate() const {
    auto fail = [&](const std::string& what) { throw std::runtime_error("network " + name + ": " + what); };
    if (nodes.size() < 2)
        fail("it has no node beyond the source");
    if (capacitance.size() != nodes.size() || branches.size() + 1 != nodes.size())
        fail("it needs one branch into each node and one capacitance at each node");
    if (!(amplitude > 0) || !std::isfinite(amplitude))
        fail("the step amplitude must be positive");
    if (capacitance[0] != 0)
        fail("the source node holds capacitance");
    int from_source = 0;
    for (std::size_t k = 0; k < branches.size(); ++k) {
        const Branch& branch = branches[k];
        if (branch.parent < 0 || branch.parent > static_cast<int>(k))
            fail("branch " + branch.name + " does not come from a node numbered before its own");
        from_source += branch.parent == 0;
        if (!(branch.resistance > 0) || !std::isfinite(branch.resistance))
            fail("branch " + branch.name + " has no positive resistance");
        if (branch.inductance < 0 || !std::isfinite(branch.inductance))
            fail("branch " + branch.name + " has a negative inductance");
        if (!(capacitance[k + 1] > 0) || !std::isfinite(capacitance[k + 1]))
            fail("node " + nodes[k + 1] + " has no positive capacitance");
        if (branch.series.empty())
            continue;
        double resistance = 0;
        double inductance = 0;
        for (const Element& element : branch.series) {
            if ((element.kind != 'r' && element.kind != 'l') || !(element.value > 0) || !std::isfinite(element.value))
                fail("branch " + branch.name + " holds an element " + element.name + " that is no positive R or L");
            (element.kind == 'r' ? resistance : inductance) += element.value;
        }
        if (std::abs(resistance - branch.resistance) > 1e-12 * branch.resistance ||
            std::abs(inductance - branch.inductance) > 1e-12 * std::max(branch.inductance, 1e-30))
            fail("the elements of branch " + branch.name + " do not add up to its resistance and inductance");
        if (branch.series.back().node != nodes[k + 1])
            fail("the elements of branch " + branch.name + " end at " + branch.series.back().node + ", not at node " +
                 nodes[k + 1]);
    }

    if (from_source != 1)
        fail("the source drives " + std::to_string(from_source) + " branches, where the driver must be the only one");
    for (int node : reported)
        if (node <= 0 || node >= size())
            fail("a reported node is not in the network");
    if (!reported_names.empty() && reported_names.size() != reported.size())
        fail("it names " + std::to_string(reported_names.size()) + " of its " + std::to_string(reported.size()) +
             " reported nodes");
    for (const Hanging& hung : hanging)
        if (hung.node <= 0 || hung.node >= size() || !(hung.element.value > 0) || !std::isfinite(hung.element.value))
            fail("element " + hung.element.name + " hangs from no node of the network or has no positive value");
}

}
