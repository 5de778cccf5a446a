#include "report/summary.hpp"

#include "kit/corner.hpp"
#include "format/liberty.hpp"
#include "spice/deck.hpp"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace icorra {

double median(std::vector<double> values) {
    std::sort(values.begin(), values.end());
    size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : 0.5 * (values[middle - 1] + values[middle]);
}

static std::vector<std::string> split(const std::string& text, char separator) {
    std::vector<std::string> parts;
    size_t begin = 0;
    for (size_t end; (end = text.find(separator, begin)) != std::string::npos; begin = end + 1)
        parts.push_back(text.substr(begin, end - begin));
    parts.push_back(text.substr(begin));
    return parts;
}

static bool parse_arc_name(ArcItem& item) {
    static const std::string prefix = "sky130_fd_sc_hd__";
    static const std::regex arc("^[A-Za-z0-9_]+-[A-Za-z0-9_]+(~pos|~neg)?(@!?[A-Za-z0-9_]+(&!?[A-Za-z0-9_]+)*)?$");
    auto parts = split(item.name, '/');
    if (parts.size() != 5 && parts.size() != 6)
        return false;
    if (parts[0].rfind(prefix, 0) != 0 || parts[0].size() == prefix.size() || !parse_corner_name(parts[1]))
        return false;
    if ((parts[2] != "delay" && parts[2] != "slew") || !std::regex_match(parts[3], arc))
        return false;
    if ((parts[4] != "rise" && parts[4] != "fall") || (parts.size() == 6 && parts[5] != "between"))
        return false;
    item.cell = parts[0];
    item.cell_kind = parts[0].substr(prefix.size());
    item.corner = parts[1];
    item.measure = parts[2];
    item.arc = parts[3];
    item.edge = parts[4];
    item.between = parts.size() == 6;
    return true;
}

// signoff writes its report with Python's json module, which writes NaN and Infinity bare.
// nlohmann::json refuses these, and numbers past the double range, without naming the item,
// so they are quoted here and the item check names it.
static std::string quote_non_finite(const std::string& text) {
    std::string quoted;
    quoted.reserve(text.size());
    bool inside = false;
    for (size_t k = 0; k < text.size();) {
        char c = text[k];
        if (inside) {
            size_t length = c == '\\' && k + 1 < text.size() ? 2 : 1;
            quoted.append(text, k, length);
            inside = c != '"';
            k += length;
            continue;
        }
        if (c == '"') {
            inside = true;
            quoted += c;
            ++k;
            continue;
        }
        size_t length = 0;
        for (const char* word : {"-Infinity", "Infinity", "NaN"})
            if (text.compare(k, std::strlen(word), word) == 0) {
                length = std::strlen(word);
                break;
            }
        if (!length && (c == '-' || std::isdigit(static_cast<unsigned char>(c)))) {
            length = std::min(text.find_first_not_of("0123456789+-.eE", k), text.size()) - k;
            if (std::isfinite(std::strtod(text.substr(k, length).c_str(), nullptr))) {
                quoted.append(text, k, length);
                k += length;
                continue;
            }
        }
        if (length) {
            quoted += '"' + text.substr(k, length) + '"';
            k += length;
        } else {
            quoted += c;
            ++k;
        }
    }
    return quoted;
}

static double finite_value(const nlohmann::json& value, const std::string& where) {
    if (!value.is_number() || !std::isfinite(value.get<double>()))
        throw std::runtime_error(where + " is " + value.dump() + ", not a finite number");
    return value.get<double>();
}

std::vector<ArcItem> arc_items(const std::filesystem::path& report) {
    nlohmann::json json;
    try {
        json = nlohmann::json::parse(quote_non_finite(read_text(report)));
    } catch (const nlohmann::json::exception& error) {
        throw std::runtime_error(report.string() + ": " + error.what());
    }
    if (!json.is_object() || !json.contains("checks") || !json["checks"].is_object() || !json["checks"].contains("arcs") ||
        !json["checks"]["arcs"].is_object() || !json["checks"]["arcs"].contains("items"))
        throw std::runtime_error(report.string() + " has no arcs section");
    const auto& listed = json["checks"]["arcs"]["items"];
    if (!listed.is_array())
        throw std::runtime_error(report.string() + ": the arcs section's items are not a list");

    std::vector<ArcItem> items;
    for (size_t k = 0; k < listed.size(); ++k) {
        const auto& entry = listed[k];
        if (!entry.is_object() || !entry.contains("name") || !entry["name"].is_string())
            throw std::runtime_error(report.string() + ": arcs item " + std::to_string(k + 1) + " has no name");
        if (!entry.contains("table_ps"))
            continue;
        ArcItem item;
        item.name = entry["name"].get<std::string>();
        std::string where = report.string() + ": item " + item.name;
        if (!parse_arc_name(item))
            throw std::runtime_error(where + " is not named CELL/CORNER/(delay|slew)/RELATED-OUTPUT[~SENSE][@WHEN]/(rise|fall)[/between]");
        item.table_ps = finite_value(entry["table_ps"], where + " table_ps");
        if (!entry.contains("ngspice_ps") || !entry["ngspice_ps"].is_array() || entry["ngspice_ps"].empty())
            throw std::runtime_error(where + " has no ngspice values");
        for (const auto& value : entry["ngspice_ps"])
            item.ngspice_ps.push_back(finite_value(value, where + " ngspice_ps"));

        // the closest ngspice value sets the error
        item.error_ps = INFINITY;
        for (double value : item.ngspice_ps) {
            double gap = std::fabs(item.table_ps - value);
            if (gap < item.error_ps) {
                item.error_ps = gap;
                item.error_pct = 100 * gap / std::max(std::fabs(value), 1e-3);
            }
        }
        items.push_back(item);
    }
    if (items.empty())
        throw std::runtime_error(report.string() + ": the arcs section has no timing item");
    return items;
}

// kit medians of each cell, in all and by timing table, from signoff's reference CSV
static void add_kit_medians(const std::filesystem::path& reference, std::map<std::string, CellFigures>& cells) {
    std::map<std::string, std::vector<double>> errors;
    std::map<std::string, std::map<std::string, std::vector<double>>> table_errors;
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
        auto fields = split(line, ',');
        std::string where = reference.string() + " row " + std::to_string(row);
        if (fields.size() != 7)
            throw std::runtime_error(where + " has " + std::to_string(fields.size()) + " fields, not 7");
        double own = number_of(fields[5], where), kit = number_of(fields[6], where);
        double error = 100 * std::fabs(own - kit) / std::max(std::fabs(kit), 1e-3);
        errors[fields[0]].push_back(error);
        table_errors[fields[0]][fields[3]].push_back(error);
    }
    for (auto& [cell, values] : errors) {
        cells[cell].cell = cell;
        cells[cell].kit_entries = static_cast<int>(values.size());
        cells[cell].kit_median_pct = median(values);
        for (const auto& [table, some] : table_errors[cell])
            cells[cell].table_median_pct[table] = median(some);
    }
}

static void take_worst(CellFigures& figures, const ArcItem& item) {
    ++figures.arc_items;
    if (item.error_pct > figures.worst_arc_pct) {
        figures.worst_arc_pct = item.error_pct;
        figures.worst_arc_ps = item.error_ps;
        figures.worst_item = item.name.substr(item.cell.size() + item.corner.size() + 2);
    }
}

std::vector<CellFigures> signoff_figures(const std::filesystem::path& report, const std::filesystem::path& reference) {
    std::map<std::string, CellFigures> cells;

    // a corner that the kit does not ship has no reference
    if (!reference.empty())
        add_kit_medians(reference, cells);

    for (const auto& item : arc_items(report)) {
        auto& figures = cells[item.cell];
        figures.cell = item.cell;
        take_worst(figures, item);
    }
    std::vector<CellFigures> found;
    for (auto& [cell, figures] : cells)
        found.push_back(figures);
    return found;
}

std::vector<CellFigures> conditional_figures(const std::vector<ArcItem>& items) {
    std::vector<CellFigures> groups;
    for (const auto& item : items) {
        if (item.arc.find('@') == std::string::npos)
            continue;
        auto found = std::find_if(groups.begin(), groups.end(), [&](const CellFigures& group) {
            return group.cell == item.cell && group.group == item.arc;
        });
        if (found == groups.end()) {
            groups.push_back({});
            groups.back().cell = item.cell;
            groups.back().group = item.arc;
            found = groups.end() - 1;
        }
        take_worst(*found, item);
    }
    return groups;
}

std::string conditional_table(const std::vector<CellFigures>& groups) {
    if (groups.empty())
        return "no conditional timing group was judged\n";
    std::string text = "cell                         group                  arc_items worst_arc_% worst_arc_ps worst_item\n";
    char line[400];
    for (const auto& one : groups) {
        std::snprintf(line, sizeof line, "%-28s %-22s %9d %11.2f %12.2f %s\n", one.cell.c_str(), one.group.c_str(),
                      one.arc_items, one.worst_arc_pct, one.worst_arc_ps, one.worst_item.c_str());
        text += line;
    }
    return text;
}

std::string figures_table(const std::vector<CellFigures>& figures) {
    static const std::vector<std::string> tables{"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
    std::string text = "cell                         kit_entries kit_median_% cell_rise_% cell_fall_% rise_tran_% fall_tran_%"
                       " arc_items worst_arc_% worst_arc_ps worst_item\n";
    char line[400];
    for (const auto& one : figures) {
        if (one.kit_entries)
            std::snprintf(line, sizeof line, "%-28s %11d %12.2f", one.cell.c_str(), one.kit_entries, one.kit_median_pct);
        else
            std::snprintf(line, sizeof line, "%-28s %11d %12s", one.cell.c_str(), 0, "-");
        text += line;
        for (const auto& table : tables) {
            auto found = one.table_median_pct.find(table);
            if (found == one.table_median_pct.end())
                std::snprintf(line, sizeof line, " %11s", "-");
            else
                std::snprintf(line, sizeof line, " %11.2f", found->second);
            text += line;
        }
        std::snprintf(line, sizeof line, " %9d %11.2f %12.2f %s\n", one.arc_items, one.worst_arc_pct, one.worst_arc_ps,
                      one.worst_item.c_str());
        text += line;
    }
    return text;
}

}
