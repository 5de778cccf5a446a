#pragma once

#include <functional>
#include <vector>

namespace icorra::wire {

// What the order rule needs of one order q: a node's delay, the times of the driver current's
// charge, or the driver's branch energies with their total and the network's ½·ΣC·VDD², which the
// total of accepted energies must meet.
struct OrderFigures {
    bool usable = false;
    bool singular = false;
    std::vector<double> delays;
    std::vector<double> energies = {};
    double total = 0;
    double balance = 0;
};

// With converged false, order is the last usable one, and 0 means that none was usable.
struct OrderChoice {
    int order = 0;
    bool converged = false;
};

inline constexpr int order_limit = 20;
inline constexpr double delay_relative = 0.005;
inline constexpr double delay_absolute = 0.2e-12;
inline constexpr double energy_relative = 0.005;
inline constexpr double energy_absolute = 0.002e-12;
inline constexpr double total_relative = 1e-4;

// An infinite delay, of a model that never crosses, agrees with nothing.
bool delays_agree(const std::vector<double>& first, const std::vector<double>& second);

// each energy within 0.5% or 0.002 pJ of the other order's
bool energies_agree(const OrderFigures& first, const OrderFigures& second);

// the energies' total within 0.01% of ½·ΣC·VDD², or no energies at all
bool energies_balance(const OrderFigures& figures);

// The least usable q whose figures agree with those of the next usable order, which agree in
// turn with the usable order after it, or the usable q just below a singular Hankel system.
// Figures are offered order by order from q = 1, up to limit + 2 for the comparisons of the last
// one, so that several searches can share the moments of each order.
class OrderSearch {
public:
    explicit OrderSearch(int limit) : limit_(limit) {}

    // takes the figures of order next(), and closes the search once the choice is made
    void offer(const OrderFigures& figures);
    bool open() const { return open_; }
    int next() const { return next_; }
    OrderChoice choice() const { return {chosen_, converged_}; }

private:
    struct Offered {
        int order;
        OrderFigures figures;
    };

    void close(int order, bool converged);

    int limit_;
    int next_ = 1;
    int chosen_ = 0;
    bool converged_ = false;
    bool open_ = true;
    std::vector<Offered> recent_;
};

OrderChoice choose_order(int limit, const std::function<OrderFigures(int)>& figures);

}
