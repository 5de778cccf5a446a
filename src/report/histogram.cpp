#include "report/histogram.hpp"

#include "spice/deck.hpp"
#include "spice/process.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <stdexcept>

namespace icorra {

const std::array<const char*, error_bin_count> error_bin_labels = {
    "0-0.5%", "0.5-1%", "1-2%", "2-3%", "3-4%", "4-5%", ">5%,<=2ps", ">5%,>2ps"};

static const std::array<double, 6> bin_edges_pct = {0.5, 1, 2, 3, 4, 5};
static const double floor_ps = 2;

int error_bin(const ArcItem& item) {
    for (size_t k = 0; k < bin_edges_pct.size(); ++k)
        if (item.error_pct <= bin_edges_pct[k])
            return static_cast<int>(k);
    return item.error_ps <= floor_ps ? 6 : 7;
}

static ArcClass gather(const std::vector<const ArcItem*>& members) {
    ArcClass group;
    std::vector<double> errors;
    for (const ArcItem* item : members) {
        if (!group.items || item->error_pct > group.worst_pct.error_pct)
            group.worst_pct = *item;
        if (!group.items || item->error_ps > group.worst_ps.error_ps)
            group.worst_ps = *item;
        ++group.bins[error_bin(*item)];
        errors.push_back(item->error_pct);
        ++group.items;
    }
    group.median_pct = median(errors);
    return group;
}

std::vector<ArcClass> arc_classes(const std::vector<ArcItem>& items) {
    std::vector<std::string> kinds;
    for (const auto& item : items)
        if (std::find(kinds.begin(), kinds.end(), item.cell_kind) == kinds.end())
            kinds.push_back(item.cell_kind);

    std::vector<ArcClass> classes;
    for (const auto& kind : kinds)
        for (const char* measure : {"delay", "slew"})
            for (const char* edge : {"rise", "fall"})
                for (bool between : {false, true}) {
                    std::vector<const ArcItem*> members;
                    for (const auto& item : items)
                        if (item.cell_kind == kind && item.measure == measure && item.edge == edge && item.between == between)
                            members.push_back(&item);
                    if (members.empty())
                        continue;
                    ArcClass group = gather(members);
                    group.cell_kind = kind;
                    group.measure = measure;
                    group.edge = edge;
                    group.between = between;
                    classes.push_back(group);
                }

    std::vector<const ArcItem*> all;
    for (const auto& item : items)
        all.push_back(&item);
    ArcClass library = gather(all);
    library.library = true;
    classes.push_back(library);
    return classes;
}

static std::string short_name(const ArcItem& item) {
    return item.cell_kind + "/" + item.measure + "/" + item.arc + "/" + item.edge + (item.between ? "/between" : "");
}

static std::string padded(const std::string& text, int width) {
    return text + std::string(std::max(0, width - static_cast<int>(text.size())), ' ');
}

std::string histogram_table(const std::vector<ArcClass>& classes, const std::string& source) {
    // within a class the arc alone names the item
    std::vector<std::pair<std::string, std::string>> worst;
    int cell_width = 7, item_width = 12;
    for (const auto& group : classes) {
        cell_width = std::max(cell_width, static_cast<int>(group.cell_kind.size()));
        if (group.library)
            worst.emplace_back(short_name(group.worst_pct), short_name(group.worst_ps));
        else
            worst.emplace_back(group.worst_pct.arc, group.worst_ps.arc);
        item_width = std::max(item_width, static_cast<int>(worst.back().first.size()));
    }

    std::string text = "Written by icorra histogram: the timing arc items of " + source + " by class.\n"
                       "The error is the gap from the table value to the closest ngspice value, in percent of that value.\n"
                       "Bins count items by error in percent, each bin holding its upper edge. Items over 5 % are split at 2 ps.\n\n";
    char field[200];
    std::snprintf(field, sizeof field, "%-*s %-7s %-4s %-7s %5s %8s %7s %8s", cell_width, "cell", "measure", "edge", "points",
                  "items", "median_%", "worst_%", "worst_ps");
    text += field;
    for (const char* label : error_bin_labels) {
        std::snprintf(field, sizeof field, " %6s", label);
        text += field;
    }
    text += "  " + padded("worst_%_item", item_width) + " worst_ps_item\n";

    for (size_t row = 0; row < classes.size(); ++row) {
        const auto& group = classes[row];
        if (group.library)
            std::snprintf(field, sizeof field, "%-*s %-7s %-4s %-7s", cell_width, "library", "all", "all", "all");
        else
            std::snprintf(field, sizeof field, "%-*s %-7s %-4s %-7s", cell_width, group.cell_kind.c_str(),
                          group.measure.c_str(), group.edge.c_str(), group.between ? "between" : "grid");
        text += field;
        std::snprintf(field, sizeof field, " %5d %8.2f %7.2f %8.2f", group.items, group.median_pct, group.worst_pct.error_pct,
                      group.worst_ps.error_ps);
        text += field;
        for (int k = 0; k < error_bin_count; ++k) {
            std::snprintf(field, sizeof field, " %*d", std::max(6, static_cast<int>(std::strlen(error_bin_labels[k]))),
                          group.bins[k]);
            text += field;
        }
        text += "  " + padded(worst[row].first, item_width) + " " + worst[row].second + "\n";
    }
    return text;
}

static std::string class_label(const ArcClass& group) {
    return group.measure + " " + group.edge + " " + (group.between ? "between" : "grid");
}

static std::string histogram_data(const std::vector<ArcClass>& classes, std::vector<std::string>& kinds) {
    std::string text = "# items per error bin of each arc class, one block per cell kind\n# class items";
    for (const char* label : error_bin_labels)
        text += std::string(" ") + label;
    text += "\n";
    for (const auto& group : classes) {
        if (group.library)
            continue;
        if (kinds.empty() || kinds.back() != group.cell_kind) {
            if (!kinds.empty())
                text += "\n\n";
            kinds.push_back(group.cell_kind);
            text += "# " + group.cell_kind + "\n";
        }
        text += "\"" + class_label(group) + "\" " + std::to_string(group.items);
        for (int count : group.bins)
            text += " " + std::to_string(count);
        text += "\n";
    }
    return text;
}

static std::string quoted(const std::string& text) {
    std::string result = "'";
    for (char c : text)
        result += c == '\'' ? std::string("''") : std::string(1, c);
    return result + "'";
}

static std::string histogram_script(const std::vector<ArcClass>& classes, const std::vector<std::string>& kinds,
                                    const std::string& source) {
    int bars = 0, tallest = 0;
    for (const auto& group : classes)
        if (!group.library) {
            ++bars;
            tallest = std::max(tallest, group.items);
        }
    int width = std::max(900, 260 + 22 * (bars + static_cast<int>(kinds.size())));

    // Enhanced text would set the digit after a cell kind's underscore as a subscript. gnuplot
    // places the cell kind titles from the x label, so the two vertical offsets cancel.

    std::string text = "set terminal pngcairo noenhanced size " + std::to_string(width) + ",760 font 'sans,11'\n"
                       "set output 'histogram.png'\n"
                       "set title " + quoted("Timing arcs of " + source + ": table value against the closest ngspice value") + "\n"
                       "set ylabel 'timing arc items'\n"
                       "set xlabel 'arc class (table, output edge, grid or between points) by cell kind' offset 0,-1.5\n"
                       "set bmargin 15\n"
                       "set style data histograms\n"
                       "set style histogram rowstacked title font ',12' offset character 0,1.5\n"
                       "set style fill solid 1.0 border rgb '#404040'\n"
                       "set boxwidth 0.75\n"
                       "set xtics rotate by 90 right nomirror scale 0\n"
                       "set ytics " + std::to_string(std::max(1, (tallest + 9) / 10)) + " nomirror\n"
                       "set grid ytics\n"
                       "set yrange [0:" + std::to_string(tallest + 1) + "]\n"
                       "set key outside right top vertical title 'error against ngspice'\n";
    static const std::array<const char*, error_bin_count> colours = {"#006d2c", "#41ab5d", "#a1d99b", "#ffffb2",
                                                                     "#fecc5c", "#fd8d3c", "#f03b20", "#bd0026"};
    for (int k = 0; k < error_bin_count; ++k)
        text += "set linetype " + std::to_string(k + 1) + " lc rgb '" + colours[k] + "'\n";
    text += "array bin[" + std::to_string(error_bin_count) + "] = [";
    for (int k = 0; k < error_bin_count; ++k)
        text += std::string(k ? ", " : "") + quoted(error_bin_labels[k]);
    text += "]\n";

    // the first two data columns are the class and its item count
    text += "plot";
    for (size_t block = 0; block < kinds.size(); ++block) {
        std::string index = std::to_string(block);
        std::string title = block ? "notitle" : "title bin[1]";
        std::string titles = block ? "notitle" : "title bin[k]";
        text += std::string(block ? ", \\\n     " : " ") + "newhistogram " + quoted(kinds[block]) + " lt 1, 'histogram.dat' index " +
                index + " using 3:xtic(1) " + title + ", for [k=2:" + std::to_string(error_bin_count) + "] '' index " + index +
                " using (column(k + 2)) " + titles;
    }
    return text + "\n";
}

static void run_gnuplot(const fs::path& folder) {
    fs::path script = folder / "histogram.gp", log = folder / "histogram.log";
    Finished finished = run_program(folder, {"gnuplot", "histogram.gp"}, log);
    if (WIFEXITED(finished.status) && WEXITSTATUS(finished.status) == 127)
        throw std::runtime_error("gnuplot did not start for " + script.string() + "; it is not on PATH");
    if (!exited_cleanly(finished)) {
        std::string said = read_text(log);
        throw std::runtime_error("gnuplot exited with " + exit_text(finished) + " on " + script.string() +
                                 (said.empty() ? "" : ":\n" + said));
    }
}

static bool has_png_signature(const fs::path& path) {
    static const std::string signature = "\x89PNG\r\n\x1a\n";
    std::ifstream stream(path, std::ios::binary);
    std::string start(signature.size(), '\0');
    return stream.read(&start[0], static_cast<std::streamsize>(start.size())) && start == signature;
}

std::string write_histogram(const fs::path& report, const fs::path& folder) {
    auto classes = arc_classes(arc_items(report));
    std::string source = report.filename().string();

    // a failed run leaves no table or picture of an earlier one
    fs::create_directories(folder);
    fs::remove(folder / "histogram.txt");
    fs::remove(folder / "histogram.png");

    std::vector<std::string> kinds;
    write_text(folder / "histogram.dat", histogram_data(classes, kinds));
    write_text(folder / "histogram.gp", histogram_script(classes, kinds, source));
    run_gnuplot(folder);
    fs::path picture = folder / "histogram.png";
    if (!has_png_signature(picture))
        throw std::runtime_error("gnuplot wrote no PNG at " + picture.string() + " from " + (folder / "histogram.gp").string());

    std::string table = histogram_table(classes, report.string());
    write_text(folder / "histogram.txt", table);
    return table;
}

}
