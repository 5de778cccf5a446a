#include "cell/path.hpp"
#include "kit/header.hpp"
#include "format/liberty.hpp"
#include "ring/chain.hpp"
#include "spice/deck.hpp"
#include "spice/process.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <optional>
#include <sstream>

using namespace icorra;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const fs::path library_path = "lib/tt_025C_1v80-extracted/sky130_fd_sc_hd__tt_025C_1v80.lib";
// ctest runs the cases side by side, so each writes into a folder of its own
const fs::path chain_folder = "build/test/chain";
const double bound = 0.1e-12;

// the review's draw, 13.4 ps and 1.07 fF, in the script's ns and pF
const std::string input_transition = "0.0134", load = "0.00107";

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    size_t at = text.find(from);
    REQUIRE(at != std::string::npos);
    return text.replace(at, from.size(), to);
}

std::vector<ChainStage> mux2i_chain(std::optional<bool> a0) {
    Levels side{{"S", true}};
    if (a0)
        side["A0"] = *a0;
    ChainStage stage{"sky130_fd_sc_hd__mux2i_1", "A1", "Y", side};
    return {stage, stage};
}

std::string top_of(std::optional<bool> a0) {
    return a0 ? (*a0 ? "mux2i_a0_high" : "mux2i_a0_low") : "mux2i_a0_free";
}

struct Session {
    fs::path folder;
    fs::path library;
    std::string top, label;
    fs::path read_sdf, write_sdf;
    fs::path script = "tcl/time_chain.tcl";
};

// tcl/time_chain.tcl on a chain of tests/cases/chain/, failing with its log on a non-zero exit
// or on any warning or error
PathFile time_with_sta(const Session& session) {
    fs::create_directories(session.folder);
    fs::path log = session.folder / (session.label + ".log"), path = session.folder / (session.label + ".path");
    fs::remove(path);
    std::vector<std::string> arguments{"env",
                                       "LIB=" + fs::absolute(session.library).string(),
                                       "NETLIST=" + fs::absolute("tests/cases/chain/" + session.top + ".v").string(),
                                       "TOP=" + session.top,
                                       "INPUT=in",
                                       "OUTPUT=out",
                                       "INPUT_TRANSITION=" + input_transition,
                                       "LOAD=" + load,
                                       "PATH_OUT=" + fs::absolute(path).string()};
    if (!session.read_sdf.empty())
        arguments.push_back("READ_SDF=" + fs::absolute(session.read_sdf).string());
    if (!session.write_sdf.empty()) {
        fs::remove(session.write_sdf);
        arguments.push_back("WRITE_SDF=" + fs::absolute(session.write_sdf).string());
    }
    for (const char* word : {"sta", "-no_init", "-no_splash", "-exit"})
        arguments.emplace_back(word);
    arguments.push_back(fs::absolute(session.script).string());

    Finished finished = run_program(session.folder, arguments, log);
    std::string text = read_text(log);
    INFO(log.string() << ":\n" << text);
    REQUIRE(exited_cleanly(finished));
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);)
        REQUIRE((line.find("Warning") == std::string::npos && line.find("Error") == std::string::npos));
    if (!session.write_sdf.empty())
        REQUIRE(fs::exists(session.write_sdf));
    return read_path_file(path);
}

Session session_of(const std::string& folder, std::optional<bool> a0, const fs::path& library = library_path) {
    return {chain_folder / folder, library, top_of(a0), top_of(a0), {}, {}, "tcl/time_chain.tcl"};
}

double end_arrival(const PathFile& file, bool rise) {
    auto path = std::find_if(file.paths.begin(), file.paths.end(),
                             [&](const StaPath& found) { return found.pins.front().rise == rise; });
    REQUIRE(path != file.paths.end());
    return path->pins.back().arrival;
}

// each stage output and the endpoint, which the last stage drives with no wire between
void check_against_tables(const PathFile& sta, const Group& library, const Header& header,
                          const std::vector<ChainStage>& stages) {
    REQUIRE(sta.paths.size() == 2);
    for (const auto& path : sta.paths) {
        bool rise = path.pins.front().rise;
        auto hand = time_chain(library, header, stages, rise, sta.input_transition, sta.load);
        REQUIRE(path.pins.size() == stages.size() + 2);
        for (size_t k = 1; k < path.pins.size(); ++k) {
            const PathPin& found = path.pins[k];
            const StageEdge& expected = hand[std::min(k, stages.size()) - 1];
            INFO((rise ? "rising" : "falling") << " input, " << found.name << ": sta " << found.arrival * 1e12
                                               << " ps arrival, " << found.slew * 1e12 << " ps slew; tables "
                                               << expected.arrival * 1e12 << " ps, " << expected.slew * 1e12 << " ps");
            CHECK(found.rise == expected.rise);
            CHECK(std::fabs(found.arrival - expected.arrival) <= bound);
            CHECK(std::fabs(found.slew - expected.slew) <= bound);
        }
    }
}

void check_same_arrivals(const PathFile& first, const PathFile& again) {
    REQUIRE(first.paths.size() == again.paths.size());
    for (size_t p = 0; p < first.paths.size(); ++p) {
        REQUIRE(first.paths[p].pins.size() == again.paths[p].pins.size());
        for (size_t k = 0; k < first.paths[p].pins.size(); ++k) {
            const PathPin &before = first.paths[p].pins[k], &after = again.paths[p].pins[k];
            INFO(before.name << ": " << before.arrival * 1e12 << " ps before the SDF, " << after.arrival * 1e12
                             << " ps after");
            CHECK(after.name == before.name);
            CHECK(after.rise == before.rise);
            CHECK(std::fabs(after.arrival - before.arrival) <= bound);
        }
    }
}

// The library with mux2i_1's default A1 group moved before its conditional groups, the order
// that finding 19 warns of.
std::string default_group_first(const std::string& text, const Group& library) {
    const Group* cell = library.find("cell", "sky130_fd_sc_hd__mux2i_1");
    const Group* pin = cell ? cell->find("pin", "Y") : nullptr;
    REQUIRE(pin);
    int first_conditional = 0, start = 0;
    for (const Group* timing : pin->all("timing")) {
        if (timing->text("related_pin") != "A1")
            continue;
        if (!timing->attribute("when"))
            start = timing->line;
        else if (first_conditional == 0)
            first_conditional = timing->line;
    }
    REQUIRE(first_conditional > 0);
    REQUIRE(start > first_conditional);

    std::vector<std::string> lines;
    std::istringstream input(text);
    for (std::string line; std::getline(input, line);)
        lines.push_back(line);
    REQUIRE(lines.at(start - 1).find("timing") != std::string::npos);

    // the group runs to the line that closes its brace
    size_t end = start - 1;
    for (int depth = 0;; ++end) {
        REQUIRE(end < lines.size());
        depth += std::count(lines[end].begin(), lines[end].end(), '{') -
                 std::count(lines[end].begin(), lines[end].end(), '}');
        if (depth == 0)
            break;
    }
    std::vector<std::string> group(lines.begin() + start - 1, lines.begin() + end + 1);
    lines.erase(lines.begin() + start - 1, lines.begin() + end + 1);
    lines.insert(lines.begin() + first_conditional - 1, group.begin(), group.end());

    std::string moved;
    for (const auto& line : lines)
        moved += line + "\n";
    return moved;
}

struct Small {
    fs::path path = "tests/cases/chain/small.lib";
    std::string text = read_text(path);
    Group library = read_liberty(path);
    Header header = read_header(library, path);

    std::vector<StageEdge> time(const std::vector<ChainStage>& stages, bool rise, double slew, double load) const {
        return time_chain(library, header, stages, rise, slew, load);
    }

    std::vector<StageEdge> time_changed(const std::string& from, const std::string& to) const {
        Group changed = parse_liberty(replaced(text, from, to), "changed small.lib");
        return time_chain(changed, header, {low_stage()}, true, 12e-12, 2.5e-15);
    }

    static ChainStage low_stage() { return {"mux", "A1", "Y", {{"A0", false}, {"S", true}}}; }
    static ChainStage high_stage() { return {"mux", "A1", "Y", {{"A0", true}, {"S", true}}}; }
    static ChainStage free_stage() { return {"mux", "A1", "Y", {{"S", true}}}; }
};

}

TEST_CASE("tying A0 low or high times the mux2i_1 chain from that state's group", "[chain]") {
    Group library = read_liberty(library_path);
    Header header = read_header(library, library_path);

    PathFile low = time_with_sta(session_of("tied", false));
    PathFile high = time_with_sta(session_of("tied", true));
    check_against_tables(low, library, header, mux2i_chain(false));
    check_against_tables(high, library, header, mux2i_chain(true));

    for (bool rise : {true, false}) {
        INFO((rise ? "rising" : "falling") << " input: A0 low " << end_arrival(low, rise) * 1e12 << " ps, A0 high "
                                           << end_arrival(high, rise) * 1e12 << " ps");
        CHECK(std::fabs(end_arrival(low, rise) - end_arrival(high, rise)) > bound);
    }
}

TEST_CASE("a free A0 times the mux2i_1 chain with the greatest delay and slew of its groups", "[chain]") {
    Group library = read_liberty(library_path);
    Header header = read_header(library, library_path);

    PathFile free = time_with_sta(session_of("free", std::nullopt));
    check_against_tables(free, library, header, mux2i_chain(std::nullopt));

    PathFile low = time_with_sta(session_of("free", false));
    PathFile high = time_with_sta(session_of("free", true));
    for (bool rise : {true, false}) {
        INFO((rise ? "rising" : "falling") << " input: A0 free " << end_arrival(free, rise) * 1e12 << " ps, low "
                                           << end_arrival(low, rise) * 1e12 << " ps, high "
                                           << end_arrival(high, rise) * 1e12 << " ps");
        CHECK(end_arrival(free, rise) >= std::max(end_arrival(low, rise), end_arrival(high, rise)));
    }
}

TEST_CASE("a fresh session times a tied mux2i_1 chain from the Liberty and the written SDF alike", "[chain]") {
    for (bool a0 : {false, true}) {
        Session first = session_of("sdf", a0);
        first.write_sdf = first.folder / (first.label + ".sdf");
        PathFile before = time_with_sta(first);

        Session again = session_of("sdf", a0);
        again.label += ".sdf";
        again.read_sdf = first.write_sdf;
        check_same_arrivals(before, time_with_sta(again));
    }
}

TEST_CASE("the SDF of a library with the default A1 group first does not time the chain again", "[chain]") {
    Group library = read_liberty(library_path);
    fs::path folder = chain_folder / "default_first";
    fs::create_directories(folder);
    fs::path moved = folder / "default_first.lib";
    write_text(moved, default_group_first(read_text(library_path), library));
    Group reordered = read_liberty(moved);
    Header header = read_header(reordered, moved);

    // constants still choose the state's group, and only the SDF round trip loses it
    Session first = session_of("default_first", false, moved);
    first.label = "default_first";
    first.write_sdf = folder / "default_first.sdf";
    PathFile before = time_with_sta(first);
    check_against_tables(before, reordered, header, mux2i_chain(false));

    Session again = first;
    again.label = "default_first.sdf";
    again.read_sdf = first.write_sdf;
    again.write_sdf.clear();
    PathFile after = time_with_sta(again);
    for (bool rise : {true, false}) {
        INFO((rise ? "rising" : "falling") << " input: " << end_arrival(before, rise) * 1e12
                                           << " ps from the Liberty, " << end_arrival(after, rise) * 1e12
                                           << " ps from the SDF");
        CHECK(std::fabs(end_arrival(after, rise) - end_arrival(before, rise)) > bound);
    }
}

// The script's workaround, taken out of a copy: the edges that the constants disable stay in
// the delay calculation, and the first stage's output takes the other state's longer slew.
TEST_CASE("without the disabled edges switched off, OpenSTA passes on another state's slew", "[chain]") {
    Group library = read_liberty(library_path);
    Header header = read_header(library, library_path);
    std::string block = "if {[llength $disabled] > 0} {\n    set_disable_timing $disabled\n}\n";
    fs::path folder = chain_folder / "merged";
    fs::create_directories(folder);
    fs::path copy = folder / "time_chain_merged.tcl";
    write_text(copy, replaced(read_text("tcl/time_chain.tcl"), block, ""));
    fs::copy_file("tcl/design.tcl", folder / "design.tcl", fs::copy_options::overwrite_existing);

    Session session = session_of("merged", true);
    session.label = "merged";
    session.script = copy;
    PathFile merged = time_with_sta(session);
    auto path = std::find_if(merged.paths.begin(), merged.paths.end(),
                             [](const StaPath& found) { return !found.pins.front().rise; });
    REQUIRE(path != merged.paths.end());
    double slew = path->pins.at(1).slew;
    auto own = time_chain(library, header, mux2i_chain(true), false, merged.input_transition, merged.load);
    auto other = time_chain(library, header, mux2i_chain(false), false, merged.input_transition, merged.load);
    INFO("A0 high, falling input: first stage slew " << slew * 1e12 << " ps without the workaround; A0 high's table "
                                                     << own[0].slew * 1e12 << " ps, A0 low's " << other[0].slew * 1e12
                                                     << " ps");
    CHECK(std::fabs(slew - own[0].slew) > bound);
    CHECK(std::fabs(slew - other[0].slew) <= bound);
}

TEST_CASE("the chain's hand calculation interpolates off the grid in both axes", "[chain]") {
    Small small;

    // 12 ps and 2.5 fF weigh the corners at 10 and 20 ps by 0.8 and 0.2 and at 2 and 4 fF by
    // 0.75 and 0.25: cell_fall 26, 31, 38, 44 and fall_transition 18, 21, 30, 33
    auto edges = small.time({Small::low_stage()}, true, 12e-12, 2.5e-15);
    REQUIRE(edges.size() == 1);
    CHECK_FALSE(edges[0].rise);
    CHECK(edges[0].arrival == Approx(30.05e-12));
    CHECK(edges[0].slew == Approx(21.6e-12));
}

TEST_CASE("the chain's hand calculation reads each group on its own grid, up to its last point", "[chain]") {
    Small small;

    // A0 high takes the group on 10, 25, 40 ps and 1, 3, 4 fF, here in its last intervals:
    // 28 ps and 3.5 fF weigh 25 and 40 ps by 0.8 and 0.2 and 3 and 4 fF by a half each
    auto edges = small.time({Small::high_stage()}, true, 28e-12, 3.5e-15);
    CHECK(edges.at(0).arrival == Approx(45.2e-12));
    CHECK(edges.at(0).slew == Approx(26.7e-12));

    auto corner = small.time({Small::high_stage()}, true, 40e-12, 4e-15);
    CHECK(corner.at(0).arrival == Approx(56e-12));
    CHECK(corner.at(0).slew == Approx(34e-12));
}

TEST_CASE("the chain's hand calculation loads a stage with the next stage's pin for the net's edge", "[chain]") {
    Small small;
    std::vector<ChainStage> stages{Small::low_stage(), Small::low_stage()};

    // A1 rising: the middle net falls onto A1's fall_capacitance of 3 fF, giving 33.1 ps and
    // 24.6 ps, and the second stage rises at 24.6 ps into 2.5 fF
    auto rising = small.time(stages, true, 12e-12, 2.5e-15);
    REQUIRE(rising.size() == 2);
    CHECK(rising[0].arrival == Approx(33.1e-12));
    CHECK(rising[0].slew == Approx(24.6e-12));
    CHECK(rising[1].rise);
    CHECK(rising[1].arrival == Approx(85.2475e-12));
    CHECK(rising[1].slew == Approx(47.6875e-12));

    // A1 falling: the middle net rises onto the rise_capacitance of 2 fF, a column of the grid
    auto falling = small.time(stages, false, 12e-12, 2.5e-15);
    CHECK(falling.at(0).arrival == Approx(41e-12));
}

TEST_CASE("the chain's hand calculation with a free side input takes delay and slew each at its greatest", "[chain]") {
    Small small;

    // First stage at 12 ps into 3 fF: the default group has the greatest delay (37.6 ps against
    // 33.1 and 34.8) and A0 low the greatest slew (24.6 ps against 22.1 and 20.4). At 24.6 ps
    // into 2.5 fF the second stage adds the default's 59.6475 ps and A0 low's 47.6875 ps slew.
    auto edges = small.time({Small::free_stage(), Small::free_stage()}, true, 12e-12, 2.5e-15);
    REQUIRE(edges.size() == 2);
    CHECK(edges[0].arrival == Approx(37.6e-12));
    CHECK(edges[0].slew == Approx(24.6e-12));
    CHECK(edges[1].arrival == Approx(97.2475e-12));
    CHECK(edges[1].slew == Approx(47.6875e-12));
}

TEST_CASE("the chain's hand calculation refuses what it cannot time", "[chain]") {
    Small small;

    // a missing table and a garbled value
    REQUIRE_THROWS_WITH(small.time_changed("fall_transition (\"table_3x3\") {\n                    index_1 (\"10, 20, 40\");",
                                           "other (\"table_3x3\") {\n                    index_1 (\"10, 20, 40\");"),
                        ContainsSubstring("when !A0&S") && ContainsSubstring("0 fall_transition tables"));
    REQUIRE_THROWS_WITH(small.time_changed("\"24, 31, 44\"", "\"24, 3l, 44\""), ContainsSubstring("3l"));
    REQUIRE_THROWS_WITH(small.time_changed("\"24, 31, 44\"", "\"24, 31\""),
                        ContainsSubstring("the values do not fill the index"));

    // a point outside the table, an unsensitised stage and a cell the library lacks
    REQUIRE_THROWS_WITH(small.time({Small::low_stage()}, true, 5e-12, 2.5e-15), ContainsSubstring("outside"));
    REQUIRE_THROWS_WITH(small.time({Small::low_stage()}, true, 12e-12, 5e-15), ContainsSubstring("outside"));
    ChainStage held{"mux", "A1", "Y", {{"S", false}}};
    REQUIRE_THROWS_WITH(small.time({held}, true, 12e-12, 2.5e-15), ContainsSubstring("hold Y still"));

    // a free S opens A0's arcs as well, whose slews OpenSTA would merge into Y's
    ChainStage open{"mux", "A1", "Y", {{"A0", false}}};
    REQUIRE_THROWS_WITH(small.time({open}, true, 12e-12, 2.5e-15), ContainsSubstring("the free input S"));
    ChainStage missing{"nand", "A", "Y", {}};
    REQUIRE_THROWS_WITH(small.time({missing}, true, 12e-12, 2.5e-15), ContainsSubstring("no cell nand"));

    // a derated library, whose table slews are not the slews themselves
    Header derated = small.header;
    derated.slew_derate = 0.6;
    REQUIRE_THROWS_WITH(time_chain(small.library, derated, {Small::low_stage()}, true, 12e-12, 2.5e-15),
                        ContainsSubstring("slew_derate_from_library"));
}
