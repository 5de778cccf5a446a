#include "wire/order.hpp"

#include <algorithm>
#include <cmath>

namespace icorra::wire {

namespace {

bool within(double one, double other, double relative, double absolute) {
    return std::isfinite(one) && std::isfinite(other) &&
           std::abs(one - other) <= std::max(relative * std::abs(other), absolute);
}

bool agree(const OrderFigures& first, const OrderFigures& second) {
    return delays_agree(first.delays, second.delays) && energies_agree(first, second);
}

}

bool delays_agree(const std::vector<double>& first, const std::vector<double>& second) {
    if (first.size() != second.size())
        return false;
    for (std::size_t i = 0; i < first.size(); ++i)
        if (!within(first[i], second[i], delay_relative, delay_absolute))
            return false;
    return true;
}

bool energies_agree(const OrderFigures& first, const OrderFigures& second) {
    if (first.energies.size() != second.energies.size())
        return false;
    for (std::size_t i = 0; i < first.energies.size(); ++i)
        if (!within(first.energies[i], second.energies[i], energy_relative, energy_absolute))
            return false;
    return true;
}

bool energies_balance(const OrderFigures& figures) {
    if (figures.energies.empty())
        return true;
    return figures.balance > 0 && within(figures.total, figures.balance, total_relative, 0);
}

void OrderSearch::close(int order, bool converged) {
    chosen_ = order;
    converged_ = converged;
    open_ = false;
}

void OrderSearch::offer(const OrderFigures& current) {
    if (!open_)
        return;
    int order = next_++;

    // the order below a singular system is exact
    if (current.singular) {
        if (!recent_.empty() && recent_.back().order == order - 1 && recent_.back().order <= limit_ &&
            energies_balance(recent_.back().figures))
            return close(order - 1, true);
        return close(chosen_, false);
    }

    // two agreements in a row, since two orders on one step of the delays agree on a wrong value
    if (current.usable) {
        if (order <= limit_)
            chosen_ = order;
        recent_.push_back({order, current});
        if (recent_.size() > 3)
            recent_.erase(recent_.begin());
        if (recent_.size() == 3 && recent_[0].order <= limit_ && agree(recent_[0].figures, recent_[1].figures) &&
            agree(recent_[1].figures, recent_[2].figures) && energies_balance(recent_[0].figures))
            return close(recent_[0].order, true);
    }
    if (next_ > limit_ + 2)
        close(chosen_, false);
}

OrderChoice choose_order(int limit, const std::function<OrderFigures(int)>& figures) {
    OrderSearch search(limit);
    while (search.open())
        search.offer(figures(search.next()));
    return search.choice();
}

}
