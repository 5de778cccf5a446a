#include "kit/netlist.hpp"

#include "spice/deck.hpp"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <map>
#include <sstream>
#include <stdexcept>

namespace icorra {

const std::string* Element::parameter(const std::string& key) const {
    for (const auto& [name, value] : parameters)
        if (name == key)
            return &value;
    return nullptr;
}

bool Element::transistor() const {
    return std::toupper(static_cast<unsigned char>(name[0])) == 'X' && words.size() == 5 &&
           model().find("fet") != std::string::npos;
}

std::string Element::text() const {
    std::string line = name;
    for (const auto& word : words)
        line += " " + word;
    for (const auto& [key, value] : parameters)
        line += " " + key + "=" + value;
    return line;
}

std::string Subcircuit::text() const {
    std::string out = ".subckt " + name;
    for (const auto& port : ports)
        out += " " + port;
    out += "\n";
    for (const auto& element : elements)
        out += element.text() + "\n";
    return out + ".ends\n";
}

double parse_spice_value(const std::string& text) {
    const char* start = text.c_str();
    char* end = nullptr;
    double value = std::strtod(start, &end);
    if (end == start)
        throw std::runtime_error("\"" + text + "\" is no SPICE value");
    std::string suffix;
    for (const char* c = end; *c; ++c)
        suffix += static_cast<char>(std::tolower(static_cast<unsigned char>(*c)));
    static const std::vector<std::pair<std::string, double>> scales{
        {"meg", 1e6}, {"mil", 25.4e-6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3}, {"m", 1e-3},
        {"u", 1e-6},  {"n", 1e-9},      {"p", 1e-12}, {"f", 1e-15}, {"a", 1e-18}};
    if (suffix.empty())
        return value;
    for (const auto& [word, scale] : scales)
        if (suffix.rfind(word, 0) == 0 && std::all_of(suffix.begin() + word.size(), suffix.end(), ::isalpha))
            return value * scale;
    throw std::runtime_error("\"" + text + "\" has an unknown suffix");
}

static std::vector<std::string> joined_lines(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (!line.empty() && line[0] == '+' && !lines.empty())
            lines.back() += " " + line.substr(1);
        else
            lines.push_back(line);
    }
    return lines;
}

Subcircuit read_subcircuit(const fs::path& library, const std::string& cell) {
    Subcircuit found;
    bool inside = false;
    for (const auto& line : joined_lines(read_text(library))) {
        std::istringstream words(line);
        std::string first;
        if (!(words >> first) || first[0] == '*')
            continue;
        std::string card = first;
        std::transform(card.begin(), card.end(), card.begin(), ::tolower);
        if (!inside) {
            std::string name;
            if (card == ".subckt" && words >> name && name == cell) {
                inside = true;
                found.name = name;
                std::string port;
                while (words >> port)
                    found.ports.push_back(port);
            }
            continue;
        }
        if (card == ".ends")
            return found;
        if (card[0] == '.')
            throw std::runtime_error(library.string() + ": " + cell + " holds an unexpected card " + first);
        Element element;
        element.name = first;
        std::string word;
        while (words >> word) {
            size_t equals = word.find('=');
            if (equals == std::string::npos) {
                if (!element.parameters.empty())
                    throw std::runtime_error(library.string() + ": " + cell + " " + first + ": a node after parameters");
                element.words.push_back(word);
            } else {
                element.parameters.emplace_back(word.substr(0, equals), word.substr(equals + 1));
            }
        }
        found.elements.push_back(element);
    }
    throw std::runtime_error(inside ? library.string() + ": subcircuit " + cell + " has no .ends"
                                    : "no subcircuit " + cell + " in " + library.string());
}

Subcircuit prepare_plain(const Kit& kit, const std::string& cell) {
    Subcircuit subcircuit = read_subcircuit(kit.spice(), cell);
    int transistors = 0;
    for (const auto& element : subcircuit.elements) {
        if (!element.transistor())
            continue;
        ++transistors;
        for (const char* key : {"w", "l"}) {
            const std::string* value = element.parameter(key);
            if (!value || !(parse_spice_value(*value) > 0))
                throw std::runtime_error(cell + " " + element.name + " has no positive " + key);
        }
    }
    if (transistors == 0)
        throw std::runtime_error(cell + " has no transistor in " + kit.spice().string());
    return subcircuit;
}

fs::path netlist_path(const fs::path& build, const std::string& kind, const std::string& cell) {
    return build / "netlists" / kind / (cell + ".spice");
}

}
