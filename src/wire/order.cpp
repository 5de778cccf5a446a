#include "wire/order.hpp"

#include <algorithm>
#include <cmath>

namespace icorra::wire {

bool delays_agree(const std::vector<double>& first, const std::vector<double>& second) {
    if (first.size() != second.size())
        return false;
    for (std::size_t i = 0; i < first.size(); ++i) {
        if (!std::isfinite(first[i]) || !std::isfinite(second[i]))
            return false;
        double difference = std::abs(first[i] - second[i]);
        if (!(difference <= std::max(delay_relative * std::abs(second[i]), delay_absolute)))
            return false;
    }
    return true;
}

bool energies_agree(const OrderFigures& first, const OrderFigures& second) {
    if (first.energies.size() != second.energies.size())
        return false;
    auto within = [](double one, double other, double relative, double absolute) {
        return std::isfinite(one) && std::isfinite(other) &&
               std::abs(one - other) <= std::max(relative * std::abs(other), absolute);
    };
    for (std::size_t i = 0; i < first.energies.size(); ++i)
        if (!within(first.energies[i], second.energies[i], energy_relative, energy_absolute))
            return false;
    return within(first.total, second.total, total_relative, 0);
}

void OrderSearch::offer(const OrderFigures& current) {
    if (!open_)
        return;
    int order = next_++;
    auto close = [&](bool converged) {
        converged_ = converged;
        open_ = false;
    };
    if (current.singular)
        return close(waiting_ > 0 && order == waiting_ + 1);
    if (current.usable) {
        if (waiting_ > 0 && delays_agree(waiting_figures_.delays, current.delays) &&
            energies_agree(waiting_figures_, current))
            return close(true);
        if (order > limit_)
            return close(false);
        waiting_ = order;
        waiting_figures_ = current;
    }
    if (next_ > limit_ + 1)
        close(false);
}

OrderChoice choose_order(int limit, const std::function<OrderFigures(int)>& figures) {
    OrderSearch search(limit);
    while (search.open())
        search.offer(figures(search.next()));
    return search.choice();
}

}
