#pragma once

#include "cell/characterise.hpp"
#include "kit/corner.hpp"
#include "kit/header.hpp"

#include <string>
#include <vector>

namespace icorra {

struct LibraryNote {
    std::string netlist_kind;
    std::string header_source;
};

// The library group up to its first cell, with the table templates and the driver waveform that
// the cells need; make closes it after the cells.
std::string write_header(const Header& header, const Corner& corner, const std::vector<CellResult>& cells,
                         const LibraryNote& note);
std::string write_cell(const CellResult& cell, const Header& header);
std::string format_number(double value);

}
