#pragma once

#include "report/summary.hpp"

#include <array>
#include <filesystem>
#include <string>
#include <vector>

namespace icorra {

// Bins in percent, each holding its upper edge. Items over 5 % are split at 2 ps, so the
// last two bins tell the items within the 2 ps floor from the rest.
constexpr int error_bin_count = 8;
extern const std::array<const char*, error_bin_count> error_bin_labels;
int error_bin(const ArcItem& item);

// A cell kind, delay or slew, output edge and grid or between points; the whole library
// is one more class with library set.
struct ArcClass {
    std::string cell_kind;
    std::string measure;
    std::string edge;
    bool between = false;
    bool library = false;
    int items = 0;
    double median_pct = 0;
    ArcItem worst_pct;
    ArcItem worst_ps;
    std::array<int, error_bin_count> bins{};
};

// Cell kinds in report order, then delay before slew, rise before fall, grid before between.
std::vector<ArcClass> arc_classes(const std::vector<ArcItem>& items);
std::string histogram_table(const std::vector<ArcClass>& classes, const std::string& source);

// Writes histogram.txt, .dat, .gp and .png into the folder and returns the table. Throws,
// writing no table, when gnuplot is missing, fails or leaves no PNG.
std::string write_histogram(const std::filesystem::path& report, const std::filesystem::path& folder);

}
