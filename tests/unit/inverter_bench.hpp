#pragma once

#include "cell/characterise.hpp"
#include "cell/view.hpp"
#include "kit/header.hpp"
#include "kit/kit.hpp"
#include "kit/lef.hpp"
#include "kit/netlist.hpp"
#include "spice/deck.hpp"
#include "spice/pool.hpp"

#include <string>

namespace icorra {

// a cell at tt_025C_1v80 on the given netlist, with the kit's views of that corner
inline Bench tt_bench(const Kit& kit, const Subcircuit& netlist) {
    Corner corner{"tt_025C_1v80", "tt", 1.8, 25};
    static const Header header = read_header_file(kit.liberty(corner.name));
    static const Group library = read_liberty(kit.liberty(corner.name));
    return make_bench(corner, header, model_section(kit.models(), "tt"), netlist,
                      read_cell_view(library, header.units, netlist.name, macro_area(kit.lef(), netlist.name)), "decks");
}

// inv_1 at tt_025C_1v80 from the kit's SPICE, characterised on the kit's grid without refinement
struct InverterBench {
    std::string cell = "sky130_fd_sc_hd__inv_1";
    Kit kit = Kit::open();
    Corner corner{"tt_025C_1v80", "tt", 1.8, 25};
    Header header = read_header_file(kit.liberty(corner.name));
    Group library = read_liberty(kit.liberty(corner.name));
    Bench bench = tt_bench(kit, prepare_plain(kit, cell));
    Grid grid = kit_grid(library, header.units, cell, "Y", "A");
    Pool pool;
    CellResult result;

    // ctest runs test cases side by side, each in a process and a run folder of its own
    explicit InverterBench(const std::string& label) : pool("build/test/" + label, "build/cache", available_cores()) {
        Settings settings;
        settings.refinement_passes = 0;
        result = characterise(bench, pool, {{{"Y", "A"}, grid}}, settings);
    }
};

}
