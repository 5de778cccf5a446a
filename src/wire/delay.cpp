#include "wire/delay.hpp"

#include <cmath>
#include <limits>

namespace icorra::wire {

double step_response(const Model& voltage, double time) {
    std::complex<double> sum = 0;
    for (std::size_t i = 0; i < voltage.poles.size(); ++i) {
        std::complex<double> ratio = voltage.residues[i] / voltage.poles[i];
        sum += ratio * (std::exp(voltage.poles[i] * time) - 1.0);
    }
    return sum.real();
}

double model_delay(const Model& voltage, double fraction) {
    if (!voltage.solved || !(voltage.time_constant > 0))
        return std::numeric_limits<double>::infinity();
    double step = voltage.time_constant / 100;
    double low = 0;
    for (int point = 1; point <= 5000; ++point) {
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

}
