#include "meltcore.h"

#include <algorithm>
#include <cmath>
#include <limits>

namespace meltcore {

namespace {

// converged when no pole moves by more than this share of its magnitude
const double pole_tolerance = 1e-6;

// poles beyond this many times the top of the band are left out of the
// change between relocations; the best fit so far is kept
const double pole_reach = 10.0;
const double start_damping = 0.01;

// a constant of sigma outside these is fixed at the nearer one and the
// relocation solved again without relaxation, because the zeros of sigma
// divide by it
const double sigma_low = 1e-18;
const double sigma_high = 1e18;

// a pole set holds each real pole once and each complex pair once, by its
// member of positive imaginary part; a pair takes two real unknowns
int unknowns(const std::vector<Complex> &poles)
{
    int count = 0;
    for (Complex pole : poles) {
        count += pole.imag() > 0 ? 2 : 1;
    }
    return count;
}

// partial fractions at s, with a pair as 1/(s-a) + 1/(s-a*) and j/(s-a) - j/(s-a*)
Eigen::RowVectorXcd fractions(Complex s, const std::vector<Complex> &poles)
{
    Eigen::RowVectorXcd row(unknowns(poles));
    int column = 0;
    for (Complex pole : poles) {
        if (pole.imag() > 0) {
            Complex first = 1.0 / (s - pole), second = 1.0 / (s - std::conj(pole));
            row(column++) = first + second;
            row(column++) = Complex(0.0, 1.0) * (first - second);
        } else {
            row(column++) = 1.0 / (s - pole);
        }
    }
    return row;
}

// real rows of a complex system: real parts, then imaginary parts
Real stacked(const Matrix &rows)
{
    Real result(2 * rows.rows(), rows.cols());
    result.topRows(rows.rows()) = rows.real();
    result.bottomRows(rows.rows()) = rows.imag();
    return result;
}

// least squares with columns scaled to unit length
Real solved(Real system, const Real &right)
{
    RealVector scale(system.cols());
    for (Eigen::Index column = 0; column < system.cols(); column++) {
        double length = system.col(column).norm();
        scale(column) = length > 0 ? 1.0 / length : 1.0;
        system.col(column) *= scale(column);
    }
    Real result = system.colPivHouseholderQr().solve(right);
    return scale.asDiagonal() * result;
}

// complex pairs with damping 1 % spread log over the band, and one real pole
// at the geometric middle of the band for an odd count
std::vector<Complex> starting_poles(int order, double low, double high)
{
    std::vector<Complex> poles;
    int pairs = order / 2;
    if (order % 2 == 1) {
        poles.push_back(Complex(-std::sqrt(low * high), 0.0));
    }
    for (int k = 0; k < pairs; k++) {
        double share = pairs > 1 ? double(k) / (pairs - 1) : 0.5;
        double beta = low * std::pow(high / low, share);
        poles.push_back(Complex(-start_damping * beta, beta));
    }
    return poles;
}

// every pole, pairs expanded
std::vector<Complex> expanded(const std::vector<Complex> &poles)
{
    std::vector<Complex> result;
    for (Complex pole : poles) {
        result.push_back(pole);
        if (pole.imag() > 0) {
            result.push_back(std::conj(pole));
        }
    }
    return result;
}

// largest distance from a pole of one set to the nearest of the other, over its magnitude
// only poles within reach of the band count: one far outside it acts as a
// constant or a slope there and may wander with no effect on the fit
double pole_change(const std::vector<Complex> &before, const std::vector<Complex> &after, double reach)
{
    std::vector<Complex> first = expanded(before), second = expanded(after);
    double worst = 0.0;
    for (int pass = 0; pass < 2; pass++) {
        for (Complex pole : first) {
            if (std::abs(pole) > reach) {
                continue;
            }
            double nearest = std::numeric_limits<double>::infinity();
            for (Complex other : second) {
                nearest = std::min(nearest, std::abs(pole - other));
            }
            worst = std::max(worst, nearest / std::abs(pole));
        }
        std::swap(first, second);
    }
    return worst;
}

struct Samples {
    std::vector<Complex> s;
    std::vector<Matrix> values;
    std::vector<double> weights;
};

// one relocation of relaxed vector fitting: sigma(s) = sum c_n phi_n + d is
// fitted with every entry (sigma F = sum r_n phi_n + d_f + s e_f), the entries'
// own unknowns are eliminated by QR, and the new poles are the zeros of sigma
std::vector<Complex> relocated(const Samples &samples, const std::vector<Complex> &poles)
{
    int count = samples.s.size();
    int order = unknowns(poles);
    int own = order + 2;
    Eigen::Index rows = samples.values[0].rows(), columns = samples.values[0].cols();
    int entries = rows * columns;

    Matrix basis(count, order);
    for (int k = 0; k < count; k++) {
        basis.row(k) = fractions(samples.s[k], poles);
    }

    double scale = 0.0;
    for (int k = 0; k < count; k++) {
        scale += std::pow(samples.weights[k] * samples.values[k].norm(), 2);
    }
    scale = std::sqrt(scale) / count;

    auto reduced = [&](bool relaxed, double fixed) {
        int shared = relaxed ? order + 1 : order;
        Real system = Real::Zero(entries * shared + (relaxed ? 1 : 0), shared);
        Real right = Real::Zero(system.rows(), 1);
        int entry = 0;
        for (Eigen::Index row = 0; row < rows; row++) {
            for (Eigen::Index column = 0; column < columns; column++) {
                Matrix equations(count, own + shared + 1);
                for (int k = 0; k < count; k++) {
                    double weight = samples.weights[k];
                    Complex value = samples.values[k](row, column);
                    equations.block(k, 0, 1, order) = weight * basis.row(k);
                    equations(k, order) = weight;
                    equations(k, order + 1) = weight * samples.s[k];
                    equations.block(k, own, 1, order) = -weight * value * basis.row(k);
                    if (relaxed) {
                        equations(k, own + order) = -weight * value;
                        equations(k, own + shared) = 0.0;
                    } else {
                        equations(k, own + shared) = weight * value * fixed;
                    }
                }
                Real triangle = Eigen::HouseholderQR<Real>(stacked(equations)).matrixQR()
                                    .triangularView<Eigen::Upper>();
                system.block(entry * shared, 0, shared, shared) = triangle.block(own, own, shared, shared);
                right.block(entry * shared, 0, shared, 1) = triangle.block(own, own + shared, shared, 1);
                entry++;
            }
        }
        if (relaxed) {
            Eigen::Index last = system.rows() - 1;
            for (int k = 0; k < count; k++) {
                system.block(last, 0, 1, order) += scale * basis.row(k).real();
            }
            system(last, order) = scale * count;
            right(last, 0) = scale * count;
        }
        return RealVector(solved(system, right).col(0));
    };

    RealVector solution = reduced(true, 0.0);
    RealVector weights = solution.head(order);
    double constant = solution(order);
    if (!(std::abs(constant) >= sigma_low && std::abs(constant) <= sigma_high)) {
        constant = std::abs(constant) > sigma_high ? std::copysign(sigma_high, constant)
                 : constant == 0.0 ? sigma_low : std::copysign(sigma_low, constant);
        weights = reduced(false, constant);
    }

    // zeros of sigma from its real state-space form
    Real state = Real::Zero(order, order);
    RealVector input = RealVector::Zero(order);
    int index = 0;
    for (Complex pole : poles) {
        if (pole.imag() > 0) {
            state(index, index) = pole.real();
            state(index, index + 1) = pole.imag();
            state(index + 1, index) = -pole.imag();
            state(index + 1, index + 1) = pole.real();
            input(index) = 2.0;
            index += 2;
        } else {
            state(index, index) = pole.real();
            input(index) = 1.0;
            index += 1;
        }
    }
    Real zeros = state - input * weights.transpose() / constant;
    if (!zeros.allFinite()) {
        fail("the relocation gave poles that are not finite");
    }
    Eigen::EigenSolver<Real> solver(zeros, false);
    if (solver.info() != Eigen::Success) {
        fail("the eigenvalues of the relocation did not converge");
    }

    // unstable poles are flipped into the left half plane
    std::vector<Complex> result;
    for (Eigen::Index k = 0; k < solver.eigenvalues().size(); k++) {
        Complex pole = solver.eigenvalues()(k);
        if (pole.imag() < 0) {
            continue;
        }
        result.push_back(Complex(-std::abs(pole.real()), pole.imag()));
    }
    std::sort(result.begin(), result.end(), [](Complex a, Complex b) {
        return a.imag() != b.imag() ? a.imag() < b.imag() : a.real() > b.real();
    });
    return result;
}

// residues, constant and proportional term of every entry for fixed poles
void identify(const Samples &samples, const std::vector<Complex> &poles, Fit &fit)
{
    int count = samples.s.size();
    int order = unknowns(poles);
    Eigen::Index rows = samples.values[0].rows(), columns = samples.values[0].cols();
    Matrix equations(count, order + 2);
    Matrix right(count, rows * columns);
    for (int k = 0; k < count; k++) {
        double weight = samples.weights[k];
        equations.block(k, 0, 1, order) = weight * fractions(samples.s[k], poles);
        equations(k, order) = weight;
        equations(k, order + 1) = weight * samples.s[k];
        for (Eigen::Index row = 0; row < rows; row++) {
            for (Eigen::Index column = 0; column < columns; column++) {
                right(k, row * columns + column) = weight * samples.values[k](row, column);
            }
        }
    }
    Real solution = solved(stacked(equations), stacked(right));

    auto entries = [&](int unknown) {
        Real result(rows, columns);
        for (Eigen::Index row = 0; row < rows; row++) {
            for (Eigen::Index column = 0; column < columns; column++) {
                result(row, column) = solution(unknown, row * columns + column);
            }
        }
        return result;
    };
    fit.poles.clear();
    fit.residues.clear();
    int unknown = 0;
    for (Complex pole : poles) {
        if (pole.imag() > 0) {
            Matrix residue = entries(unknown).cast<Complex>() + Complex(0.0, 1.0) * entries(unknown + 1).cast<Complex>();
            fit.poles.push_back(pole);
            fit.residues.push_back(residue);
            fit.poles.push_back(std::conj(pole));
            fit.residues.push_back(residue.conjugate());
            unknown += 2;
        } else {
            fit.poles.push_back(pole);
            fit.residues.push_back(entries(unknown).cast<Complex>());
            unknown += 1;
        }
    }
    fit.constant = entries(order);
    fit.proportional = entries(order + 1);
}

}

Matrix rational(const std::vector<Complex> &poles, const std::vector<Matrix> &residues,
                const Matrix &constant, const Matrix &proportional, Complex s)
{
    Matrix result = constant + s * proportional;
    for (std::size_t k = 0; k < poles.size(); k++) {
        result += residues[k] / (s - poles[k]);
    }
    return result;
}

// s is taken over the top angular frequency inside the fit, to keep the
// columns of s and 1/(s-a) within a few decades of each other
Fit vector_fit(const std::vector<double> &frequencies, const std::vector<Matrix> &values,
               const std::vector<double> &references, int order, int relocations)
{
    double top = 2 * pi * frequencies.back();
    Samples samples;
    samples.values = values;
    for (std::size_t k = 0; k < frequencies.size(); k++) {
        samples.s.push_back(Complex(0.0, 2 * pi * frequencies[k] / top));
        samples.weights.push_back(1.0 / references[k]);
    }

    auto identified = [&](const std::vector<Complex> &poles) {
        Fit result;
        identify(samples, poles, result);
        for (std::size_t k = 0; k < frequencies.size(); k++) {
            Matrix model = rational(result.poles, result.residues, result.constant.cast<Complex>(),
                                    result.proportional.cast<Complex>(), samples.s[k]);
            result.errors.push_back((model - values[k]).cwiseAbs().maxCoeff() / references[k]);
        }
        return result;
    };
    auto worst = [](const Fit &result) { return *std::max_element(result.errors.begin(), result.errors.end()); };

    std::vector<Complex> poles = starting_poles(order, frequencies.front() / frequencies.back(), 1.0);
    Fit fit = identified(poles);
    if (order > 0) {
        bool settled = false;
        int iteration = 0;
        while (!settled && iteration < relocations) {
            iteration++;
            std::vector<Complex> next = relocated(samples, poles);
            double change = pole_change(poles, next, pole_reach);
            poles = next;
            Fit candidate = identified(poles);
            if (worst(candidate) < worst(fit)) {
                fit = candidate;
            }
            settled = change < pole_tolerance;
        }
        fit.iterations = iteration;
        fit.converged = settled;
    }
    for (std::size_t k = 0; k < fit.poles.size(); k++) {
        fit.poles[k] *= top;
        fit.residues[k] *= top;
    }
    fit.proportional /= top;
    return fit;
}

Exponential::Exponential(const Matrix &u) : size(u.rows()), zero(u.isZero(0.0))
{
    if (zero) {
        return;
    }
    Eigen::Index n = size / 2;
    double upper = u.topRightCorner(n, n).norm();
    double lower = u.bottomLeftCorner(n, n).norm();
    double scale = upper > 0 && lower > 0 ? std::sqrt(upper / lower) : 1.0;
    Matrix balanced = u;
    balanced.topRightCorner(n, n) /= scale;
    balanced.bottomLeftCorner(n, n) *= scale;
    Eigen::ComplexEigenSolver<Matrix> solver(balanced, true);
    if (solver.info() != Eigen::Success) {
        fail("the eigen decomposition of U_D did not converge");
    }
    values = solver.eigenvalues();
    vectors = solver.eigenvectors();
    inverse = factor(vectors, "the eigenvector matrix of U_D").inverse();
    vectors.bottomRows(n) /= scale;
    inverse.rightCols(n) *= scale;
}

Matrix Exponential::at(Complex x) const
{
    if (zero) {
        return Matrix::Identity(size, size);
    }
    return vectors * (values * x).array().exp().matrix().asDiagonal() * inverse;
}

// m sections of e^(s U_D / 2m) (I - U_F / 2m)^-1 (I + U_F / 2m) e^(s U_D / 2m),
// the modified Lie product of equation 21 in "Delay extraction-based passive
// macromodeling techniques for transmission line type interconnects
// characterized by tabulated multiport data" (section 3.2) with [1/1] Pade
// sections, as the Y of the whole cascade
Matrix cascade_y(const Model &model, const Exponential &delay, int sections, double frequency)
{
    Eigen::Index size = model.constant.rows();
    Complex s(0.0, 2 * pi * frequency);
    Matrix identity = Matrix::Identity(size, size);
    Matrix w = rational(model.poles, model.residues, model.constant, model.proportional, s) / double(sections);
    Matrix pade = factor(identity - w / 2.0, "I - U_F / 2m at " + number(frequency) + " Hz").solve(identity + w / 2.0);
    Matrix half = delay.at(s / (2.0 * sections));
    Matrix section = half * pade * half;
    Matrix h = section;
    for (int k = 1; k < sections; k++) {
        h = h * section;
    }
    Matrix y;
    try {
        y = admittance(h);
    } catch (const Failure &failure) {
        fail("at " + number(frequency) + " Hz: " + failure.message);
    }
    if (!y.allFinite()) {
        fail("the model's Y at " + number(frequency) + " Hz is not finite");
    }
    return y;
}

// the least eigenvalue of the Hermitian part of Y over the largest singular value of Y
double margin_at(const Model &model, const Exponential &delay, int sections, double frequency)
{
    Matrix y = cascade_y(model, delay, sections, frequency);
    Matrix hermitian = (y + y.adjoint()) / 2.0;
    Eigen::SelfAdjointEigenSolver<Matrix> solver(hermitian, Eigen::EigenvaluesOnly);
    if (solver.info() != Eigen::Success) {
        fail("the eigenvalues of the Hermitian part of Y at " + number(frequency) + " Hz did not converge");
    }
    double largest = Eigen::JacobiSVD<Matrix>(y).singularValues()(0);
    if (!(largest > 0)) {
        fail("the model's Y at " + number(frequency) + " Hz is zero");
    }
    return solver.eigenvalues()(0) / largest;
}

// modes of a lossless section with total inductance L and capacitance C, both
// symmetric positive definite: V = T_V V_m and I = T_I I_m with T_I = T_V^-T,
// from the symmetric problem C^1/2 L C^1/2 = S diag(tau^2) S^T, so that
// repeated delays (a homogeneous dielectric) still give modes that decouple;
// each column of T_V is scaled to unit length
Modes modes(const Real &inductance, const Real &capacitance)
{
    Eigen::Index n = inductance.rows();
    for (const auto &[matrix, what] : {std::pair<const Real &, std::string>(inductance, "L"),
                                       std::pair<const Real &, std::string>(capacitance, "C")}) {
        if (!(matrix - matrix.transpose()).isZero(1e-9 * matrix.norm())) {
            fail(what + " is not symmetric");
        }
        Eigen::SelfAdjointEigenSolver<Real> check(matrix, Eigen::EigenvaluesOnly);
        if (!(check.eigenvalues()(0) > 0)) {
            fail(what + " is not positive definite (least eigenvalue " + number(check.eigenvalues()(0)) + ")");
        }
    }
    Eigen::SelfAdjointEigenSolver<Real> root((capacitance + capacitance.transpose()) / 2.0);
    Real half = root.operatorSqrt();
    Real halfInverse = root.operatorInverseSqrt();
    Real symmetric = half * (inductance + inductance.transpose()) / 2.0 * half;
    Eigen::SelfAdjointEigenSolver<Real> solver((symmetric + symmetric.transpose()) / 2.0);
    if (solver.info() != Eigen::Success) {
        fail("the modal eigenvalues did not converge");
    }
    Modes result;
    result.voltage = halfInverse * solver.eigenvectors();
    result.delays = solver.eigenvalues().cwiseSqrt();
    RealVector lengths = result.voltage.colwise().norm();
    result.voltage = result.voltage * lengths.cwiseInverse().asDiagonal();
    result.current = result.voltage.transpose().inverse();
    Real modal = result.voltage.inverse() * inductance * result.current;
    result.impedances.resize(n);
    for (Eigen::Index k = 0; k < n; k++) {
        result.impedances(k) = modal(k, k) / result.delays(k);
    }
    return result;
}

// the nearest positive semidefinite matrix to a real symmetric one: its
// negative eigenvalues set to zero
Clipped semidefinite(const Real &matrix)
{
    if (!(matrix - matrix.transpose()).isZero(0.0)) {
        fail("the matrix is not symmetric");
    }
    Eigen::SelfAdjointEigenSolver<Real> solver(matrix);
    if (solver.info() != Eigen::Success) {
        fail("the eigenvalues did not converge");
    }
    RealVector values = solver.eigenvalues();
    Clipped found;
    found.least = values(0);
    found.largest = values.cwiseAbs().maxCoeff();
    found.matrix = matrix;
    if (found.least < 0) {
        Real clipped = solver.eigenvectors() * values.cwiseMax(0.0).asDiagonal() * solver.eigenvectors().transpose();

        // a sum with its own transpose written in place reads entries already overwritten
        found.matrix = (clipped + clipped.transpose()) / 2.0;
    }
    return found;
}

}
