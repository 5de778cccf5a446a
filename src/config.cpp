#include "config.hpp"

#include <toml++/toml.hpp>

#include <cstdio>
#include <set>
#include <stdexcept>

namespace icorra {

LibraryEntry Config::library(const std::string& corner, const std::string& netlist) const {
    if (netlist != "plain" && netlist != "extracted")
        throw std::runtime_error("netlist is plain or extracted, not " + netlist);
    for (const auto& entry : libraries)
        if (entry.corner == corner && entry.netlist == netlist)
            return entry;
    if (cells.empty())
        throw std::runtime_error("the configuration lists no library for corner " + corner + " with " + netlist +
                                 " netlists, and no default cells");
    return {corner, netlist, cells};
}

std::string waveform_points(const DriverWaveform& waveform) {
    std::string text;
    char point[80];
    for (size_t k = 0; k < waveform.times.size(); ++k) {
        std::snprintf(point, sizeof point, "[%.9g, %.9g]", waveform.times[k], waveform.shares[k]);
        text += (text.empty() ? "" : ", ") + std::string(point);
    }
    return "[" + text + "]";
}

std::string signoff_configuration(const Corner& corner, const LibraryEntry& entry, const std::filesystem::path& library,
                                  const DriverWaveform& waveform) {
    auto quoted = [](const std::string& text) { return "\"" + text + "\""; };
    std::string cells;
    for (const auto& cell : entry.cells)
        cells += (cells.empty() ? "" : ", ") + quoted(cell);
    char figures[120];
    std::snprintf(figures, sizeof figures, "vdd = %g\ntemp = %g\n", corner.vdd, corner.temp);
    std::string text = "# Written by icorra signoff-config for " + entry.folder() +
                       ", which no committed configuration judges.\n# It names no limits of its own.\n"
                       "kind = \"models\"\nkit = \"sky130hd\"\n\n[[corner]]\nname = " + quoted(corner.name) +
                       "\nprocess = " + quoted(corner.process) + "\n" + figures + "lib = [" + quoted(library.string()) +
                       "]\n\n[library]\ncells = [" + cells + "]\n";
    if (entry.netlist == "extracted")
        text += "parasitics = \"c\"\n";
    text += "\n[models]\nwaveform = " + waveform_points(waveform) + "\n";
    return text;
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
        if (key != "grid" && key != "library" && key != "cells" && key != "driver_waveform")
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
    auto names = [&](const toml::array& list, const std::string& what) {
        std::vector<std::string> result;
        for (const auto& cell : list) {
            auto name = cell.value<std::string>();
            if (!name)
                throw std::runtime_error(where + what + " are names");
            result.push_back(*name);
        }
        return result;
    };
    if (root.contains("cells")) {
        const auto* cells = root["cells"].as_array();
        if (!cells || cells->empty())
            throw std::runtime_error(where + "cells is a list of the default cells");
        config.cells = names(*cells, "cells");
    }

    if (root.contains("driver_waveform")) {
        const auto* table = root["driver_waveform"].as_table();
        const auto* points = table ? (*table)["points"].as_array() : nullptr;
        if (!points || table->size() != 1)
            throw std::runtime_error(where + "driver_waveform holds points alone, a list of [time, share] pairs");
        for (const auto& node : *points) {
            const auto* pair = node.as_array();
            auto time = pair && pair->size() == 2 ? (*pair)[0].value<double>() : std::nullopt;
            auto share = pair && pair->size() == 2 ? (*pair)[1].value<double>() : std::nullopt;
            if (!time || !share)
                throw std::runtime_error(where + "each point of driver_waveform is a [time, share] pair of numbers");
            config.waveform.times.push_back(*time);
            config.waveform.shares.push_back(*share);
        }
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
        entry.cells = names(*cells, "cells");
        for (const auto& other : config.libraries)
            if (other.folder() == entry.folder())
                throw std::runtime_error(where + "library " + entry.folder() + " is listed twice");
        config.libraries.push_back(entry);
    }
    return config;
}

}
