#include "meltcore.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <numeric>

namespace meltcore {

namespace {

const double cluster_tolerance = 1e-6;
const double step_limit = pi / 2;
const int most_clusters = 8;

}

// refuses a block that is singular to working precision, and nothing else
Eigen::PartialPivLU<Matrix> factor(const Matrix &block, const std::string &what)
{
    Eigen::PartialPivLU<Matrix> lu(block);
    double rcond = lu.rcond();
    if (!(rcond >= std::numeric_limits<double>::epsilon())) {
        fail(what + " is singular (reciprocal condition " + number(rcond) + ")");
    }
    return lu;
}

Matrix chain(const Matrix &y)
{
    Eigen::Index n = y.rows() / 2;
    Matrix y11 = y.topLeftCorner(n, n), y12 = y.topRightCorner(n, n);
    Matrix y21 = y.bottomLeftCorner(n, n), y22 = y.bottomRightCorner(n, n);
    Eigen::PartialPivLU<Matrix> lu = factor(y12, "Y12, the transfer block from far to near end,");
    Matrix a = lu.solve(y11);
    Matrix b = lu.solve(Matrix::Identity(n, n));
    Matrix h(2 * n, 2 * n);
    h.topLeftCorner(n, n) = -a;
    h.topRightCorner(n, n) = b;
    h.bottomLeftCorner(n, n) = -y21 + y22 * a;
    h.bottomRightCorner(n, n) = -y22 * b;
    return h;
}

Matrix admittance(const Matrix &h)
{
    Eigen::Index n = h.rows() / 2;
    Matrix h11 = h.topLeftCorner(n, n), h12 = h.topRightCorner(n, n);
    Matrix h21 = h.bottomLeftCorner(n, n), h22 = h.bottomRightCorner(n, n);
    Eigen::PartialPivLU<Matrix> lu = factor(h12, "H12, the block from near-end current to far-end voltage,");
    Matrix a = lu.solve(h11);
    Matrix b = lu.solve(Matrix::Identity(n, n));
    Matrix y(2 * n, 2 * n);
    y.topLeftCorner(n, n) = -a;
    y.topRightCorner(n, n) = b;
    y.bottomLeftCorner(n, n) = -h21 + h22 * a;
    y.bottomRightCorner(n, n) = -h22 * b;
    return y;
}

namespace {

// eigen decomposition

struct Decomposition {
    Vector values;
    Matrix vectors;
    Matrix inverse;
};

// current rows and columns are scaled by sqrt(|H12| / |H21|) before the solve,
// because volts and amperes differ by the line impedance and the unscaled
// matrix loses two to three digits of U to that ratio
Decomposition decompose(const Matrix &h, double frequency)
{
    Eigen::Index n = h.rows() / 2;
    double upper = h.topRightCorner(n, n).norm();
    double lower = h.bottomLeftCorner(n, n).norm();
    double scale = upper > 0 && lower > 0 ? std::sqrt(upper / lower) : 1.0;
    Matrix balanced = h;
    balanced.topRightCorner(n, n) /= scale;
    balanced.bottomLeftCorner(n, n) *= scale;

    Eigen::ComplexEigenSolver<Matrix> solver(balanced, true);
    if (solver.info() != Eigen::Success) {
        fail("the eigen decomposition of H at " + number(frequency) + " Hz did not converge");
    }
    Decomposition result;
    result.values = solver.eigenvalues();
    result.vectors = solver.eigenvectors();
    for (Eigen::Index k = 0; k < result.values.size(); k++) {
        if (result.values(k) == Complex(0.0)) {
            fail("H at " + number(frequency) + " Hz has a zero eigenvalue, which has no logarithm");
        }
    }
    Eigen::PartialPivLU<Matrix> lu = factor(result.vectors, "the eigenvector matrix of H at "
                                            + number(frequency) + " Hz");
    result.inverse = lu.inverse();
    result.vectors.bottomRows(n) /= scale;
    result.inverse.rightCols(n) *= scale;
    return result;
}

// groups of eigenvalues equal within the cluster tolerance, closed over chains
std::vector<int> groups(const Vector &values)
{
    int size = values.size();
    std::vector<int> parent(size);
    std::iota(parent.begin(), parent.end(), 0);
    auto root = [&](int k) {
        while (parent[k] != k) {
            k = parent[k];
        }
        return k;
    };
    for (int a = 0; a < size; a++) {
        for (int b = a + 1; b < size; b++) {
            double reference = std::max(std::abs(values(a)), std::abs(values(b)));
            if (std::abs(values(a) - values(b)) <= cluster_tolerance * reference) {
                parent[root(b)] = root(a);
            }
        }
    }
    std::vector<int> label(size);
    for (int k = 0; k < size; k++) {
        label[k] = root(k);
    }
    return label;
}

// least-cost assignment of rows to columns (Hungarian method)
std::vector<int> assignment(const std::vector<std::vector<double>> &cost)
{
    int size = cost.size();
    const double infinity = std::numeric_limits<double>::infinity();
    std::vector<double> u(size + 1, 0.0), v(size + 1, 0.0);
    std::vector<int> owner(size + 1, 0), way(size + 1, 0);
    for (int row = 1; row <= size; row++) {
        owner[0] = row;
        int column = 0;
        std::vector<double> least(size + 1, infinity);
        std::vector<bool> used(size + 1, false);
        do {
            used[column] = true;
            int current = owner[column], next = 0;
            double delta = infinity;
            for (int j = 1; j <= size; j++) {
                if (used[j]) {
                    continue;
                }
                double reduced = cost[current - 1][j - 1] - u[current] - v[j];
                if (reduced < least[j]) {
                    least[j] = reduced;
                    way[j] = column;
                }
                if (least[j] < delta) {
                    delta = least[j];
                    next = j;
                }
            }
            for (int j = 0; j <= size; j++) {
                if (used[j]) {
                    u[owner[j]] += delta;
                    v[j] -= delta;
                } else {
                    least[j] -= delta;
                }
            }
            column = next;
        } while (owner[column] != 0);
        do {
            int previous = way[column];
            owner[column] = owner[previous];
            column = previous;
        } while (column != 0);
    }
    std::vector<int> result(size);
    for (int j = 1; j <= size; j++) {
        result[owner[j] - 1] = j - 1;
    }
    return result;
}

Complex mean(const Vector &values, const std::vector<int> &members)
{
    Complex sum = 0.0;
    for (int k : members) {
        sum += values(k);
    }
    return sum / double(members.size());
}

std::vector<std::vector<int>> members(const std::vector<int> &label)
{
    std::map<int, std::vector<int>> grouped;
    for (std::size_t k = 0; k < label.size(); k++) {
        grouped[label[k]].push_back(k);
    }
    std::vector<std::vector<int>> result;
    for (auto &entry : grouped) {
        result.push_back(entry.second);
    }
    return result;
}

}

// branch-tracked logarithm

double wrapped(double phase)
{
    return std::remainder(phase, 2 * pi);
}

void first_point(Sweep &sweep, const Matrix &h)
{
    Decomposition parts = decompose(h, sweep.frequencies[0]);
    int size = parts.values.size();

    // tracks in order of phase, then of magnitude
    std::vector<int> order(size);
    std::iota(order.begin(), order.end(), 0);
    std::stable_sort(order.begin(), order.end(), [&](int a, int b) {
        Complex la = std::log(parts.values(a)), lb = std::log(parts.values(b));
        return la.imag() != lb.imag() ? la.imag() < lb.imag() : la.real() < lb.real();
    });
    Vector values(size);
    Matrix vectors(size, size), inverse(size, size);
    for (int k = 0; k < size; k++) {
        values(k) = parts.values(order[k]);
        vectors.col(k) = parts.vectors.col(order[k]);
        inverse.row(k) = parts.inverse.row(order[k]);
    }

    Point point;
    point.logs.resize(size);
    point.cluster.assign(size, 0);
    std::vector<std::vector<int>> clusters = members(groups(values));
    for (std::size_t c = 0; c < clusters.size(); c++) {
        Complex centre = mean(values, clusters[c]);
        for (int k : clusters[c]) {
            point.logs(k) = std::log(centre) + std::log(values(k) / centre);
            point.cluster[k] = c;
        }
    }
    point.basis = vectors;
    point.u = vectors * point.logs.asDiagonal() * inverse;
    sweep.points.push_back(point);
    sweep.clusters.push_back(clusters);
}

// eigenvalues are matched to the tracks of the previous point by predicted
// logarithm, then grouped by equality, and a group whose tracks predict one
// integer is one cluster, with its eigenvectors taken as they come
// a group whose tracks predict different integers (the lossless line at
// H = +-I) becomes one cluster for each integer, each spanned by the previous
// basis of its tracks projected onto the group's invariant subspace, because
// H alone cannot split that subspace; exp(U) still equals H there
void next_point(Sweep &sweep, std::size_t index, const Matrix &h)
{
    const std::vector<double> &frequencies = sweep.frequencies;
    const Point &previous = sweep.points[index - 1];
    int size = previous.logs.size();
    double frequency = frequencies[index];

    // predicted continued logarithm of each track
    Vector predicted = previous.logs;
    if (index >= 2) {
        const Vector &before = sweep.points[index - 2].logs;
        double ratio = (frequency - frequencies[index - 1]) / (frequencies[index - 1] - frequencies[index - 2]);
        predicted = previous.logs + (previous.logs - before) * ratio;
    }

    // match eigenvalues to tracks
    Decomposition parts = decompose(h, frequency);
    std::vector<std::vector<double>> cost(size, std::vector<double>(size));
    for (int k = 0; k < size; k++) {
        for (int j = 0; j < size; j++) {
            Complex difference = std::log(parts.values(j)) - predicted(k);
            cost[k][j] = std::abs(Complex(difference.real(), wrapped(difference.imag())));
        }
    }
    std::vector<int> match = assignment(cost);
    Vector values(size);
    Matrix vectors(size, size), inverse(size, size);
    for (int k = 0; k < size; k++) {
        values(k) = parts.values(match[k]);
        vectors.col(k) = parts.vectors.col(match[k]);
        inverse.row(k) = parts.inverse.row(match[k]);
    }

    // clusters within each group of equal eigenvalues
    Point point;
    point.logs.resize(size);
    point.cluster.assign(size, 0);
    point.basis = vectors;
    std::vector<std::vector<int>> clusters;
    for (const std::vector<int> &group : members(groups(values))) {
        Complex centre = mean(values, group);
        Complex base = std::log(centre);

        std::map<int, std::vector<int>> pieces;
        for (int k : group) {
            pieces[previous.cluster[k]].push_back(k);
        }
        std::map<int, std::vector<int>> by_integer;
        for (auto &piece : pieces) {
            Complex guess = mean(predicted, piece.second);
            int integer = std::lround((guess.imag() - base.imag()) / (2 * pi));
            std::vector<int> &cluster = by_integer[integer];
            cluster.insert(cluster.end(), piece.second.begin(), piece.second.end());
        }

        bool split = by_integer.size() > 1;
        if (split) {
            Matrix projector = Matrix::Zero(size, size);
            for (int k : group) {
                projector += vectors.col(k) * inverse.row(k);
            }
            for (int k : group) {
                point.basis.col(k) = projector * previous.basis.col(k);
            }
        }
        for (auto &entry : by_integer) {
            std::vector<int> cluster = entry.second;
            std::sort(cluster.begin(), cluster.end());
            for (int k : cluster) {
                point.logs(k) = base + Complex(0.0, 2 * pi * entry.first);
                if (!split) {
                    point.logs(k) += std::log(values(k) / centre);
                }
                point.cluster[k] = clusters.size();
            }
            clusters.push_back(cluster);
        }
    }
    int count = clusters.size();
    if (count > most_clusters) {
        fail("H at " + number(frequency) + " Hz has " + std::to_string(count) + " clusters, more than the "
             + std::to_string(most_clusters) + " that the search over 3^clusters integers allows");
    }

    Eigen::PartialPivLU<Matrix> lu = factor(point.basis, "the split eigenvector basis of H at "
                                            + number(frequency) + " Hz");
    Matrix basis_inverse = lu.inverse();
    Matrix u = point.basis * point.logs.asDiagonal() * basis_inverse;

    // equation 18 over shifts -1, 0, +1 of every cluster together
    std::vector<Matrix> shift(count);
    for (int c = 0; c < count; c++) {
        shift[c] = Matrix::Zero(size, size);
        for (int k : clusters[c]) {
            shift[c] += point.basis.col(k) * basis_inverse.row(k);
        }
        shift[c] *= Complex(0.0, 2 * pi);
    }
    Matrix change = u - previous.u;
    std::vector<double> linear(count);
    std::vector<std::vector<double>> quadratic(count, std::vector<double>(count));
    for (int c = 0; c < count; c++) {
        linear[c] = 2 * (change.conjugate().cwiseProduct(shift[c])).sum().real();
        for (int d = 0; d < count; d++) {
            quadratic[c][d] = (shift[c].conjugate().cwiseProduct(shift[d])).sum().real();
        }
    }
    const int offsets[3] = {0, -1, 1};
    int combinations = 1;
    for (int c = 0; c < count; c++) {
        combinations *= 3;
    }
    std::vector<int> best(count, 0), trial(count);
    double least = std::numeric_limits<double>::infinity();
    for (int combination = 0; combination < combinations; combination++) {
        int code = combination;
        for (int c = 0; c < count; c++) {
            trial[c] = offsets[code % 3];
            code /= 3;
        }
        double value = 0.0;
        for (int c = 0; c < count; c++) {
            value += trial[c] * linear[c];
            for (int d = 0; d < count; d++) {
                value += trial[c] * trial[d] * quadratic[c][d];
            }
        }
        if (value < least) {
            least = value;
            best = trial;
        }
    }
    for (int c = 0; c < count; c++) {
        if (best[c] != 0) {
            u += double(best[c]) * shift[c];
            for (int k : clusters[c]) {
                point.logs(k) += Complex(0.0, 2 * pi * best[c]);
            }
        }
    }
    point.u = u;

    // the magnitude is named because an eigenvalue below eps times the
    // largest is rounding noise, and no refinement brings its phase back
    double largest = values.cwiseAbs().maxCoeff();
    for (int k = 0; k < size; k++) {
        double step = point.logs(k).imag() - previous.logs(k).imag();
        if (std::abs(step) > step_limit) {
            fail("the phase of eigenvalue " + std::to_string(k + 1) + " (magnitude " + number(std::abs(values(k)) / largest)
                 + " of the largest) moves by " + number(step) + " rad from " + number(frequencies[index - 1]) + " to "
                 + number(frequency) + " Hz, more than pi/2; refine the sweep below " + number(frequency) + " Hz");
        }
    }
    sweep.points.push_back(point);
    sweep.clusters.push_back(clusters);
}

}
