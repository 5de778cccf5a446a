#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace icorra {

// One timing item of signoff's arcs check, named
// CELL/CORNER/(delay|slew)/RELATED-OUTPUT[~pos|~neg][@WHEN]/(rise|fall)[/between], where WHEN
// is the when of a conditional group, such as !A0&S.
struct ArcItem {
    std::string name;
    std::string cell;
    std::string cell_kind;
    std::string corner;
    std::string measure;
    std::string arc;
    std::string edge;
    bool between = false;
    double table_ps = 0;
    std::vector<double> ngspice_ps;
    double error_ps = 0;
    double error_pct = 0;
};

// The error is the gap to the closest ngspice value, in percent of that value.
std::vector<ArcItem> arc_items(const std::filesystem::path& report);
double median(std::vector<double> values);

// A cell's figures, or with group set, those of one conditional timing group of the cell.
struct CellFigures {
    std::string cell;
    std::string group;
    int kit_entries = 0;
    double kit_median_pct = 0;
    std::map<std::string, double> table_median_pct;    // by timing table, such as cell_rise
    int arc_items = 0;
    double worst_arc_pct = 0;
    double worst_arc_ps = 0;
    std::string worst_item;
};

// Reads signoff's figures and judges nothing. An empty reference path leaves the kit columns empty.
std::vector<CellFigures> signoff_figures(const std::filesystem::path& report, const std::filesystem::path& reference);
std::string figures_table(const std::vector<CellFigures>& figures);

// The worst item of each conditional timing group, named RELATED-OUTPUT@WHEN, in report order.
std::vector<CellFigures> conditional_figures(const std::vector<ArcItem>& items);
std::string conditional_table(const std::vector<CellFigures>& groups);

}
