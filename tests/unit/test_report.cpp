#include "report/summary.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>

using namespace icorra;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

TEST_CASE("per cell figures from a signoff report") {
    auto figures = signoff_figures("tests/cases/report/report.json", "tests/cases/report/reference.csv");
    REQUIRE(figures.size() == 2);
    const auto& inverter = figures[0];
    REQUIRE(inverter.cell == "sky130_fd_sc_hd__inv_1");
    REQUIRE(inverter.kit_entries == 3);
    REQUIRE(inverter.kit_median_pct == Approx(10));
    REQUIRE(inverter.arc_items == 2);
    REQUIRE(inverter.worst_arc_pct == Approx(100.0 * 2 / 48));
    REQUIRE(inverter.worst_arc_ps == Approx(2));
    REQUIRE(inverter.worst_item == "slew/A-Y/fall");
    REQUIRE(figures[1].kit_median_pct == 0);
    REQUIRE(figures[1].worst_arc_pct == Approx(100.0 / 11));

    // medians by timing table: 10% and 10% fall, 50% rise
    REQUIRE(inverter.table_median_pct.at("cell_fall") == Approx(10));
    REQUIRE(inverter.table_median_pct.at("cell_rise") == Approx(50));
    REQUIRE(inverter.table_median_pct.count("rise_transition") == 0);
    std::string table = figures_table(figures);
    REQUIRE_THAT(table, ContainsSubstring("cell_rise_% cell_fall_% rise_tran_% fall_tran_%"));
    REQUIRE_THAT(table, ContainsSubstring("       50.00       10.00           -           -"));
}

TEST_CASE("figures of a corner that the kit does not ship leave the kit columns empty") {
    auto figures = signoff_figures("tests/cases/report/report.json", "");
    REQUIRE(figures.size() == 2);
    REQUIRE(figures[0].kit_entries == 0);
    REQUIRE(figures[0].table_median_pct.empty());
    REQUIRE(figures[0].worst_arc_pct == Approx(100.0 * 2 / 48));
    REQUIRE(figures[1].worst_arc_pct == Approx(100.0 / 11));
    REQUIRE_THAT(figures_table(figures), ContainsSubstring("sky130_fd_sc_hd__inv_1                 0            -           -"));
    REQUIRE_THROWS_WITH(signoff_figures("tests/cases/report/report.json", "tests/cases/report/none.csv"),
                        ContainsSubstring("none.csv"));
}

TEST_CASE("a report with a missing section or a garbled value fails") {
    REQUIRE_THROWS_WITH(signoff_figures("tests/cases/report/no_arcs.json", "tests/cases/report/reference.csv"),
                        ContainsSubstring("no arcs section"));
    REQUIRE_THROWS_WITH(signoff_figures("tests/cases/report/garbled_value.json", "tests/cases/report/reference.csv"),
                        ContainsSubstring("sky130_fd_sc_hd__inv_1/tt_025C_1v80/slew/A-Y/fall"));
    REQUIRE_THROWS_WITH(signoff_figures("tests/cases/report/report.json", "tests/cases/report/garbled_reference.csv"),
                        ContainsSubstring("row 3"));
    REQUIRE_THROWS(signoff_figures("tests/cases/report/none.json", "tests/cases/report/reference.csv"));
}

TEST_CASE("each conditional group keeps its worst item in either order, and default groups are left out") {
    auto item = [](const std::string& arc, const std::string& measure, double pct) {
        ArcItem one;
        one.cell = "sky130_fd_sc_hd__mux2i_1";
        one.corner = "tt_025C_1v80";
        one.arc = arc;
        one.measure = measure;
        one.name = one.cell + "/" + one.corner + "/" + measure + "/" + arc + "/rise";
        one.error_pct = pct;
        one.error_ps = pct / 2;
        return one;
    };
    std::vector<ArcItem> items{item("A1-Y@!A0&S", "delay", 0.4), item("A1-Y", "slew", 9), item("A1-Y@!A0&S", "slew", 1.3),
                               item("A1-Y@A0&S", "delay", 0.2)};
    for (bool reversed : {false, true}) {
        auto ordered = items;
        if (reversed)
            std::reverse(ordered.begin(), ordered.end());
        auto groups = conditional_figures(ordered);
        REQUIRE(groups.size() == 2);
        const auto& low = groups[reversed ? 1 : 0];
        REQUIRE(low.group == "A1-Y@!A0&S");
        REQUIRE(low.arc_items == 2);
        REQUIRE(low.worst_arc_pct == Approx(1.3));
        REQUIRE(low.worst_arc_ps == Approx(0.65));
        REQUIRE(low.worst_item == "slew/A1-Y@!A0&S/rise");
        REQUIRE(groups[reversed ? 0 : 1].worst_arc_pct == Approx(0.2));
    }
    REQUIRE_THAT(conditional_table(conditional_figures(items)), ContainsSubstring("A1-Y@!A0&S"));
    REQUIRE(conditional_table({}) == "no conditional timing group was judged\n");
}
