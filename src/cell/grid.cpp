#include "cell/grid.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace icorra {

std::vector<double> midpoints(const std::vector<double>& index) {
    std::vector<double> found;
    for (size_t k = 0; k + 1 < index.size(); ++k)
        found.push_back(0.5 * (index[k] + index[k + 1]));
    return found;
}

std::vector<double> merged(std::vector<double> index, const std::vector<double>& additions) {
    index.insert(index.end(), additions.begin(), additions.end());
    std::sort(index.begin(), index.end());
    index.erase(std::unique(index.begin(), index.end()), index.end());
    return index;
}

bool misses(double interpolated, double simulated, double share, double floor) {
    return std::fabs(interpolated - simulated) > std::max(share * std::fabs(simulated), floor);
}

std::vector<double> extended_loads(std::vector<double> loads, double max_capacitance) {
    if (loads.empty())
        throw std::runtime_error("an empty load axis");
    if (max_capacitance > loads.back())
        loads.push_back(max_capacitance);
    return loads;
}

double load_at_limit(const std::vector<double>& loads, const std::vector<double>& transitions, double limit) {
    if (loads.size() != transitions.size() || loads.size() < 2)
        throw std::runtime_error("max_capacitance needs two loads and their transitions");
    for (size_t k = 0; k < loads.size(); ++k)
        if (transitions[k] >= limit) {
            if (k == 0)
                throw std::runtime_error("the output transition passes the limit at the smallest load");
            double share = (limit - transitions[k - 1]) / (transitions[k] - transitions[k - 1]);
            return loads[k - 1] + share * (loads[k] - loads[k - 1]);
        }
    size_t last = loads.size() - 1;
    double slope = (transitions[last] - transitions[last - 1]) / (loads[last] - loads[last - 1]);
    if (!(slope > 0))
        throw std::runtime_error("the output transition does not grow with the load");
    return loads[last] + (limit - transitions[last]) / slope;
}

}
