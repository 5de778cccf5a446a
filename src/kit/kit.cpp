#include "kit/kit.hpp"

#include "liberty/parser.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <stdexcept>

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

ShippedCorner nearest_shipped(const std::vector<ShippedCorner>& shipped, const Corner& corner) {
    const ShippedCorner* best = nullptr;
    for (const auto& candidate : shipped) {
        if (candidate.corner.process != corner.process)
            continue;
        auto distance = [&](const ShippedCorner& one) {
            return std::make_pair(std::fabs(one.corner.vdd - corner.vdd), std::fabs(one.corner.temp - corner.temp));
        };
        if (!best || distance(candidate) < distance(*best))
            best = &candidate;
    }
    if (!best)
        throw std::runtime_error("the kit ships no corner of process " + corner.process);
    return *best;
}

}
