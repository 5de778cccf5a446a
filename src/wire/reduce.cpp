#include "wire/reduce.hpp"

#include "wire/delay.hpp"

#include <algorithm>
#include <cmath>
#include <map>

namespace icorra::wire {

int order_cap(const Network& network, int limit) {
    return std::max(1, std::min(limit, network.reactive_elements()));
}

bool Fitted::usable() const {
    return driver.solved && driver.stable &&
           std::all_of(voltages.begin(), voltages.end(), [](const Model& model) { return model.solved && model.stable; });
}

bool Fitted::singular() const {
    return driver.singular &&
           std::all_of(voltages.begin(), voltages.end(), [](const Model& model) { return model.singular; });
}

Fitted fit_order(const Network& network, int order, int digits) {
    Fitted fitted;
    Models models = fit_models(network, network.reported, order, digits);
    fitted.driver = models.driver;
    fitted.voltages = models.voltages;
    for (const Model& voltage : fitted.voltages)
        fitted.delays.push_back(model_delay(voltage));
    return fitted;
}

Reduction reduce(const Network& network, int limit) {
    network.validate();
    std::map<int, Fitted> fits;
    auto fitted = [&](int order) -> const Fitted& {
        auto found = fits.find(order);
        if (found == fits.end())
            found = fits.emplace(order, fit_order(network, order, pade_digits(order))).first;
        return found->second;
    };

    Reduction reduction;
    reduction.limit = order_cap(network, limit);
    OrderChoice choice = choose_order(reduction.limit, [&](int order) {
        const Fitted& current = fitted(order);
        return OrderFigures{current.usable(), current.singular(), current.delays};
    });
    reduction.order = choice.order;
    reduction.converged = choice.converged;

    const Fitted& chosen = fitted(std::max(1, choice.order));
    reduction.driver = chosen.driver;
    reduction.voltages = chosen.voltages;
    reduction.delays = chosen.delays;
    for (const Model& first : fitted(1).voltages)
        reduction.elmore.push_back(std::log(2.0) * first.time_constant);
    return reduction;
}

}
