#include "wire/order.hpp"

#include <algorithm>
#include <cmath>

namespace icorra::wire {

bool delays_agree(const std::vector<double>& first, const std::vector<double>& second) {
    if (first.size() != second.size())
        return false;
    for (std::size_t i = 0; i < first.size(); ++i) {
        double difference = std::abs(first[i] - second[i]);
        if (!(difference <= std::max(delay_relative * std::abs(second[i]), delay_absolute)))
            return false;
    }
    return true;
}

OrderChoice choose_order(int limit, const std::function<OrderFigures(int)>& figures) {
    OrderChoice choice;
    int waiting = 0;
    std::vector<double> waiting_delays;
    for (int order = 1; order <= limit + 1; ++order) {
        OrderFigures current = figures(order);
        if (waiting > 0 && order == waiting + 1 && current.singular)
            return {waiting, true};
        if (current.singular)
            break;
        if (!current.usable)
            continue;
        if (waiting > 0 && delays_agree(waiting_delays, current.delays))
            return {waiting, true};
        if (order > limit)
            break;
        waiting = order;
        waiting_delays = current.delays;
    }
    choice.order = waiting;
    return choice;
}

}
