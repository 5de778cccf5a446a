#include "cell/characterise.hpp"
#include "cell/path.hpp"
#include "cell/verify.hpp"
#include "config.hpp"
#include "kit/header.hpp"
#include "kit/extract.hpp"
#include "kit/kit.hpp"
#include "kit/lef.hpp"
#include "kit/netlist.hpp"
#include "liberty/check.hpp"
#include "liberty/compare.hpp"
#include "liberty/contrast.hpp"
#include "liberty/driver.hpp"
#include "format/liberty.hpp"
#include "format/spef.hpp"
#include "format/techlef.hpp"
#include "liberty/writer.hpp"
#include "report/histogram.hpp"
#include "report/summary.hpp"
#include "spice/deck.hpp"
#include "spice/pool.hpp"
#include "wire/bench.hpp"
#include "wire/cell_share.hpp"
#include "wire/fig3.hpp"
#include "wire/netlist.hpp"
#include "wire/spef_net.hpp"

#include <CLI/CLI.hpp>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <exception>
#include <iostream>
#include <map>
#include <mutex>
#include <optional>
#include <set>
#include <thread>

using namespace icorra;

namespace {

struct CharOptions {
    std::string corner, process, netlist = "plain", config = "config/sky130_fd_sc_hd.toml", build = "build";
    double vdd = 0, temp = 0;
    std::string decks = "decks", scripts = "tcl", header, out, keep_decks;
    std::vector<std::string> cells;
    int jobs = 0;
};

std::string usage_line(const std::string& cell, const Usage& usage, double seconds) {
    char text[240];
    std::snprintf(text, sizeof text, "%-28s %6d %10d %7d %9.1f %10.1f %9.1f", cell.c_str(), usage.processes, usage.transients,
                  usage.cached, usage.cpu_seconds, usage.max_rss_kb / 1024.0, seconds);
    return text;
}

// A line on standard error as each cell finishes, so that a run of minutes is never silent.
void progress_line(const char* command, const std::string& cell, int transients, double cpu_seconds, size_t done,
                   size_t all, bool failed) {
    std::fprintf(stderr, "icorra %s: %s, %d transients, %.1f s CPU, %zu of %zu cells%s\n", command, cell.c_str(),
                 transients, cpu_seconds, done, all, failed ? ", failed" : "");
}

std::string cell_report(const CellResult& cell) {
    std::string text;
    char line[300];
    for (const auto& output : cell.outputs) {
        std::snprintf(line, sizeof line, "%s max_capacitance %.4g fF\n", output.pin.c_str(), output.max_capacitance * 1e15);
        text += line;
        for (const auto& arc : output.arcs) {
            std::string added;
            for (size_t pass = 0; pass < arc.added_slews.size(); ++pass)
                added += " pass " + std::to_string(pass + 1) + " +" + std::to_string(arc.added_slews[pass]) + " slews +" +
                         std::to_string(arc.added_loads[pass]) + " loads;";
            std::string group = arc.when.empty() ? std::to_string(arc.arc.states.size()) + " states"
                                                 : "when " + when_of(arc.when, cell.view.input_names());
            std::snprintf(line, sizeof line, "%s-%s %s: %s, grid %zu x %zu;%s\n", arc.arc.related.c_str(),
                          arc.arc.output.c_str(), arc.arc.positive ? "positive_unate" : "negative_unate",
                          group.c_str(), arc.grid.slews.size(), arc.grid.loads.size(), added.c_str());
            text += line;
        }
    }
    return text;
}

// the corner of --corner, or of --process, --vdd and --temp, checked against the kit
Corner requested_corner(const CharOptions& options, const Kit& kit, const std::vector<ShippedCorner>& shipped) {
    bool figures = !options.process.empty();
    if (figures == !options.corner.empty())
        throw std::runtime_error("give --corner, or --process with --vdd and --temp");
    Corner corner = figures ? make_corner(options.process, options.vdd, options.temp) : resolve_corner(options.corner, shipped);
    check_corner(kit, shipped, corner);
    return corner;
}

// the corner, the library of that corner and kind, and the kit's views of its nearest shipped corner
struct Setup {
    Config config;
    Kit kit;
    Corner corner;
    ShippedCorner nearest;
    fs::path header_file;
    Header header;
    Group kit_library;
    Units kit_units;
    LibraryEntry entry;
};

Setup open_setup(const CharOptions& options) {
    Setup setup{read_config(options.config), Kit::open(), {}, {}, {}, {}, {}, {}, {}};
    auto shipped = shipped_corners(setup.kit);
    setup.corner = requested_corner(options, setup.kit, shipped);
    setup.nearest = nearest_shipped(shipped, setup.corner);
    setup.header_file = options.header.empty() ? setup.nearest.file : fs::path(options.header);
    setup.header = read_header_file(setup.header_file);
    if (!setup.config.waveform.times.empty()) {
        check_waveform(setup.config.waveform, setup.header.thresholds, options.config + ": driver_waveform");
        setup.header.waveform = setup.config.waveform;
    }
    setup.kit_library = read_liberty(setup.nearest.file);
    setup.kit_units = read_header(setup.kit_library, setup.nearest.file).units;
    setup.entry = setup.config.library(setup.corner.name, options.netlist);
    return setup;
}

// the merged library of the corner and kind, unless --library names another
fs::path written_library(const Setup& setup, const CharOptions& options) {
    if (!options.out.empty())
        return options.out;
    return fs::path(options.build) / "lib" / setup.entry.folder() / ("sky130_fd_sc_hd__" + setup.corner.name + ".lib");
}

// a cell's bench on its netlist from the file given, or else on icorra's netlist of the corner's kind
Bench cell_bench(const Setup& setup, const ModelSet& models, const CharOptions& options, const std::string& cell,
                 const fs::path& subcircuits = "") {
    fs::path netlist = subcircuits.empty() ? netlist_path(options.build, options.netlist, cell) : subcircuits;
    if (!fs::exists(netlist))
        throw std::runtime_error(netlist.string() + " does not exist; run icorra netlist first");
    CellView view = read_cell_view(setup.kit_library, setup.kit_units, cell, macro_area(setup.kit.lef(), cell));
    return make_bench(setup.corner, setup.header, models, read_subcircuit(netlist, cell), view, options.decks);
}

int run_char(const CharOptions& options) {
    auto started = std::chrono::steady_clock::now();

    // corner, header and kit views
    Setup setup = open_setup(options);
    const Kit& kit = setup.kit;
    const Corner& corner = setup.corner;
    const Header& header = setup.header;
    const Group& kit_library = setup.kit_library;
    const Config& config = setup.config;
    Header kit_header = read_header(kit_library, setup.nearest.file);

    // the library's cells
    const LibraryEntry& entry = setup.entry;
    std::vector<std::string> cells = options.cells.empty() ? entry.cells : options.cells;
    for (const auto& cell : cells)
        if (std::find(entry.cells.begin(), entry.cells.end(), cell) == entry.cells.end())
            throw std::runtime_error(cell + " is not in the cell list of library " + entry.folder());

    fs::path build = options.build;
    fs::path out = options.out.empty() ? build / "lib" / entry.folder() : fs::path(options.out);
    fs::create_directories(out / "cells");
    if (options.cells.empty())
        for (const auto& file : fs::directory_iterator(out / "cells"))
            if (std::find(cells.begin(), cells.end(), file.path().stem().string()) == cells.end())
                fs::remove(file.path());

    ModelSet models = model_section(kit.models(), corner.process);
    if (extrapolated(corner))
        std::cerr << "icorra: warning: " << extrapolation_note(corner) << "\n";
    Pool pool(build / "run" / out.filename(), build / "cache", options.jobs > 0 ? options.jobs : available_cores());
    if (!options.keep_decks.empty())
        pool.keep_decks(options.keep_decks);

    // benches and kit grids
    std::vector<Bench> benches;
    std::vector<KitGrids> grids;
    for (const auto& cell : cells) {
        benches.push_back(cell_bench(setup, models, options, cell));
        const CellView& view = benches.back().view;
        KitGrids cell_grids;
        for (const auto& output : view.outputs)
            for (const auto& input : view.inputs)
                cell_grids[{output.name, input.name}] = kit_grid(kit_library, kit_header.units, cell, output.name, input.name);
        grids.push_back(cell_grids);
    }

    // one thread a cell, all sharing the pool
    std::vector<CellResult> results(cells.size());
    std::vector<std::string> failures(cells.size());
    std::vector<double> seconds(cells.size());
    std::vector<std::thread> threads;
    std::mutex progress;
    size_t done = 0;
    for (size_t k = 0; k < cells.size(); ++k)
        threads.emplace_back([&, k] {
            auto begun = std::chrono::steady_clock::now();
            try {
                results[k] = characterise(benches[k], pool, grids[k], config.settings);
            } catch (const std::exception& error) {
                failures[k] = error.what();
            }
            seconds[k] = std::chrono::duration<double>(std::chrono::steady_clock::now() - begun).count();
            std::lock_guard<std::mutex> lock(progress);
            progress_line("char", cells[k], results[k].usage.transients, results[k].usage.cpu_seconds, ++done,
                          cells.size(), !failures[k].empty());
        });
    for (auto& thread : threads)
        thread.join();

    // cell groups, header and usage
    std::string summary = "cell                         processes transients cached cpu_s  max_rss_MB  wall_s\n";
    Usage total;
    bool failed = false;
    for (size_t k = 0; k < cells.size(); ++k) {
        if (!failures[k].empty()) {
            std::cerr << "icorra: " << cells[k] << ": " << failures[k] << "\n";
            fs::remove(out / "cells" / (cells[k] + ".lib"));
            failed = true;
            continue;
        }
        write_text(out / "cells" / (cells[k] + ".lib"), write_cell(results[k], header));
        write_text(out / "cells" / (cells[k] + ".report"), cell_report(results[k]));
        summary += usage_line(cells[k], results[k].usage, seconds[k]) + "\n";
        const Usage& usage = results[k].usage;
        total.processes += usage.processes;
        total.transients += usage.transients;
        total.cached += usage.cached;
        total.cpu_seconds += usage.cpu_seconds;
        total.max_rss_kb = std::max(total.max_rss_kb, usage.max_rss_kb);
    }
    double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    summary += usage_line("all (" + std::to_string(pool.workers()) + " jobs)", total, wall) + "\n";
    if (extrapolated(corner))
        summary += "warning: " + extrapolation_note(corner) + "\n";
    if (failed)
        return 1;
    LibraryNote note{options.netlist, setup.header_file.filename().string()};
    write_text(out / "header.lib", write_header(header, corner, results, note));
    write_text(out / "usage.txt", summary);
    std::cout << summary;
    return 0;
}

// Second simulations of the figures that signoff compares only roughly: each leakage state and
// each max_capacitance of the written library.
int run_verify(const CharOptions& options) {
    Setup setup = open_setup(options);
    fs::path folder = fs::path(options.build) / "lib" / setup.entry.folder();
    fs::path path = written_library(setup, options);
    Group library = read_liberty(path);
    Header written = read_header(library, path);
    ModelSet models = model_section(setup.kit.models(), setup.corner.process);
    Pool pool(fs::path(options.build) / "run" / (setup.entry.folder() + "-verify"), fs::path(options.build) / "cache",
              options.jobs > 0 ? options.jobs : available_cores());

    // one thread a cell, all sharing the pool
    auto cells = library.all("cell");
    if (cells.empty())
        throw std::runtime_error(path.string() + " holds no cell");
    std::vector<std::vector<HeldLeakage>> leakages(cells.size());
    std::vector<std::vector<DirectCapacitance>> capacitances(cells.size());
    std::vector<std::string> failures(cells.size());
    std::vector<Usage> usages(cells.size());
    std::vector<std::thread> threads;
    std::mutex progress;
    size_t done = 0;
    for (size_t k = 0; k < cells.size(); ++k)
        threads.emplace_back([&, k] {
            try {
                Bench bench = cell_bench(setup, models, options, cells[k]->name());
                leakages[k] = held_leakage(bench, *cells[k], written, pool, usages[k]);
                for (const auto& output : bench.view.outputs)
                    capacitances[k].push_back(direct_capacitance(bench, *cells[k], written, output.name, pool, usages[k]));
            } catch (const std::exception& error) {
                failures[k] = error.what();
            }
            std::lock_guard<std::mutex> lock(progress);
            progress_line("verify", cells[k]->name(), usages[k].transients, usages[k].cpu_seconds, ++done, cells.size(),
                          !failures[k].empty());
        });
    for (auto& thread : threads)
        thread.join();

    // one line a figure
    VerifyBounds bounds;
    std::string text = "cell                         figure                      written        second         agrees\n";
    char line[400];
    int misses = 0;
    for (size_t k = 0; k < cells.size(); ++k) {
        if (!failures[k].empty()) {
            std::cerr << "icorra verify: " << cells[k]->name() << ": " << failures[k] << "\n";
            ++misses;
            continue;
        }
        for (const auto& check : leakages[k]) {
            std::string miss = leakage_miss(check, bounds);
            std::snprintf(line, sizeof line, "%-28s %-27s %10.4g pW  %10.4g pW  %s\n", check.cell.c_str(),
                          ("leakage " + check.when).c_str(), check.written * 1e12, check.held * 1e12,
                          miss.empty() ? "yes" : ("no: " + miss).c_str());
            text += line;
            misses += !miss.empty();
        }
        for (const auto& check : capacitances[k]) {
            std::string miss = capacitance_miss(check, bounds);
            std::snprintf(line, sizeof line, "%-28s %-27s %10.4g fF  %10.4g ps  %s (limit %.4g ps, %s)\n",
                          check.cell.c_str(), ("max_capacitance " + check.pin).c_str(), check.max_capacitance * 1e15,
                          check.worst * 1e12, miss.empty() ? "yes" : ("no: " + miss).c_str(), check.limit * 1e12,
                          check.worst_case.c_str());
            text += line;
            misses += !miss.empty();
        }
    }
    std::cout << text;
    if (misses == 0)
        write_text(folder / "verify.txt", text);
    return misses == 0 ? 0 : 1;
}

// the configuration that make signoff runs for a library that no committed one judges
int run_signoff_config(const CharOptions& options, const fs::path& out) {
    Config config = read_config(options.config);
    Kit kit = Kit::open();
    Corner corner = requested_corner(options, kit, shipped_corners(kit));
    LibraryEntry entry = config.library(corner.name, options.netlist);
    fs::path library = fs::path(options.build) / "lib" / entry.folder() / ("sky130_fd_sc_hd__" + corner.name + ".lib");
    write_text(out, signoff_configuration(corner, entry, library, read_header_file(library).waveform));
    std::cerr << "icorra signoff-config: " << out.string() << " judges " << library.string()
              << " with no limits of its own\n";
    return 0;
}

struct PathOptions {
    std::string verilog, paths, vector, from, subcircuits;
    double bound = 10;
};

// The worst path of a mapped netlist as OpenSTA timed it, against one ngspice run of the
// netlist's cells with the path sensitised by a vector.
int run_path(const CharOptions& options, const PathOptions& path) {
    auto started = std::chrono::steady_clock::now();
    Setup setup = open_setup(options);
    const LibraryEntry& entry = setup.entry;
    fs::path build = options.build;
    fs::path file = written_library(setup, options);
    Group library = read_liberty(file);
    Header written = read_header(library, file);

    // netlist, path and vector
    std::set<std::string> cells;
    for (const Group* cell : library.all("cell"))
        cells.insert(cell->name());
    Netlist netlist = read_mapped(path.verilog, cells);
    PathFile paths = read_path_file(path.paths);
    Levels levels = read_vector(path.vector, netlist, paths.paths.front().pins.front().name);

    // one bench a cell of the netlist
    ModelSet models = model_section(setup.kit.models(), setup.corner.process);
    std::map<std::string, Bench> benches;
    for (const auto& instance : netlist.instances)
        if (!benches.count(instance.cell))
            benches.emplace(instance.cell, cell_bench(setup, models, options, instance.cell, path.subcircuits));

    Pool pool(build / "run" / (entry.folder() + "-path-" + netlist.module), build / "cache", 1);
    Usage usage;
    PathRun run{netlist, paths, levels, benches, written};
    auto checks = check_paths(run, pool, usage, netlist.module + ".path");
    bool within = true;
    for (const auto& check : checks) {
        std::cout << path_table(check, path.bound, path.from);
        within = within && within_bound(check, path.bound, path.from);
    }
    double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    if (usage.cached)
        std::printf("ngspice cached; icorra path %.1f s\n", wall);
    else
        std::printf("ngspice %d transient, %.1f s CPU; icorra path %.1f s\n", usage.transients, usage.cpu_seconds, wall);
    return within ? 0 : 1;
}

// the wire's share of the energy behind the cells of a written library, each simulated from the
// netlist of the corner and kind as icorra char simulates it
int run_wire_share(const CharOptions& options, wire::ShareOptions share) {
    Setup setup = open_setup(options);
    ModelSet models = model_section(setup.kit.models(), setup.corner.process);
    share.corner = setup.corner;
    share.kit_cells = setup.kit.cells();
    share.decks = options.decks;
    share.build = options.build;
    share.jobs = options.jobs > 0 ? options.jobs : available_cores();
    auto bench_of = [&](const std::string& cell) { return cell_bench(setup, models, options, cell); };
    std::cout << wire::share_table(wire::run_share(share, bench_of));
    return 0;
}

int run_netlist(const CharOptions& options) {
    Config config = read_config(options.config);
    Kit kit = Kit::open();
    auto shipped = shipped_corners(kit);
    LibraryEntry entry = config.library(requested_corner(options, kit, shipped).name, options.netlist);
    const auto& cells = options.cells.empty() ? entry.cells : options.cells;
    if (options.netlist == "plain") {
        for (size_t k = 0; k < cells.size(); ++k) {
            write_text(netlist_path(options.build, options.netlist, cells[k]), prepare_plain(kit, cells[k]).text());
            progress_line("netlist", cells[k], 0, 0, k + 1, cells.size(), false);
        }
        return 0;
    }

    // one Magic and Netgen run folder a worker
    std::mutex lock;
    size_t next = 0, done = 0;
    std::vector<std::string> failures;
    auto work = [&] {
        for (;;) {
            std::string cell;
            {
                std::lock_guard<std::mutex> guard(lock);
                if (next == cells.size())
                    return;
                cell = cells[next++];
            }
            fs::path written = netlist_path(options.build, options.netlist, cell);
            fs::remove(written);
            try {
                Extraction extraction =
                    extract_cell(kit, cell, fs::path(options.build) / "extract" / cell, options.scripts);
                write_text(written, extraction.netlist.text());
                std::lock_guard<std::mutex> guard(lock);
                std::printf("%-28s %3zu elements, Netgen matches the %s\n", cell.c_str(),
                            extraction.netlist.elements.size(), extraction.schematic.c_str());
                std::fflush(stdout);
                progress_line("netlist", cell, 0, extraction.cpu_seconds, ++done, cells.size(), false);
            } catch (const std::exception& error) {
                std::lock_guard<std::mutex> guard(lock);
                failures.push_back(error.what());
                progress_line("netlist", cell, 0, 0, ++done, cells.size(), true);
            }
        }
    };
    size_t jobs = options.jobs > 0 ? options.jobs : available_cores();
    std::vector<std::thread> workers;
    for (size_t i = 0; i < std::min(jobs, cells.size()); ++i)
        workers.emplace_back(work);
    for (auto& worker : workers)
        worker.join();
    for (const auto& failure : failures)
        std::cerr << "icorra netlist: " << failure << "\n";
    return failures.empty() ? 0 : 1;
}

int run_compare(const std::string& before, const std::string& after, double share, double floor,
                const std::string& cell) {
    auto shifts = table_shifts(read_liberty(before), read_liberty(after), share, floor, cell);
    std::map<std::string, std::pair<int, int>> counts;
    std::printf("%-26s %-8s %-16s %4s %4s %12s %12s %9s %s\n", "cell", "arc", "table", "row", "col", "before_ps",
                "after_ps", "shift_%", "past");
    for (const auto& shift : shifts) {
        std::string arc = shift.related + "-" + shift.pin + (shift.when.empty() ? "" : "@" + shift.when);
        std::printf("%-26s %-8s %-16s %4zu %4zu %12.4f %12.4f %9.2f %s\n", shift.cell.c_str(), arc.c_str(),
                    shift.table.c_str(), shift.row, shift.column, shift.before * 1e12, shift.after * 1e12,
                    100 * (shift.after - shift.before) / std::fabs(shift.before), shift.past ? "yes" : "no");
        auto& count = counts[shift.cell + " " + arc + " " + shift.table];
        count.first += shift.past;
        ++count.second;
    }
    for (const auto& [name, count] : counts)
        std::printf("summary %s: %d of %d entries past the bound\n", name.c_str(), count.first, count.second);
    return 0;
}

struct CornerRequest {
    std::string kit, name, process;
    double vdd = 0, temp = 0;
};

int run_corners(const CornerRequest& request, bool by_figures) {
    Kit kit = Kit::open(request.kit);
    auto shipped = shipped_corners(kit);
    std::optional<Corner> corner;
    if (by_figures)
        corner = make_corner(request.process, request.vdd, request.temp);
    else if (!request.name.empty())
        corner = resolve_corner(request.name, shipped);

    std::cout << corner_listing(shipped);
    if (!corner)
        return 0;
    check_corner(kit, shipped, *corner);
    std::cout << "requested " << status_line(corner_status(shipped, *corner)) << "\n";
    if (extrapolated(*corner))
        std::cerr << "icorra: warning: " << extrapolation_note(*corner) << "\n";
    return 0;
}

struct WireOptions {
    std::string layer, netlist, spef, net, deck, energy_deck, decks = "decks";
    std::vector<std::string> nodes;
    double width_um = 0, length_um = 0, driver_ohm = 0, load_ff = 0, vdd = 1.8;
    std::string res = "typ", cap = "typ";
    std::string liberty, driver_cell, driver_pin, driver_edge;
    double driver_slew_ps = 0;
    std::string spef_out, spef_driver;
    std::vector<std::string> spef_loads;
};

// the driver's resistance and where it came from, for the report
std::pair<double, std::string> wire_driver(const WireOptions& options) {
    if (options.driver_cell.empty())
        return {options.driver_ohm, "given with --driver"};
    DriverFit fit = driver_resistance(
        options.liberty, {options.driver_cell, options.driver_pin, "", options.driver_edge, options.driver_slew_ps * 1e-12});
    return {fit.ohm, "from " + fit.source};
}

std::string driver_line(double ohm, const std::string& source) {
    char text[64];
    std::snprintf(text, sizeof text, "driver %.6g ohm, ", ohm);
    return text + source;
}

// the receivers' pin capacitance that a SPEF net takes, or why it takes none
std::string receiver_line(const Spef& spef, const SpefNet& net, const std::map<std::string, double>& receivers,
                          const std::string& liberty) {
    int loads = static_cast<int>(wire::spef_loads(net).size());
    double total = 0;
    for (const auto& [pin, capacitance] : receivers)
        total += capacitance;
    char text[400];
    if (!liberty.empty()) {
        std::snprintf(text, sizeof text, "receivers' pin capacitance from %s: %zu of %d load pins, %.4g fF in all",
                      liberty.c_str(), receivers.size(), loads, total * 1e15);
        return text;
    }
    bool none = std::find(spef.design_flow.begin(), spef.design_flow.end(), "PIN_CAP NONE") != spef.design_flow.end();
    std::snprintf(text, sizeof text, "receivers' pin capacitance left out%s: %d of %d load pins hold no capacitance; "
                  "--liberty adds it", none ? " (PIN_CAP NONE)" : "", wire::loads_without_capacitance(net), loads);
    return text;
}

// The pins that --spef-out names: those given, else a SPEF net's own, else driver:Y and load:A,
// or load1:A, load2:A and so on for several reported nodes.
void write_wire_spef(const WireOptions& options, const wire::Network& network, const std::string& design) {
    bool from_spef = !options.spef.empty();
    std::string driver = options.spef_driver;
    if (driver.empty())
        driver = from_spef ? network.branches[0].elements(network.nodes[1]).front().node : "driver:Y";
    std::vector<std::string> loads = options.spef_loads;
    if (loads.empty())
        for (std::size_t i = 0; i < network.reported.size(); ++i) {
            if (from_spef)
                loads.push_back(network.reported_name(i));
            else if (network.reported.size() == 1)
                loads.push_back("load:A");
            else
                loads.push_back("load" + std::to_string(i + 1) + ":A");
        }
    write_text(options.spef_out, write_spef(wire::network_spef(network, design, driver, loads)));
}

int run_wire(const WireOptions& options) {
    wire::Network network;
    wire::Reduction reduction;
    std::optional<wire::Segmentation> segmentation;
    std::string heading, design = "icorra";

    // a SPEF net is written without the receivers that a library adds
    std::optional<wire::Network> written;
    if (!options.netlist.empty()) {
        network = wire::read_network(options.netlist);
        std::vector<int> leaves = network.reported;
        network.reported.clear();
        for (const auto& node : options.nodes) {
            if (node != "leaves") {
                network.reported.push_back(network.locate(node));
                network.reported_names.push_back(node);
                continue;
            }
            for (int leaf : leaves) {
                network.reported.push_back(leaf);
                network.reported_names.push_back(network.nodes[leaf]);
            }
        }
        if (options.nodes.empty())
            network.reported.push_back(*std::max_element(leaves.begin(), leaves.end(), [&](int first, int second) {
                return network.elmore(first) < network.elmore(second);
            }));
        reduction = wire::reduce(network);
        heading = "net " + network.name + ": " + options.netlist;
    } else if (!options.spef.empty()) {
        Spef spef = read_spef(options.spef);
        const SpefNet& net = spef.net(options.net);
        auto [driver_ohm, driver_source] = wire_driver(options);

        // the receivers' pin capacitance, which a PIN_CAP NONE file leaves to the Liberty
        std::map<std::string, double> receivers;
        if (!options.liberty.empty()) {
            wire::ShareLibrary library = wire::read_share_library(options.liberty);
            receivers = wire::receiver_capacitance(net, spef.delimiter, [&](const std::string& cell, const std::string& pin) {
                return wire::load_capacitance(library, cell, pin);
            });
        }
        network = wire::spef_network(net, driver_ohm, options.vdd, options.spef, receivers);
        reduction = wire::reduce(network);
        design = spef.design;
        if (!receivers.empty())
            written = wire::spef_network(net, driver_ohm, options.vdd, options.spef);
        heading = "net " + net.name + ": " + options.spef + ", " + std::to_string(network.reported.size()) +
                  " load pins\n" + driver_line(driver_ohm, driver_source) + "\n" +
                  receiver_line(spef, net, receivers, options.liberty);
        wire::Coupling coupling = wire::grounded_coupling(net);
        if (coupling.count > 0) {
            char text[160];
            std::snprintf(text, sizeof text, "\n%d coupling capacitors of %.4g fF in all, grounded at the net's nodes",
                          coupling.count, coupling.capacitance * 1e15);
            heading += text;
        }
    } else {
        if (options.layer.empty() || !(options.length_um > 0))
            throw std::runtime_error("icorra wire needs --netlist, --spef with --net, or --layer, --length and a driver");
        if (!options.liberty.empty() && options.driver_cell.empty())
            throw std::runtime_error("icorra wire --layer takes --liberty for its driver only, with --driver-cell, "
                                     "--driver-pin, --driver-edge and --driver-slew");
        auto [driver_ohm, driver_source] = wire_driver(options);
        if (!(driver_ohm > 0))
            throw std::runtime_error("icorra wire --layer needs a driver: --driver, or --liberty with --driver-cell, "
                                     "--driver-pin, --driver-edge and --driver-slew");
        fs::path lef = technology_lef(Kit::open().cells(), options.res, options.cap);
        auto layers = read_technology_lef(lef);
        if (!layers.count(options.layer))
            throw std::runtime_error(lef.string() + " has no routing layer " + options.layer);
        wire::Wire net;
        net.name = options.layer + "_" + std::to_string(static_cast<long>(std::lround(options.length_um))) + "um";
        net.layer = options.layer;
        net.width_um = options.width_um;
        net.length_um = options.length_um;
        net.driver_ohm = driver_ohm;
        net.load_farad = options.load_ff * 1e-15;
        net.amplitude = options.vdd;
        wire::WireModel model = wire::model_wire(layers.at(options.layer), net);
        network = model.network;
        reduction = model.reduction;
        segmentation = model.segmentation;
        heading = wire::wire_heading(net, rc_corner_name(options.res, options.cap)) + "\n" +
                  driver_line(driver_ohm, driver_source);
    }

    if (!reduction.driver_stable)
        throw std::runtime_error("net " + network.name + " has no stable order up to q = " + std::to_string(reduction.limit));
    if (reduction.order == 0)
        throw std::runtime_error("net " + network.name + " has no stable order up to q = " + std::to_string(reduction.limit) +
                                 " that gives every energy as a finite number");
    std::cout << wire::wire_report(network, reduction, segmentation ? &*segmentation : nullptr, heading) << std::flush;
    if (!options.deck.empty())
        write_text(options.deck, wire::step_deck(network, fs::path(options.decks) / "wire_step.sp", 25,
                                                 "wire step " + network.name));
    if (!options.energy_deck.empty())
        write_text(options.energy_deck, wire::step_deck(network, fs::path(options.decks) / "wire_step.sp", 25,
                                                        "wire energies " + network.name, wire::EnergyMeasure::each));
    if (!options.spef_out.empty())
        write_wire_spef(options, written ? *written : network, design);
    for (const auto& node : reduction.nodes)
        if (!node.converged)
            std::cerr << "icorra wire: node " << network.nodes[node.node] << " of net " << network.name
                      << ": the 50% delay does not converge by q = " << reduction.limit << "; last usable order "
                      << wire::last_usable(node) << "\n";
    if (!reduction.energies_converged)
        std::cerr << "icorra wire: net " << network.name << ": the energies do not converge by q = " << reduction.limit
                  << "; last usable order " << reduction.order << "\n";
    bool settled = !segmentation || segmentation->converged;
    if (!settled)
        std::cerr << "icorra wire: net " << network.name << ": the segmentation does not settle by "
                  << wire::segment_limit << " segments\n";
    return reduction.converged() && settled ? 0 : 1;
}

// signoff sets the RC corner, supply and temperature of a bench in its environment
int run_wire_bench(wire::BenchOptions options) {
    auto from_environment = [](const char* name, auto& value) {
        const char* text = std::getenv(name);
        if (!text || !*text)
            return;
        if constexpr (std::is_same_v<std::decay_t<decltype(value)>, std::string>) {
            value = text;
        } else {
            char* end = nullptr;
            value = std::strtod(text, &end);
            if (!end || *end || !std::isfinite(value))
                throw std::runtime_error(std::string(name) + " is not a number: " + text);
        }
    };
    from_environment("SIGNOFF_RES", options.res);
    from_environment("SIGNOFF_CAP", options.cap);
    from_environment("SIGNOFF_VDD", options.vdd);
    from_environment("SIGNOFF_TEMP", options.temp);
    options.library_folder = Kit::open().cells();

    std::string log;
    auto nets = wire::run_wire_bench(options, log);
    std::string corner = rc_corner_name(options.res, options.cap);
    std::cout << wire::bench_figures(nets) << std::flush;
    fs::path folder = fs::path(options.build) / "wire" / corner;
    fs::create_directories(folder);
    write_text(folder / "models.txt", log);
    write_text(folder / "bench.txt", wire::bench_table(nets));
    write_text(folder / "nodes.txt", wire::node_table(nets));
    write_text(folder / "energies.txt", wire::energy_table(nets));
    std::cerr << "icorra wire bench: " << corner << ": models in " << (folder / "models.txt").string() << ", figures in "
              << (folder / "bench.txt").string() << "\n";
    return 0;
}

// signoff starts the bench once for each corner of its configuration, at the same time, so each
// start takes a run folder of its own
int run_wire_fig3(wire::Fig3Options options) {
    if (const char* corner = std::getenv("SIGNOFF_CORNER"); corner && *corner)
        options.run += "-" + std::string(corner);
    std::string log;
    auto networks = wire::run_fig3_bench(options, log);
    std::cout << wire::fig3_figures(networks) << std::flush;
    fs::path folder = fs::path(options.build) / "wire" / "fig3";
    fs::create_directories(folder);
    write_text(folder / "models.txt", log);
    write_text(folder / "energies.txt", wire::fig3_table(networks, options.orders));
    std::cerr << "icorra wire fig3: models in " << (folder / "models.txt").string() << ", energies in "
              << (folder / "energies.txt").string() << "\n";
    return 0;
}

int run_check(const std::string& path) {
    auto problems = library_problems(read_liberty(path));
    for (const auto& problem : problems)
        std::cerr << "icorra check: " << path << ": " << problem << "\n";
    if (problems.empty())
        std::cout << "icorra check: " << path << ": every max_capacitance lies within its tables\n";
    return problems.empty() ? 0 : 1;
}

}

int main(int argc, char** argv) {
    CLI::App app{"icorra: sky130 cell and wire characterisation with ngspice"};
    app.require_subcommand(1);

    CharOptions options;
    auto library_options = [&](CLI::App* command) {
        auto* corner = command->add_option("--corner", options.corner, "corner, such as tt_025C_1v80");
        auto* process = command->add_option("--process", options.process, "process of a corner given by its figures")
                            ->excludes(corner);
        auto* vdd = command->add_option("--vdd", options.vdd, "supply in V of a corner given by its figures")->needs(process);
        auto* temp = command->add_option("--temp", options.temp, "temperature in C of a corner given by its figures")
                         ->needs(process);
        process->needs(vdd)->needs(temp);
        command->add_option("--netlist", options.netlist, "netlist kind");
        command->add_option("--config", options.config, "cell lists and grid policy");
        command->add_option("--build", options.build, "build folder");
    };
    auto* characterise = app.add_subcommand("char", "characterise the cells of one library");
    library_options(characterise);
    characterise->add_option("--decks", options.decks, "deck templates");
    characterise->add_option("--header", options.header, "Liberty file whose header is used");
    characterise->add_option("--out", options.out, "output folder");
    characterise->add_option("--cell", options.cells, "cells, by default the library's list");
    characterise->add_option("-j,--jobs", options.jobs, "ngspice processes at once (default: all cores)");
    characterise->add_option("--keep-decks", options.keep_decks, "folder that keeps every deck of the run, as JOB.sp");

    auto* netlist = app.add_subcommand("netlist", "prepare the cell netlists of one library");
    library_options(netlist);
    netlist->add_option("--cell", options.cells, "cells, by default the library's list");
    netlist->add_option("--tcl", options.scripts, "Magic and Netgen scripts");
    netlist->add_option("-j,--jobs", options.jobs, "Magic runs at once (default: all cores)");

    auto* verify = app.add_subcommand("verify", "second simulations of leakage and max_capacitance in a written library");
    library_options(verify);
    verify->add_option("--decks", options.decks, "deck templates");
    verify->add_option("--library", options.out, "written library, by default the merged one of the corner and kind");
    verify->add_option("-j,--jobs", options.jobs, "ngspice processes at once (default: all cores)");

    PathOptions path_options;
    auto* path = app.add_subcommand("path", "the worst path of a mapped netlist against one ngspice run");
    library_options(path);
    path->add_option("verilog", path_options.verilog, "netlist from write_verilog -noattr")->required();
    path->add_option("paths", path_options.paths, "path file of tcl/read_mapped.tcl")->required();
    path->add_option("vector", path_options.vector, "levels of the inputs other than the startpoint")->required();
    path->add_option("--library", options.out, "written library, by default the merged one of the corner and kind");
    path->add_option("--pct", path_options.bound, "bound on the endpoint arrival error in percent")
        ->check(CLI::PositiveNumber);
    path->add_option("--from", path_options.from, "path pin from whose arrival the error is taken");
    path->add_option("--subcircuits", path_options.subcircuits,
                     "SPICE file that holds every cell's subcircuit, in place of icorra's netlists")
        ->check(CLI::ExistingFile);

    std::string before, after;
    double share = 5, floor = 2;
    auto* compare = app.add_subcommand("compare", "table entry shifts between two libraries");
    compare->add_option("before", before)->required();
    compare->add_option("after", after)->required();
    compare->add_option("--pct", share, "bound in percent");
    compare->add_option("--ps", floor, "bound in picoseconds");
    std::string only;
    compare->add_option("--cell", only, "compare this cell alone");

    std::string first, second, written;
    auto* contrast = app.add_subcommand("contrast", "two libraries' timing entries per cell and arc class, and pin capacitances");
    contrast->add_option("first", first, "library the differences are taken from, such as the plain one")->required();
    contrast->add_option("second", second, "library set against it, such as the extracted one")->required();
    contrast->add_option("--out", written, "text file for the report, by default standard output");

    CornerRequest request;
    auto* corners = app.add_subcommand("corners", "the kit's shipped corners, and whether it ships a requested one");
    corners->add_option("--kit", request.kit, "kit under $PDK_ROOT (default: $PDK, then sky130A)");
    auto* named = corners->add_option("--corner", request.name, "corner name, such as tt_085C_1v60");
    auto* process = corners->add_option("--process", request.process, "process: tt, ss, ff, sf or fs");
    auto* vdd = corners->add_option("--vdd", request.vdd, "supply in volts");
    auto* temp = corners->add_option("--temp", request.temp, "temperature in degrees C");
    process->excludes(named)->needs(vdd)->needs(temp);
    vdd->excludes(named)->needs(process);
    temp->excludes(named)->needs(process);

    std::string configuration_out;
    auto* configuration = app.add_subcommand(
        "signoff-config", "a sign-off configuration, with no limits of its own, for a library that no committed one judges");
    library_options(configuration);
    configuration->add_option("--out", configuration_out, "configuration file to write")->required();

    std::string library;
    auto* check = app.add_subcommand("check", "own checks on a written library");
    check->add_option("library", library)->required();

    std::string report, reference;
    auto* figures = app.add_subcommand("figures", "per cell kit median and worst arc error from a signoff run");
    figures->add_option("report", report, "signoff's report.json")->required();
    figures->add_option("reference", reference, "signoff's models/reference.CORNER.csv, where the kit ships the corner");

    std::string folder;
    auto* histogram = app.add_subcommand("histogram", "arc error of a signoff run by arc class, as a table and a PNG");
    histogram->add_option("report", report, "signoff's report.json")->required();
    histogram->add_option("--out", folder, "folder for histogram.txt, .dat, .gp and .png")->required();

    WireOptions wire_options;
    auto* wire_command = app.add_subcommand("wire", "q-pole model, 50% delay and resistor energies of a wire, an RLC netlist or a SPEF net");
    auto* wire_netlist = wire_command->add_option("--netlist", wire_options.netlist, "netlist of R, L, C and one source");
    auto* wire_layer = wire_command->add_option("--layer", wire_options.layer, "routing layer, li1 or met1 to met5");
    auto* wire_width = wire_command->add_option("--width", wire_options.width_um, "width in um (default: the layer's WIDTH)");
    auto* wire_length = wire_command->add_option("--length", wire_options.length_um, "length in um");
    auto* wire_spef = wire_command->add_option("--spef", wire_options.spef,
                                               "SPEF file of the net, which holds the wire without its driver");
    auto* wire_net = wire_command->add_option("--net", wire_options.net, "net of the SPEF file; its load pins are reported");
    auto* driver_ohm = wire_command->add_option("--driver", wire_options.driver_ohm, "driver resistance in ohm");
    auto* wire_load = wire_command->add_option("--load", wire_options.load_ff, "far-end load in fF");
    auto* wire_vdd = wire_command->add_option("--vdd", wire_options.vdd, "step amplitude in V of a layer wire");
    auto* wire_res = wire_command->add_option("--res", wire_options.res, "RC corner's resistance: typ, low or high");
    auto* wire_cap = wire_command->add_option("--cap", wire_options.cap, "RC corner's capacitance: typ, low or high");
    auto* wire_node = wire_command->add_option("--node", wire_options.nodes, "a netlist's node whose delay is reported, or leaves for every leaf (default: the leaf of the largest Elmore delay)");
    wire_command->add_option("--deck", wire_options.deck, "also write the ngspice step deck of the model's network");
    wire_command->add_option("--energy-deck", wire_options.energy_deck,
                             "also write the step deck of the model's network that integrates each resistor's energy");
    wire_command->add_option("--spef-out", wire_options.spef_out,
                             "also write the modelled network without its driver as a SPEF net of design icorra, named "
                             "like the wire (met1_500um for --layer met1 --length 500), with the driver pin at the "
                             "driver end and a load pin at each reported node; a SPEF net keeps its design and names, "
                             "and its coupling capacitors are written grounded");
    wire_command->add_option("--spef-driver-pin", wire_options.spef_driver,
                             "driver pin of --spef-out, direction O, or a port of direction I when written without ':' "
                             "(default: driver:Y, or the SPEF net's own)");
    wire_command->add_option("--spef-load-pin", wire_options.spef_loads,
                             "load pin of --spef-out for each reported node, direction I, or a port of direction O when "
                             "written without ':' (default: load:A, load1:A and on for several, or the SPEF net's own)");
    auto* liberty = wire_command->add_option("--liberty", wire_options.liberty,
                                             "written library whose delay table gives the driver resistance, and "
                                             "whose pin capacitance a SPEF net's receivers take");
    auto* driver_cell = wire_command->add_option("--driver-cell", wire_options.driver_cell, "driver cell of --liberty");
    auto* driver_pin = wire_command->add_option("--driver-pin", wire_options.driver_pin,
                                                "related input pin of the driver cell; the output is the cell's one output");
    auto* driver_edge = wire_command->add_option("--driver-edge", wire_options.driver_edge, "output edge, rise or fall")
                            ->check(CLI::IsMember({"rise", "fall"}));
    auto* driver_slew = wire_command->add_option("--driver-slew", wire_options.driver_slew_ps, "input slew in ps");
    // a library alone gives a SPEF net's receivers their pin capacitance
    liberty->excludes(wire_netlist);
    for (auto* option : {driver_cell, driver_pin, driver_edge, driver_slew}) {
        option->excludes(driver_ohm)->needs(liberty);
        for (auto* other : {driver_cell, driver_pin, driver_edge, driver_slew})
            if (other != option)
                option->needs(other);
        option->excludes(wire_netlist);
    }
    wire_netlist->excludes(wire_layer)->excludes(wire_spef)->excludes(driver_ohm);
    wire_spef->excludes(wire_layer)->needs(wire_net);
    wire_net->needs(wire_spef);
    wire_node->excludes(wire_spef)->excludes(wire_layer);

    // A netlist brings its own step and a SPEF net its own wire, so the options of a layer wire are
    // refused with them rather than ignored (finding 34).
    for (auto* option : {wire_width, wire_length, wire_load, wire_vdd, wire_res, wire_cap})
        option->excludes(wire_netlist)->excludes(wire_spef);
    CLI::Validator positive(
        [](std::string& text) {
            char* end = nullptr;
            double value = std::strtod(text.c_str(), &end);
            return end && !*end && value > 0 && std::isfinite(value) ? std::string() : "must be positive, not " + text;
        },
        "POSITIVE");
    for (auto* option : {wire_width, wire_length, wire_load, driver_ohm, wire_vdd})
        option->check(positive);
    wire_command->add_option("--decks", wire_options.decks, "deck templates");
    wire::BenchOptions bench_options;
    auto* wire_bench = wire_command->add_subcommand("bench", "delay, energy and split errors of each net of a list against ngspice");
    wire_bench->add_option("--cases", bench_options.cases, "net list");
    wire_bench->add_option("--decks", bench_options.decks, "deck templates");
    wire_bench->add_option("--build", bench_options.build, "build folder");
    wire_bench->add_option("-j,--jobs", bench_options.jobs, "ngspice processes at once (default: all cores)");
    wire::Fig3Options fig3_options;
    auto* wire_fig3 = wire_command->add_subcommand(
        "fig3", "energy balance of the RC and RLC trees of Fig. 3 of the paper, from icorra and from ngspice");
    wire_fig3->add_option("--rc", fig3_options.rc, "RC netlist");
    wire_fig3->add_option("--rlc", fig3_options.rlc, "RLC netlist");
    wire_fig3->add_option("--elements", fig3_options.elements, "element values of the figure, which both netlists must hold");
    wire_fig3->add_option("--orders", fig3_options.orders, "fixed orders whose energies the table also gives")->delimiter(',');
    wire_fig3->add_option("--decks", fig3_options.decks, "deck templates");
    wire_fig3->add_option("--build", fig3_options.build, "build folder");
    wire_fig3->add_option("-j,--jobs", fig3_options.jobs, "ngspice processes at once (default: 2)");

    wire::ShareOptions share_options;
    auto* wire_share = wire_command->add_subcommand(
        "share", "the wire's share of a net's energy behind cells of a written library, from the model and from ngspice "
                 "behind the Liberty resistance and behind the cell's netlist");
    library_options(wire_share);
    wire_share->add_option("--liberty", share_options.liberty, "written library of the corner and kind")->required();
    wire_share->add_option("--driver-cell", share_options.cells, "driving cells, each of one input")->required();
    wire_share->add_option("--driver-pin", share_options.pin, "the driving cells' input")->required();
    wire_share->add_option("--driver-slew", share_options.slew_ps, "input slew in ps, within index_1")->required();
    wire_share->add_option("--layer", share_options.layers, "routing layers")->required();
    wire_share->add_option("--length", share_options.lengths_um, "lengths in um")->required();
    wire_share->add_option("--load-cell", share_options.load_cell, "cell whose input pin loads the far end")->required();
    wire_share->add_option("--load-pin", share_options.load_pin, "that input pin")->required();
    wire_share->add_option("--res", share_options.res, "RC corner's resistance: typ, low or high");
    wire_share->add_option("--cap", share_options.cap, "RC corner's capacitance: typ, low or high");
    wire_share->add_option("--decks", options.decks, "deck templates");
    wire_share->add_option("-j,--jobs", options.jobs, "ngspice processes at once (default: all cores)");

    CLI11_PARSE(app, argc, argv);
    try {
        if (*characterise)
            return run_char(options);
        if (*netlist)
            return run_netlist(options);
        if (*path)
            return run_path(options, path_options);
        if (*verify)
            return run_verify(options);
        if (*configuration)
            return run_signoff_config(options, configuration_out);
        if (*compare)
            return run_compare(before, after, share / 100, floor * 1e-12, only);
        if (*contrast) {
            std::string text = contrast_table(contrast_libraries(read_liberty(first), read_liberty(second)), first, second);
            if (written.empty()) {
                std::cout << text;
                return 0;
            }
            write_text(written, text);
            return 0;
        }
        if (*wire_share)
            return run_wire_share(options, share_options);
        if (*wire_bench)
            return run_wire_bench(bench_options);
        if (*wire_fig3)
            return run_wire_fig3(fig3_options);
        if (*wire_command)
            return run_wire(wire_options);
        if (*check)
            return run_check(library);
        if (*corners)
            return run_corners(request, process->count() > 0);
        if (*figures) {
            std::cout << figures_table(signoff_figures(report, reference)) << "\n"
                      << conditional_table(conditional_figures(arc_items(report)));
            return 0;
        }
        if (*histogram) {
            std::cout << write_histogram(report, folder);
            return 0;
        }
    } catch (const std::exception& error) {
        std::cerr << "icorra: " << error.what() << "\n";
        return 1;
    }
    return 1;
}
