#include "wire/delay.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <utility>

namespace icorra::wire {

double step_response(const Model& voltage, double time) {
    std::complex<double> sum = 0;
    for (std::size_t i = 0; i < voltage.poles.size(); ++i) {
        std::complex<double> ratio = voltage.residues[i] / voltage.poles[i];
        sum += ratio * (std::exp(voltage.poles[i] * time) - 1.0);
    }
    return sum.real();
}

namespace {

// the span and step of the scan over a model's response
std::pair<double, double> scan(const Model& model) {
    // An inductive line can cross long after its Elmore time constant, so the scan reaches twenty
    // time constants of the slowest pole too, in steps that resolve the fastest ringing.
    const double pi = std::acos(-1.0);
    double span = 50 * model.time_constant;
    double step = model.time_constant / 100;
    for (std::complex<double> pole : model.poles) {
        if (std::abs(pole) > 0)
            span = std::max(span, 20 / std::abs(pole));
        if (pole.imag() != 0)
            step = std::min(step, 2 * pi / std::abs(pole.imag()) / 20);
    }
    double points = std::min(std::ceil(span / step), scan_limit);
    return {span, span / points};
}

}

double model_delay(const Model& voltage, double fraction) {
    if (!voltage.solved || !(voltage.time_constant > 0))
        return std::numeric_limits<double>::infinity();
    auto [span, step] = scan(voltage);
    double points = std::round(span / step);

    double low = 0;
    for (int point = 1; point <= points; ++point) {
        double high = point * step;
        if (!(step_response(voltage, high) < fraction)) {
            for (int count = 0; count < 100 && high - low > 1e-12 * high; ++count) {
                double middle = 0.5 * (low + high);
                (step_response(voltage, middle) < fraction ? low : high) = middle;
            }
            return 0.5 * (low + high);
        }
        low = high;
    }
    return std::numeric_limits<double>::infinity();
}

std::vector<double> charge_times(const Model& current) {
    const double infinite = std::numeric_limits<double>::infinity();
    std::complex<double> charge = 0;
    for (std::size_t i = 0; i < current.poles.size(); ++i)
        charge -= current.residues[i] / current.poles[i];
    if (!current.solved || !(charge.real() > 0))
        return {infinite, infinite, infinite};

    // the charge as a fraction of its final value, which model_delay reads as a step response
    Model fraction = current;
    for (auto& residue : fraction.residues)
        residue /= charge.real();
    return {model_delay(fraction, 0.1), model_delay(fraction, 0.5), model_delay(fraction, 0.9)};
}

}
