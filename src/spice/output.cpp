#include "spice/output.hpp"

#include <cmath>
#include <cstdio>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace icorra {

bool Output::complete() const {
    for (const auto& names : missing)
        if (!names.empty())
            return false;
    return true;
}

static bool error_line(const std::string& line) {
    static const std::regex error(
        "^\\s*((Error|ERROR|Fatal|FATAL)\\b(?!\\s*=)|error:)|simulation\\(s\\) aborted|"
        "Timestep too small|no such command|is not a valid .* line|^Undefined parameter|"
        "Unable to open|Too (few|many) parameters for subcircuit|could not find a valid modelname|"
        "non-increasing PWL time points");
    static const std::regex failed_measure("^\\s*Error: measure\\b.*");
    return std::regex_search(line, error) && !std::regex_match(line, failed_measure);
}

static double parse_number(const std::string& word, bool& ok) {
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    ok = end && *end == '\0' && end != word.c_str();
    return value;
}

Output parse_output(const std::string& stdout_text, const std::string& stderr_text,
                    const std::vector<std::string>& names, int points, const std::string& deck) {
    for (const auto* text : {&stderr_text, &stdout_text}) {
        std::istringstream lines(*text);
        std::string line;
        while (std::getline(lines, line))
            if (error_line(line))
                throw std::runtime_error(deck + ": ngspice reports \"" + line.substr(0, 200) + "\"");
    }

    Output output;
    output.points.resize(points);
    output.missing.assign(points, std::set<std::string>(names.begin(), names.end()));
    std::set<std::string> wanted(names.begin(), names.end());
    static const std::regex marker("^icorra_point\\s+(\\S+)\\s*$");
    static const std::regex value("^\\s*([A-Za-z_]\\w*)\\s*=\\s*(\\S+).*");
    std::istringstream lines(stdout_text);
    std::string line;
    int point = -1;
    bool done = false;
    std::smatch match;
    while (std::getline(lines, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (line == "icorra_done") {
            done = true;
            continue;
        }
        if (std::regex_match(line, match, marker)) {
            bool ok;
            double number = parse_number(match[1], ok);
            if (!ok || number != point + 1)
                throw std::runtime_error(deck + ": point marker \"" + line + "\" out of order after point " +
                                         std::to_string(point));
            point = static_cast<int>(number);
            if (point >= points)
                throw std::runtime_error(deck + ": more points than the " + std::to_string(points) + " planned");
            continue;
        }
        if (point < 0 || done || !std::regex_match(line, match, value))
            continue;
        std::string name = match[1];
        if (!wanted.count(name))
            continue;
        bool ok;
        double number = parse_number(match[2], ok);
        if (!ok || !std::isfinite(number))
            throw std::runtime_error(deck + ": point " + std::to_string(point) + ": " + name +
                                     " is not a finite number (\"" + std::string(match[2]) + "\")");
        if (output.points[point].count(name))
            throw std::runtime_error(deck + ": point " + std::to_string(point) + ": " + name + " given twice");
        output.points[point][name] = number;
        output.missing[point].erase(name);
    }
    if (!done || point != points - 1)
        throw std::runtime_error(deck + ": ngspice output ends after point " + std::to_string(point) + " of " +
                                 std::to_string(points) + (done ? "" : " with no end marker (truncated)"));
    return output;
}

static std::string listed(const std::vector<double>& values) {
    std::string text;
    char number[40];
    for (double value : values) {
        std::snprintf(number, sizeof number, "%.7g", value);
        text += (text.empty() ? "" : " ") + std::string(number);
    }
    return values.size() == 1 ? text : "(" + text + ")";
}

void check_held(const std::string& stdout_text, const std::vector<Held>& planned, const std::string& deck) {
    std::vector<Held> found(planned.size());
    static const std::regex marker("^icorra_point\\s+(\\d+)\\s*$");
    static const std::regex line("^\\s*([A-Za-z_]\\w*)\\s*=\\s*(.*?)\\s*$");
    std::istringstream lines(stdout_text);
    std::string text;
    long point = -1;
    std::smatch match;
    while (std::getline(lines, text)) {
        if (!text.empty() && text.back() == '\r')
            text.pop_back();
        if (std::regex_match(text, match, marker)) {
            point = std::stol(match[1]);
            if (point >= static_cast<long>(planned.size()))
                throw std::runtime_error(deck + ": more points than the " + std::to_string(planned.size()) + " planned");
            continue;
        }
        if (point < 0 || !std::regex_match(text, match, line) || !planned[point].count(match[1]))
            continue;
        std::string name = match[1], where = deck + ": point " + std::to_string(point) + ": " + name;
        if (found[point].count(name))
            throw std::runtime_error(where + " printed twice");

        // a vector is printed between parentheses, a scalar bare
        std::string body = match[2];
        bool vector = !body.empty() && body.front() == '(';
        if (vector) {
            if (body.back() != ')')
                throw std::runtime_error(where + ": an unclosed vector \"" + body.substr(0, 200) + "\"");
            body = body.substr(1, body.size() - 2);
        }
        std::istringstream words(body);
        std::string word;
        std::vector<double> values;
        while (words >> word) {
            bool ok;
            double value = parse_number(word, ok);
            if (!ok || !std::isfinite(value))
                throw std::runtime_error(where + ": \"" + word + "\" is not a finite number");
            values.push_back(value);
        }
        if (values.empty() || (!vector && values.size() != 1))
            throw std::runtime_error(where + ": no value in \"" + std::string(match[2]).substr(0, 200) + "\"");
        found[point][name] = values;
    }

    for (size_t k = 0; k < planned.size(); ++k)
        for (const auto& [name, values] : planned[k]) {
            std::string where = deck + ": point " + std::to_string(k) + ": " + name;
            auto held = found[k].find(name);
            if (held == found[k].end())
                throw std::runtime_error(where + " was not printed");
            bool same = held->second.size() == values.size();
            for (size_t j = 0; same && j < values.size(); ++j)
                same = std::fabs(held->second[j] - values[j]) <= 1e-6 * std::fabs(values[j]);
            if (!same)
                throw std::runtime_error(where + " holds " + listed(held->second) + ", not the planned " + listed(values));
        }
}

std::string format_values(const Output& output) {
    std::string text;
    char line[160];
    for (size_t point = 0; point < output.points.size(); ++point) {
        std::snprintf(line, sizeof line, "icorra_point %zu\n", point);
        text += line;
        for (const auto& [name, number] : output.points[point]) {
            std::snprintf(line, sizeof line, "%s = %.17g\n", name.c_str(), number);
            text += line;
        }
    }
    return text + "icorra_done\n";
}

Output parse_values(const std::string& text, const std::vector<std::string>& names, int points,
                    const std::string& source) {
    return parse_output(text, "", names, points, source);
}

}
