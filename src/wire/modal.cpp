#include "wire/modal.hpp"

#include <cmath>
#include <limits>
#include <stdexcept>

namespace icorra::wire {

Modal::Modal(const Network& network) : network_(network) {
    network.validate();
    if (network.has_inductance())
        throw std::runtime_error("network " + network.name + ": the modal solution takes RC networks only");

    // conductance matrix of the nodes past the source
    int count = network.size() - 1;
    Eigen::MatrixXd conductance = Eigen::MatrixXd::Zero(count, count);
    for (std::size_t k = 0; k < network.branches.size(); ++k) {
        const Branch& branch = network.branches[k];
        double g = 1 / branch.resistance;
        int child = static_cast<int>(k);
        conductance(child, child) += g;
        if (branch.parent > 0) {
            int parent = branch.parent - 1;
            conductance(parent, parent) += g;
            conductance(parent, child) -= g;
            conductance(child, parent) -= g;
        }
    }

    // symmetric form C^-1/2 G C^-1/2
    Eigen::VectorXd root(count);
    for (int n = 0; n < count; ++n)
        root(n) = std::sqrt(network.capacitance[n + 1]);
    Eigen::MatrixXd scaled = root.cwiseInverse().asDiagonal() * conductance * root.cwiseInverse().asDiagonal();
    Eigen::SelfAdjointEigenSolver<Eigen::MatrixXd> solver(scaled);
    if (solver.info() != Eigen::Success)
        throw std::runtime_error("network " + network.name + ": the eigenvalue solve did not converge");
    rates_ = solver.eigenvalues();
    if (rates_.minCoeff() <= 0)
        throw std::runtime_error("network " + network.name + ": a mode does not decay");

    // every node starts a full step below its final value
    Eigen::VectorXd weight = solver.eigenvectors().transpose() * root;
    shape_ = root.cwiseInverse().asDiagonal() * solver.eigenvectors() * weight.asDiagonal();
}

double Modal::voltage(int node, double time) const {
    double remaining = 0;
    for (int i = 0; i < modes(); ++i)
        remaining += shape_(node - 1, i) * std::exp(-rates_(i) * time);
    return network_.amplitude * (1 - remaining);
}

double Modal::elmore(int node) const {
    double total = 0;
    for (int i = 0; i < modes(); ++i)
        total += shape_(node - 1, i) / rates_(i);
    return total;
}

// RC node voltages rise monotonically, so the first crossing is the only one.
double Modal::delay(int node, double fraction) const {
    double target = fraction * network_.amplitude;
    double low = 0;
    double high = elmore(node);
    for (int count = 0; voltage(node, high) < target; ++count) {
        if (count == 60)
            return std::numeric_limits<double>::infinity();
        low = high;
        high *= 2;
    }
    for (int count = 0; count < 200 && high - low > 1e-15 * high; ++count) {
        double middle = 0.5 * (low + high);
        (voltage(node, middle) < target ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

Eigen::VectorXd Modal::branch_shape(int branch) const {
    int parent = network_.branches[branch].parent;
    Eigen::VectorXd shape = shape_.row(branch).transpose();
    if (parent > 0)
        shape -= shape_.row(parent - 1).transpose();
    return shape;
}

double Modal::energy(int branch) const {
    Eigen::VectorXd shape = branch_shape(branch);
    double sum = 0;
    for (int i = 0; i < modes(); ++i)
        for (int j = 0; j < modes(); ++j)
            sum += shape(i) * shape(j) / (rates_(i) + rates_(j));
    double amplitude = network_.amplitude;
    return amplitude * amplitude * sum / network_.branches[branch].resistance;
}

}
