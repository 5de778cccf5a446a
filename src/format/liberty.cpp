#include "format/liberty.hpp"

#include "spice/deck.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <stdexcept>

namespace icorra {

const std::string* Group::attribute(const std::string& key) const {
    for (const auto& [name, value] : simple)
        if (name == key)
            return &value;
    return nullptr;
}

std::string Group::text(const std::string& key) const {
    const std::string* value = attribute(key);
    if (!value)
        throw std::runtime_error(type + " (" + name() + ") at line " + std::to_string(line) + " has no " + key);
    return *value;
}

double Group::number(const std::string& key) const {
    return number_of(text(key), type + " (" + name() + ") " + key);
}

const std::vector<std::string>* Group::complex_attribute(const std::string& key) const {
    for (const auto& [name, values] : complex)
        if (name == key)
            return &values;
    return nullptr;
}

std::vector<const Group*> Group::all(const std::string& kind) const {
    std::vector<const Group*> found;
    for (const auto& group : groups)
        if (group.type == kind)
            found.push_back(&group);
    return found;
}

const Group* Group::find(const std::string& kind, const std::string& wanted) const {
    for (const auto& group : groups)
        if (group.type == kind && group.name() == wanted)
            return &group;
    return nullptr;
}

double number_of(const std::string& text, const std::string& where) {
    const char* start = text.c_str();
    while (std::isspace(static_cast<unsigned char>(*start)))
        ++start;
    char* end = nullptr;
    double value = std::strtod(start, &end);
    while (end && std::isspace(static_cast<unsigned char>(*end)))
        ++end;
    if (end == start || !end || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error(where + ": \"" + text + "\" is no number");
    return value;
}

std::vector<double> numbers_of(const std::vector<std::string>& args, const std::string& where) {
    std::vector<double> values;
    for (const auto& arg : args) {
        size_t at = 0;
        while (at <= arg.size()) {
            size_t comma = arg.find(',', at);
            std::string word = arg.substr(at, comma == std::string::npos ? std::string::npos : comma - at);
            if (word.find_first_not_of(" \t\n") != std::string::npos)
                values.push_back(number_of(word, where));
            if (comma == std::string::npos)
                break;
            at = comma + 1;
        }
    }
    return values;
}

namespace {

class Reader {
public:
    Reader(const std::string& text, std::string source) : text_(text), source_(std::move(source)) {}

    Group library() {
        skip();
        Group top;
        if (!statement(top) || top.groups.size() != 1)
            fail("expected one library group");
        skip();
        if (at_ < text_.size())
            fail("text after the library group");
        return std::move(top.groups.front());
    }

private:
    [[noreturn]] void fail(const std::string& why) const {
        throw std::runtime_error(source_ + ":" + std::to_string(line_) + ": " + why);
    }

    void skip() {
        while (at_ < text_.size()) {
            char c = text_[at_];
            if (c == '\n') {
                ++line_;
                ++at_;
            } else if (std::isspace(static_cast<unsigned char>(c))) {
                ++at_;
            } else if (c == '\\' && at_ + 1 < text_.size() && (text_[at_ + 1] == '\n' || text_[at_ + 1] == '\r')) {
                ++at_;
            } else if (text_.compare(at_, 2, "/*") == 0) {
                size_t end = text_.find("*/", at_ + 2);
                if (end == std::string::npos)
                    fail("unclosed comment");
                for (size_t i = at_; i < end; ++i)
                    line_ += text_[i] == '\n';
                at_ = end + 2;
            } else if (text_.compare(at_, 2, "//") == 0) {
                while (at_ < text_.size() && text_[at_] != '\n')
                    ++at_;
            } else {
                break;
            }
        }
    }

    std::string word() {
        size_t start = at_;
        while (at_ < text_.size()) {
            char c = text_[at_];
            if (std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.' || c == '-' || c == '+' ||
                c == '[' || c == ']' || c == '!')
                ++at_;
            else
                break;
        }
        if (at_ == start)
            fail(std::string("unexpected '") + text_[at_] + "'");
        return text_.substr(start, at_ - start);
    }

    static std::string trimmed(std::string text) {
        size_t first = text.find_first_not_of(" \t\r\n");
        if (first == std::string::npos)
            return "";
        size_t last = text.find_last_not_of(" \t\r\n");
        text = text.substr(first, last - first + 1);
        if (text.size() >= 2 && text.front() == '"' && text.back() == '"')
            text = text.substr(1, text.size() - 2);
        return text;
    }

    std::vector<std::string> arguments() {
        std::vector<std::string> args;
        std::string current;
        bool quoted = false, any = false;
        ++at_;
        while (at_ < text_.size()) {
            char c = text_[at_];
            if (c == '\n')
                ++line_;
            if (c == '\\' && !quoted && at_ + 1 < text_.size() && (text_[at_ + 1] == '\n' || text_[at_ + 1] == '\r')) {
                ++at_;
                continue;
            }
            if (c == '"')
                quoted = !quoted;
            if (!quoted && c == ')') {
                ++at_;
                if (any || current.find_first_not_of(" \t\r\n") != std::string::npos)
                    args.push_back(trimmed(current));
                return args;
            }
            if (!quoted && c == ',') {
                args.push_back(trimmed(current));
                current.clear();
                any = true;
            } else {
                current += c;
            }
            ++at_;
        }
        fail("unclosed argument list");
    }

    bool statement(Group& parent) {
        skip();
        if (at_ >= text_.size() || text_[at_] == '}')
            return false;
        int start_line = line_;
        std::string name = word();
        skip();
        if (at_ >= text_.size())
            fail("unexpected end after " + name);
        if (text_[at_] == ':') {
            ++at_;
            std::string value;
            bool quoted = false;
            while (at_ < text_.size()) {
                char c = text_[at_];
                if (c == '"')
                    quoted = !quoted;
                if (!quoted && (c == ';' || c == '\n'))
                    break;
                value += c;
                ++at_;
            }
            if (at_ < text_.size() && text_[at_] == ';')
                ++at_;
            parent.simple.emplace_back(name, trimmed(value));
            return true;
        }
        if (text_[at_] != '(')
            fail("expected ':' or '(' after " + name);
        std::vector<std::string> args = arguments();
        size_t mark = at_;
        int mark_line = line_;
        skip();
        if (at_ < text_.size() && text_[at_] == '{') {
            ++at_;
            Group group;
            group.type = name;
            group.args = std::move(args);
            group.line = start_line;
            while (statement(group)) {
            }
            skip();
            if (at_ >= text_.size() || text_[at_] != '}')
                fail("group " + name + " from line " + std::to_string(start_line) + " is not closed");
            ++at_;
            parent.groups.push_back(std::move(group));
            return true;
        }
        if (at_ < text_.size() && text_[at_] == ';') {
            ++at_;
        } else {
            at_ = mark;
            line_ = mark_line;
        }
        parent.complex.emplace_back(name, std::move(args));
        return true;
    }

    const std::string& text_;
    std::string source_;
    size_t at_ = 0;
    int line_ = 1;
};

}

Group parse_liberty(const std::string& text, const std::string& source) {
    return Reader(text, source).library();
}

Group read_liberty(const fs::path& path) {
    if (!fs::exists(path))
        throw std::runtime_error("Liberty file " + path.string() + " does not exist");
    return parse_liberty(read_text(path), path.string());
}

Group read_liberty_head(const fs::path& path) {
    if (!fs::exists(path))
        throw std::runtime_error("Liberty file " + path.string() + " does not exist");
    std::string text = read_text(path);
    size_t cell = text.find("cell (");
    if (cell != std::string::npos)
        text = text.substr(0, cell) + "\n}\n";
    return parse_liberty(text, path.string());
}

}
