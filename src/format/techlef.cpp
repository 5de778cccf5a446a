#include "format/techlef.hpp"

#include "spice/deck.hpp"

#include <array>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace icorra {

namespace fs = std::filesystem;

namespace {

struct Token {
    std::string text;
    int line = 0;
};

using Tokens = std::vector<Token>;

const std::array<std::string, 6> required_layers = {"li1", "met1", "met2", "met3", "met4", "met5"};
const std::array<std::string, 4> layer_statements = {"WIDTH", "RESISTANCE RPERSQ", "CAPACITANCE CPERSQDIST",
                                                     "EDGECAPACITANCE"};

// Quoted strings are one token and may run over several lines, as LEF58 properties do;
// each line holds the tokens that start on it.
std::vector<Tokens> lines_of(const std::string& text) {
    std::vector<Tokens> lines;
    int line = 1;
    size_t at = 0;
    while (at < text.size()) {
        char c = text[at];
        if (c == '\n') {
            ++line;
            ++at;
            continue;
        }
        if (std::isspace(static_cast<unsigned char>(c))) {
            ++at;
            continue;
        }
        if (c == '#') {
            at = text.find('\n', at);
            if (at == std::string::npos)
                break;
            continue;
        }

        size_t end = at + 1;
        if (c == '"') {
            end = text.find('"', at + 1);
            end = end == std::string::npos ? text.size() : end + 1;
        } else if (c != ';') {
            while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end])) && text[end] != ';')
                ++end;
        }
        if (lines.empty() || lines.back().front().line != line)
            lines.emplace_back();
        lines.back().push_back({text.substr(at, end - at), line});
        for (size_t inside = at; inside < end; ++inside)
            line += text[inside] == '\n';
        at = end;
    }
    return lines;
}

bool line_is(const Tokens& line, const std::string& first, const std::string& second) {
    return line.size() == 2 && line[0].text == first && line[1].text == second;
}

// tokens up to the line "END name", on which at is left
Tokens block_body(const std::vector<Tokens>& lines, size_t& at, const std::string& block, const std::string& name,
                  const std::string& file) {
    int start = lines[at].front().line;
    Tokens body;
    for (++at; at < lines.size(); ++at) {
        if (line_is(lines[at], "END", name))
            return body;
        body.insert(body.end(), lines[at].begin(), lines[at].end());
    }
    throw std::runtime_error(file + ":" + std::to_string(start) + ": " + block + " has no END " + name);
}

// A statement runs to its ";"; one left open at the end of a block has none.
std::vector<Tokens> statements_of(const Tokens& body) {
    std::vector<Tokens> statements;
    Tokens statement;
    for (const auto& token : body) {
        statement.push_back(token);
        if (token.text == ";") {
            statements.push_back(statement);
            statement.clear();
        }
    }
    if (!statement.empty())
        statements.push_back(statement);
    return statements;
}

std::string text_of(const Tokens& statement) {
    std::string text;
    for (const auto& token : statement)
        text += (text.empty() ? "" : " ") + token.text;
    return text;
}

std::vector<std::string> words_of(const std::string& keyword) {
    std::istringstream stream(keyword);
    std::vector<std::string> words;
    for (std::string word; stream >> word;)
        words.push_back(word);
    return words;
}

std::optional<double> number_in(const std::string& text) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        return std::nullopt;
    return value;
}

// the value of "keyword number ;", if the statement reads so
std::optional<double> value_of(const Tokens& statement, const std::string& keyword) {
    std::vector<std::string> words = words_of(keyword);
    if (statement.size() != words.size() + 2 || statement.back().text != ";")
        return std::nullopt;
    for (size_t at = 0; at < words.size(); ++at)
        if (statement[at].text != words[at])
            return std::nullopt;
    return number_in(statement[words.size()].text);
}

void check_units(const std::vector<Tokens>& units, const std::string& file) {
    for (const std::string keyword : {"CAPACITANCE PICOFARADS", "RESISTANCE OHMS"}) {
        const std::string wanted = keyword + " 1 ;";
        const Tokens* given = nullptr;
        for (const auto& statement : units)
            if (statement.front().text == words_of(keyword).front())
                given = &statement;
        if (!given)
            throw std::runtime_error(file + ": UNITS gives no " + wanted);
        if (value_of(*given, keyword) != 1.0)
            throw std::runtime_error(file + ":" + std::to_string(given->front().line) + ": UNITS must give " + wanted +
                                     ", not \"" + text_of(*given) + "\"");
    }
}

// the first of each of the four statements, by keyword
std::map<std::string, double> layer_values(const std::vector<Tokens>& statements, const std::string& layer,
                                           const std::string& file) {
    std::map<std::string, double> values;
    for (const auto& statement : statements)
        for (const auto& keyword : layer_statements) {
            if (statement.front().text != words_of(keyword).front())
                continue;
            std::optional<double> value = value_of(statement, keyword);
            if (!value || !(*value > 0))
                throw std::runtime_error(file + ":" + std::to_string(statement.front().line) + ": in LAYER " + layer +
                                         ", \"" + text_of(statement) + "\" does not read as " + keyword +
                                         ", a positive number and ;");
            values.emplace(keyword, *value);
        }
    return values;
}

void check_width(const std::string& layer, double width) {
    if (width > 0 && std::isfinite(width))
        return;
    std::ostringstream message;
    message << "LAYER " << layer << ": a wire width must be positive and finite, not " << width << " um";
    throw std::runtime_error(message.str());
}

struct RcCorner {
    std::string word;
    std::string variant;
    std::string name;
};

// The kit ships one technology LEF per corner, so resistance and capacitance go together.
const RcCorner& rc_corner(const std::string& res, const std::string& cap) {
    static const std::array<RcCorner, 3> corners = {{
        {"typ", "nom", "rc_typical"},
        {"low", "min", "rc_low"},
        {"high", "max", "rc_high"},
    }};
    for (const auto& corner : corners)
        if (res == corner.word && cap == corner.word)
            return corner;
    throw std::runtime_error("SIGNOFF_RES=" + res + " with SIGNOFF_CAP=" + cap +
                             " is no RC corner of the kit; both are typ, both low or both high");
}

}

double RoutingLayer::resistance_per_um(double width) const {
    check_width(name, width);
    return rpersq_ohm / width;
}

double RoutingLayer::capacitance_per_um(double width) const {
    check_width(name, width);
    return (cpersqdist_pf_per_um2 * width + 2 * edge_pf_per_um) * 1e-12;
}

std::map<std::string, RoutingLayer> read_technology_lef(const fs::path& path) {
    const std::string file = path.string();
    if (!fs::exists(path))
        throw std::runtime_error("technology LEF " + file + " does not exist");
    std::vector<Tokens> lines = lines_of(read_text(path));

    // units and routing layers
    std::vector<Tokens> units;
    std::map<std::string, std::map<std::string, double>> routing;
    for (size_t at = 0; at < lines.size(); ++at) {
        const Tokens& line = lines[at];
        if (line.size() == 1 && line[0].text == "UNITS") {
            units = statements_of(block_body(lines, at, "UNITS", "UNITS", file));
        } else if (line.size() == 2 && line[0].text == "LAYER") {
            const std::string name = line[1].text;
            std::vector<Tokens> statements = statements_of(block_body(lines, at, "LAYER " + name, name, file));
            bool is_routing = false;
            for (const auto& statement : statements)
                if (statement.front().text == "TYPE" && statement.size() > 1)
                    is_routing = statement[1].text == "ROUTING";
            if (is_routing)
                routing[name] = layer_values(statements, name, file);
        }
    }
    check_units(units, file);

    // the six the project needs
    for (const auto& name : required_layers) {
        auto layer = routing.find(name);
        if (layer == routing.end())
            throw std::runtime_error(file + " has no routing LAYER " + name);
        for (const auto& keyword : layer_statements)
            if (!layer->second.count(keyword))
                throw std::runtime_error(file + ": LAYER " + name + " gives no " + keyword + " statement");
    }

    std::map<std::string, RoutingLayer> layers;
    for (const auto& [name, values] : routing)
        if (values.size() == layer_statements.size())
            layers[name] = {name, values.at("WIDTH"), values.at("RESISTANCE RPERSQ"),
                            values.at("CAPACITANCE CPERSQDIST"), values.at("EDGECAPACITANCE")};
    return layers;
}

fs::path technology_lef(const fs::path& library_folder, const std::string& res, const std::string& cap) {
    const RcCorner& corner = rc_corner(res, cap);
    fs::path folder = library_folder.filename().empty() ? library_folder.parent_path() : library_folder;
    return folder / "techlef" / (folder.filename().string() + "__" + corner.variant + ".tlef");
}

std::string rc_corner_name(const std::string& res, const std::string& cap) {
    return rc_corner(res, cap).name;
}

}
