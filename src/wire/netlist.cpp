#include "wire/netlist.hpp"

#include "spice/deck.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <optional>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace icorra::wire {

namespace {

struct Link {
    int part = 0;
    int node = 0;
};

// the parts of a SPICE netlist, with the names of its nodes by key
struct Netlist {
    Parts parts;
    std::map<std::string, int> numbers;
};

[[noreturn]] void fail(const std::string& source, const std::string& what) {
    throw std::runtime_error(source + ": " + what);
}

std::string lowered(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

// SPICE reads 1M as milli, so only meg is a million; a unit letter after the scale (10pF) is refused
std::optional<double> spice_value(const std::string& text) {
    static const std::regex form(R"(([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?)", std::regex::icase);
    static const std::map<std::string, double> scales{{"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
                                                      {"m", 1e-3},  {"k", 1e3},   {"meg", 1e6}, {"g", 1e9},
                                                      {"t", 1e12}};
    std::smatch match;
    if (!std::regex_match(text, match, form))
        return std::nullopt;
    double value = std::strtod(match.str(1).c_str(), nullptr);
    if (match[2].matched)
        value *= scales.at(lowered(match.str(2)));
    if (!std::isfinite(value))
        return std::nullopt;
    return value;
}

// A deck writes its step as a PWL from 0 V at time 0 to the amplitude within a picosecond. A
// slower rise is refused, since the moments are those of a step.
constexpr double step_rise_limit = 1e-12;

std::optional<double> step_amplitude(const std::string& name, const std::vector<std::string>& words,
                                     std::string& problem) {
    problem = name + " must be a step written VALUE, DC VALUE or pwl(0 0 T VALUE) with T of at most 1 ps";
    if (words.size() == 4 && lowered(words[3]).compare(0, 3, "pwl") != 0)
        return spice_value(words[3]);
    if (words.size() == 5 && lowered(words[3]) == "dc")
        return spice_value(words[4]);

    std::string waveform;
    for (std::size_t i = 3; i < words.size(); ++i)
        waveform += (i > 3 ? " " : "") + words[i];
    static const std::regex pwl(R"(pwl\s*\(([^()]*)\))", std::regex::icase);
    std::smatch match;
    if (!std::regex_match(waveform, match, pwl))
        return std::nullopt;
    std::vector<double> points;
    std::istringstream split(std::regex_replace(match.str(1), std::regex(","), " "));
    for (std::string word; split >> word;) {
        auto point = spice_value(word);
        if (!point)
            return std::nullopt;
        points.push_back(*point);
    }
    if (points.size() != 4 || points[0] != 0 || points[1] != 0 || !(points[2] > 0))
        return std::nullopt;
    if (points[2] > step_rise_limit) {
        char rise[32];
        std::snprintf(rise, sizeof rise, "%g ps", points[2] * 1e12);
        problem = name + " rises in " + rise + ", but the method takes a step: write VALUE, DC VALUE or " +
                  "pwl(0 0 T VALUE) with T of at most 1 ps";
        return std::nullopt;
    }
    return points[3];
}

int node_number(Netlist& netlist, const std::string& name) {
    std::string key = lowered(name);
    if (key == "0" || key == "gnd")
        return ground_node;
    auto [found, added] = netlist.numbers.emplace(key, static_cast<int>(netlist.parts.nodes.size()));
    if (added)
        netlist.parts.nodes.push_back(name);
    return found->second;
}


}

Parts read_parts(const std::string& text, const std::string& source) {
    Netlist netlist;
    std::map<std::string, int> first_lines;
    std::istringstream stream(text);
    std::string line;
    int number = 1;

    // the first line is the title, whatever it holds
    std::getline(stream, line);

    while (std::getline(stream, line)) {
        ++number;
        std::istringstream split(line);
        std::vector<std::string> words;
        for (std::string word; split >> word;)
            words.push_back(word);
        if (words.empty() || words[0][0] == '*')
            continue;

        auto refuse = [&](const std::string& what) { fail(source, "line " + std::to_string(number) + ": " + what); };
        const std::string& name = words[0];
        std::string card = lowered(name);
        if (card == ".end")
            break;
        if (card[0] == '.')
            refuse("unexpected card " + name);
        char kind = card[0];
        if (kind != 'r' && kind != 'l' && kind != 'c' && kind != 'v')
            refuse("unknown element " + name);
        auto [first, fresh] = first_lines.emplace(card, number);
        if (!fresh)
            refuse("element " + name + " repeats the name given on line " + std::to_string(first->second));
        if (kind == 'v' && !netlist.parts.driver.empty())
            refuse(name + " is a second source after " + netlist.parts.driver);

        // shape
        if (words.size() < 4)
            refuse(name + " needs two nodes and a value");
        std::optional<double> value;
        std::string problem;
        if (kind == 'v') {
            value = step_amplitude(name, words, problem);
        } else if (words.size() != 4) {
            problem = name + " has more than two nodes and a value";
        } else {
            value = spice_value(words[3]);
            problem = name + " has no readable value " + words[3];
        }
        if (!value)
            refuse(problem);
        if (!(*value > 0)) {
            char written[32];
            std::snprintf(written, sizeof written, "%g", *value);
            refuse(name + " must have a positive value, not " + written);
        }

        // topology
        Part part{name, kind, node_number(netlist, words[1]), node_number(netlist, words[2]), *value, number};
        if (kind == 'v' && (part.from == ground_node || part.to != ground_node))
            refuse(name + " must drive a node against ground, written " + name + " node 0");
        if (kind == 'c' && (part.from == ground_node) == (part.to == ground_node))
            refuse(name + " must run from a node to ground");
        if (kind == 'c' && part.from == ground_node)
            std::swap(part.from, part.to);
        if ((kind == 'r' || kind == 'l') && (part.from == ground_node || part.to == ground_node))
            refuse(name + " runs to ground, where a branch of the tree joins two nodes");

        if (kind != 'v') {
            netlist.parts.parts.push_back(part);
            continue;
        }
        netlist.parts.driver = name;
        netlist.parts.root = part.from;
        netlist.parts.amplitude = part.value;
    }

    if (netlist.parts.driver.empty())
        fail(source, "no V source drives the tree");
    return std::move(netlist.parts);
}

Network read_network(const std::filesystem::path& file) {
    if (!std::filesystem::exists(file))
        throw std::runtime_error(file.string() + " does not exist");
    return parse_network(read_text(file), file.string());
}

Network parse_network(const std::string& text, const std::string& source) {
    return build_network(read_parts(text, source), std::filesystem::path(source).stem().string(), source);
}

Network build_network(const Parts& tree, const std::string& name, const std::string& source) {
    const std::vector<Part>& parts = tree.parts;
    const std::vector<std::string>& names = tree.nodes;
    int root = tree.root;

    // capacitance and series parts at each node
    std::vector<double> capacitance(names.size());
    std::vector<std::vector<int>> touching(names.size());
    for (int index = 0; index < static_cast<int>(parts.size()); ++index) {
        const Part& part = parts[index];
        if (part.kind == 'c' && part.from == root)
            fail(source, part.name + " loads the source node " + names[root] + ", which the step drives directly");
        if (part.kind == 'c')
            capacitance[part.from] += part.value;
        if (part.kind != 'r' && part.kind != 'l')
            continue;
        touching[part.from].push_back(index);
        if (part.to != part.from)
            touching[part.to].push_back(index);
    }

    // orient the tree away from the source
    std::vector<int> arrival(names.size(), -1);
    std::vector<bool> reached(names.size());
    std::vector<std::vector<Link>> children(names.size());
    std::vector<int> stack{root};
    reached[root] = true;
    while (!stack.empty()) {
        int node = stack.back();
        stack.pop_back();
        for (int index : touching[node]) {
            if (index == arrival[node])
                continue;
            const Part& part = parts[index];
            int other = part.from == node ? part.to : part.from;
            if (reached[other])
                fail(source, part.name + " closes a loop at node " + names[other]);
            reached[other] = true;
            arrival[other] = index;
            children[node].push_back({index, other});
            stack.push_back(other);
        }
    }

    for (const Part& part : parts)
        for (int node : {part.from, part.to})
            if (node != ground_node && !reached[node])
                fail(source, "node " + names[node] + " of " + part.name + " floats, with no path to the source node " +
                                 names[root]);

    if (children[root].size() != 1)
        fail(source, tree.driver + " drives " + std::to_string(children[root].size()) + " branches at node " +
                         names[root] + ", where the driver must be the only one");

    // capacitance of each subtree, from the leaves up
    std::vector<double> below(capacitance);
    std::vector<int> order{root};
    for (std::size_t i = 0; i < order.size(); ++i)
        for (const Link& link : children[order[i]])
            order.push_back(link.node);
    for (auto node = order.rbegin(); node != order.rend(); ++node)
        for (const Link& link : children[*node])
            below[*node] += below[link.node];
    if (!(below[root] > 0))
        fail(source, "no node of the tree holds capacitance");
    auto at_line = [&](const Part& part) {
        return part.line > 0 ? "line " + std::to_string(part.line) + ": " : std::string();
    };

    // fold bare nodes into the branch through them
    struct Pending {
        Branch branch;
        int node = 0;
    };
    auto follow = [&](int parent, Link link) {
        Pending step;
        step.branch.parent = parent;
        for (;;) {
            const Part& part = parts[link.part];
            step.branch.name += (step.branch.name.empty() ? "" : "+") + part.name;
            (part.kind == 'r' ? step.branch.resistance : step.branch.inductance) += part.value;
            step.branch.series.push_back({part.name, part.kind, part.value, names[link.node]});
            step.node = link.node;
            if (capacitance[link.node] > 0)
                break;

            // a bare node folds when one of its subtrees holds capacitance and none hangs without
            std::vector<Link> live;
            for (const Link& next : children[link.node])
                if (below[next.node] > 0)
                    live.push_back(next);
            if (live.size() != 1)
                fail(source, at_line(part) + "node " + names[link.node] + " has no capacitance and leads to " +
                                 std::to_string(live.size()) + " branches that hold some, so it cannot fold into a series branch");
            if (live.size() != children[link.node].size())
                fail(source, at_line(part) + "node " + names[link.node] + " has no capacitance and lies inside a series " +
                                 "branch, so a subtree without capacitance cannot hang from it");
            link = live[0];
        }
        if (!(step.branch.resistance > 0))
            fail(source, "branch " + step.branch.name + " into node " + names[step.node] + " has no resistance");
        return step;
    };

    Network network;
    network.name = name;
    network.amplitude = tree.amplitude;
    network.nodes.push_back(names[root]);
    network.capacitance.push_back(0);

    // every element of a subtree without capacitance hangs from the node it leaves
    auto hang = [&](int number, Link first) {
        std::vector<Link> stack{first};
        while (!stack.empty()) {
            Link link = stack.back();
            stack.pop_back();
            const Part& part = parts[link.part];
            int near = part.from == link.node ? part.to : part.from;
            network.hanging.push_back({{part.name, part.kind, part.value, names[link.node]}, names[near], number});
            const std::vector<Link>& next = children[link.node];
            for (auto child = next.rbegin(); child != next.rend(); ++child)
                stack.push_back(*child);
        }
    };

    // number depth first, the first child of each node first
    std::vector<Pending> pending{follow(0, children[root][0])};
    while (!pending.empty()) {
        Pending step = std::move(pending.back());
        pending.pop_back();
        int number = network.size();
        network.nodes.push_back(names[step.node]);
        network.capacitance.push_back(capacitance[step.node]);
        network.branches.push_back(step.branch);
        const std::vector<Link>& next = children[step.node];
        for (const Link& link : next)
            if (!(below[link.node] > 0))
                hang(number, link);
        for (auto link = next.rbegin(); link != next.rend(); ++link)
            if (below[link->node] > 0)
                pending.push_back(follow(number, *link));
    }

    std::vector<bool> has_child(network.size());
    for (const Branch& branch : network.branches)
        has_child[branch.parent] = true;
    for (int node = 1; node < network.size(); ++node)
        if (!has_child[node])
            network.reported.push_back(node);

    network.validate();
    return network;
}

}
