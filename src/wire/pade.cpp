#include "wire/pade.hpp"

#include <boost/multiprecision/eigen.hpp>
#include <boost/multiprecision/mpfr.hpp>
#include <Eigen/Dense>
#include <Eigen/Eigenvalues>

#include <stdexcept>

namespace icorra::wire {

namespace {

using Real = boost::multiprecision::mpfr_float;
using Complex = std::complex<Real>;
using Matrix = Eigen::Matrix<Real, Eigen::Dynamic, Eigen::Dynamic>;
using Vector = Eigen::Matrix<Real, Eigen::Dynamic, 1>;

// Every MPFR number made while one is alive carries its digits.
class Precision {
public:
    explicit Precision(int digits) : saved_(Real::thread_default_precision()) {
        if (digits < 16)
            throw std::runtime_error("a Pade fit needs at least 16 digits");
        Real::thread_default_precision(digits);
    }
    ~Precision() { Real::thread_default_precision(saved_); }

private:
    unsigned saved_;
};

// Mi solves T Mi = y, which in a tree is a value per node summed along each path from the source,
// then that value times the node's capacitance summed up each subtree. Buffers are reused, since
// making an MPFR number costs more than the arithmetic here.
std::vector<std::vector<Real>> moments_of_branches(const Network& network, int count) {
    network.validate();
    std::size_t branches = network.branches.size();
    std::vector<Real> right(branches), level(branches + 1), inflow(branches + 1);
    std::vector<std::vector<Real>> moments(count, std::vector<Real>(branches));
    std::vector<Real> resistance(branches), inductance(branches), capacitance(branches + 1);
    for (std::size_t k = 0; k < branches; ++k) {
        resistance[k] = -network.branches[k].resistance;
        inductance[k] = network.branches[k].inductance;
        capacitance[k + 1] = network.capacitance[k + 1];
    }
    for (int i = 0; i < count; ++i) {
        for (std::size_t k = 0; k < branches; ++k) {
            if (i == 0) {
                right[k] = k == 0 ? network.amplitude : 0.0;
                continue;
            }
            right[k] = moments[i - 1][k];
            right[k] *= resistance[k];
            if (i >= 2 && network.branches[k].inductance > 0) {
                level[0] = moments[i - 2][k];
                level[0] *= inductance[k];
                right[k] -= level[0];
            }
        }

        level[0] = 0;
        for (std::size_t k = 0; k < branches; ++k) {
            level[k + 1] = level[network.branches[k].parent];
            level[k + 1] += right[k];
        }
        for (std::size_t n = 1; n <= branches; ++n) {
            inflow[n] = level[n];
            inflow[n] *= capacitance[n];
        }
        for (std::size_t k = branches; k-- > 0;)
            if (network.branches[k].parent > 0)
                inflow[network.branches[k].parent] += inflow[k + 1];
        for (std::size_t k = 0; k < branches; ++k)
            moments[i][k].swap(inflow[k + 1]);
    }
    return moments;
}

std::vector<Real> moments_of_node(const Network& network, const std::vector<std::vector<Real>>& branch, int node,
                                  int count) {
    std::vector<Real> moments(count, Real(0));
    moments[0] = 1;
    for (int k : network.path(node))
        for (int i = 1; i < count; ++i) {
            moments[i] -= branch[i - 1][k] * network.branches[k].resistance;
            if (i >= 2 && network.branches[k].inductance > 0)
                moments[i] -= branch[i - 2][k] * network.branches[k].inductance;
        }
    for (int i = 1; i < count; ++i)
        moments[i] /= network.amplitude;
    return moments;
}

Complex evaluate(const std::vector<Real>& coefficients, const Complex& s) {
    Complex value(0);
    for (std::size_t k = coefficients.size(); k-- > 0;)
        value = value * s + Complex(coefficients[k]);
    return value;
}

// Moments are scaled to F(τ s) / m0 with τ = −m1/m0 before the solve.
Model fit(const std::vector<Real>& raw, int order, int digits) {
    Model model;
    model.order = order;
    model.digits = digits;
    if (static_cast<int>(raw.size()) < 2 * order || raw[0] == 0)
        throw std::runtime_error("a Pade fit of order " + std::to_string(order) + " needs " +
                                 std::to_string(2 * order) + " moments and a non-zero first one");
    Real scale = raw[0];
    Real tau = -raw[1] / raw[0];
    model.time_constant = static_cast<double>(tau);
    if (!(tau > 0))
        return model;
    std::vector<Real> m(2 * order);
    Real power(1);
    for (int i = 0; i < 2 * order; ++i) {
        m[i] = raw[i] / (scale * power);
        power *= tau;
    }

    // Hankel rows: Σ_j d_j m[q + i − j] = −m[i]
    Matrix hankel(order, order);
    Vector right(order);
    for (int i = 0; i < order; ++i) {
        right(i) = -m[i];
        for (int j = 0; j < order; ++j)
            hankel(i, j) = m[order + i - j];
    }
    Eigen::FullPivLU<Matrix> lu(hankel);
    Real largest = lu.maxPivot();
    Real smallest = abs(lu.matrixLU().diagonal()(order - 1));
    Real threshold = pow(Real(10), -digits / 2);
    if (largest == 0 || smallest <= threshold * largest) {
        model.singular = true;
        return model;
    }
    Vector solved = lu.solve(right);
    std::vector<Real> denominator(order + 1);
    for (int j = 0; j < order; ++j)
        denominator[j] = solved(j);
    denominator[order] = 1;

    std::vector<Real> numerator(order, Real(0));
    for (int k = 0; k < order; ++k)
        for (int j = 0; j <= k; ++j)
            numerator[k] += denominator[j] * m[k - j];

    // poles from the companion matrix, polished by Newton's method
    Matrix companion = Matrix::Zero(order, order);
    for (int j = 0; j < order; ++j)
        companion(0, j) = -denominator[order - 1 - j];
    for (int j = 1; j < order; ++j)
        companion(j, j - 1) = 1;
    Eigen::EigenSolver<Matrix> eigen(companion, false);
    if (eigen.info() != Eigen::Success)
        return model;
    std::vector<Real> slope(order);
    for (int j = 1; j <= order; ++j)
        slope[j - 1] = denominator[j] * j;
    model.solved = true;
    model.stable = true;
    for (int i = 0; i < order; ++i) {
        Complex pole = eigen.eigenvalues()(i);
        for (int step = 0; step < 8; ++step) {
            Complex derivative = evaluate(slope, pole);
            if (derivative == Complex(0))
                break;
            Complex better = pole - evaluate(denominator, pole) / derivative;
            if (!(abs(evaluate(denominator, better)) < abs(evaluate(denominator, pole))))
                break;
            pole = better;
        }
        Complex residue = evaluate(numerator, pole) / evaluate(slope, pole);
        if (!(pole.real() < 0))
            model.stable = false;
        model.poles.emplace_back(static_cast<double>(pole.real() / tau), static_cast<double>(pole.imag() / tau));
        model.residues.emplace_back(static_cast<double>(residue.real() * scale / tau),
                                    static_cast<double>(residue.imag() * scale / tau));
    }
    return model;
}

std::vector<double> to_double(const std::vector<Real>& values) {
    std::vector<double> result;
    for (const Real& value : values)
        result.push_back(static_cast<double>(value));
    return result;
}

}

std::vector<std::vector<double>> branch_moments(const Network& network, int count, int digits) {
    Precision precision(digits);
    auto moments = moments_of_branches(network, count);
    std::vector<std::vector<double>> result(network.branches.size());
    for (std::size_t k = 0; k < network.branches.size(); ++k)
        for (int i = 0; i < count; ++i)
            result[k].push_back(static_cast<double>(moments[i][k]));
    return result;
}

std::vector<double> node_moments(const Network& network, int node, int count, int digits) {
    Precision precision(digits);
    return to_double(moments_of_node(network, moments_of_branches(network, count), node, count));
}

struct OrderMoments::Values {
    const Network* network = nullptr;
    int order = 0;
    int digits = 0;
    std::vector<std::vector<Real>> branch;
};

OrderMoments::OrderMoments(const Network& network, int order, int digits) : values_(std::make_unique<Values>()) {
    Precision precision(digits);
    values_->network = &network;
    values_->order = order;
    values_->digits = digits;
    values_->branch = moments_of_branches(network, 2 * order);
}

OrderMoments::~OrderMoments() = default;

Model OrderMoments::driver() const {
    Precision precision(values_->digits);
    std::vector<Real> driver;
    for (const auto& moment : values_->branch)
        driver.push_back(moment[0]);
    return fit(driver, values_->order, values_->digits);
}

Model OrderMoments::voltage(int node) const {
    Precision precision(values_->digits);
    int count = 2 * values_->order;
    return fit(moments_of_node(*values_->network, values_->branch, node, count), values_->order, values_->digits);
}

Models fit_models(const Network& network, const std::vector<int>& nodes, int order, int digits) {
    OrderMoments moments(network, order, digits);
    Models models;
    models.driver = moments.driver();
    for (int node : nodes)
        models.voltages.push_back(moments.voltage(node));
    return models;
}

Model driver_model(const Network& network, int order, int digits) {
    return OrderMoments(network, order, digits).driver();
}

Model voltage_model(const Network& network, int node, int order, int digits) {
    return OrderMoments(network, order, digits).voltage(node);
}

}
