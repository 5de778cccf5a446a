#pragma once

#include <cstddef>
#include <vector>

namespace icorra {

// index_1 is the input transition, index_2 the output load; values are row by row.
struct Table {
    std::vector<double> index_1, index_2, values;

    Table() = default;
    Table(std::vector<double> first, std::vector<double> second);
    double& at(size_t i, size_t j);
    double at(size_t i, size_t j) const;

    // Bilinear inside the grid; a point outside it throws, since no use may rely on extrapolation.
    double interpolate(double x, double y) const;
};

// The position of the greatest value; the first of equals.
size_t greatest(const std::vector<double>& values);

}
