#include "liberty/contrast.hpp"

#include "kit/header.hpp"
#include "liberty/lookup.hpp"
#include "report/summary.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace icorra {

double EntryDifference::percent() const {
    if (first == 0)
        throw std::runtime_error(arc + ": an entry of zero has no relative difference");
    return 100 * seconds() / std::fabs(first);
}

namespace {

const std::vector<std::pair<std::string, std::pair<std::string, std::string>>> timing_tables{
    {"cell_rise", {"delay", "rise"}},
    {"cell_fall", {"delay", "fall"}},
    {"rise_transition", {"transition", "rise"}},
    {"fall_transition", {"transition", "fall"}},
};

std::string kind_of(const std::string& cell) {
    size_t split = cell.rfind("__");
    return split == std::string::npos ? cell : cell.substr(split + 2);
}

struct Scales {
    double time = 0, capacitance = 0;
};

Scales scales_of(const Group& library) {
    Header header = read_header(library, library.name());
    return {header.units.time.seconds_or_si, header.units.capacitance};
}

// the writer puts slew on index_1 and load on index_2, as the kit's templates do
void require_slew_by_load(const Group& library, const Group& table, const std::string& where) {
    const Group* layout = library.find("lu_table_template", table.name());
    if (!layout)
        throw std::runtime_error(where + ": no lu_table_template " + table.name());
    if (layout->text("variable_1") != "input_net_transition" ||
        layout->text("variable_2") != "total_output_net_capacitance")
        throw std::runtime_error(where + ": template " + table.name() + " is not indexed by input slew, then load");
}

std::string arc_of(const Group& pin, const Group& timing) {
    std::string sense = timing.text("timing_sense");
    std::string arc = timing.text("related_pin") + "-" + pin.name();
    return sense == "non_unate" ? arc + "~non_unate" : arc;
}

double capacitance_of(const Group& pin, double scale, const std::string& where) {
    if (!pin.attribute("capacitance"))
        throw std::runtime_error(where + ": input pin " + pin.name() + " has no capacitance");
    return pin.number("capacitance") * scale;
}

bool is_input(const Group& pin) { return pin.text("direction") == "input"; }

}

Contrast contrast_libraries(const Group& first, const Group& second) {
    Scales first_scale = scales_of(first), second_scale = scales_of(second);
    Contrast contrast;
    // entries of each class, in the order of contrast.classes
    std::vector<std::vector<EntryDifference>> gathered;
    auto bucket = [&](const std::string& kind, const std::string& measure, const std::string& edge) -> size_t {
        for (size_t k = 0; k < contrast.classes.size(); ++k) {
            const auto& group = contrast.classes[k];
            if (group.cell_kind == kind && group.measure == measure && group.edge == edge)
                return k;
        }
        ContrastClass group;
        group.cell_kind = kind;
        group.measure = measure;
        group.edge = edge;
        contrast.classes.push_back(group);
        gathered.emplace_back();
        return gathered.size() - 1;
    };

    for (const Group* cell : second.all("cell"))
        if (!first.find("cell", cell->name()))
            contrast.unmatched.push_back(cell->name() + " is only in the second library");
    for (const Group* cell : first.all("cell")) {
        const Group* other = second.find("cell", cell->name());
        if (!other) {
            contrast.unmatched.push_back(cell->name() + " is only in the first library");
            continue;
        }
        std::string kind = kind_of(cell->name());
        for (const auto& [table, names] : timing_tables)
            bucket(kind, names.first, names.second);

        for (const Group* pin : cell->all("pin")) {
            const Group* other_pin = other->find("pin", pin->name());
            if (!other_pin) {
                contrast.unmatched.push_back(cell->name() + " pin " + pin->name() + " is only in the first library");
                continue;
            }
            if (is_input(*pin))
                contrast.pins.push_back({kind, pin->name(), capacitance_of(*pin, first_scale.capacitance, cell->name()),
                                         capacitance_of(*other_pin, second_scale.capacitance, cell->name())});

            for (const Group* timing : other_pin->all("timing"))
                if (condition_of(*timing).empty() && !twin_group(*pin, *timing))
                    contrast.unmatched.push_back(cell->name() + " arc " + arc_of(*pin, *timing) +
                                                 " is only in the second library");

            for (const Group* timing : pin->all("timing")) {
                if (!condition_of(*timing).empty())
                    continue;
                std::string arc = arc_of(*pin, *timing);
                const Group* other_timing = twin_group(*other_pin, *timing);
                if (!other_timing) {
                    contrast.unmatched.push_back(cell->name() + " arc " + arc + " is only in the first library");
                    continue;
                }
                for (const auto& [type, names] : timing_tables) {
                    auto mine = timing->all(type), theirs = other_timing->all(type);
                    std::string where = cell->name() + " " + arc + " " + type;
                    if (mine.size() != 1 || theirs.size() != 1)
                        throw std::runtime_error(where + ": each library must hold one such table");
                    require_slew_by_load(first, *mine.front(), where);
                    require_slew_by_load(second, *theirs.front(), where);
                    Table a = scaled(liberty_table(*mine.front(), where), first_scale.time, first_scale.capacitance,
                                     first_scale.time);
                    Table b = scaled(liberty_table(*theirs.front(), where), second_scale.time,
                                     second_scale.capacitance, second_scale.time);
                    auto& entries = gathered[bucket(kind, names.first, names.second)];

                    // points of both grids, since refinement adds rows to each on its own
                    for (const auto& point : shared_points(a, b))
                        entries.push_back({arc, a.index_1[point.row], a.index_2[point.column],
                                           a.at(point.row, point.column), b.at(point.other_row, point.other_column)});
                }
            }
        }
        for (const Group* pin : other->all("pin"))
            if (!cell->find("pin", pin->name()))
                contrast.unmatched.push_back(cell->name() + " pin " + pin->name() + " is only in the second library");
    }

    // the library rows gather every cell's entries of a class
    size_t cell_classes = contrast.classes.size(), total = 0;
    for (size_t k = 0; k < cell_classes; ++k) {
        size_t whole = bucket("library", contrast.classes[k].measure, contrast.classes[k].edge);
        gathered[whole].insert(gathered[whole].end(), gathered[k].begin(), gathered[k].end());
        total += gathered[k].size();
    }

    for (size_t k = 0; k < contrast.classes.size(); ++k) {
        const auto& entries = gathered[k];
        auto& group = contrast.classes[k];
        group.entries = static_cast<int>(entries.size());
        if (entries.empty())
            continue;
        std::vector<double> shares;
        for (const auto& entry : entries)
            shares.push_back(entry.percent());
        group.median_pct = median(shares);
        group.largest_pct = group.largest_seconds = entries.front();
        for (const auto& entry : entries) {
            if (std::fabs(entry.percent()) > std::fabs(group.largest_pct.percent()))
                group.largest_pct = entry;
            if (std::fabs(entry.seconds()) > std::fabs(group.largest_seconds.seconds()))
                group.largest_seconds = entry;
        }
    }
    if (total == 0)
        throw std::runtime_error("the two libraries share no timing table entry");
    return contrast;
}

std::string contrast_table(const Contrast& contrast, const std::string& first, const std::string& second) {
    std::string text = "Written by icorra contrast: the default timing groups of " + second + "\nagainst those of " +
                       first + "\nat the grid points that both hold. A difference is the second library's entry less "
                       "the first's,\nin percent of the first's and in ps. Each largest is the entry of greatest "
                       "magnitude, given at its arc, input slew and load.\n\n";
    auto at = [](const EntryDifference& entry) {
        char field[96];
        std::snprintf(field, sizeof field, "%s %.2fps %.2ffF", entry.arc.c_str(), entry.slew * 1e12, entry.load * 1e15);
        return std::string(field);
    };
    char line[320];
    std::snprintf(line, sizeof line, "%-8s %-10s %-4s %7s %9s %10s %-28s %11s %s\n", "cell", "measure", "edge",
                  "entries", "median_%", "largest_%", "at", "largest_ps", "at");
    text += line;
    for (const auto& group : contrast.classes) {
        if (group.entries == 0) {
            std::snprintf(line, sizeof line, "%-8s %-10s %-4s %7d %9s %10s %-28s %11s %s\n", group.cell_kind.c_str(),
                          group.measure.c_str(), group.edge.c_str(), 0, "-", "-", "-", "-", "-");
            text += line;
            continue;
        }
        std::snprintf(line, sizeof line, "%-8s %-10s %-4s %7d %9.2f %10.2f %-28s %11.2f %s\n", group.cell_kind.c_str(),
                      group.measure.c_str(), group.edge.c_str(), group.entries, group.median_pct,
                      group.largest_pct.percent(), at(group.largest_pct).c_str(),
                      group.largest_seconds.seconds() * 1e12, at(group.largest_seconds).c_str());
        text += line;
    }

    text += "\n";
    std::snprintf(line, sizeof line, "%-8s %-4s %9s %10s %13s\n", "cell", "pin", "first_fF", "second_fF",
                  "difference_%");
    text += line;
    for (const auto& pin : contrast.pins) {
        std::snprintf(line, sizeof line, "%-8s %-4s %9.4f %10.4f %13.2f\n", pin.cell_kind.c_str(), pin.pin.c_str(),
                      pin.first * 1e15, pin.second * 1e15, 100 * (pin.second - pin.first) / pin.first);
        text += line;
    }

    for (const auto& name : contrast.unmatched)
        text += "\nunmatched: " + name;
    if (!contrast.unmatched.empty())
        text += "\n";
    return text;
}

}
