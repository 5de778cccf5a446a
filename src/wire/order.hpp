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

// With converged false, order is the last usable one, and 0 means that none was usable.
struct OrderChoice {
    int order = 0;
    bool converged = false;
};

inline constexpr int order_limit = 20;
inline constexpr double delay_relative = 0.005;
inline constexpr double delay_absolute = 0.2e-12;

// An infinite delay, of a model that never crosses, agrees with nothing.
bool delays_agree(const std::vector<double>& first, const std::vector<double>& second);

// The least usable q whose delays agree with the next usable order's, or whose next order has a
// singular Hankel system. Figures are offered order by order from q = 1, up to limit + 1 for the
// comparison of the last one, so that several searches can share the moments of each order.
class OrderSearch {
public:
    explicit OrderSearch(int limit) : limit_(limit) {}

    // takes the figures of order next(), and closes the search once the choice is made
    void offer(const OrderFigures& figures);
    bool open() const { return open_; }
    int next() const { return next_; }
    OrderChoice choice() const { return {waiting_, converged_}; }

private:
    int limit_;
    int next_ = 1;
    int waiting_ = 0;
    bool converged_ = false;
    bool open_ = true;
    std::vector<double> waiting_delays_;
};

OrderChoice choose_order(int limit, const std::function<OrderFigures(int)>& figures);

}
