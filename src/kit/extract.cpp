#include "kit/extract.hpp"

#include "spice/deck.hpp"
#include "spice/process.hpp"

#include <algorithm>
#include <cctype>
#include <map>
#include <set>
#include <stdexcept>
#include <tuple>

namespace icorra {

std::string extracted_node(const std::string& node) {
    std::string name;
    for (char c : node)
        if (c != '#')
            name += c;
    return name;
}

// how many leading words of an element are nodes
static size_t node_count(const Element& element, const std::string& cell) {
    switch (std::toupper(static_cast<unsigned char>(element.name[0]))) {
    case 'X':
        return element.words.size() - 1;
    case 'M':
        return 4;
    case 'C':
    case 'R':
    case 'L':
    case 'D':
        return 2;
    default:
        throw std::runtime_error(cell + ": unexpected element " + element.name + " in the extraction");
    }
}

Subcircuit prepare_extracted(const Subcircuit& extracted, const std::vector<std::string>& kit_ports) {
    const std::string& cell = extracted.name;

    // ports on both sides
    std::set<std::string> have;
    for (const auto& port : extracted.ports)
        if (!have.insert(port).second)
            throw std::runtime_error(cell + ": the extraction names port " + port + " twice");
    for (const auto& port : kit_ports)
        if (!have.count(port))
            throw std::runtime_error(cell + ": the extraction has no port " + port);
    std::set<std::string> wanted(kit_ports.begin(), kit_ports.end());
    for (const auto& port : extracted.ports)
        if (!wanted.count(port))
            throw std::runtime_error(cell + ": the extraction has port " + port + ", which the kit's subcircuit lacks");

    // every node renamed, and no two made one
    std::map<std::string, std::string> origin;
    auto rename = [&](const std::string& node) {
        std::string name = extracted_node(node);
        if (name.empty())
            throw std::runtime_error(cell + ": node " + node + " has no name without its #");
        auto [place, added] = origin.emplace(name, node);
        if (!added && place->second != node)
            throw std::runtime_error(cell + ": nodes " + place->second + " and " + node + " both become " + name);
        return name;
    };
    Subcircuit prepared;
    prepared.name = cell;
    for (const auto& port : kit_ports)
        prepared.ports.push_back(rename(port));
    std::vector<Element> capacitors;
    for (auto element : extracted.elements) {
        size_t nodes = node_count(element, cell);
        if (element.words.size() < nodes + 1)
            throw std::runtime_error(cell + ": " + element.name + " has too few words");
        for (size_t i = 0; i < nodes; ++i)
            element.words[i] = rename(element.words[i]);
        if (std::toupper(static_cast<unsigned char>(element.name[0])) != 'C') {
            prepared.elements.push_back(element);
            continue;
        }
        double value = parse_spice_value(element.words[2]);
        if (!(value >= 0))
            throw std::runtime_error(cell + ": " + element.name + " has a negative value");
        if (value == 0)
            continue;
        if (element.words[1] < element.words[0])
            std::swap(element.words[0], element.words[1]);
        capacitors.push_back(element);
    }

    // Magic writes the coupling capacitors in an order that changes from run to run, which
    // would change every deck's hash
    std::stable_sort(capacitors.begin(), capacitors.end(), [](const Element& a, const Element& b) {
        return std::tie(a.words[0], a.words[1]) < std::tie(b.words[0], b.words[1]);
    });
    for (size_t i = 0; i < capacitors.size(); ++i) {
        capacitors[i].name = "C" + std::to_string(i);
        prepared.elements.push_back(capacitors[i]);
    }
    if (prepared.elements.empty())
        throw std::runtime_error(cell + ": the extraction holds no element");
    return prepared;
}

Subcircuit schematic_from_cdl(const Subcircuit& cdl) {
    Subcircuit schematic = cdl;
    for (auto& element : schematic.elements) {
        if (std::toupper(static_cast<unsigned char>(element.name[0])) != 'M')
            continue;
        if (element.words.size() != 5)
            throw std::runtime_error(cdl.name + ": CDL device " + element.name + " has not four nodes and a model");
        element.name = "X" + element.name;
        element.words.back() = "sky130_fd_pr__" + element.words.back();
    }
    return schematic;
}

static int multiplier(const Element& element) {
    const std::string* m = element.parameter("m");
    if (!m)
        return 1;
    double value = parse_spice_value(*m);
    if (!(value >= 1) || value != static_cast<int>(value))
        throw std::runtime_error(element.name + " has m=" + *m);
    return static_cast<int>(value);
}

Subcircuit split_stacks(const Subcircuit& schematic) {
    const auto& elements = schematic.elements;
    std::set<std::string> ports(schematic.ports.begin(), schematic.ports.end());

    // drain and source uses of each node, and any other use
    std::map<std::string, std::vector<size_t>> channel;
    std::set<std::string> other;
    for (size_t i = 0; i < elements.size(); ++i) {
        const Element& element = elements[i];
        if (!element.transistor()) {
            for (const auto& word : element.words)
                other.insert(word);
            continue;
        }
        channel[element.words[0]].push_back(i);
        channel[element.words[2]].push_back(i);
        other.insert(element.words[1]);
        other.insert(element.words[3]);
    }

    // midpoints join transistors of one stack
    std::vector<size_t> stack(elements.size());
    for (size_t i = 0; i < stack.size(); ++i)
        stack[i] = i;
    auto root = [&](size_t i) {
        while (stack[i] != i)
            i = stack[i] = stack[stack[i]];
        return i;
    };
    std::set<std::string> midpoints;
    for (const auto& [node, users] : channel) {
        if (ports.count(node) || other.count(node) || users.size() != 2 || users[0] == users[1])
            continue;
        int m = multiplier(elements[users[0]]);
        if (m < 2 || multiplier(elements[users[1]]) != m)
            continue;
        midpoints.insert(node);
        stack[root(users[0])] = root(users[1]);
    }

    // stacks with a midpoint, drawn m times
    std::set<size_t> split_roots;
    for (const auto& node : midpoints)
        split_roots.insert(root(channel[node][0]));
    Subcircuit split = schematic;
    split.elements.clear();
    for (size_t i = 0; i < elements.size(); ++i) {
        if (!split_roots.count(root(i))) {
            split.elements.push_back(elements[i]);
            continue;
        }
        int m = multiplier(elements[i]);
        for (int copy = 1; copy <= m; ++copy) {
            Element one = elements[i];
            one.name += "_" + std::to_string(copy);
            for (size_t n : {0, 2})
                if (midpoints.count(one.words[n]))
                    one.words[n] += "_" + std::to_string(copy);
            for (auto& [key, value] : one.parameters)
                if (key == "m")
                    value = "1";
            split.elements.push_back(one);
        }
    }
    return split;
}

bool netgen_matched(const std::string& report) {
    size_t at = report.rfind("Final result:");
    if (at == std::string::npos)
        return false;
    std::string last = report.substr(at, report.find('\n', at) - at);
    return last.find("Circuits match uniquely.") != std::string::npos &&
           report.find("Property errors were found") == std::string::npos &&
           report.find("do not match") == std::string::npos;
}

static std::string braced(const fs::path& path) {
    return "{" + fs::absolute(path).string() + "}";
}

// one Netgen comparison of layout.spice with a schematic file of the run folder
static bool compare(const Kit& kit, const std::string& cell, const fs::path& folder, const fs::path& scripts,
                    const std::string& schematic, const std::string& report, double* cpu) {
    write_text(folder / "setup.tcl", "set kit_setup " + braced(kit.netgen_setup()) + "\nsource " +
                                         braced(scripts / "compare.tcl") + "\n");
    std::string log = report.substr(0, report.rfind('.')) + ".log";
    Finished finished = run_program(folder, {"netgen", "-batch", "lvs", "layout.spice " + cell, schematic + " " + cell,
                                             "setup.tcl", report},
                                    folder / log);
    if (cpu)
        *cpu += cpu_seconds(finished);
    if (!exited_cleanly(finished))
        throw std::runtime_error(cell + ": netgen ended with " + exit_text(finished) + "; see " + (folder / log).string());
    if (!fs::exists(folder / report))
        throw std::runtime_error(cell + ": netgen wrote no " + (folder / report).string());
    return netgen_matched(read_text(folder / report));
}

double cpu_seconds(const Finished& finished) {
    const struct rusage& usage = finished.usage;
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

std::string compare_with_cdl(const Kit& kit, const Subcircuit& layout, const fs::path& folder, const fs::path& scripts,
                             double* cpu) {
    const std::string& cell = layout.name;
    fs::create_directories(folder);
    write_text(folder / "layout.spice", layout.text());
    Subcircuit schematic = schematic_from_cdl(read_subcircuit(kit.cdl(), cell));
    write_text(folder / "schematic.spice", schematic.text());
    if (compare(kit, cell, folder, scripts, "schematic.spice", "comparison.out", cpu))
        return "cdl";
    Subcircuit split = split_stacks(schematic);
    if (split.elements.size() != schematic.elements.size()) {
        write_text(folder / "schematic_split.spice", split.text());
        if (compare(kit, cell, folder, scripts, "schematic_split.spice", "comparison_split.out", cpu))
            return "cdl with split stacks";
    }
    throw std::runtime_error(cell + ": Netgen finds the extraction unlike the kit's CDL; see " +
                             (folder / "comparison.out").string());
}

Extraction extract_cell(const Kit& kit, const std::string& cell, const fs::path& folder, const fs::path& scripts) {
    fs::remove_all(folder);
    fs::create_directories(folder);
    fs::path mag = kit.mag(cell);
    if (!fs::exists(mag))
        throw std::runtime_error(cell + ": the kit has no layout " + mag.string());

    // Magic
    write_text(folder / "run.tcl", "set mag " + braced(mag) + "\nset netlist extracted.spice\nsource " +
                                       braced(scripts / "extract.tcl") + "\n");
    Finished finished = run_program(folder, {"magic", "-dnull", "-noconsole", "-rcfile", kit.magicrc().string(), "run.tcl"},
                                    folder / "magic.log");
    if (!exited_cleanly(finished))
        throw std::runtime_error(cell + ": magic ended with " + exit_text(finished) + "; see " +
                                 (folder / "magic.log").string());
    if (!fs::exists(folder / "extracted.spice"))
        throw std::runtime_error(cell + ": magic wrote no netlist; see " + (folder / "magic.log").string());

    // ports, node names and Netgen
    Extraction extraction;
    extraction.cpu_seconds = cpu_seconds(finished);
    extraction.netlist = prepare_extracted(read_subcircuit(folder / "extracted.spice", cell),
                                           read_subcircuit(kit.spice(), cell).ports);
    extraction.schematic = compare_with_cdl(kit, extraction.netlist, folder, scripts, &extraction.cpu_seconds);
    return extraction;
}

}
