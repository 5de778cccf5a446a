#include "cell/table.hpp"

#include <stdexcept>
#include <string>

namespace icorra {

Table::Table(std::vector<double> first, std::vector<double> second)
    : index_1(std::move(first)), index_2(std::move(second)), values(index_1.size() * index_2.size(), 0.0) {}

double& Table::at(size_t i, size_t j) {
    return values.at(i * index_2.size() + j);
}

double Table::at(size_t i, size_t j) const {
    return values.at(i * index_2.size() + j);
}

static size_t interval(const std::vector<double>& index, double x, const char* axis) {
    if (index.size() < 2)
        throw std::runtime_error(std::string("a table needs two points along ") + axis);
    if (x < index.front() || x > index.back())
        throw std::runtime_error(std::string(axis) + " " + std::to_string(x) + " lies outside the table");
    size_t k = 0;
    while (k + 2 < index.size() && x > index[k + 1])
        ++k;
    return k;
}

double Table::interpolate(double x, double y) const {
    size_t i = interval(index_1, x, "index_1"), j = interval(index_2, y, "index_2");
    double u = (x - index_1[i]) / (index_1[i + 1] - index_1[i]);
    double v = (y - index_2[j]) / (index_2[j + 1] - index_2[j]);
    return (1 - u) * (1 - v) * at(i, j) + u * (1 - v) * at(i + 1, j) + (1 - u) * v * at(i, j + 1) +
           u * v * at(i + 1, j + 1);
}

size_t greatest(const std::vector<double>& values) {
    if (values.empty())
        throw std::runtime_error("no value to choose from");
    size_t best = 0;
    for (size_t k = 1; k < values.size(); ++k)
        if (values[k] > values[best])
            best = k;
    return best;
}

}
