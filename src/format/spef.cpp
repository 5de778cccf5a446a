#include "format/spef.hpp"

#include "spice/deck.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <optional>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace icorra {

namespace {

struct Line {
    int number = 0;
    std::vector<std::string> words;
};

// A quoted string is one word, and // starts a comment outside quotes.
std::vector<Line> lines_of(const std::string& text) {
    std::vector<Line> lines;
    std::istringstream stream(text);
    std::string raw;
    for (int number = 1; std::getline(stream, raw); ++number) {
        Line line{number, {}};
        std::size_t at = 0;
        while (at < raw.size()) {
            unsigned char c = raw[at];
            if (std::isspace(c)) {
                ++at;
                continue;
            }
            if (raw.compare(at, 2, "//") == 0)
                break;
            std::size_t end = at + 1;
            if (c == '"') {
                end = raw.find('"', at + 1);
                end = end == std::string::npos ? raw.size() : end + 1;
            } else {
                while (end < raw.size() && !std::isspace(static_cast<unsigned char>(raw[end])) &&
                       raw.compare(end, 2, "//") != 0)
                    ++end;
            }
            line.words.push_back(raw.substr(at, end - at));
            at = end;
        }
        if (!line.words.empty())
            lines.push_back(std::move(line));
    }
    return lines;
}

bool is_keyword(const std::string& word) {
    return word.size() > 1 && word[0] == '*' && std::isalpha(static_cast<unsigned char>(word[1]));
}

bool is_index(const std::string& word) {
    return word.size() > 1 && word[0] == '*' &&
           std::all_of(word.begin() + 1, word.end(), [](unsigned char c) { return std::isdigit(c); });
}

std::string upper(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::toupper(c); });
    return text;
}

std::optional<double> number_in(const std::string& word) {
    static const std::regex form(R"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)");
    if (!std::regex_match(word, form))
        return std::nullopt;
    double value = std::strtod(word.c_str(), nullptr);
    if (!std::isfinite(value))
        return std::nullopt;
    return value;
}

const std::vector<std::string> header_keywords = {
    "*SPEF",      "*DESIGN",  "*DATE",          "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
    "*DIVIDER",   "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT",  "*R_UNIT",  "*L_UNIT"};

// keywords of IEEE 1481 that this reader refuses rather than misreads
const std::map<std::string, std::string> refused = {
    {"*R_NET", "a reduced net"},
    {"*R_PNET", "a reduced physical net"},
    {"*D_PNET", "a physical net"},
    {"*POWER_NETS", "power nets"},
    {"*GROUND_NETS", "ground nets"},
    {"*PHYSICAL_PORTS", "physical ports"},
    {"*DEFINE", "an entity definition"},
    {"*PDEFINE", "a physical entity definition"}};

const std::map<std::string, std::map<std::string, double>> unit_names = {
    {"*T_UNIT", {{"NS", 1e-9}, {"PS", 1e-12}}},
    {"*C_UNIT", {{"PF", 1e-12}, {"FF", 1e-15}}},
    {"*R_UNIT", {{"OHM", 1}, {"KOHM", 1e3}}},
    {"*L_UNIT", {{"HENRY", 1}, {"MH", 1e-3}, {"UH", 1e-6}}}};

enum class Block { header, name_map, ports, nets };
enum class Section { none, connections, capacitors, resistors, inductors };

class Reader {
  public:
    explicit Reader(const std::string& source) { spef_.source = source; }

    Spef read(const std::string& text) {
        int last = 0;
        for (const Line& line : lines_of(text)) {
            at_ = line.number;
            last = line.number;
            take(line.words);
        }
        if (last == 0)
            throw std::runtime_error(spef_.source + " holds no SPEF");
        if (net_)
            fail_at(spef_.nets.back().line, "net " + spef_.nets.back().name + " has no *END");
        if (!header_done_)
            end_header(last);
        return std::move(spef_);
    }

  private:
    Spef spef_;
    std::map<std::string, std::string> names_;
    std::map<std::string, int> seen_;
    std::map<std::string, int> sections_;
    std::map<std::string, int> ids_;
    std::map<std::string, int> net_lines_;
    Block block_ = Block::header;
    Section section_ = Section::none;
    bool header_done_ = false;
    bool net_ = false;
    int at_ = 0;

    [[noreturn]] void fail_at(int line, const std::string& what) const {
        throw std::runtime_error(spef_.source + ": line " + std::to_string(line) + ": " + what);
    }
    [[noreturn]] void fail(const std::string& what) const { fail_at(at_, what); }

    void count(const std::vector<std::string>& words, std::size_t least, std::size_t most, const std::string& form) {
        if (words.size() < least)
            fail(words[0] + " has too few fields; write " + form);
        if (words.size() > most)
            fail(words[0] + " has an unexpected field " + words[most] + "; write " + form);
    }

    double number(const std::string& word, const std::string& what) const {
        if (word.find(':') != std::string::npos && number_in(word.substr(0, word.find(':'))))
            fail(what + " " + word + " is a min:typ:max triplet, which this reader does not take");
        auto value = number_in(word);
        if (!value)
            fail(what + " has no readable number: " + word);
        return *value;
    }

    double scaled(const std::string& word, double unit, const std::string& what) const {
        return number(word, what) * unit;
    }

    std::string quoted(const std::string& keyword, const std::string& word) const {
        if (word.size() < 2 || word.front() != '"' || word.back() != '"')
            fail(keyword + " takes a quoted string, not " + word);
        return word.substr(1, word.size() - 2);
    }

    char one_of(const std::string& keyword, const std::string& word, const std::string& allowed) const {
        if (word.size() != 1 || allowed.find(word[0]) == std::string::npos)
            fail(keyword + " must be one of " + allowed + ", not " + word);
        return word[0];
    }

    // *12 and the *12 of *12:3 or *12/u1 are *NAME_MAP indices
    std::string resolved(const std::string& word) const {
        if (word.size() < 2 || word[0] != '*' || !std::isdigit(static_cast<unsigned char>(word[1])))
            return word;
        std::size_t end = 1;
        while (end < word.size() && std::isdigit(static_cast<unsigned char>(word[end])))
            ++end;
        auto found = names_.find(word.substr(0, end));
        if (found == names_.end())
            fail("name " + word.substr(0, end) + " is not in *NAME_MAP");
        return found->second + word.substr(end);
    }

    void once(const std::string& keyword, std::map<std::string, int>& lines) {
        auto [first, fresh] = lines.emplace(keyword, at_);
        if (!fresh)
            fail(keyword + " repeats line " + std::to_string(first->second));
    }

    void take(const std::vector<std::string>& words) {
        const std::string& first = words[0];
        if (!is_keyword(first)) {
            entry(words);
            return;
        }
        std::string keyword = upper(first);
        if (std::find(header_keywords.begin(), header_keywords.end(), keyword) != header_keywords.end()) {
            header(keyword, words);
        } else if (keyword == "*NAME_MAP" || keyword == "*PORTS") {
            count(words, 1, 1, keyword + " on a line of its own");
            if (!header_done_)
                end_header(at_);
            if (block_ == Block::nets)
                fail(keyword + " after the first net");
            once(keyword, seen_);
            if (keyword == "*NAME_MAP" && seen_.count("*PORTS"))
                fail("*NAME_MAP after *PORTS");
            block_ = keyword == "*NAME_MAP" ? Block::name_map : Block::ports;
        } else if (keyword == "*D_NET") {
            begin_net(words);
        } else if (net_ && (keyword == "*CONN" || keyword == "*CAP" || keyword == "*RES" || keyword == "*INDUC")) {
            count(words, 1, 1, keyword + " on a line of its own");
            once(keyword, sections_);
            section_ = keyword == "*CONN"  ? Section::connections
                       : keyword == "*CAP" ? Section::capacitors
                       : keyword == "*RES" ? Section::resistors
                                           : Section::inductors;
        } else if (net_ && keyword == "*END") {
            count(words, 1, 1, "*END on a line of its own");
            net_ = false;
            section_ = Section::none;
        } else if (net_ && section_ == Section::connections &&
                   (keyword == "*P" || keyword == "*I" || keyword == "*N")) {
            connection(keyword, words);
        } else if (refused.count(keyword)) {
            fail(keyword + " holds " + refused.at(keyword) + ", which this reader does not take");
        } else {
            fail("unknown keyword " + first);
        }
    }

    void header(const std::string& keyword, const std::vector<std::string>& words) {
        if (header_done_)
            fail("header keyword " + keyword + " after the header");
        once(keyword, seen_);
        if (keyword == "*DESIGN_FLOW") {
            count(words, 2, words.size(), "*DESIGN_FLOW \"FLOW\" ...");
            spef_.design_flow.clear();
            for (std::size_t i = 1; i < words.size(); ++i)
                spef_.design_flow.push_back(quoted(keyword, words[i]));
        } else if (keyword == "*DIVIDER") {
            count(words, 2, 2, "*DIVIDER C");
            spef_.divider = one_of(keyword, words[1], "./:|");
        } else if (keyword == "*DELIMITER") {
            count(words, 2, 2, "*DELIMITER C");
            spef_.delimiter = one_of(keyword, words[1], "./:|");
        } else if (keyword == "*BUS_DELIMITER") {
            count(words, 2, 3, "*BUS_DELIMITER [ ]");
            std::string brackets;
            for (std::size_t i = 1; i < words.size(); ++i)
                brackets += words[i];
            static const std::vector<std::string> pairs = {"[", "{", "(", "<", "[]", "{}", "()", "<>"};
            if (std::find(pairs.begin(), pairs.end(), brackets) == pairs.end())
                fail("*BUS_DELIMITER must be [, {, ( or < with its closing bracket, not " + brackets);
            spef_.bus_delimiter = brackets;
        } else if (unit_names.count(keyword)) {
            unit(keyword, words);
        } else {
            count(words, 2, 2, keyword + " \"TEXT\"");
            std::string text = quoted(keyword, words[1]);
            std::string* field = keyword == "*SPEF"      ? &spef_.version
                                 : keyword == "*DESIGN"  ? &spef_.design
                                 : keyword == "*DATE"    ? &spef_.date
                                 : keyword == "*VENDOR"  ? &spef_.vendor
                                 : keyword == "*PROGRAM" ? &spef_.program
                                                         : &spef_.program_version;
            *field = text;
        }
    }

    void unit(const std::string& keyword, const std::vector<std::string>& words) {
        const auto& names = unit_names.at(keyword);
        std::string allowed;
        for (const auto& [name, size] : names)
            allowed += (allowed.empty() ? "" : ", ") + name;
        count(words, 3, 3, keyword + " MULTIPLIER UNIT, with UNIT one of " + allowed);
        double multiplier = number(words[1], keyword + "'s multiplier");
        if (!(multiplier > 0))
            fail(keyword + " needs a positive multiplier, not " + words[1]);
        auto found = names.find(upper(words[2]));
        if (found == names.end())
            fail(keyword + " must be in " + allowed + ", not " + words[2]);
        double size = multiplier * found->second;
        SpefUnits& units = spef_.units;
        (keyword == "*T_UNIT"   ? units.time
         : keyword == "*C_UNIT" ? units.capacitance
         : keyword == "*R_UNIT" ? units.resistance
                                : units.inductance) = size;
    }

    void end_header(int line) {
        std::string missing;
        for (const std::string& keyword : header_keywords)
            if (!seen_.count(keyword))
                missing += " " + keyword;
        if (!missing.empty())
            fail_at(line, "the header lacks" + missing);
        header_done_ = true;
    }

    void entry(const std::vector<std::string>& words) {
        if (block_ == Block::name_map) {
            count(words, 2, 2, "*INDEX NAME");
            if (!is_index(words[0]))
                fail("a *NAME_MAP entry starts with an index such as *12, not " + words[0]);
            std::string name = words[1];
            if (name.size() >= 2 && name.front() == '"' && name.back() == '"')
                name = name.substr(1, name.size() - 2);
            auto [first, fresh] = names_.emplace(words[0], name);
            if (!fresh)
                fail("*NAME_MAP index " + words[0] + " is given twice");
            return;
        }
        if (block_ == Block::ports && !net_) {
            SpefPin port;
            port.name = resolved(words[0]);
            port.port = true;
            port.line = at_;
            count(words, 2, words.size(), "NAME DIRECTION [*C X Y] [*L LOAD] [*S RISE FALL] [*D CELL]");
            port.direction = one_of("a port's direction", words[1], "IOB");
            attributes(words, 2, port);
            spef_.ports.push_back(port);
            return;
        }
        if (!net_)
            fail("unexpected line starting " + words[0]);
        SpefNet& net = spef_.nets.back();
        if (section_ == Section::connections)
            fail("a *CONN entry starts with *P, *I or *N, not " + words[0]);
        if (section_ == Section::none)
            fail("net " + net.name + " holds " + words[0] + " outside *CONN, *CAP, *RES and *INDUC");

        std::string id = words[0];
        bool digits = std::all_of(id.begin(), id.end(), [](unsigned char c) { return std::isdigit(c); });
        if (!digits || id.find_first_not_of('0') == std::string::npos)
            fail("an element's id must be a positive integer, not " + id);
        const char* label = section_ == Section::capacitors  ? "*CAP"
                            : section_ == Section::resistors ? "*RES"
                                                             : "*INDUC";
        once(std::string(label) + " " + id, ids_);

        const SpefUnits& units = spef_.units;
        if (section_ == Section::capacitors) {
            count(words, 3, 4, "ID NODE VALUE or ID NODE OTHER_NODE VALUE");
            SpefCapacitor capacitor{id, resolved(words[1]), words.size() == 4 ? resolved(words[2]) : "",
                                    scaled(words.back(), units.capacitance, "capacitor " + id), at_};
            net.capacitors.push_back(capacitor);
            return;
        }
        count(words, 4, 4, "ID NODE NODE VALUE");
        bool resistor = section_ == Section::resistors;
        SpefElement element{id, resolved(words[1]), resolved(words[2]), 0, at_};
        element.value = resistor ? scaled(words[3], units.resistance, "resistor " + id)
                                 : scaled(words[3], units.inductance, "inductor " + id);
        (resistor ? net.resistors : net.inductors).push_back(element);
    }

    void begin_net(const std::vector<std::string>& words) {
        if (net_)
            fail_at(spef_.nets.back().line, "net " + spef_.nets.back().name +
                                                " has no *END before the *D_NET of line " + std::to_string(at_));
        if (!header_done_)
            end_header(at_);
        block_ = Block::nets;
        count(words, 3, 5, "*D_NET NAME TOTAL_CAP [*V CONFIDENCE]");
        if (words.size() == 4 || (words.size() == 5 && (upper(words[3]) != "*V" || !number_in(words[4]))))
            fail("*D_NET has an unreadable routing confidence; write *D_NET NAME TOTAL_CAP [*V CONFIDENCE]");
        SpefNet net;
        net.name = resolved(words[1]);
        net.line = at_;
        net.total_capacitance = scaled(words[2], spef_.units.capacitance, "net " + net.name + "'s total");
        auto [first, fresh] = net_lines_.emplace(net.name, at_);
        if (!fresh)
            fail("net " + net.name + " repeats the net of line " + std::to_string(first->second));
        spef_.nets.push_back(net);
        net_ = true;
        section_ = Section::none;
        sections_.clear();
        ids_.clear();
    }

    void connection(const std::string& keyword, const std::vector<std::string>& words) {
        SpefNet& net = spef_.nets.back();
        if (keyword == "*N") {
            count(words, 5, 5, "*N NODE *C X Y");
            if (upper(words[2]) != "*C")
                fail("*N takes *C X Y, not " + words[2]);
            number(words[3], "*N's x");
            number(words[4], "*N's y");
            return;
        }
        count(words, 3, words.size(), keyword + " NAME DIRECTION [*C X Y] [*L LOAD] [*S RISE FALL] [*D CELL]");
        SpefPin pin;
        pin.name = resolved(words[1]);
        pin.port = keyword == "*P";
        pin.direction = one_of("a connection's direction", words[2], "IOB");
        pin.line = at_;
        attributes(words, 3, pin);
        for (const SpefPin& other : net.pins)
            if (other.name == pin.name)
                fail("net " + net.name + " connects " + pin.name + " twice, here and on line " +
                     std::to_string(other.line));
        net.pins.push_back(pin);
    }

    void attributes(const std::vector<std::string>& words, std::size_t at, SpefPin& pin) {
        auto needs = [&](std::size_t fields) {
            if (at + fields >= words.size())
                fail(words[at] + " of " + pin.name + " has too few fields");
        };
        while (at < words.size()) {
            std::string attribute = upper(words[at]);
            if (attribute == "*C") {
                needs(2);
                number(words[at + 1], "*C's x");
                number(words[at + 2], "*C's y");
                at += 3;
            } else if (attribute == "*L") {
                needs(1);
                pin.load = scaled(words[at + 1], spef_.units.capacitance, "*L of " + pin.name);
                at += 2;
            } else if (attribute == "*S") {
                needs(2);
                scaled(words[at + 1], spef_.units.time, "*S of " + pin.name);
                scaled(words[at + 2], spef_.units.time, "*S of " + pin.name);
                at += 3;

                // the two optional thresholds
                if (at + 1 < words.size() && !is_keyword(words[at]) && !is_keyword(words[at + 1])) {
                    number(words[at], "*S's threshold");
                    number(words[at + 1], "*S's threshold");
                    at += 2;
                }
            } else if (attribute == "*D") {
                needs(1);
                pin.cell = words[at + 1];
                at += 2;
            } else {
                fail("unknown attribute " + words[at] + " of " + pin.name);
            }
        }
    }
};

std::string attributes_of(const SpefPin& pin) {
    std::string text;
    if (pin.load > 0)
        text += " *L " + formatted("%.15g", pin.load / 1e-15);
    if (!pin.cell.empty())
        text += " *D " + pin.cell;
    return text;
}

}

const SpefNet& Spef::net(const std::string& name) const {
    for (const SpefNet& net : nets)
        if (net.name == name)
            return net;
    throw std::runtime_error(source + " holds no net " + name);
}

Spef parse_spef(const std::string& text, const std::string& source) {
    return Reader(source).read(text);
}

Spef read_spef(const fs::path& file) {
    if (!fs::exists(file))
        throw std::runtime_error(file.string() + " does not exist");
    return parse_spef(read_text(file), file.string());
}

std::string write_spef(const Spef& spef) {
    std::ostringstream text;
    auto quote = [&](const std::string& field) {
        if (field.find('"') != std::string::npos)
            throw std::runtime_error("SPEF of design " + spef.design + ": the header text " + field + " holds a quote");
        return "\"" + field + "\"";
    };
    text << "*SPEF " << quote(spef.version) << "\n"
         << "*DESIGN " << quote(spef.design) << "\n"
         << "*DATE " << quote(spef.date) << "\n"
         << "*VENDOR " << quote(spef.vendor) << "\n"
         << "*PROGRAM " << quote(spef.program) << "\n"
         << "*VERSION " << quote(spef.program_version) << "\n"
         << "*DESIGN_FLOW";
    for (const std::string& flow : spef.design_flow)
        text << " " << quote(flow);
    text << "\n*DIVIDER " << spef.divider << "\n*DELIMITER " << spef.delimiter << "\n*BUS_DELIMITER "
         << spef.bus_delimiter.substr(0, 1);
    if (spef.bus_delimiter.size() > 1)
        text << " " << spef.bus_delimiter.substr(1);
    text << "\n*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n";

    if (!spef.ports.empty()) {
        text << "\n*PORTS\n";
        for (const SpefPin& port : spef.ports)
            text << port.name << " " << port.direction << attributes_of(port) << "\n";
    }

    for (const SpefNet& net : spef.nets) {
        text << "\n*D_NET " << net.name << " " << formatted("%.15g", net.total_capacitance / 1e-15) << "\n";
        text << "*CONN\n";
        for (const SpefPin& pin : net.pins)
            text << (pin.port ? "*P " : "*I ") << pin.name << " " << pin.direction << attributes_of(pin) << "\n";
        text << "\n*CAP\n";
        for (const SpefCapacitor& capacitor : net.capacitors)
            text << capacitor.id << " " << capacitor.node << (capacitor.coupling() ? " " + capacitor.other : "") << " "
                 << formatted("%.15g", capacitor.value / 1e-15) << "\n";
        text << "\n*RES\n";
        for (const SpefElement& resistor : net.resistors)
            text << resistor.id << " " << resistor.from << " " << resistor.to << " " << formatted("%.15g", resistor.value)
                 << "\n";
        if (!net.inductors.empty()) {
            text << "\n*INDUC\n";
            for (const SpefElement& inductor : net.inductors)
                text << inductor.id << " " << inductor.from << " " << inductor.to << " "
                     << formatted("%.15g", inductor.value) << "\n";
        }
        text << "*END\n";
    }
    return text.str();
}

}
