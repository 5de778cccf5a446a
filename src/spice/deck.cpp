#include "spice/deck.hpp"

#include <unistd.h>

#include <atomic>
#include <cctype>
#include <cstdio>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

namespace icorra {

std::string render(const std::string& text, const std::map<std::string, std::string>& fields,
                   const std::string& source) {
    std::string out;
    std::set<std::string> unknown;
    size_t at = 0;
    while (at < text.size()) {
        size_t open = text.find('{', at);
        if (open == std::string::npos) {
            out += text.substr(at);
            break;
        }
        out += text.substr(at, open - at);
        size_t close = text.find('}', open);
        if (close == std::string::npos)
            throw std::runtime_error(source + ": unclosed field at offset " + std::to_string(open));
        std::string name = text.substr(open + 1, close - open - 1);
        auto found = fields.find(name);
        if (found == fields.end())
            unknown.insert(name);
        else
            out += found->second;
        at = close + 1;
    }
    if (!unknown.empty()) {
        std::string names;
        for (const auto& name : unknown)
            names += (names.empty() ? "" : ", ") + name;
        throw std::runtime_error(source + ": no value for field " + names);
    }
    return out;
}

std::string read_text(const fs::path& path) {
    std::ifstream stream(path, std::ios::binary);
    if (!stream)
        throw std::runtime_error("cannot read " + path.string());
    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
}

void write_text(const fs::path& path, const std::string& text) {
    if (path.has_parent_path())
        fs::create_directories(path.parent_path());
    // several processes may write the same cache entry, so each writes its own part first
    static std::atomic<unsigned> count{0};
    fs::path part = path;
    part += ".part." + std::to_string(getpid()) + "." + std::to_string(count++);
    {
        std::ofstream stream(part, std::ios::binary);
        if (!stream)
            throw std::runtime_error("cannot write " + path.string());
        stream << text;
        if (!stream)
            throw std::runtime_error("cannot write " + path.string());
    }
    fs::rename(part, path);
}

static void expand(const fs::path& library, const std::string& section, ModelSet& set, int depth) {
    if (depth > 4)
        throw std::runtime_error(library.string() + ": sections nest too deeply at " + section);
    std::istringstream lines(read_text(library));
    std::string line;
    bool inside = false, found = false;
    const std::regex start("^\\.lib\\s+(\\S+)\\s*$", std::regex::icase);
    const std::regex end("^\\.endl\\b.*", std::regex::icase);
    std::smatch match;
    while (std::getline(lines, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (!inside) {
            if (std::regex_match(line, match, start) && match[1] == section)
                inside = found = true;
            continue;
        }
        if (std::regex_match(line, end))
            break;
        std::istringstream words(line);
        std::string card, first, second;
        words >> card >> first >> second;
        auto unquote = [](std::string word) {
            if (word.size() >= 2 && (word.front() == '"' || word.front() == '\''))
                word = word.substr(1, word.size() - 2);
            return word;
        };
        if (card == ".include" || card == ".inc") {
            fs::path file = library.parent_path() / unquote(first);
            if (!fs::exists(file))
                throw std::runtime_error(library.string() + " section " + section + ": missing " + file.string());
            set.lines.push_back(".include " + file.string());
            set.files.push_back(file);
        } else if (card == ".lib") {
            expand(library.parent_path() / unquote(first), second, set, depth + 1);
        } else if (!card.empty() && card[0] == '.') {
            set.lines.push_back(line);
        }
    }
    if (!found)
        throw std::runtime_error(library.string() + ": no section " + section);
}

ModelSet model_section(const fs::path& library, const std::string& section) {
    ModelSet set;
    expand(library, section, set, 0);
    return set;
}

std::string spice_number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

std::string spice_list(const std::vector<double>& values) {
    std::string text;
    for (double value : values)
        text += (text.empty() ? "" : " ") + spice_number(value);
    return text;
}

std::string formatted(const char* pattern, double value) {
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

}
