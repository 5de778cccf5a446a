#include "report/summary.hpp"

#include "spice/deck.hpp"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <stdexcept>

namespace icorra {

static double median(std::vector<double> values) {
    std::sort(values.begin(), values.end());
    size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : 0.5 * (values[middle - 1] + values[middle]);
}

static double finite(const std::string& text, const std::string& where) {
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || text.empty() || !std::isfinite(value))
        throw std::runtime_error(where + ": \"" + text + "\" is not a number");
    return value;
}

std::vector<CellFigures> signoff_figures(const std::filesystem::path& report, const std::filesystem::path& reference) {
    std::map<std::string, CellFigures> cells;
    std::map<std::string, std::vector<double>> errors;

    std::istringstream lines(read_text(reference));
    std::string line;
    if (!std::getline(lines, line) || line.rfind("cell,arc,timing_type,table,index,own_ps,kit_ps", 0) != 0)
        throw std::runtime_error(reference.string() + " does not start with signoff's reference columns");
    int row = 1;
    while (std::getline(lines, line)) {
        ++row;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (line.empty())
            continue;
        std::vector<std::string> fields;
        std::istringstream parts(line);
        std::string field;
        while (std::getline(parts, field, ','))
            fields.push_back(field);
        std::string where = reference.string() + " row " + std::to_string(row);
        if (fields.size() != 7)
            throw std::runtime_error(where + " has " + std::to_string(fields.size()) + " fields, not 7");
        double own = finite(fields[5], where), kit = finite(fields[6], where);
        errors[fields[0]].push_back(100 * std::fabs(own - kit) / std::max(std::fabs(kit), 1e-3));
    }
    for (auto& [cell, values] : errors) {
        cells[cell].cell = cell;
        cells[cell].kit_entries = static_cast<int>(values.size());
        cells[cell].kit_median_pct = median(values);
    }

    nlohmann::json json;
    try {
        json = nlohmann::json::parse(read_text(report));
    } catch (const nlohmann::json::exception& error) {
        throw std::runtime_error(report.string() + ": " + error.what());
    }
    if (!json.contains("checks") || !json["checks"].contains("arcs") || !json["checks"]["arcs"].contains("items"))
        throw std::runtime_error(report.string() + " has no arcs section");
    for (const auto& item : json["checks"]["arcs"]["items"]) {
        if (!item.contains("table_ps"))
            continue;
        std::string name = item.at("name").get<std::string>();
        const auto& table = item.at("table_ps");
        const auto& simulated = item.at("ngspice_ps");
        if (!table.is_number() || !simulated.is_array() || simulated.empty())
            throw std::runtime_error(report.string() + ": item " + name + " has no table and ngspice values");
        double best_ps = INFINITY, best_pct = INFINITY;
        for (const auto& value : simulated) {
            if (!value.is_number())
                throw std::runtime_error(report.string() + ": item " + name + " has a value that is not a number");
            double gap = std::fabs(table.get<double>() - value.get<double>());
            if (gap < best_ps) {
                best_ps = gap;
                best_pct = 100 * gap / std::max(std::fabs(value.get<double>()), 1e-3);
            }
        }
        std::string cell = name.substr(0, name.find('/'));
        auto& figures = cells[cell];
        figures.cell = cell;
        ++figures.arc_items;
        if (best_pct > figures.worst_arc_pct) {
            figures.worst_arc_pct = best_pct;
            figures.worst_arc_ps = best_ps;
            figures.worst_item = name.substr(name.find('/', name.find('/') + 1) + 1);
        }
    }
    std::vector<CellFigures> found;
    for (auto& [cell, figures] : cells)
        found.push_back(figures);
    return found;
}

std::string figures_table(const std::vector<CellFigures>& figures) {
    std::string text = "cell                         kit_entries kit_median_% arc_items worst_arc_% worst_arc_ps worst_item\n";
    char line[300];
    for (const auto& one : figures) {
        std::snprintf(line, sizeof line, "%-28s %11d %12.2f %9d %11.2f %12.2f %s\n", one.cell.c_str(), one.kit_entries,
                      one.kit_median_pct, one.arc_items, one.worst_arc_pct, one.worst_arc_ps, one.worst_item.c_str());
        text += line;
    }
    return text;
}

}
