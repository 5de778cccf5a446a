#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace icorra {

struct CellFigures {
    std::string cell;
    int kit_entries = 0;
    double kit_median_pct = 0;
    int arc_items = 0;
    double worst_arc_pct = 0;
    double worst_arc_ps = 0;
    std::string worst_item;
};

// Reads signoff's figures and judges nothing.
std::vector<CellFigures> signoff_figures(const std::filesystem::path& report, const std::filesystem::path& reference);
std::string figures_table(const std::vector<CellFigures>& figures);

}
