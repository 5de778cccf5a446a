#pragma once

#include "wire/network.hpp"

#include <Eigen/Dense>

namespace icorra::wire {

// The full-order step response of an RC network in double precision: each node's voltage is
// amplitude · (1 − Σ shape(n, i) · exp(−rate(i) · t)), from one symmetric eigenvalue solve.
class Modal {
public:
    explicit Modal(const Network& network);

    double voltage(int node, double time) const;
    double delay(int node, double fraction = 0.5) const;
    double energy(int branch) const;
    double elmore(int node) const;
    int modes() const { return static_cast<int>(rates_.size()); }
    const Eigen::VectorXd& rates() const { return rates_; }

private:
    Eigen::VectorXd branch_shape(int branch) const;

    const Network& network_;
    Eigen::VectorXd rates_;
    Eigen::MatrixXd shape_;
};

}
