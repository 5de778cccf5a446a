#include "inverter_bench.hpp"
#include "cell/grid.hpp"
#include "kit/extract.hpp"
#include "liberty/lookup.hpp"

#include <catch2/catch_test_macros.hpp>

using namespace icorra;

// The review point: A1 falls with S high, so Y rises, and A0 alone sets which edge Y takes.
TEST_CASE("extracted mux2i_1 A1-Y rise holds both A0 states in the written library", "[side_state]") {
    Kit kit = Kit::open();
    std::string cell = "sky130_fd_sc_hd__mux2i_1";
    Extraction extraction = extract_cell(kit, cell, "build/test/extract/side_state/" + cell, "tcl");
    Bench bench = tt_bench(kit, extraction.netlist);
    Pool pool("build/test/side_state", "build/cache", available_cores());
    LeakageTable leakage =
        read_leakage(bench, pool.run({leakage_job(bench, cell + ".leakage")}).front().output, cell + ".leakage");

    fs::path written = "lib/tt_025C_1v80-extracted/sky130_fd_sc_hd__tt_025C_1v80.lib";
    Group library = read_liberty(written);
    Header header = read_header(library, written);
    bench.header.waveform = header.waveform;
    const Group* pin = library.find("cell", cell) ? library.find("cell", cell)->find("pin", "Y") : nullptr;
    REQUIRE(pin);
    double slew = 13.4e-12, load = 1.07e-15;
    double time = header.units.time.seconds_or_si, capacitance = header.units.capacitance;

    struct Found {
        double delay, transition, table_delay, table_transition;
    };
    auto state = [&](bool a0) {
        Levels side{{"A0", a0}, {"S", true}};
        Sweep sweep{"A1.side", "A1", "Y", side, true, false, {{slew, load, 2e-9}}};
        std::vector<size_t> missed;
        auto samples = read_sweep(bench, sweep,
                                  pool.run({sweep_job(bench, sweep, cell + ".A1." + (a0 ? "A0" : "nA0"))}).front().output,
                                  leakage, missed);
        REQUIRE(missed.empty());
        const Group& timing = timing_group_of_state(*pin, "A1", side);
        std::string where = cell + " A1-Y";
        double delay = liberty_table(*timing.all("cell_rise").front(), where).interpolate(slew / time, load / capacitance);
        double transition =
            liberty_table(*timing.all("rise_transition").front(), where).interpolate(slew / time, load / capacitance);
        return Found{samples[0].second.delay, samples[0].second.transition, delay * time, transition * time};
    };
    Found high = state(true), low = state(false);
    INFO("A0 high: ngspice " << high.delay * 1e12 << " ps delay, " << high.transition * 1e12 << " ps slew; table "
                             << high.table_delay * 1e12 << " ps, " << high.table_transition * 1e12 << " ps");
    INFO("A0 low: ngspice " << low.delay * 1e12 << " ps delay, " << low.transition * 1e12 << " ps slew; table "
                            << low.table_delay * 1e12 << " ps, " << low.table_transition * 1e12 << " ps");

    // the two states differ by far more than the bound, so one table cannot hold both
    REQUIRE(high.delay > 1.2 * low.delay);
    REQUIRE(low.transition > 1.2 * high.transition);

    CHECK_FALSE(misses(high.table_delay, high.delay, 0.05, 2e-12));
    CHECK_FALSE(misses(high.table_transition, high.transition, 0.05, 2e-12));
    CHECK_FALSE(misses(low.table_delay, low.delay, 0.05, 2e-12));
    CHECK_FALSE(misses(low.table_transition, low.transition, 0.05, 2e-12));
}
