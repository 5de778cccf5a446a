#include "config.hpp"

#include <toml++/toml.hpp>

#include <set>
#include <stdexcept>

namespace icorra {

const LibraryEntry& Config::library(const std::string& corner, const std::string& netlist) const {
    for (const auto& entry : libraries)
        if (entry.corner == corner && entry.netlist == netlist)
            return entry;
    throw std::runtime_error("the configuration lists no library for corner " + corner + " with " + netlist +
                             " netlists");
}

Config read_config(const std::filesystem::path& path) {
    if (!std::filesystem::exists(path))
        throw std::runtime_error("configuration " + path.string() + " does not exist");
    toml::table root;
    try {
        root = toml::parse_file(path.string());
    } catch (const toml::parse_error& error) {
        throw std::runtime_error(path.string() + ": " + std::string(error.description()));
    }
    std::string where = path.string() + ": ";
    for (const auto& [key, value] : root)
        if (key != "grid" && key != "library")
            throw std::runtime_error(where + "unknown key " + std::string(key.str()));

    Config config;
    if (const auto* grid = root["grid"].as_table()) {
        auto integer = [&](const char* key, int& into) {
            if (const auto* node = grid->get(key)) {
                auto value = node->value<int64_t>();
                if (!value || *value < 0)
                    throw std::runtime_error(where + "grid." + key + " is a count of zero or more");
                into = static_cast<int>(*value);
            }
        };
        auto real = [&](const char* key, double& into, double scale) {
            if (const auto* node = grid->get(key)) {
                auto value = node->value<double>();
                if (!value || !(*value > 0))
                    throw std::runtime_error(where + "grid." + key + " is a positive number");
                into = *value * scale;
            }
        };
        for (const auto& [key, value] : *grid) {
            static const std::set<std::string> known{"refinement_passes", "reruns", "rerun_factor", "capacitance_runs",
                                                     "arc_error_pct", "arc_error_ps"};
            if (!known.count(std::string(key.str())))
                throw std::runtime_error(where + "unknown key grid." + std::string(key.str()));
        }
        integer("refinement_passes", config.settings.refinement_passes);
        integer("reruns", config.settings.reruns);
        integer("capacitance_runs", config.settings.capacitance_runs);
        real("rerun_factor", config.settings.rerun_factor, 1);
        real("arc_error_pct", config.settings.arc_share, 0.01);
        real("arc_error_ps", config.settings.arc_floor, 1e-12);
    }
    const auto* libraries = root["library"].as_array();
    if (!libraries)
        throw std::runtime_error(where + "no [[library]]");
    for (const auto& node : *libraries) {
        const auto* table = node.as_table();
        if (!table)
            throw std::runtime_error(where + "[[library]] entries are tables");
        LibraryEntry entry;
        auto corner = (*table)["corner"].value<std::string>();
        auto netlist = (*table)["netlist"].value<std::string>();
        const auto* cells = (*table)["cells"].as_array();
        if (!corner || !netlist || !cells)
            throw std::runtime_error(where + "each [[library]] has corner, netlist and cells");
        if (*netlist != "plain" && *netlist != "extracted")
            throw std::runtime_error(where + "netlist is plain or extracted, not " + *netlist);
        entry.corner = *corner;
        entry.netlist = *netlist;
        for (const auto& cell : *cells) {
            auto name = cell.value<std::string>();
            if (!name)
                throw std::runtime_error(where + "cells are names");
            entry.cells.push_back(*name);
        }
        for (const auto& other : config.libraries)
            if (other.folder() == entry.folder())
                throw std::runtime_error(where + "library " + entry.folder() + " is listed twice");
        config.libraries.push_back(entry);
    }
    return config;
}

}
