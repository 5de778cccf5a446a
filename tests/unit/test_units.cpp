#include "cell/measure.hpp"
#include "kit/header.hpp"
#include "kit/kit.hpp"
#include "format/liberty.hpp"
#include "liberty/writer.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <functional>
#include <map>

using namespace icorra;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

CellResult inverter() {
    CellResult cell;
    cell.view.name = "sky130_fd_sc_hd__inv_1";
    cell.view.area = 3.7536;
    cell.view.inputs = {{"A", "", "VPWR", "VGND", "", "", 0}};
    cell.view.outputs = {{"Y", "(!A)", "VPWR", "VGND", "", "", 0}};
    cell.view.power_pins = {{"VGND", "primary_ground", "VGND", "VNB", ""}, {"VPWR", "primary_power", "VPWR", "VPB", ""}};
    cell.leakage.states = {{{"A", false}}, {{"A", true}}};
    cell.leakage.watts = {2.25e-13, 2.728e-12};
    InputResult input;
    input.pin = "A";
    input.rise_capacitance = 2.05e-15;
    input.fall_capacitance = 2.07e-15;
    cell.inputs = {input};
    OutputResult output;
    output.pin = "Y";
    output.max_capacitance = 1.414e-13;
    ArcTables arc;
    arc.arc = {"Y", "A", false, {{}}};
    arc.grid = {{1e-11, 1.5e-9}, {5e-16, 1.414e-13}};
    Table table(arc.grid.slews, arc.grid.loads);
    table.values = {1.1e-11, 2.3e-11, 3.7e-11, 4.1e-11};
    arc.cell_rise = arc.cell_fall = arc.rise_transition = arc.fall_transition = table;
    arc.fall_transition.values = {5e-12, 6e-12, 7e-12, 8e-12};
    arc.rise_power = arc.fall_power = table;
    arc.rise_power.values = {1.5e-15, 1.6e-15, 1.7e-15, 1.8e-15};
    arc.fall_power.values = {-0.5e-15, 0.6e-15, 0.7e-15, 0.8e-15};
    output.arcs = {arc};
    cell.outputs = {output};
    return cell;
}

std::vector<double> table_values(const Group& group, const std::string& kind) {
    for (const auto& table : group.groups)
        if (table.type == kind)
            return numbers_of(*table.complex_attribute("values"), kind);
    return {};
}

std::vector<double> values_of(const Group& library, const std::string& kind) {
    const Group* pin = library.find("cell", "sky130_fd_sc_hd__inv_1")->find("pin", "Y");
    for (const auto* group : {pin->all("timing").front(), pin->all("internal_power").front()})
        if (auto values = table_values(*group, kind); !values.empty())
            return values;
    return {};
}

double attribute(const Group& library, const std::string& pin, const std::string& key) {
    return library.find("cell", "sky130_fd_sc_hd__inv_1")->find("pin", pin)->number(key);
}

Group written(const Header& header, const CellResult& cell) {
    Corner corner{"tt_025C_1v80", "tt", 1.8, 25};
    std::string text = write_header(header, corner, {cell}, {"plain", "test"}) + write_cell(cell, header) + "}\n";
    return parse_liberty(text, "written");
}

}

TEST_CASE("values are written in the header's units") {
    Header kit = read_header_file(Kit::open().liberty("tt_025C_1v80"));
    Header other = read_header_file("tests/cases/header_ps_ff.lib");
    CellResult cell = inverter();
    Group first = written(kit, cell), second = written(other, cell);

    for (const char* kind : {"cell_rise", "fall_transition", "rise_power", "fall_power"}) {
        auto a = values_of(first, kind), b = values_of(second, kind);
        REQUIRE(a.size() == 4);
        for (size_t k = 0; k < a.size(); ++k)
            REQUIRE(b[k] == Approx(1000 * a[k]).epsilon(1e-6));
    }
    REQUIRE(values_of(first, "cell_rise")[0] == Approx(0.011));
    REQUIRE(values_of(first, "rise_power")[0] == Approx(0.0015));
    REQUIRE(attribute(second, "A", "capacitance") == Approx(1000 * attribute(first, "A", "capacitance")));
    REQUIRE(attribute(first, "A", "capacitance") == Approx(0.00206));
    REQUIRE(attribute(second, "Y", "max_capacitance") == Approx(1000 * attribute(first, "Y", "max_capacitance")));
    auto leakage = [](const Group& library) {
        return library.find("cell", "sky130_fd_sc_hd__inv_1")->number("cell_leakage_power");
    };
    REQUIRE(leakage(second) == Approx(1000 * leakage(first)));
    REQUIRE(first.number("default_max_transition") == Approx(1.5));
    REQUIRE(second.number("default_max_transition") == Approx(1500));
    REQUIRE(second.number("slew_derate_from_library") == Approx(0.6));
}

TEST_CASE("the derate scales the input ramp and the written transition") {
    Header kit = read_header_file(Kit::open().liberty("tt_025C_1v80"));
    Header other = read_header_file("tests/cases/header_ps_ff.lib");
    REQUIRE(other.ramp_of(1e-10, true) == Approx(0.6 * kit.ramp_of(1e-10, true)));
    REQUIRE(kit.ramp_of(1e-10, false) == Approx(1e-10 / 0.6));

    Group first = written(kit, inverter()), second = written(other, inverter());
    auto ramp = [](const Group& library) {
        return numbers_of(*library.all("normalized_driver_waveform").front()->complex_attribute("values"), "ramp");
    };
    REQUIRE(ramp(first).back() == Approx(1.5 / 0.6));
    REQUIRE(ramp(second).back() == Approx(1500.0));

    Bench bench;
    bench.corner = {"tt_025C_1v80", "tt", 1.8, 25};
    bench.view = inverter().view;
    Sweep sweep{"probe", "A", "Y", {}, true, false, {{1e-11, 1e-15, 1e-10}}};
    LeakageTable leakage;
    leakage.states = {{{"A", false}}, {{"A", true}}};
    leakage.watts = {0, 0};
    Output output;
    output.points = {{{"final_first", 0.0},   {"final_second", 1.8},       {"supply_first", 0.0},
                      {"supply_second", -1e-15}, {"load_first", -1e-15},    {"load_second", 1e-15},
                      {"input_first", -2e-15}, {"input_second", 2e-15},     {"delay_first", 1e-11},
                      {"transition_first", 6e-12}, {"delay_second", 2e-11}, {"transition_second", 9e-12}}};
    output.missing = {{}};
    std::vector<size_t> missed;
    bench.header = kit;
    auto plain = read_sweep(bench, sweep, output, leakage, missed);
    bench.header = other;
    auto derated = read_sweep(bench, sweep, output, leakage, missed);
    REQUIRE(missed.empty());
    REQUIRE(plain[0].first.transition == Approx(6e-12));
    REQUIRE(derated[0].first.transition == Approx(1e-11));
    REQUIRE(derated[0].second.transition == Approx(1.5e-11));
    REQUIRE(derated[0].first.delay == plain[0].first.delay);
    REQUIRE(plain[0].second.energy == Approx(1.8e-15 - 1.8e-15));
    REQUIRE(plain[0].first.input_charge == Approx(2e-15));
}

TEST_CASE("an input with arcs of both senses gets one internal_power group a sense, told apart by when") {
    Header kit = read_header_file(Kit::open().liberty("tt_025C_1v80"));
    CellResult cell = inverter();
    cell.view.name = "sky130_fd_sc_hd__xnor2_1";
    cell.view.inputs = {{"A", "", "VPWR", "VGND", "", "", 0}, {"B", "", "VPWR", "VGND", "", "", 0}};
    cell.view.outputs = {{"Y", "(!A&!B) | (A&B)", "VPWR", "VGND", "", "", 0}};
    cell.leakage.states = all_states({"A", "B"});
    cell.leakage.watts = {1e-12, 2e-12, 3e-12, 4e-12};
    InputResult second = cell.inputs.front();
    second.pin = "B";
    cell.inputs.push_back(second);
    ArcTables positive = cell.outputs.front().arcs.front(), negative = positive;
    positive.arc = {"Y", "A", true, {{{"B", true}}}};
    negative.arc = {"Y", "A", false, {{{"B", false}}}};
    positive.rise_power.values = {9e-15, 9e-15, 9e-15, 9e-15};
    cell.outputs.front().arcs = {positive, negative};

    Corner corner{"tt_025C_1v80", "tt", 1.8, 25};
    Group library = parse_liberty(write_header(kit, corner, {cell}, {"plain", "test"}) + write_cell(cell, kit) + "}\n",
                                  "written");
    const Group* pin = library.find("cell", "sky130_fd_sc_hd__xnor2_1")->find("pin", "Y");
    auto timings = pin->all("timing");
    REQUIRE(timings.size() == 2);
    REQUIRE(timings[0]->text("timing_sense") == "positive_unate");
    REQUIRE_FALSE(timings[0]->attribute("when"));
    auto powers = pin->all("internal_power");
    REQUIRE(powers.size() == 2);
    REQUIRE(powers[0]->text("when") == "B");
    REQUIRE(powers[1]->text("when") == "!B");
    REQUIRE(table_values(*powers[0], "rise_power").front() == Approx(0.009));
    REQUIRE(table_values(*powers[1], "rise_power").front() == Approx(0.0015));

    // a unate input keeps one group with no when
    Group unate = written(kit, inverter());
    REQUIRE_FALSE(unate.find("cell", "sky130_fd_sc_hd__inv_1")->find("pin", "Y")->all("internal_power").front()->attribute("when"));
}

// finding 19: OpenSTA writes the SDF's IOPATH entries in the order of the groups, and an
// unconditional entry read after the COND entries overwrites them
TEST_CASE("conditional groups come before the default group, each with its own when, sdf_cond and tables") {
    Header kit = read_header_file(Kit::open().liberty("tt_025C_1v80"));
    CellResult cell = inverter();
    cell.view.name = "sky130_fd_sc_hd__mux2i_1";
    cell.view.inputs = {{"A0", "", "VPWR", "VGND", "", "", 0}, {"A1", "", "VPWR", "VGND", "", "", 0}, {"S", "", "VPWR", "VGND", "", "", 0}};
    cell.view.outputs = {{"Y", "(!A0&!S) | (!A1&S)", "VPWR", "VGND", "", "", 0}};
    cell.leakage.states = all_states({"A0", "A1", "S"});
    cell.leakage.watts.assign(8, 1e-12);
    for (const char* name : {"A1", "S"}) {
        InputResult input = cell.inputs.front();
        input.pin = name;
        cell.inputs.push_back(input);
    }
    cell.inputs.front().pin = "A0";
    Levels low{{"A0", false}, {"S", true}}, high{{"A0", true}, {"S", true}};
    ArcTables whole = cell.outputs.front().arcs.front();
    whole.arc = {"Y", "A1", false, {low, high}};
    ArcTables first = whole, second = whole;
    first.arc.states = {low};
    first.when = low;
    first.cell_rise.values = {2e-11, 3e-11, 4e-11, 5e-11};
    second.arc.states = {high};
    second.when = high;
    second.grid = {{1e-11, 2e-10, 1.5e-9}, whole.grid.loads};
    second.cell_rise = second.cell_fall = second.rise_transition = second.fall_transition = Table(second.grid.slews, second.grid.loads);
    second.cell_rise.values = {6e-11, 7e-11, 8e-11, 9e-11, 1e-10, 1.1e-10};
    cell.outputs.front().arcs = {first, second, whole};

    Group library = written(kit, cell);
    const Group* pin = library.find("cell", "sky130_fd_sc_hd__mux2i_1")->find("pin", "Y");
    auto timings = pin->all("timing");
    REQUIRE(timings.size() == 3);
    REQUIRE(timings[0]->text("when") == "!A0&S");
    REQUIRE(timings[0]->text("sdf_cond") == "A0 == 1'b0 && S == 1'b1");
    REQUIRE(timings[1]->text("when") == "A0&S");
    REQUIRE(timings[1]->text("sdf_cond") == "A0 == 1'b1 && S == 1'b1");
    REQUIRE_FALSE(timings[2]->attribute("when"));
    REQUIRE_FALSE(timings[2]->attribute("sdf_cond"));
    REQUIRE(table_values(*timings[0], "cell_rise") == std::vector<double>{0.02, 0.03, 0.04, 0.05});
    REQUIRE(table_values(*timings[1], "cell_rise").size() == 6);
    REQUIRE(table_values(*timings[1], "cell_rise").back() == Approx(0.11));
    REQUIRE(table_values(*timings[2], "cell_rise") == std::vector<double>{0.011, 0.023, 0.037, 0.041});

    // energy stays with the default group: one internal_power group for A1, without when
    auto powers = pin->all("internal_power");
    REQUIRE(powers.size() == 1);
    REQUIRE(powers.front()->text("related_pin") == "A1");
    REQUIRE_FALSE(powers.front()->attribute("when"));
}

TEST_CASE("every table has as many index points as its template, as ABC requires") {
    Header kit = read_header_file(Kit::open().liberty("tt_025C_1v80"));
    CellResult cell = inverter();
    ArcTables wider = cell.outputs.front().arcs.front();
    wider.arc.related = "B";
    wider.grid = {{1e-11, 1e-10, 1.5e-9}, {5e-16, 1.414e-13}};
    Table table(wider.grid.slews, wider.grid.loads);
    table.values = {1e-11, 2e-11, 3e-11, 4e-11, 5e-11, 6e-11};
    wider.cell_rise = wider.cell_fall = wider.rise_transition = wider.fall_transition = wider.rise_power =
        wider.fall_power = table;
    cell.outputs.front().arcs.push_back(wider);
    InputPower still;
    still.when = {{"B", true}};
    still.slews = {1e-11, 1e-10, 1.5e-9};
    still.rise = still.fall = {1e-15, 2e-15, 3e-15};
    cell.inputs.front().powers = {still};

    Group library = written(kit, cell);
    std::map<std::string, std::pair<size_t, size_t>> sizes;
    for (const auto& group : library.groups)
        if (group.type == "lu_table_template" || group.type == "power_lut_template") {
            auto second = group.complex_attribute("index_2");
            sizes[group.name()] = {numbers_of(*group.complex_attribute("index_1"), group.name()).size(),
                                   second ? numbers_of(*second, group.name()).size() : 0};
        }
    REQUIRE(sizes.count("delay_template_2x2"));
    REQUIRE(sizes.count("delay_template_3x2"));
    REQUIRE(sizes.count("input_power_template_3"));
    int tables = 0;
    std::function<void(const Group&)> visit = [&](const Group& group) {
        if (const auto* first = group.complex_attribute("index_1"); first && group.type != "lu_table_template" &&
                                                                    group.type != "power_lut_template") {
            REQUIRE(sizes.count(group.name()));
            auto second = group.complex_attribute("index_2");
            REQUIRE(sizes.at(group.name()).first == numbers_of(*first, group.type).size());
            REQUIRE(sizes.at(group.name()).second == (second ? numbers_of(*second, group.type).size() : 0));
            ++tables;
        }
        for (const auto& child : group.groups)
            visit(child);
    };
    visit(library);
    REQUIRE(tables == 1 + 2 + 8 + 4);
}

TEST_CASE("an absent corner takes the nearest shipped header and writes its own conditions") {
    auto shipped = shipped_corners(Kit::open());
    Corner corner = resolve_corner("tt_085C_1v60", shipped);
    fs::path source = nearest_shipped(shipped, corner).file;
    Header header = read_header_file(source);
    Group library = parse_liberty(write_header(header, corner, {inverter()}, {"plain", source.filename().string()}) +
                                      write_cell(inverter(), header) + "}\n",
                                  "written");
    REQUIRE(library.name() == "sky130_fd_sc_hd__tt_085C_1v60");
    REQUIRE(library.number("nom_voltage") == Approx(1.6));
    REQUIRE(library.number("nom_temperature") == Approx(85));
    const Group* conditions = library.find("operating_conditions", "tt_085C_1v60");
    REQUIRE(conditions);
    REQUIRE(conditions->number("voltage") == Approx(1.6));
    REQUIRE(conditions->number("temperature") == Approx(85));
    REQUIRE(library.text("default_operating_conditions") == "tt_085C_1v60");
    REQUIRE_THAT(library.text("comment"), ContainsSubstring("sky130_fd_sc_hd__tt_100C_1v80.lib") &&
                                              ContainsSubstring("make lib CORNER=tt_085C_1v60 NETLIST=plain") &&
                                              !ContainsSubstring("extrapolated"));

    // supplies take the new corner's voltage, grounds stay at zero
    Header reread = read_header(library, "written");
    REQUIRE(reread.units.time.seconds_or_si == header.units.time.seconds_or_si);
    REQUIRE(reread.default_max_transition == Approx(header.default_max_transition));
    REQUIRE(reread.thresholds.upper_rise == Approx(header.thresholds.upper_rise));
    int supplies = 0;
    for (const auto& [key, values] : library.complex) {
        if (key != "voltage_map")
            continue;
        bool ground = values.front() == "VGND" || values.front() == "VNB" || values.front() == "VSS";
        REQUIRE(std::stod(values.back()) == Approx(ground ? 0.0 : 1.6));
        supplies += values.front() == "VPWR";
    }
    REQUIRE(supplies == 1);
}

TEST_CASE("an extrapolated corner says so in the library's comment") {
    Header header = read_header_file(Kit::open().liberty("tt_100C_1v80"));
    Corner hot = make_corner("tt", 1.8, 150);
    Group library = parse_liberty(write_header(header, hot, {inverter()}, {"plain", "test"}) + "}\n", "written");
    REQUIRE_THAT(library.text("comment"), ContainsSubstring("tt_150C_1v80 is extrapolated: 150 C lies outside -40 to 125 C"));
    Corner edge = make_corner("tt", 1.8, 125);
    Group inside = parse_liberty(write_header(header, edge, {inverter()}, {"plain", "test"}) + "}\n", "written");
    REQUIRE_THAT(inside.text("comment"), !ContainsSubstring("extrapolated"));
}
