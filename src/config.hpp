#pragma once

#include "cell/characterise.hpp"

#include <filesystem>
#include <string>
#include <vector>

namespace icorra {

struct LibraryEntry {
    std::string corner;
    std::string netlist;
    std::vector<std::string> cells;
    std::string folder() const { return corner + "-" + netlist; }
};

struct Config {
    Settings settings;
    std::vector<LibraryEntry> libraries;
    const LibraryEntry& library(const std::string& corner, const std::string& netlist) const;
};

Config read_config(const std::filesystem::path& path);

}
