#include "cell/path.hpp"

#include "format/liberty.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>

namespace icorra {

const std::string* Instance::net(const std::string& pin) const {
    for (const auto& [name, net] : pins)
        if (name == pin)
            return &net;
    return nullptr;
}

const Instance* Netlist::instance(const std::string& name) const {
    for (const auto& one : instances)
        if (one.name == name)
            return &one;
    return nullptr;
}

bool Netlist::input(const std::string& net) const {
    return std::find(inputs.begin(), inputs.end(), net) != inputs.end();
}

bool Netlist::output(const std::string& net) const {
    return std::find(outputs.begin(), outputs.end(), net) != outputs.end();
}

namespace {

bool blank(char c) {
    return std::isspace(static_cast<unsigned char>(c));
}

std::string trimmed(const std::string& line) {
    size_t first = 0, last = line.size();
    while (first < last && blank(line[first]))
        ++first;
    while (last > first && blank(line[last - 1]))
        --last;
    return line.substr(first, last - first);
}

std::vector<std::string> words_of(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

struct Token {
    enum Kind { name, number, mark } kind;
    std::string text;
};

class LineError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// An escaped name runs from its backslash to the next blank and is kept without the backslash.
std::vector<Token> tokens_of(const std::string& line) {
    std::vector<Token> tokens;
    size_t at = 0;
    while (at < line.size()) {
        char c = line[at];
        size_t end = at + 1;
        if (blank(c)) {
            ++at;
            continue;
        }
        if (c == '\\') {
            while (end < line.size() && !blank(line[end]))
                ++end;
            if (end == at + 1)
                throw LineError("an empty escaped name");
            tokens.push_back({Token::name, line.substr(at + 1, end - at - 1)});
        } else if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
            while (end < line.size() && (std::isalnum(static_cast<unsigned char>(line[end])) || line[end] == '_' ||
                                         line[end] == '$'))
                ++end;
            tokens.push_back({Token::name, line.substr(at, end - at)});
        } else if (std::isdigit(static_cast<unsigned char>(c))) {
            while (end < line.size() && std::isdigit(static_cast<unsigned char>(line[end])))
                ++end;
            if (end < line.size() && line[end] == '\'')
                throw LineError("a constant");
            if (end - at > 9)
                throw LineError("a number too large for a bit index");
            tokens.push_back({Token::number, line.substr(at, end - at)});
        } else if (c == '\'') {
            throw LineError("a constant");
        } else if (std::string("()[]:;,.").find(c) != std::string::npos) {
            tokens.push_back({Token::mark, std::string(1, c)});
        } else {
            throw LineError("a line the reader does not read");
        }
        at = end;
    }
    return tokens;
}

class Cursor {
public:
    explicit Cursor(std::vector<Token> tokens) : tokens_(std::move(tokens)) {}
    bool mark(char wanted) {
        if (at_ < tokens_.size() && tokens_[at_].kind == Token::mark && tokens_[at_].text[0] == wanted) {
            ++at_;
            return true;
        }
        return false;
    }
    bool keyword(const std::string& wanted) {
        if (at_ < tokens_.size() && tokens_[at_].kind == Token::name && tokens_[at_].text == wanted) {
            ++at_;
            return true;
        }
        return false;
    }
    bool name(std::string& found) {
        if (at_ < tokens_.size() && tokens_[at_].kind == Token::name) {
            found = tokens_[at_++].text;
            return true;
        }
        return false;
    }
    bool number(long& found) {
        if (at_ < tokens_.size() && tokens_[at_].kind == Token::number) {
            found = std::stol(tokens_[at_++].text);
            return true;
        }
        return false;
    }
    bool at_number() const { return at_ < tokens_.size() && tokens_[at_].kind == Token::number; }
    bool done() const { return at_ == tokens_.size(); }

private:
    std::vector<Token> tokens_;
    size_t at_ = 0;
};

struct Declaration {
    bool ranged = false;
    long msb = 0, lsb = 0;
    bool input = false, output = false, wire = false;
    std::vector<std::string> bits() const {
        if (!ranged)
            return {};
        std::vector<std::string> names;
        for (long index = std::min(msb, lsb); index <= std::max(msb, lsb); ++index)
            names.push_back(std::to_string(index));
        return names;
    }
};

struct Reference {
    size_t instance;
    std::string pin, name;
    bool selected = false;
    long index = 0;
    int line = 0;
    std::string text;
};

std::string bit_name(const std::string& name, const std::string& index) {
    return name + "[" + index + "]";
}

}

Netlist parse_mapped(const std::string& text, const std::string& source, const std::set<std::string>& cells) {
    enum { before, body, inside, after } state = before;
    Netlist netlist;
    std::vector<std::string> ports;
    std::map<std::string, Declaration> declared;
    std::vector<std::string> order;
    std::vector<Reference> references;
    bool comma = false;

    std::istringstream lines(text);
    std::string raw;
    int number = 0;
    while (std::getline(lines, raw)) {
        ++number;
        std::string line = trimmed(raw);
        auto fail = [&](const std::string& what) {
            return std::runtime_error(source + ":" + std::to_string(number) + ": " + what + ": \"" + line + "\"");
        };
        if (line.empty())
            continue;
        if (state == before && line.rfind("/*", 0) == 0 && line.size() >= 4 && line.find("*/") == line.size() - 2)
            continue;
        if (state == body && line.rfind("assign", 0) == 0 && (line.size() == 6 || blank(line[6])))
            throw fail("an assign");
        std::vector<Token> tokens;
        try {
            tokens = tokens_of(line);
        } catch (const LineError& error) {
            throw fail(error.what());
        }
        Cursor cursor(tokens);
        std::string name;

        // module header
        if (state == before) {
            if (!cursor.keyword("module") || !cursor.name(netlist.module) || !cursor.mark('('))
                throw fail("a line the reader does not read");
            do {
                if (!cursor.name(name))
                    throw fail("a port list the reader does not read");
                if (std::find(ports.begin(), ports.end(), name) != ports.end())
                    throw fail("port " + name + " is listed twice");
                ports.push_back(name);
            } while (cursor.mark(','));
            if (!cursor.mark(')') || !cursor.mark(';') || !cursor.done())
                throw fail("a port list the reader does not read");
            state = body;
            continue;
        }

        // connections of one instance
        if (state == inside) {
            if (cursor.mark(')')) {
                if (!cursor.mark(';') || !cursor.done())
                    throw fail("a line the reader does not read");
                if (comma || netlist.instances.back().pins.empty())
                    throw fail("an instance whose connection list does not end");
                state = body;
                continue;
            }
            Reference reference{netlist.instances.size() - 1, "", "", false, 0, number, line};
            if (!cursor.mark('.') || !cursor.name(reference.pin) || !cursor.mark('('))
                throw fail("a line the reader does not read");
            if (!comma && !netlist.instances.back().pins.empty())
                throw fail("a connection after the last one");
            if (cursor.at_number())
                throw fail("a constant");
            if (cursor.mark(')'))
                throw fail("an open pin");
            if (!cursor.name(reference.name))
                throw fail("a connection the reader does not read");
            if (cursor.mark('[')) {
                reference.selected = true;
                if (!cursor.number(reference.index))
                    throw fail("a bit select the reader does not read");
                if (cursor.mark(':'))
                    throw fail("a part select");
                if (!cursor.mark(']'))
                    throw fail("a bit select the reader does not read");
            }
            if (!cursor.mark(')'))
                throw fail("a connection the reader does not read");
            comma = cursor.mark(',');
            if (!cursor.done())
                throw fail("a connection the reader does not read");
            Instance& instance = netlist.instances.back();
            if (instance.net(reference.pin))
                throw fail("pin " + reference.pin + " is connected twice");
            instance.pins.emplace_back(reference.pin, "");
            references.push_back(reference);
            continue;
        }

        if (state == after)
            throw fail("a line after endmodule");

        // declarations
        std::string kind;
        if (cursor.keyword("input"))
            kind = "input";
        else if (cursor.keyword("output"))
            kind = "output";
        else if (cursor.keyword("wire"))
            kind = "wire";
        if (!kind.empty()) {
            Declaration declaration;
            if (cursor.mark('[')) {
                declaration.ranged = true;
                if (!cursor.number(declaration.msb) || !cursor.mark(':') || !cursor.number(declaration.lsb) ||
                    !cursor.mark(']'))
                    throw fail("a range the reader does not read");
            }
            if (!cursor.name(name) || !cursor.mark(';') || !cursor.done())
                throw fail("a declaration the reader does not read");
            auto found = declared.find(name);
            if (found == declared.end()) {
                found = declared.emplace(name, declaration).first;
                order.push_back(name);
            } else if (found->second.ranged != declaration.ranged || found->second.msb != declaration.msb ||
                       found->second.lsb != declaration.lsb) {
                throw fail(name + " is declared again with another range");
            }
            Declaration& entry = found->second;
            if ((kind == "wire" && entry.wire) || (kind != "wire" && (entry.input || entry.output)))
                throw fail(name + " is declared twice");
            if (kind != "wire" && std::find(ports.begin(), ports.end(), name) == ports.end())
                throw fail(name + " is not in the module's port list");
            (kind == "input" ? entry.input : kind == "output" ? entry.output : entry.wire) = true;
            continue;
        }

        if (cursor.keyword("endmodule")) {
            if (!cursor.done())
                throw fail("a line the reader does not read");
            state = after;
            continue;
        }

        // an instance
        Instance instance;
        instance.line = number;
        if (!cursor.name(instance.cell) || !cursor.name(instance.name) || !cursor.mark('(') || !cursor.done())
            throw fail("a line the reader does not read");
        if (!cells.count(instance.cell))
            throw fail("cell " + instance.cell + " is not in the library");
        if (netlist.instance(instance.name))
            throw fail("instance " + instance.name + " is named twice");
        netlist.instances.push_back(instance);
        comma = false;
        state = inside;
    }
    if (state != after)
        throw std::runtime_error(source + ": " + (state == before ? "holds no module" : "ends before endmodule"));

    // bits of every net
    std::set<std::string> bits;
    std::map<std::string, std::vector<std::string>> bits_of;
    for (const auto& name : order) {
        const Declaration& declaration = declared.at(name);
        std::vector<std::string> names;
        for (const auto& index : declaration.bits())
            names.push_back(bit_name(name, index));
        if (names.empty())
            names.push_back(name);
        for (const auto& bit : names)
            if (!bits.insert(bit).second)
                throw std::runtime_error(source + ": two nets are named " + bit);
        bits_of[name] = names;
        netlist.nets.insert(netlist.nets.end(), names.begin(), names.end());
    }
    for (const auto& port : ports) {
        auto found = declared.find(port);
        if (found == declared.end() || !(found->second.input || found->second.output))
            throw std::runtime_error(source + ": port " + port + " has no input or output declaration");
        auto& side = found->second.input ? netlist.inputs : netlist.outputs;
        side.insert(side.end(), bits_of[port].begin(), bits_of[port].end());
    }

    // nets of the connections
    for (const auto& reference : references) {
        auto fail = [&](const std::string& what) {
            return std::runtime_error(source + ":" + std::to_string(reference.line) + ": " + what + ": \"" +
                                      reference.text + "\"");
        };
        auto found = declared.find(reference.name);
        if (found == declared.end())
            throw fail(reference.name + " is not declared");
        std::string net;
        if (reference.selected) {
            if (!found->second.ranged)
                throw fail(reference.name + " is a single bit");
            net = bit_name(reference.name, std::to_string(reference.index));
            if (!bits.count(net))
                throw fail(reference.name + " has no bit " + std::to_string(reference.index));
        } else {
            if (found->second.ranged)
                throw fail(reference.name + " is " + std::to_string(found->second.bits().size()) +
                           " bits wide and the pin one");
            net = reference.name;
        }
        for (auto& [pin, connected] : netlist.instances[reference.instance].pins)
            if (pin == reference.pin)
                connected = net;
    }
    if (netlist.instances.empty())
        throw std::runtime_error(source + ": instantiates no cell");
    return netlist;
}

Netlist read_mapped(const fs::path& file, const std::set<std::string>& cells) {
    return parse_mapped(read_text(file), file.string(), cells);
}

namespace {

bool edge_of(const std::string& word, const std::string& where) {
    if (word == "rise")
        return true;
    if (word == "fall")
        return false;
    throw std::runtime_error(where + ": \"" + word + "\" is no edge (rise or fall)");
}

std::string edge_word(bool rise) {
    return rise ? "rise" : "fall";
}

}

PathFile parse_path_file(const std::string& text, const std::string& source) {
    PathFile file;
    bool transition = false, load = false;
    std::istringstream lines(text);
    std::string raw;
    int number = 0;
    while (std::getline(lines, raw)) {
        ++number;
        std::string where = source + ":" + std::to_string(number);
        auto words = words_of(raw);
        auto fail = [&](const std::string& what) { return std::runtime_error(where + ": " + what + ": \"" + raw + "\""); };
        if (words.size() == 2 && (words[0] == "input_transition" || words[0] == "load")) {
            bool& seen = words[0] == "load" ? load : transition;
            if (seen)
                throw fail(words[0] + " is given twice");
            seen = true;
            double value = number_of(words[1], where);
            if (!(value > 0))
                throw fail(words[0] + " must be positive");
            (words[0] == "load" ? file.load : file.input_transition) = value * (words[0] == "load" ? 1e-12 : 1e-9);
            continue;
        }
        if (words.size() != 5 || (words[0] != "startpoint" && words[0] != "pin"))
            throw fail("a line the path reader does not read");
        PathPin pin{words[1], edge_of(words[2], where), number_of(words[3], where) * 1e-9,
                    number_of(words[4], where) * 1e-9};
        if (pin.slew < 0)
            throw fail("a negative slew");
        if (words[0] == "startpoint")
            file.paths.emplace_back();
        else if (file.paths.empty())
            throw fail("a pin before the first startpoint");
        file.paths.back().pins.push_back(pin);
    }

    if (!transition || !load)
        throw std::runtime_error(source + ": no " + std::string(transition ? "load" : "input_transition") + " line");
    if (file.paths.empty() || file.paths.size() > 2)
        throw std::runtime_error(source + ": " + std::to_string(file.paths.size()) + " paths, where one or two are read");
    for (const auto& path : file.paths)
        if (path.pins.size() < 2)
            throw std::runtime_error(source + ": the path from " + path.pins.front().name + " has no pin");

    // the second path runs through the same pins with every edge turned
    if (file.paths.size() == 2) {
        const auto& first = file.paths[0].pins;
        const auto& second = file.paths[1].pins;
        if (first.size() != second.size())
            throw std::runtime_error(source + ": the two paths differ in length");
        for (size_t k = 0; k < first.size(); ++k)
            if (first[k].name != second[k].name || first[k].rise == second[k].rise)
                throw std::runtime_error(source + ": the second path does not turn the first at " + first[k].name);
    }
    return file;
}

PathFile read_path_file(const fs::path& file) {
    return parse_path_file(read_text(file), file.string());
}

Levels parse_vector(const std::string& text, const std::string& source, const Netlist& netlist,
                    const std::string& startpoint) {
    if (!netlist.input(startpoint))
        throw std::runtime_error(source + ": startpoint " + startpoint + " is no input of " + netlist.module);

    // one section of levels for each startpoint, each read whole
    std::map<std::string, Levels> sections;
    std::string from;
    std::istringstream lines(text);
    std::string raw;
    int number = 0;
    while (std::getline(lines, raw)) {
        ++number;
        auto words = words_of(raw);
        auto fail = [&](const std::string& what) {
            return std::runtime_error(source + ":" + std::to_string(number) + ": " + what + ": \"" + raw + "\"");
        };
        if (words.size() == 2 && words[0] == "from") {
            from = words[1];
            if (!netlist.input(from))
                throw fail(from + " is no input of " + netlist.module);
            if (!sections.emplace(from, Levels{}).second)
                throw fail("a second section from " + from);
            continue;
        }
        if (words.size() != 2 || (words[1] != "0" && words[1] != "1"))
            throw fail("a line the vector reader does not read");
        if (from.empty())
            throw fail("a level before the first from line");
        if (words[0] == from)
            throw fail("a level for the startpoint");
        if (!netlist.input(words[0]))
            throw fail(words[0] + " is no input of " + netlist.module);
        if (!sections[from].emplace(words[0], words[1] == "1").second)
            throw fail(words[0] + " is given twice");
    }
    for (const auto& [start, levels] : sections) {
        std::string missing;
        for (const auto& input : netlist.inputs)
            if (input != start && !levels.count(input))
                missing += " " + input;
        if (!missing.empty())
            throw std::runtime_error(source + ": from " + start + ", no level for" + missing);
    }
    auto found = sections.find(startpoint);
    if (found == sections.end())
        throw std::runtime_error(source + ": no section from " + startpoint + ", where the path starts");
    return found->second;
}

Levels read_vector(const fs::path& file, const Netlist& netlist, const std::string& startpoint) {
    return parse_vector(read_text(file), file.string(), netlist, startpoint);
}

namespace {

std::string token_of(const std::string& name) {
    std::string token;
    for (char c : name)
        token += std::isalnum(static_cast<unsigned char>(c)) ? static_cast<char>(std::tolower(static_cast<unsigned char>(c)))
                                                             : '_';
    return token;
}

// ngspice folds case and reads brackets in vector names, so nets and instances get plain names.
std::map<std::string, std::string> spice_names(const std::vector<std::string>& names, const std::string& prefix) {
    std::map<std::string, std::string> found;
    std::set<std::string> taken;
    for (const auto& name : names) {
        std::string base = prefix + token_of(name), candidate = base;
        for (int count = 1; taken.count(candidate); ++count)
            candidate = base + "_" + std::to_string(count);
        taken.insert(candidate);
        found[name] = candidate;
    }
    return found;
}

struct Timing {
    double start = 1e-10, edge = 0, window = 0, second = 0, end = 0, step = 0;
};

// Each window lasts 1 ns and five times the longest STA arrival past its input edge. The transient
// runs a step past the second window, since a measurement at its very last point can fail.
Timing timing_of(const PathRun& run) {
    Timing timing;
    double latest = 0;
    for (const auto& path : run.paths.paths)
        latest = std::max(latest, path.pins.back().arrival - path.pins.front().arrival);
    timing.edge = run.written.edge_time(run.paths.input_transition);
    timing.window = 1e-9 + 5 * latest;
    timing.second = timing.start + timing.edge + timing.window;
    timing.end = timing.second + timing.edge + timing.window;
    timing.step = timing.window / 100;
    return timing;
}

struct Resolved {
    std::string net;
    bool input = false;
};

const Bench& bench_of(const PathRun& run, const Instance& instance) {
    auto found = run.cells.find(instance.cell);
    if (found == run.cells.end())
        throw std::runtime_error("no bench for cell " + instance.cell + " of " + instance.name);
    return found->second;
}

bool view_input(const CellView& view, const std::string& pin) {
    for (const auto& one : view.inputs)
        if (one.name == pin)
            return true;
    for (const auto& one : view.outputs)
        if (one.name == pin)
            return false;
    throw std::runtime_error(view.name + " has no signal pin " + pin);
}

// The net of each path pin, and whether the pin takes the input threshold.
std::vector<Resolved> resolve_path(const PathRun& run, const StaPath& path) {
    const Netlist& netlist = run.netlist;
    std::vector<Resolved> resolved;
    for (size_t k = 0; k < path.pins.size(); ++k) {
        const std::string& name = path.pins[k].name;
        bool first = k == 0, last = k + 1 == path.pins.size();
        if (first || last) {
            if (first ? !netlist.input(name) : !netlist.output(name))
                throw std::runtime_error("path " + std::string(first ? "startpoint " : "endpoint ") + name + " is no " +
                                         (first ? "input" : "output") + " of " + netlist.module);
            resolved.push_back({name, first});
            continue;
        }
        size_t slash = name.rfind('/');
        const Instance* instance = slash == std::string::npos ? nullptr : netlist.instance(name.substr(0, slash));
        if (!instance)
            throw std::runtime_error("path pin " + name + " is no instance pin of " + netlist.module);
        std::string pin = name.substr(slash + 1);
        const std::string* net = instance->net(pin);
        if (!net)
            throw std::runtime_error("path pin " + name + " is not connected in " + netlist.module);
        resolved.push_back({*net, view_input(bench_of(run, *instance).view, pin)});
    }
    return resolved;
}

// Each cell pin is connected once, each net read has one driver, and no cell drives an input.
void check_drivers(const PathRun& run) {
    const Netlist& netlist = run.netlist;
    std::map<std::string, std::string> drivers;
    for (const auto& input : netlist.inputs)
        drivers[input] = "input " + input;
    std::vector<std::pair<std::string, std::string>> reads;
    for (const auto& instance : netlist.instances) {
        const CellView& view = bench_of(run, instance).view;
        std::set<std::string> signals;
        for (const auto& pin : view.inputs)
            signals.insert(pin.name);
        for (const auto& pin : view.outputs)
            signals.insert(pin.name);
        for (const auto& [pin, net] : instance.pins) {
            if (!signals.count(pin))
                throw std::runtime_error(instance.name + " connects " + pin + ", which is no signal pin of " +
                                         instance.cell);
            if (view_input(view, pin))
                reads.emplace_back(instance.name + "/" + pin, net);
            else if (!drivers.emplace(net, instance.name + "/" + pin).second)
                throw std::runtime_error(net + " is driven by both " + drivers[net] + " and " + instance.name + "/" + pin);
        }
        for (const auto& pin : signals)
            if (!instance.net(pin))
                throw std::runtime_error(instance.name + " leaves " + pin + " open");
    }
    for (const auto& [pin, net] : reads)
        if (!drivers.count(net))
            throw std::runtime_error(pin + " reads " + net + ", which nothing drives");
    for (const auto& output : netlist.outputs)
        if (!drivers.count(output))
            throw std::runtime_error("nothing drives output " + output);
}

// Window 0 has the startpoint rising, window 1 falling; a window without its own path takes
// the other's edges turned.
std::vector<bool> window_edges(const PathRun& run, int window) {
    for (const auto& path : run.paths.paths)
        if (path.pins.front().rise == (window == 0)) {
            std::vector<bool> edges;
            for (const auto& pin : path.pins)
                edges.push_back(pin.rise);
            return edges;
        }
    std::vector<bool> edges;
    for (const auto& pin : run.paths.paths.front().pins)
        edges.push_back(!pin.rise);
    return edges;
}

std::vector<std::string> measure_names(size_t pins) {
    std::vector<std::string> names;
    for (size_t k = 1; k < pins; ++k) {
        names.push_back("arrival_" + std::to_string(k));
        names.push_back("final_" + std::to_string(k));
    }
    return names;
}

}

Job path_job(const PathRun& run, const std::string& name) {
    const Netlist& netlist = run.netlist;
    if (run.cells.empty() || run.paths.paths.empty())
        throw std::runtime_error(name + ": no cell or no path");
    check_drivers(run);
    const StaPath& path = run.paths.paths.front();
    std::vector<Resolved> resolved = resolve_path(run, path);
    for (const auto& other : run.paths.paths)
        resolve_path(run, other);
    for (const auto& [net, level] : run.levels)
        if (!netlist.input(net) || net == path.pins.front().name)
            throw std::runtime_error(name + ": the vector sets " + net + ", which is no side input");

    const Bench& any = run.cells.begin()->second;
    double vdd = any.corner.vdd;
    const Thresholds& limits = run.written.thresholds;
    Timing timing = timing_of(run);
    auto nodes = spice_names(netlist.nets, "n_");
    std::vector<std::string> instance_names;
    for (const auto& instance : netlist.instances)
        instance_names.push_back(instance.name);
    auto elements = spice_names(instance_names, "x_");

    // models and the cells' subcircuits
    std::map<std::string, std::string> fields;
    fields["title"] = name + ": " + netlist.module + " from " + path.pins.front().name + " to " + path.pins.back().name +
                      ", rising then falling";
    std::string models, subcircuits;
    for (const auto& line : any.models.lines)
        models += line + "\n";
    for (const auto& [cell, bench] : run.cells)
        subcircuits += bench.netlist.text();
    for (auto* text : {&models, &subcircuits})
        if (!text->empty() && text->back() == '\n')
            text->pop_back();
    fields["models"] = models;
    fields["subcircuits"] = subcircuits;
    fields["temp"] = spice_number(any.corner.temp);

    // side inputs, the startpoint's ramp and the output loads
    std::string v = spice_number(vdd);
    fields["vdd"] = v;
    std::string inputs, loads;
    for (const auto& input : netlist.inputs) {
        if (input == path.pins.front().name)
            continue;
        auto level = run.levels.find(input);
        if (level == run.levels.end())
            throw std::runtime_error(name + ": the vector gives no level for " + input);
        inputs += "v" + nodes.at(input) + " " + nodes.at(input) + " 0 " + (level->second ? v : "0") + "\n";
    }
    inputs += "vstart " + nodes.at(path.pins.front().name) + " 0 pwl(" +
              spice_list(run.written.pulse(run.paths.input_transition, timing.start, timing.second, vdd)) + ")";
    for (const auto& output : netlist.outputs)
        loads += (loads.empty() ? "" : "\n") + ("c" + nodes.at(output) + " " + nodes.at(output) + " 0 " +
                                                spice_number(run.paths.load));
    fields["inputs"] = inputs;
    fields["loads"] = loads;

    // one instance a cell, supply pins to vsupply and ground pins to 0
    std::string instances;
    for (const auto& instance : netlist.instances) {
        const Bench& bench = bench_of(run, instance);
        std::string line = elements.at(instance.name);
        for (const auto& port : bench.netlist.ports) {
            const std::string& mapped = bench.ports.at(port);
            const std::string* net = instance.net(port);
            if (mapped == "supply" || mapped == "0")
                line += " " + mapped;
            else if (net)
                line += " " + nodes.at(*net);
            else
                throw std::runtime_error(instance.name + " leaves " + port + " open");
        }
        for (const auto& [pin, net] : instance.pins)
            if (std::find(bench.netlist.ports.begin(), bench.netlist.ports.end(), pin) == bench.netlist.ports.end())
                throw std::runtime_error(instance.name + " connects " + pin + ", which the subcircuit " + instance.cell +
                                         " lacks");
        instances += (instances.empty() ? "" : "\n") + line + " " + instance.cell;
    }
    fields["instances"] = instances;

    // each path pin from the startpoint's crossing, and its level at the window's end
    fields["step"] = spice_number(timing.step);
    fields["stop"] = spice_number(timing.end + timing.step);
    std::string start = nodes.at(path.pins.front().name), measure;
    for (int window = 0; window < 2; ++window) {
        auto edges = window_edges(run, window);
        std::string from = spice_number(window == 0 ? timing.start : timing.second);
        std::string end = spice_number(window == 0 ? timing.second : timing.end);
        bool rise = edges.front();
        std::string trigger = "trig v(" + start + ") val=" +
                              spice_number(vdd * (rise ? limits.input_rise : limits.input_fall)) + " " +
                              edge_word(rise) + "=1 td=" + from;
        measure += (measure.empty() ? "" : "\n") + ("echo icorra_point " + std::to_string(window));
        for (size_t k = 1; k < resolved.size(); ++k) {
            bool pin_rise = edges[k];
            double share = resolved[k].input ? (pin_rise ? limits.input_rise : limits.input_fall)
                                             : (pin_rise ? limits.output_rise : limits.output_fall);
            std::string node = nodes.at(resolved[k].net), index = std::to_string(k);
            measure += "\nmeas tran arrival_" + index + " " + trigger + " targ v(" + node + ") val=" +
                       spice_number(vdd * share) + " " + edge_word(pin_rise) + "=1 td=" + from;
            measure += "\nmeas tran final_" + index + " find v(" + node + ") at=" + end;
        }
    }
    fields["measure"] = measure;
    fs::path deck = any.decks / "path.sp";

    Job job;
    job.name = name;
    job.deck = render(read_text(deck), fields, deck.string());
    job.names = measure_names(path.pins.size());
    job.points = 2;
    job.transients = 1;
    return job;
}

std::vector<PathCheck> read_path_run(const PathRun& run, const Output& output, const std::string& name) {
    if (run.cells.empty() || output.points.size() != 2)
        throw std::runtime_error(name + ": no cell or not two windows");
    double vdd = run.cells.begin()->second.corner.vdd;
    std::vector<PathCheck> checks;
    for (const auto& path : run.paths.paths) {
        const PathPin& start = path.pins.front();
        int window = start.rise ? 0 : 1;
        const Values& values = output.points[window];
        PathCheck check{start.name, start.rise, {}};
        std::string after = " after " + start.name + " " + edge_word(start.rise);
        for (size_t k = 1; k < path.pins.size(); ++k) {
            const PathPin& pin = path.pins[k];
            std::string index = std::to_string(k);
            auto arrival = values.find("arrival_" + index);
            auto final = values.find("final_" + index);
            if (arrival == values.end())
                throw std::runtime_error(name + ": " + pin.name + " does not " + edge_word(pin.rise) + after +
                                         ", so the vector does not sensitise the path");
            if (final == values.end())
                throw std::runtime_error(name + ": no level of " + pin.name + " at the end of the window" + after);
            double level = pin.rise ? vdd : 0.0;
            if (std::fabs(final->second - level) > 0.01 * vdd)
                throw std::runtime_error(name + ": " + pin.name + " ends at " + spice_number(final->second) + " V" +
                                         after + ", not at the rail of its " + edge_word(pin.rise) +
                                         ", so the vector does not sensitise the path");
            check.pins.push_back({pin.name, pin.rise, pin.arrival - start.arrival, arrival->second});
        }
        checks.push_back(check);
    }
    return checks;
}

std::vector<PathCheck> check_paths(const PathRun& run, Pool& pool, Usage& usage, const std::string& name) {
    Job job = path_job(run, name);
    Outcome outcome = pool.run({job}).front();
    usage.add(outcome);
    return read_path_run(run, outcome.output, name);
}

double endpoint_error(const PathCheck& check, const std::string& from) {
    if (check.pins.empty())
        throw std::runtime_error("the path from " + check.start + " has no endpoint");
    const PinArrival& end = check.pins.back();
    double sta = end.sta, spice = end.spice;
    if (!from.empty()) {
        auto pin = std::find_if(check.pins.begin(), check.pins.end() - 1,
                                [&](const PinArrival& one) { return one.name == from; });
        if (pin == check.pins.end() - 1)
            throw std::runtime_error("the path from " + check.start + " passes no pin " + from + " before its endpoint");
        sta -= pin->sta;
        spice -= pin->spice;
    }
    if (!(spice > 0) || !std::isfinite(sta))
        throw std::runtime_error("endpoint " + end.name + " has no positive ngspice arrival after " +
                                 (from.empty() ? check.start : from));
    return 100 * std::fabs(sta - spice) / spice;
}

bool within_bound(const PathCheck& check, double bound, const std::string& from) {
    return endpoint_error(check, from) <= bound;
}

std::string path_table(const PathCheck& check, double bound, const std::string& from) {
    char line[300];
    std::snprintf(line, sizeof line, "path from %s %s\n%-24s %-5s %10s %12s %14s\n", check.start.c_str(),
                  edge_word(check.rise).c_str(), "pin", "edge", "sta_ns", "ngspice_ns", "sta-ngspice_ns");
    std::string text = line;
    for (const auto& pin : check.pins) {
        std::snprintf(line, sizeof line, "%-24s %-5s %10.4f %12.4f %14.4f\n", pin.name.c_str(),
                      edge_word(pin.rise).c_str(), pin.sta * 1e9, pin.spice * 1e9, (pin.sta - pin.spice) * 1e9);
        text += line;
    }
    const PinArrival& end = check.pins.back();
    double error = endpoint_error(check, from);
    std::snprintf(line, sizeof line, "endpoint %s %s from %s %s: STA %.4f ns, ngspice %.4f ns, error %.2f%% %s %g%%\n",
                  end.name.c_str(), edge_word(end.rise).c_str(), check.start.c_str(), edge_word(check.rise).c_str(),
                  end.sta * 1e9, end.spice * 1e9, error, within_bound(check, bound, from) ? "within" : "past", bound);
    text += line;
    if (from.empty())
        return text;
    const PinArrival& first = *std::find_if(check.pins.begin(), check.pins.end(),
                                            [&](const PinArrival& one) { return one.name == from; });
    std::snprintf(line, sizeof line, "from %s %s to %s %s: STA %.4f ns, ngspice %.4f ns, error %.2f%%\n", from.c_str(),
                  edge_word(first.rise).c_str(), end.name.c_str(), edge_word(end.rise).c_str(),
                  (end.sta - first.sta) * 1e9, (end.spice - first.spice) * 1e9, error);
    return text + line;
}

}
