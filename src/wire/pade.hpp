#pragma once

#include "wire/network.hpp"

#include <complex>
#include <memory>
#include <vector>

namespace icorra::wire {

// A q-pole model F(s) = Σ residues[i] / (s − poles[i]) of the driver's current (in amperes for
// the network's step) or of a node's voltage over the step (so that F(0) = 1).
struct Model {
    int order = 0;
    int digits = 0;
    double time_constant = 0;
    bool singular = false;
    bool solved = false;
    bool stable = false;
    std::vector<std::complex<double>> poles;
    std::vector<std::complex<double>> residues;
};

inline int pade_digits(int order) { return 32 + 8 * order; }

// poles this close, relative to the larger, are one repeated pole
inline constexpr double repeated_pole_relative = 1e-9;

// ∫ h(t)² dt of the signal whose transform is N(s) / D(s), D monic and of higher degree than N,
// coefficients lowest first
double square_integral(const std::vector<double>& numerator, const std::vector<double>& denominator, int digits);

// moments[k][i] of each branch current by equations (10) to (12)
std::vector<std::vector<double>> branch_moments(const Network& network, int count, int digits);

// moments of a node's voltage over the step: 1, then −Σ (R M[i−1] + L M[i−2]) / amplitude on its path
std::vector<double> node_moments(const Network& network, int node, int count, int digits);

// The branch moments of one order, 2q of them at its digits, from which the driver's current and
// any node's voltage are fitted by equations (13) to (15). A model whose Hankel system is
// singular comes back unsolved. With screen set, a model whose denominator has a coefficient that
// is not positive comes back unstable without poles or residues, which saves finding roots that
// the order rule would discard.
class OrderMoments {
public:
    OrderMoments(const Network& network, int order, int digits, bool screen = false);
    ~OrderMoments();

    Model driver() const;
    Model voltage(int node) const;

    // each branch's resistor energy in joules on the driver's poles, by Theorem 2; empty where the
    // driver's Hankel system is singular
    std::vector<double> energies() const;

private:
    struct Values;
    std::unique_ptr<Values> values_;
};

struct Models {
    Model driver;
    std::vector<Model> voltages;
};
Models fit_models(const Network& network, const std::vector<int>& nodes, int order, int digits);
Model driver_model(const Network& network, int order, int digits);
Model voltage_model(const Network& network, int node, int order, int digits);

}
