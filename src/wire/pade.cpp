#include "wire/pade.hpp"

#include <boost/multiprecision/eigen.hpp>
#include <boost/multiprecision/mpfr.hpp>
#include <Eigen/Dense>
#include <Eigen/Eigenvalues>

#include <algorithm>
#include <optional>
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

template <typename Number>
Complex evaluate(const std::vector<Number>& coefficients, const Complex& s) {
    Complex value(0);
    for (std::size_t k = coefficients.size(); k-- > 0;)
        value = value * s + Complex(coefficients[k]);
    return value;
}

std::vector<Real> derivative(const std::vector<Real>& polynomial) {
    std::vector<Real> slope;
    for (std::size_t j = 1; j < polynomial.size(); ++j)
        slope.push_back(polynomial[j] * Real(j));
    return slope;
}

// the coefficients of P(−σ)
std::vector<Real> mirrored(std::vector<Real> polynomial) {
    for (std::size_t j = 1; j < polynomial.size(); j += 2)
        polynomial[j] = -polynomial[j];
    return polynomial;
}

// the first count Taylor coefficients of P(c + t), by repeated synthetic division
std::vector<Complex> taylor(const std::vector<Complex>& polynomial, const Complex& centre, int count) {
    std::vector<Complex> shifted = polynomial;
    int degree = static_cast<int>(shifted.size()) - 1;
    for (int k = 0; k < degree && k < count; ++k)
        for (int j = degree - 1; j >= k; --j)
            shifted[j] += centre * shifted[j + 1];
    shifted.resize(count, Complex(0));
    return shifted;
}

std::vector<Complex> complex_of(const std::vector<Real>& polynomial) {
    return std::vector<Complex>(polynomial.begin(), polynomial.end());
}

std::vector<Complex> product(const std::vector<Complex>& first, const std::vector<Complex>& second, int count) {
    std::vector<Complex> result(count, Complex(0));
    for (int i = 0; i < count && i < static_cast<int>(first.size()); ++i)
        for (int j = 0; i + j < count && j < static_cast<int>(second.size()); ++j)
            result[i + j] += first[i] * second[j];
    return result;
}

// Theorem 1: the residue of A(σ) B(−σ) / (D(σ) D(−σ)) at a pole of order m is the coefficient
// of t^(m−1) in the series of (σ − c)^m times that about c.
Complex repeated_residue(const std::vector<Real>& first, const std::vector<Real>& second,
                         const std::vector<Real>& denominator, const std::vector<Complex>& poles,
                         const std::vector<int>& cluster) {
    int count = static_cast<int>(cluster.size());
    Complex centre(0);
    for (int i : cluster)
        centre += poles[i];
    centre /= Real(count);
    std::vector<Complex> rest{Complex(1)};
    for (int i = 0; i < static_cast<int>(poles.size()); ++i) {
        if (std::find(cluster.begin(), cluster.end(), i) != cluster.end())
            continue;
        std::vector<Complex> next(rest.size() + 1, Complex(0));
        for (std::size_t j = 0; j < rest.size(); ++j) {
            next[j + 1] += rest[j];
            next[j] -= rest[j] * poles[i];
        }
        rest = next;
    }
    std::vector<Complex> above = product(taylor(complex_of(first), centre, count),
                                         taylor(complex_of(mirrored(second)), centre, count), count);
    std::vector<Complex> below = product(taylor(rest, centre, count),
                                         taylor(complex_of(mirrored(denominator)), centre, count), count);
    std::vector<Complex> quotient(count, Complex(0));
    for (int k = 0; k < count; ++k) {
        Complex term = above[k];
        for (int j = 1; j <= k; ++j)
            term -= below[j] * quotient[k - j];
        quotient[k] = term / below[0];
    }
    return quotient[count - 1];
}

// poles closer than 1e-9 relative, each group listed once
std::vector<std::vector<int>> clusters_of(const std::vector<Complex>& poles) {
    std::vector<std::vector<int>> clusters;
    std::vector<bool> taken(poles.size());
    for (std::size_t i = 0; i < poles.size(); ++i) {
        if (taken[i])
            continue;
        std::vector<int> cluster{static_cast<int>(i)};
        for (std::size_t j = i + 1; j < poles.size(); ++j)
            if (!taken[j] && abs(poles[j] - poles[i]) <= repeated_pole_relative * std::max(abs(poles[i]), abs(poles[j]))) {
                cluster.push_back(static_cast<int>(j));
                taken[j] = true;
            }
        clusters.push_back(cluster);
    }
    return clusters;
}

// The cross integrals ∫ a(t) b(t) dt of every pair of signals N_a(σ) / D(σ), D monic, of the
// given poles and of higher degree than each numerator. A simple pole takes Theorem 2, r_i B(−p_i)
// with r_i the residue of A and B(−p_i) evaluated as N_b / D; poles closer than 1e-9 relative are
// taken together by Theorem 1.
Matrix cross_integrals(const std::vector<std::vector<Real>>& numerators, const std::vector<Real>& denominator,
                       const std::vector<Complex>& poles) {
    std::size_t count = numerators.size();
    std::vector<Real> slope = derivative(denominator);
    std::vector<std::vector<Complex>> sums(count, std::vector<Complex>(count, Complex(0)));
    std::vector<Complex> residues(count), mirrored_values(count);
    for (const std::vector<int>& cluster : clusters_of(poles)) {
        if (cluster.size() > 1) {
            for (std::size_t a = 0; a < count; ++a)
                for (std::size_t b = 0; b < count; ++b)
                    sums[a][b] += repeated_residue(numerators[a], numerators[b], denominator, poles, cluster);
            continue;
        }
        const Complex& pole = poles[cluster.front()];
        Complex slope_value = evaluate(slope, pole);
        Complex across = evaluate(denominator, -pole);
        for (std::size_t a = 0; a < count; ++a) {
            residues[a] = evaluate(numerators[a], pole) / slope_value;
            mirrored_values[a] = evaluate(numerators[a], -pole) / across;
        }
        for (std::size_t a = 0; a < count; ++a)
            for (std::size_t b = 0; b < count; ++b)
                sums[a][b] += residues[a] * mirrored_values[b];
    }
    Matrix integrals(count, count);
    for (std::size_t a = 0; a < count; ++a)
        for (std::size_t b = 0; b < count; ++b)
            integrals(a, b) = sums[a][b].real();
    return integrals;
}

// Every root of a monic polynomial at once by Aberth–Ehrlich steps in full precision, from the
// eigenvalues of its companion matrix in double precision. Real starts are kept real and complex
// ones in conjugate pairs. Steps are taken from the previous iterate for all roots together, and
// the search gives up after aberth_steps, or when two roots meet, leaving roots to the slower
// eigenvalue solve in full precision.
constexpr int aberth_steps = 60;

bool aberth_roots(const std::vector<Real>& polynomial, std::vector<Complex>& found) {
    int degree = static_cast<int>(polynomial.size()) - 1;
    Eigen::MatrixXd companion = Eigen::MatrixXd::Zero(degree, degree);
    for (int j = 0; j < degree; ++j)
        companion(0, j) = -static_cast<double>(polynomial[degree - 1 - j]);
    for (int j = 1; j < degree; ++j)
        companion(j, j - 1) = 1;
    Eigen::EigenSolver<Eigen::MatrixXd> eigen(companion, false);
    if (eigen.info() != Eigen::Success)
        return false;

    // each start's conjugate partner, or itself when it is real
    std::vector<std::complex<double>> starts(degree);
    for (int i = 0; i < degree; ++i) {
        starts[i] = eigen.eigenvalues()(i);
        if (!std::isfinite(starts[i].real()) || !std::isfinite(starts[i].imag()))
            return false;
    }
    std::vector<int> partner(degree, -1);
    for (int i = 0; i < degree; ++i) {
        if (starts[i].imag() == 0) {
            partner[i] = i;
            continue;
        }
        for (int j = 0; j < degree && partner[i] < 0; ++j)
            if (j != i && partner[j] < 0 && starts[j] == std::conj(starts[i]))
                partner[i] = j;
        if (partner[i] < 0)
            return false;
        partner[partner[i]] = i;
    }

    // the lower member of a conjugate pair is not stepped but mirrored
    std::vector<Complex> roots(degree), steps(degree);
    for (int i = 0; i < degree; ++i)
        roots[i] = Complex(Real(starts[i].real()), Real(starts[i].imag()));
    Real tolerance = pow(Real(10), -static_cast<int>(Real::thread_default_precision()) + 6);
    Complex value, slope, ratio, repulsion, difference;
    Real size, largest;
    for (int step = 0; step < aberth_steps; ++step) {
        largest = 0;
        for (int i = 0; i < degree; ++i) {
            steps[i] = Complex(0);
            if (starts[i].imag() < 0)
                continue;

            // the polynomial and its slope by one Horner pass
            value = Complex(polynomial[degree]);
            slope = Complex(0);
            for (int k = degree; k-- > 0;) {
                slope = slope * roots[i] + value;
                value = value * roots[i] + Complex(polynomial[k]);
            }
            if (value == Complex(0))
                continue;
            ratio = value / slope;
            repulsion = Complex(0);
            for (int j = 0; j < degree; ++j) {
                if (j == i)
                    continue;
                difference = roots[i] - roots[j];
                size = difference.real() * difference.real() + difference.imag() * difference.imag();
                if (size == 0)
                    return false;
                repulsion += Complex(difference.real() / size, -difference.imag() / size);
            }
            steps[i] = ratio / (Complex(1) - ratio * repulsion);
            if (!isfinite(steps[i].real()) || !isfinite(steps[i].imag()))
                return false;
            size = abs(roots[i]);
            size = size > 0 ? Real(abs(steps[i]) / size) : Real(abs(steps[i]));
            if (size > largest)
                largest = size;
        }
        for (int i = 0; i < degree; ++i) {
            roots[i] -= steps[i];
            if (partner[i] == i)
                roots[i] = Complex(roots[i].real(), Real(0));
        }
        for (int i = 0; i < degree; ++i)
            if (starts[i].imag() < 0)
                roots[i] = std::conj(roots[partner[i]]);
        if (largest <= tolerance) {
            found = roots;
            return true;
        }
    }
    return false;
}

// The roots of a monic polynomial by aberth_roots, or else as the eigenvalues of its companion
// matrix in full precision, polished by Newton's method.
bool roots(const std::vector<Real>& polynomial, std::vector<Complex>& found) {
    if (aberth_roots(polynomial, found))
        return true;
    int degree = static_cast<int>(polynomial.size()) - 1;
    Matrix companion = Matrix::Zero(degree, degree);
    for (int j = 0; j < degree; ++j)
        companion(0, j) = -polynomial[degree - 1 - j];
    for (int j = 1; j < degree; ++j)
        companion(j, j - 1) = 1;
    Eigen::EigenSolver<Matrix> eigen(companion, false);
    if (eigen.info() != Eigen::Success)
        return false;
    std::vector<Real> slope = derivative(polynomial);
    found.clear();
    for (int i = 0; i < degree; ++i) {
        Complex root = eigen.eigenvalues()(i);
        for (int step = 0; step < 8; ++step) {
            Complex change = evaluate(slope, root);
            if (change == Complex(0))
                break;
            Complex better = root - evaluate(polynomial, root) / change;
            if (!(abs(evaluate(polynomial, better)) < abs(evaluate(polynomial, root))))
                break;
            root = better;
        }
        found.push_back(root);
    }
    return true;
}

// A fit in the scaled variable σ = τ s of F(σ / τ) / m0, kept for the branch energies.
struct Fit {
    Model model;
    Real tau;
    Real scale;
    std::vector<Real> denominator;
    std::vector<Complex> poles;
};

// Moments are scaled to F(τ s) / m0 with τ = −m1/m0 before the solve. A polynomial whose roots
// all lie in the left half plane has every coefficient positive, so with screen set a denominator
// that fails this gives an unstable model at once, without poles.
Fit fit(const std::vector<Real>& raw, int order, int digits, bool screen = false) {
    Fit result;
    Model& model = result.model;
    model.order = order;
    model.digits = digits;
    if (static_cast<int>(raw.size()) < 2 * order || raw[0] == 0)
        throw std::runtime_error("a Pade fit of order " + std::to_string(order) + " needs " +
                                 std::to_string(2 * order) + " moments and a non-zero first one");
    Real& scale = result.scale;
    Real& tau = result.tau;
    scale = raw[0];
    tau = -raw[1] / raw[0];
    model.time_constant = static_cast<double>(tau);
    if (!(tau > 0))
        return result;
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
        return result;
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

    result.denominator = denominator;
    if (screen && std::any_of(denominator.begin(), denominator.end(), [](const Real& value) { return !(value > 0); })) {
        model.solved = true;
        return result;
    }

    std::vector<Complex>& poles = result.poles;
    if (!roots(denominator, poles))
        return result;
    std::vector<Real> slope = derivative(denominator);
    model.solved = true;
    model.stable = true;
    for (const Complex& pole : poles) {
        Complex residue = evaluate(numerator, pole) / evaluate(slope, pole);
        if (!(pole.real() < 0))
            model.stable = false;
        model.poles.emplace_back(static_cast<double>(pole.real() / tau), static_cast<double>(pole.imag() / tau));
        model.residues.emplace_back(static_cast<double>(residue.real() * scale / tau),
                                    static_cast<double>(residue.imag() * scale / tau));
    }
    return result;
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
    bool screen = false;
    std::vector<std::vector<Real>> branch;
    std::optional<Fit> driver;

    const Fit& driver_fit() {
        if (!driver) {
            std::vector<Real> moments;
            for (const auto& moment : branch)
                moments.push_back(moment[0]);
            driver = fit(moments, order, digits, screen);
        }
        return *driver;
    }
};

OrderMoments::OrderMoments(const Network& network, int order, int digits, bool screen)
    : values_(std::make_unique<Values>()) {
    Precision precision(digits);
    values_->network = &network;
    values_->order = order;
    values_->digits = digits;
    values_->screen = screen;
    values_->branch = moments_of_branches(network, 2 * order);
}

OrderMoments::~OrderMoments() = default;

Model OrderMoments::driver() const {
    Precision precision(values_->digits);
    return values_->driver_fit().model;
}

// Each branch current is N_k(σ) / D(σ) on the driver's denominator, N_k being the first q terms
// of D(σ) times the branch's scaled moments m, which matches its first q moments. N_k is linear in
// m, so ∫ j_k² dt is the quadratic form m' Q m, where Q(l, n) is the cross integral of the
// numerators of the unit moment vectors e_l and e_n. Q is formed once an order, and each branch
// then costs q² products.
std::vector<double> OrderMoments::energies() const {
    Precision precision(values_->digits);
    const Fit& driver = values_->driver_fit();
    if (!driver.model.solved || driver.poles.empty())
        return {};
    const Network& network = *values_->network;
    int order = values_->order;

    // numerators of the unit moment vectors
    std::vector<std::vector<Real>> unit(order, std::vector<Real>(order, Real(0)));
    for (int l = 0; l < order; ++l)
        for (int j = l; j < order; ++j)
            unit[l][j] = driver.denominator[j - l];
    Matrix form = cross_integrals(unit, driver.denominator, driver.poles);

    // moments scaled by m0 and τ of the driver
    std::vector<Real> factor(order);
    Real power(1);
    for (int i = 0; i < order; ++i) {
        factor[i] = 1 / (driver.scale * power);
        power *= driver.tau;
    }
    Real outside = driver.scale * driver.scale / driver.tau;
    std::vector<Real> moments(order);
    Real sum, term;
    std::vector<double> energies;
    for (std::size_t k = 0; k < network.branches.size(); ++k) {
        for (int i = 0; i < order; ++i) {
            moments[i] = values_->branch[i][k];
            moments[i] *= factor[i];
        }
        sum = 0;
        for (int l = 0; l < order; ++l) {
            term = 0;
            for (int n = 0; n < order; ++n)
                term += form(l, n) * moments[n];
            sum += term * moments[l];
        }
        sum *= outside;
        energies.push_back(static_cast<double>(sum) * network.branches[k].resistance);
    }
    return energies;
}

Model OrderMoments::voltage(int node) const {
    Precision precision(values_->digits);
    int count = 2 * values_->order;
    return fit(moments_of_node(*values_->network, values_->branch, node, count), values_->order, values_->digits,
               values_->screen)
        .model;
}

Models fit_models(const Network& network, const std::vector<int>& nodes, int order, int digits) {
    OrderMoments moments(network, order, digits);
    Models models;
    models.driver = moments.driver();
    for (int node : nodes)
        models.voltages.push_back(moments.voltage(node));
    return models;
}

double square_integral(const std::vector<double>& numerator, const std::vector<double>& denominator, int digits) {
    Precision precision(digits);
    if (denominator.size() < 2 || numerator.size() >= denominator.size() || denominator.back() != 1)
        throw std::runtime_error("the square integral takes a strictly proper N/D with D monic");
    std::vector<Real> above(numerator.begin(), numerator.end());
    std::vector<Real> below(denominator.begin(), denominator.end());
    std::vector<Complex> poles;
    if (!roots(below, poles))
        throw std::runtime_error("the roots of the denominator did not converge");
    return static_cast<double>(cross_integrals({above}, below, poles)(0, 0));
}

Model driver_model(const Network& network, int order, int digits) {
    return OrderMoments(network, order, digits).driver();
}

Model voltage_model(const Network& network, int node, int order, int digits) {
    return OrderMoments(network, order, digits).voltage(node);
}

}
