#include "kit/kit.hpp"

#include "format/liberty.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <utility>

namespace icorra {

Kit Kit::open(const std::string& requested) {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw std::runtime_error("PDK_ROOT is not set");
    std::string name = requested;
    if (name.empty()) {
        const char* given = std::getenv("PDK");
        name = given && *given ? given : "sky130A";
    }
    Kit kit;
    kit.name = name;
    kit.root = fs::path(root) / name;
    if (!fs::is_directory(kit.cells()))
        throw std::runtime_error("kit " + name + " has no " + kit.library + " under " + root);
    return kit;
}

fs::path Kit::liberty(const std::string& corner) const {
    return cells() / "lib" / (library + "__" + corner + ".lib");
}

std::vector<ShippedCorner> shipped_corners(const Kit& kit) {
    std::vector<ShippedCorner> found;
    fs::path folder = kit.cells() / "lib";
    if (!fs::is_directory(folder))
        throw std::runtime_error("kit " + kit.name + " has no Liberty folder " + folder.string());
    std::vector<fs::path> files;
    for (const auto& entry : fs::directory_iterator(folder))
        if (entry.path().extension() == ".lib" && entry.path().string().find("ccsnoise") == std::string::npos)
            files.push_back(entry.path());
    std::sort(files.begin(), files.end());
    for (const auto& file : files) {
        Group library = read_liberty_head(file);
        auto conditions = library.all("operating_conditions");
        if (conditions.size() != 1)
            throw std::runtime_error(file.string() + " has " + std::to_string(conditions.size()) +
                                     " operating_conditions groups, not one");
        std::string name = conditions.front()->name();
        auto parsed = parse_corner_name(name);
        if (!parsed)
            throw std::runtime_error(file.string() + ": operating_conditions " + name + " is no corner name");
        parsed->vdd = conditions.front()->number("voltage");
        parsed->temp = conditions.front()->number("temperature");
        found.push_back({*parsed, file});
    }
    if (found.empty())
        throw std::runtime_error("kit " + kit.name + " ships no Liberty in " + folder.string());
    return found;
}

// supply first, then temperature
static std::pair<double, double> distance(const Corner& one, const Corner& other) {
    return {std::fabs(one.vdd - other.vdd), std::fabs(one.temp - other.temp)};
}

ShippedCorner nearest_shipped(const std::vector<ShippedCorner>& shipped, const Corner& corner) {
    const ShippedCorner* nearest = corner_status(shipped, corner).nearest;
    if (!nearest)
        throw std::runtime_error("the kit ships no corner of process " + corner.process);
    return *nearest;
}

Corner resolve_corner(const std::string& name, const std::vector<ShippedCorner>& shipped) {
    for (const auto& one : shipped)
        if (one.corner.name == name)
            return one.corner;
    auto parsed = parse_corner_name(name);
    if (!parsed)
        throw std::runtime_error("\"" + name + "\" is no corner name such as tt_025C_1v80");
    return *parsed;
}

std::vector<std::string> model_sections(const Kit& kit) {
    std::ifstream file(kit.models());
    if (!file)
        throw std::runtime_error("the kit's model file " + kit.models().string() + " does not exist");
    std::vector<std::string> sections;
    for (std::string line; std::getline(file, line);) {
        std::istringstream words(line);
        std::string card, section;
        if (words >> card >> section && (card == ".lib" || card == ".LIB") && !(words >> card))
            sections.push_back(section);
    }
    return sections;
}

void check_corner(const Kit& kit, const std::vector<ShippedCorner>& shipped, const Corner& corner) {
    auto sections = model_sections(kit);
    if (std::find(sections.begin(), sections.end(), corner.process) == sections.end())
        throw std::runtime_error("corner " + corner.name + ": the kit's model file " + kit.models().string() +
                                 " has no section for process " + corner.process);
    if (shipped.empty())
        throw std::runtime_error("the kit ships no corner whose supplies bound a new one");
    auto [low, high] = std::minmax_element(shipped.begin(), shipped.end(), [](const auto& first, const auto& second) {
        return first.corner.vdd < second.corner.vdd;
    });
    if (corner.vdd < low->corner.vdd - 1e-9 || corner.vdd > high->corner.vdd + 1e-9) {
        char text[200];
        std::snprintf(text, sizeof text, ": the supply of %.2f V lies outside the %.2f to %.2f V of the kit's shipped corners",
                      corner.vdd, low->corner.vdd, high->corner.vdd);
        throw std::runtime_error("corner " + corner.name + text);
    }
}

CornerStatus corner_status(const std::vector<ShippedCorner>& shipped, const Corner& corner) {
    CornerStatus status{corner, nullptr, nullptr};
    for (const auto& one : shipped) {
        if (one.corner.process != corner.process)
            continue;
        auto [supply, temperature] = distance(one.corner, corner);
        if (supply < 1e-9 && temperature < 1e-9)
            status.shipped = &one;
        if (!status.nearest || distance(one.corner, corner) < distance(status.nearest->corner, corner))
            status.nearest = &one;
    }
    return status;
}

std::string corner_listing(const std::vector<ShippedCorner>& shipped) {
    std::string text = "corner           process  vdd_V  temp_C  file\n";
    char line[400];
    for (const auto& one : shipped) {
        std::snprintf(line, sizeof line, "%-16s %-7s %6.2f %7g  %s\n", one.corner.name.c_str(),
                      one.corner.process.c_str(), one.corner.vdd, one.corner.temp, one.file.filename().c_str());
        text += line;
    }
    return text;
}

std::string status_line(const CornerStatus& status) {
    const Corner& corner = status.corner;
    char figures[120];
    std::snprintf(figures, sizeof figures, "%s (%s, %.2f V, %g C)", corner.name.c_str(), corner.process.c_str(),
                  corner.vdd, corner.temp);
    std::string text = figures;
    if (status.shipped)
        text += " is shipped in " + status.shipped->file.filename().string();
    else if (status.nearest)
        text += " is not shipped; its header comes from " + status.nearest->file.filename().string();
    else
        text += " is not shipped, nor is any corner of its process to take a header from";
    if (extrapolated(corner))
        text += "; " + extrapolation_note(corner);
    return text;
}

}
