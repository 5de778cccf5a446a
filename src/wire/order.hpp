#pragma once

#include <functional>
#include <vector>

namespace icorra::wire {

// what the order rule needs of one order q
struct OrderFigures {
    bool usable = false;
    bool singular = false;
    std::vector<double> delays;
};

struct OrderChoice {
    int order = 0;
    bool converged = false;
};

inline constexpr int order_limit = 20;
inline constexpr double delay_relative = 0.005;
inline constexpr double delay_absolute = 0.2e-12;

bool delays_agree(const std::vector<double>& first, const std::vector<double>& second);

// The least usable q whose delays agree with the next usable order's, or whose next order has a
// singular Hankel system. Figures are asked for order by order, up to limit + 1 for the
// comparison of the last one. With no such q the highest usable order comes back unconverged,
// and order 0 means that none was usable.
OrderChoice choose_order(int limit, const std::function<OrderFigures(int)>& figures);

}
