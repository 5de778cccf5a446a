#pragma once

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

namespace icorra {

namespace fs = std::filesystem;

struct Group {
    std::string type;
    std::vector<std::string> args;
    std::vector<std::pair<std::string, std::string>> simple;
    std::vector<std::pair<std::string, std::vector<std::string>>> complex;
    std::vector<Group> groups;
    int line = 0;

    std::string name() const { return args.empty() ? "" : args.front(); }
    const std::string* attribute(const std::string& key) const;
    std::string text(const std::string& key) const;
    double number(const std::string& key) const;
    const std::vector<std::string>* complex_attribute(const std::string& key) const;
    std::vector<const Group*> all(const std::string& type) const;
    const Group* find(const std::string& type, const std::string& name) const;
};

Group parse_liberty(const std::string& text, const std::string& source);
Group read_liberty(const fs::path& path);

// The library group up to its first cell, for the header alone.
Group read_liberty_head(const fs::path& path);

std::vector<double> numbers_of(const std::vector<std::string>& args, const std::string& where);
// A finite number with nothing but blanks around it; anything else throws naming where.
double number_of(const std::string& text, const std::string& where);

}
