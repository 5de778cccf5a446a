#pragma once

#include "kit/kit.hpp"

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

namespace icorra {

namespace fs = std::filesystem;

struct Element {
    std::string name;
    std::vector<std::string> words;
    std::vector<std::pair<std::string, std::string>> parameters;

    const std::string* parameter(const std::string& key) const;
    bool transistor() const;
    const std::string& model() const { return words.back(); }
    std::string text() const;
};

struct Subcircuit {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Element> elements;
    std::string text() const;
};

double parse_spice_value(const std::string& text);
Subcircuit read_subcircuit(const fs::path& library, const std::string& cell);

Subcircuit prepare_plain(const Kit& kit, const std::string& cell);

fs::path netlist_path(const fs::path& build, const std::string& kind, const std::string& cell);

}
