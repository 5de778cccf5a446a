#pragma once

#include "cell/characterise.hpp"
#include "kit/corner.hpp"
#include "kit/header.hpp"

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

// A corner and kind that no [[library]] entry lists takes the default cells.
struct Config {
    Settings settings;
    std::vector<std::string> cells;
    // the input edge of every deck, where [driver_waveform] gives one, else the kit's
    DriverWaveform waveform;
    std::vector<LibraryEntry> libraries;
    LibraryEntry library(const std::string& corner, const std::string& netlist) const;
};

Config read_config(const std::filesystem::path& path);

// A sign-off configuration of kind models on sky130hd for a library that no committed configuration
// judges: the corner's figures, the entry's cells, parasitics = "c" for extracted netlists and the
// written library. It names no limits of its own.
std::string signoff_configuration(const Corner& corner, const LibraryEntry& entry, const std::filesystem::path& library,
                                  const DriverWaveform& waveform);

// The points of a driver waveform as a TOML array of [time, share] pairs.
std::string waveform_points(const DriverWaveform& waveform);

}
