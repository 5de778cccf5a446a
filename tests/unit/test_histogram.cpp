#include "report/histogram.hpp"
#include "spice/deck.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>

using namespace icorra;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string cases = "tests/cases/report/";

// PATH is set for one test and given back however it ends
struct SearchPath {
    std::string kept = std::getenv("PATH") ? std::getenv("PATH") : "";
    explicit SearchPath(const fs::path& folder) { setenv("PATH", fs::absolute(folder).c_str(), 1); }
    ~SearchPath() { setenv("PATH", kept.c_str(), 1); }
};

fs::path fresh_folder(const std::string& name) {
    fs::path folder = fs::path("build/test/histogram") / name;
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

}

TEST_CASE("arc items carry their name parts and the closest ngspice value") {
    auto items = arc_items(cases + "arcs_by_class.json");
    REQUIRE(items.size() == 8);
    const auto& slew = items[0];
    REQUIRE(slew.cell == "sky130_fd_sc_hd__inv_1");
    REQUIRE(slew.cell_kind == "inv_1");
    REQUIRE(slew.corner == "tt_025C_1v80");
    REQUIRE(slew.measure == "slew");
    REQUIRE(slew.arc == "A-Y");
    REQUIRE(slew.edge == "fall");
    REQUIRE_FALSE(slew.between);
    REQUIRE(slew.ngspice_ps.size() == 2);
    REQUIRE(slew.error_ps == Approx(1));
    REQUIRE(slew.error_pct == Approx(100.0 / 99));
    const auto& mux = items[7];
    REQUIRE(mux.cell_kind == "mux2i_1");
    REQUIRE(mux.arc == "S-Y~pos");
    REQUIRE(mux.edge == "rise");
    REQUIRE(mux.between);
    REQUIRE(mux.error_ps == Approx(10));
    REQUIRE(mux.error_pct == Approx(100.0 / 13));
}

TEST_CASE("items of conditional groups keep their when in the arc and join their cell's classes") {
    auto items = arc_items(cases + "conditional_arcs.json");
    REQUIRE(items.size() == 3);
    REQUIRE(items[0].arc == "A1-Y@!A0&S");
    REQUIRE(items[0].edge == "rise");
    REQUIRE(items[0].error_pct == Approx(100 * 0.4 / 114));
    REQUIRE(items[1].arc == "A1-Y@A0&S");
    REQUIRE(items[1].between);
    REQUIRE(items[2].arc == "A1-Y");
    auto classes = arc_classes(items);
    REQUIRE(classes.size() == 3);
    REQUIRE(classes[0].items == 2);
    REQUIRE(classes[0].worst_pct.arc == "A1-Y@!A0&S");
    REQUIRE(classes[1].items == 1);
    REQUIRE(classes[1].between);
    REQUIRE_THROWS_WITH(arc_items(cases + "unparsed_condition.json"),
                        ContainsSubstring("A1-Y@A0|S/rise is not named"));
}

TEST_CASE("arc classes count, bin and take the worst in either order") {
    auto classes = arc_classes(arc_items(cases + "arcs_by_class.json"));
    REQUIRE(classes.size() == 6);

    REQUIRE(classes[0].cell_kind == "inv_1");
    REQUIRE(classes[0].measure == "delay");
    REQUIRE(classes[0].edge == "rise");
    REQUIRE(classes[0].bins == std::array<int, error_bin_count>{0, 1, 0, 0, 0, 0, 0, 0});
    REQUIRE(classes[1].measure == "slew");
    REQUIRE(classes[1].bins == std::array<int, error_bin_count>{0, 0, 1, 0, 0, 0, 0, 0});

    // the worst percent comes after a smaller one, the worst ps before one
    const auto& grid = classes[2];
    REQUIRE(grid.cell_kind == "nor3_1");
    REQUIRE(grid.measure == "delay");
    REQUIRE(grid.edge == "fall");
    REQUIRE_FALSE(grid.between);
    REQUIRE(grid.items == 3);
    REQUIRE(grid.median_pct == Approx(3));
    REQUIRE(grid.worst_pct.arc == "B-Y");
    REQUIRE(grid.worst_pct.error_pct == Approx(10));
    REQUIRE(grid.worst_ps.arc == "A-Y");
    REQUIRE(grid.worst_ps.error_ps == Approx(6));
    REQUIRE(grid.bins == std::array<int, error_bin_count>{1, 0, 0, 1, 0, 0, 1, 0});

    // and here the other way round
    const auto& between = classes[3];
    REQUIRE(between.cell_kind == "nor3_1");
    REQUIRE(between.between);
    REQUIRE(between.items == 2);
    REQUIRE(between.median_pct == Approx(4));
    REQUIRE(between.worst_pct.arc == "C-Y");
    REQUIRE(between.worst_pct.error_pct == Approx(5));
    REQUIRE(between.worst_ps.arc == "A-Y");
    REQUIRE(between.worst_ps.error_ps == Approx(3));
    REQUIRE(between.bins == std::array<int, error_bin_count>{0, 0, 0, 1, 0, 1, 0, 0});

    REQUIRE(classes[4].cell_kind == "mux2i_1");
    REQUIRE(classes[4].bins == std::array<int, error_bin_count>{0, 0, 0, 0, 0, 0, 0, 1});

    const auto& library = classes[5];
    REQUIRE(library.library);
    REQUIRE(library.items == 8);
    REQUIRE(library.median_pct == Approx(3));
    REQUIRE(library.worst_pct.name == "sky130_fd_sc_hd__nor3_1/tt_025C_1v80/delay/B-Y/fall");
    REQUIRE(library.worst_ps.name == "sky130_fd_sc_hd__mux2i_1/tt_025C_1v80/slew/S-Y~pos/rise/between");
    REQUIRE(library.bins == std::array<int, error_bin_count>{1, 1, 1, 2, 0, 1, 1, 1});
}

TEST_CASE("an error on a bin edge falls in the lower bin") {
    ArcItem item;
    item.error_pct = 0.5;
    REQUIRE(error_bin(item) == 0);
    item.error_pct = 5;
    REQUIRE(error_bin(item) == 5);
    item.error_pct = 5.01;
    item.error_ps = 2;
    REQUIRE(error_bin(item) == 6);
    item.error_ps = 2.01;
    REQUIRE(error_bin(item) == 7);
}

TEST_CASE("the histogram table names its bins and the worst items") {
    auto classes = arc_classes(arc_items(cases + "arcs_by_class.json"));
    std::string table = histogram_table(classes, "arcs_by_class.json");
    REQUIRE_THAT(table, ContainsSubstring(" 0-0.5% 0.5-1%   1-2%   2-3%   3-4%   4-5% >5%,<=2ps >5%,>2ps  worst_%_item"));
    REQUIRE_THAT(table, ContainsSubstring("\nnor3_1  delay   fall grid        3     3.00   10.00     6.00      1      0      0"
                                          "      1      0      0         1        0  B-Y                   A-Y\n"));
    REQUIRE_THAT(table, ContainsSubstring("\nlibrary all     all  all         8     3.00   10.00    10.00      1      1      1"
                                          "      2      0      1         1        1  nor3_1/delay/B-Y/fall "
                                          "mux2i_1/slew/S-Y~pos/rise/between\n"));
}

TEST_CASE("a report with a missing section, a garbled value or an unparsed name fails") {
    REQUIRE_THROWS_WITH(arc_items(cases + "no_arcs.json"), ContainsSubstring("no arcs section"));
    REQUIRE_THROWS_WITH(arc_items(cases + "no_timing.json"), ContainsSubstring("no timing item"));
    REQUIRE_THROWS_WITH(arc_items(cases + "garbled_value.json"),
                        ContainsSubstring("sky130_fd_sc_hd__inv_1/tt_025C_1v80/slew/A-Y/fall table_ps is \"fifty\""));
    REQUIRE_THROWS_WITH(arc_items(cases + "nan_value.json"),
                        ContainsSubstring("sky130_fd_sc_hd__nand2_1/tt_025C_1v80/delay/B-Y/rise ngspice_ps is \"NaN\""));
    REQUIRE_THROWS_WITH(arc_items(cases + "infinite_value.json"),
                        ContainsSubstring("sky130_fd_sc_hd__inv_1/tt_025C_1v80/slew/A-Y/fall table_ps is \"1e999\""));
    REQUIRE_THROWS_WITH(arc_items(cases + "unparsed_name.json"),
                        ContainsSubstring("sky130_fd_sc_hd__inv_1/tt_025C_1v80/delay/A-Y/up is not named"));
    REQUIRE_THROWS_WITH(arc_items(cases + "none.json"), ContainsSubstring("none.json"));

    fs::path folder = fresh_folder("garbled");
    for (const char* name : {"no_arcs.json", "garbled_value.json", "nan_value.json", "unparsed_name.json", "none.json"}) {
        REQUIRE_THROWS(write_histogram(cases + name, folder));
        REQUIRE_FALSE(fs::exists(folder / "histogram.txt"));
    }
}

TEST_CASE("gnuplot draws the histogram as a PNG") {
    fs::path folder = fresh_folder("plot");
    std::string table = write_histogram(cases + "arcs_by_class.json", folder);
    REQUIRE(read_text(folder / "histogram.txt") == table);
    REQUIRE(fs::exists(folder / "histogram.gp"));
    REQUIRE_THAT(read_text(folder / "histogram.dat"), ContainsSubstring("\"delay fall between\" 2 0 0 0 1 0 1 0 0"));
    std::string start = read_text(folder / "histogram.png").substr(0, 8);
    REQUIRE(start == "\x89PNG\r\n\x1a\n");
}

TEST_CASE("a missing or failing gnuplot fails and leaves no table") {
    fs::path folder = fresh_folder("no_gnuplot");
    fs::path tools = folder / "tools";
    fs::create_directories(tools);
    {
        SearchPath path(tools);
        REQUIRE_THROWS_WITH(write_histogram(cases + "arcs_by_class.json", folder), ContainsSubstring("gnuplot did not start"));
    }
    REQUIRE_FALSE(fs::exists(folder / "histogram.txt"));

    fs::create_symlink("/bin/false", tools / "gnuplot");
    {
        SearchPath path(tools);
        REQUIRE_THROWS_WITH(write_histogram(cases + "arcs_by_class.json", folder),
                            ContainsSubstring("gnuplot exited with status 1"));
    }
    REQUIRE_FALSE(fs::exists(folder / "histogram.txt"));

    fs::remove(tools / "gnuplot");
    fs::create_symlink("/bin/true", tools / "gnuplot");
    {
        SearchPath path(tools);
        REQUIRE_THROWS_WITH(write_histogram(cases + "arcs_by_class.json", folder), ContainsSubstring("gnuplot wrote no PNG"));
    }
    REQUIRE_FALSE(fs::exists(folder / "histogram.txt"));
}
