#include <tcl.h>

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <limits>
#include <map>
#include <numeric>
#include <string>
#include <vector>

namespace {

using Complex = std::complex<double>;
using Matrix = Eigen::MatrixXcd;
using Vector = Eigen::VectorXcd;

const double pi = 3.14159265358979323846;
const double cluster_tolerance = 1e-6;
const double step_limit = pi / 2;
const int most_clusters = 8;

struct Failure {
    std::string message;
};

[[noreturn]] void fail(const std::string &message)
{
    throw Failure{message};
}

std::string number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string shown(Tcl_Obj *object)
{
    std::string text = Tcl_GetString(object);
    if (text.size() > 40) {
        text = text.substr(0, 40) + "...";
    }
    return "'" + text + "'";
}

// conversion between Tcl lists and Eigen

std::vector<Tcl_Obj *> elements(Tcl_Obj *list, const std::string &what)
{
    int count;
    Tcl_Obj **items;
    if (Tcl_ListObjGetElements(nullptr, list, &count, &items) != TCL_OK) {
        fail(what + " is not a list: " + shown(list));
    }
    return std::vector<Tcl_Obj *>(items, items + count);
}

double real_number(Tcl_Obj *object, const std::string &what)
{
    double value;
    if (Tcl_GetDoubleFromObj(nullptr, object, &value) != TCL_OK) {
        fail(what + " is not a number: " + shown(object));
    }
    if (!std::isfinite(value)) {
        fail(what + " is not finite: " + shown(object));
    }
    return value;
}

Complex complex_number(Tcl_Obj *object, const std::string &what)
{
    std::vector<Tcl_Obj *> parts = elements(object, what);
    if (parts.size() != 2) {
        fail(what + " is not a complex number {re im}: " + shown(object));
    }
    return Complex(real_number(parts[0], what + " (real part)"),
                   real_number(parts[1], what + " (imaginary part)"));
}

Matrix square_matrix(Tcl_Obj *object, const std::string &what)
{
    std::vector<Tcl_Obj *> rows = elements(object, what);
    std::size_t size = rows.size();
    if (size == 0) {
        fail(what + " is empty");
    }
    Matrix result(size, size);
    for (std::size_t row = 0; row < size; row++) {
        std::vector<Tcl_Obj *> entries = elements(rows[row], what + " row " + std::to_string(row + 1));
        if (entries.size() != size) {
            fail(what + " is not square: row " + std::to_string(row + 1) + " has "
                 + std::to_string(entries.size()) + " entries for " + std::to_string(size) + " rows");
        }
        for (std::size_t column = 0; column < size; column++) {
            result(row, column) = complex_number(entries[column], what + " row " + std::to_string(row + 1)
                                                 + " column " + std::to_string(column + 1));
        }
    }
    return result;
}

Matrix port_matrix(Tcl_Obj *object, const std::string &what)
{
    Matrix result = square_matrix(object, what);
    if (result.rows() % 2 != 0) {
        fail(what + " has odd size " + std::to_string(result.rows())
             + ", but ports come as near and far ends of n conductors (2n)");
    }
    return result;
}

Tcl_Obj *complex_object(Complex value)
{
    Tcl_Obj *parts[2] = {Tcl_NewDoubleObj(value.real()), Tcl_NewDoubleObj(value.imag())};
    return Tcl_NewListObj(2, parts);
}

Tcl_Obj *matrix_object(const Matrix &matrix, const std::string &what)
{
    if (!matrix.allFinite()) {
        fail(what + " has entries that are not finite");
    }
    Tcl_Obj *rows = Tcl_NewListObj(0, nullptr);
    for (Eigen::Index row = 0; row < matrix.rows(); row++) {
        Tcl_Obj *entries = Tcl_NewListObj(0, nullptr);
        for (Eigen::Index column = 0; column < matrix.cols(); column++) {
            Tcl_ListObjAppendElement(nullptr, entries, complex_object(matrix(row, column)));
        }
        Tcl_ListObjAppendElement(nullptr, rows, entries);
    }
    return rows;
}

// chain form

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

// branch-tracked logarithm

struct Point {
    Vector logs;
    Matrix basis;
    Matrix u;
    std::vector<int> cluster;
};

struct Sweep {
    std::vector<double> frequencies;
    std::vector<Point> points;
    std::vector<std::vector<std::vector<int>>> clusters;
};

double wrapped(double phase)
{
    return std::remainder(phase, 2 * pi);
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

Tcl_Obj *sweep_object(const Sweep &sweep)
{
    Tcl_Obj *u = Tcl_NewListObj(0, nullptr);
    Tcl_Obj *phases = Tcl_NewListObj(0, nullptr);
    Tcl_Obj *integers = Tcl_NewListObj(0, nullptr);
    Tcl_Obj *clusters = Tcl_NewListObj(0, nullptr);
    for (std::size_t index = 0; index < sweep.points.size(); index++) {
        const Point &point = sweep.points[index];
        Tcl_ListObjAppendElement(nullptr, u, matrix_object(point.u, "U at " + number(sweep.frequencies[index]) + " Hz"));
        Tcl_Obj *logs = Tcl_NewListObj(0, nullptr);
        Tcl_Obj *branch = Tcl_NewListObj(0, nullptr);
        for (Eigen::Index k = 0; k < point.logs.size(); k++) {
            Complex log = point.logs(k);
            Tcl_ListObjAppendElement(nullptr, logs, complex_object(log));
            Tcl_ListObjAppendElement(nullptr, branch,
                                     Tcl_NewLongObj(std::lround((log.imag() - wrapped(log.imag())) / (2 * pi))));
        }
        Tcl_ListObjAppendElement(nullptr, phases, logs);
        Tcl_ListObjAppendElement(nullptr, integers, branch);
        Tcl_Obj *groups = Tcl_NewListObj(0, nullptr);
        for (const std::vector<int> &cluster : sweep.clusters[index]) {
            Tcl_Obj *entries = Tcl_NewListObj(0, nullptr);
            for (int k : cluster) {
                Tcl_ListObjAppendElement(nullptr, entries, Tcl_NewIntObj(k));
            }
            Tcl_ListObjAppendElement(nullptr, groups, entries);
        }
        Tcl_ListObjAppendElement(nullptr, clusters, groups);
    }
    Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
    Tcl_ListObjAppendElement(nullptr, result, Tcl_NewStringObj("U", -1));
    Tcl_ListObjAppendElement(nullptr, result, u);
    Tcl_ListObjAppendElement(nullptr, result, Tcl_NewStringObj("phases", -1));
    Tcl_ListObjAppendElement(nullptr, result, phases);
    Tcl_ListObjAppendElement(nullptr, result, Tcl_NewStringObj("integers", -1));
    Tcl_ListObjAppendElement(nullptr, result, integers);
    Tcl_ListObjAppendElement(nullptr, result, Tcl_NewStringObj("clusters", -1));
    Tcl_ListObjAppendElement(nullptr, result, clusters);
    return result;
}

// vector fitting

using Real = Eigen::MatrixXd;
using RealVector = Eigen::VectorXd;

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

// a matrix of any shape, every row of one length
Matrix any_matrix(Tcl_Obj *object, const std::string &what)
{
    std::vector<Tcl_Obj *> rows = elements(object, what);
    if (rows.empty()) {
        fail(what + " is empty");
    }
    std::size_t width = 0;
    Matrix result;
    for (std::size_t row = 0; row < rows.size(); row++) {
        std::vector<Tcl_Obj *> entries = elements(rows[row], what + " row " + std::to_string(row + 1));
        if (row == 0) {
            width = entries.size();
            if (width == 0) {
                fail(what + " row 1 is empty");
            }
            result.resize(rows.size(), width);
        } else if (entries.size() != width) {
            fail(what + " row " + std::to_string(row + 1) + " has " + std::to_string(entries.size())
                 + " entries after rows of " + std::to_string(width));
        }
        for (std::size_t column = 0; column < width; column++) {
            result(row, column) = complex_number(entries[column], what + " row " + std::to_string(row + 1)
                                                 + " column " + std::to_string(column + 1));
        }
    }
    return result;
}

int count_of(Tcl_Obj *object, const std::string &what, int least)
{
    int value;
    if (Tcl_GetIntFromObj(nullptr, object, &value) != TCL_OK) {
        fail(what + " is not an integer: " + shown(object));
    }
    if (value < least) {
        fail(what + " is " + std::to_string(value) + ", less than " + std::to_string(least));
    }
    return value;
}

std::vector<double> frequency_list(Tcl_Obj *object)
{
    std::vector<Tcl_Obj *> items = elements(object, "the frequency list");
    if (items.empty()) {
        fail("the frequency list is empty");
    }
    std::vector<double> result;
    for (std::size_t index = 0; index < items.size(); index++) {
        double frequency = real_number(items[index], "frequency " + std::to_string(index + 1));
        if (!(frequency > 0)) {
            fail("frequency " + std::to_string(index + 1) + " is " + number(frequency) + " Hz, not above zero");
        }
        if (index > 0 && !(frequency > result.back())) {
            fail("frequencies are not ascending: " + number(frequency) + " Hz follows " + number(result.back()) + " Hz");
        }
        result.push_back(frequency);
    }
    return result;
}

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

struct Fit {
    std::vector<Complex> poles;
    std::vector<Matrix> residues;
    Real constant;
    Real proportional;
    std::vector<double> errors;
    int iterations = 0;
    bool converged = true;
};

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

// passivity of the realised cascade

struct Model {
    std::vector<Complex> poles;
    std::vector<Matrix> residues;
    Matrix constant;
    Matrix proportional;
    Matrix delay;
};

Tcl_Obj *model_entry(Tcl_Obj *model, const char *key)
{
    Tcl_Obj *value = nullptr;
    Tcl_Obj *name = Tcl_NewStringObj(key, -1);
    Tcl_IncrRefCount(name);
    int code = Tcl_DictObjGet(nullptr, model, name, &value);
    Tcl_DecrRefCount(name);
    if (code != TCL_OK) {
        fail("the model is not a dictionary: " + shown(model));
    }
    if (value == nullptr) {
        fail(std::string("the model has no ") + key);
    }
    return value;
}

Model read_model(Tcl_Obj *object)
{
    Model model;
    model.constant = port_matrix(model_entry(object, "D"), "D");
    Eigen::Index size = model.constant.rows();
    auto sized = [&](Tcl_Obj *item, const std::string &what) {
        Matrix matrix = square_matrix(item, what);
        if (matrix.rows() != size) {
            fail(what + " has size " + std::to_string(matrix.rows()) + " for a D of size " + std::to_string(size));
        }
        return matrix;
    };
    model.proportional = sized(model_entry(object, "E"), "E");
    model.delay = sized(model_entry(object, "U_D"), "U_D");
    std::vector<Tcl_Obj *> poles = elements(model_entry(object, "poles"), "the pole list");
    std::vector<Tcl_Obj *> residues = elements(model_entry(object, "residues"), "the residue list");
    if (poles.size() != residues.size()) {
        fail(std::to_string(poles.size()) + " poles for " + std::to_string(residues.size()) + " residues");
    }
    for (std::size_t k = 0; k < poles.size(); k++) {
        Complex pole = complex_number(poles[k], "pole " + std::to_string(k + 1));
        if (!(pole.real() < 0)) {
            fail("pole " + std::to_string(k + 1) + " (" + number(pole.real()) + ", " + number(pole.imag())
                 + ") is not in the left half plane");
        }
        model.poles.push_back(pole);
        model.residues.push_back(sized(residues[k], "residue " + std::to_string(k + 1)));
    }
    return model;
}

// e^(x U_D) for any x, from one eigen decomposition of U_D balanced as in
// decompose; an eigenvector matrix singular to working precision is refused
struct Exponential {
    Eigen::Index size;
    bool zero;
    Vector values;
    Matrix vectors;
    Matrix inverse;

    explicit Exponential(const Matrix &u) : size(u.rows()), zero(u.isZero(0.0))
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

    Matrix at(Complex x) const
    {
        if (zero) {
            return Matrix::Identity(size, size);
        }
        return vectors * (values * x).array().exp().matrix().asDiagonal() * inverse;
    }
};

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
struct Modes {
    RealVector delays;
    RealVector impedances;
    Real voltage;
    Real current;
};

Real real_part(const Matrix &matrix, const std::string &what)
{
    if (!matrix.imag().isZero(0.0)) {
        fail(what + " is not real");
    }
    return matrix.real();
}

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

// a uniform two-wire RC line with far-end load admittances, from its
// per-unit-length R (series) and C (Maxwell) matrices: waves of the modes of
// Z Y with every exponential decaying, V(x) = P (e^(-G x) a + e^(G (x - L)) b)
// and I(x) = Q (e^(-G x) a - e^(G (x - L)) b), Q = Z^-1 P G; the far end gives
// b = K a and the near end a from V(0).  Rows: Y_in (n rows), then the
// current of the first wire at each position over V(0), then the voltage of
// the first wire's far end over V(0)
Matrix line_response(const Real &resistance, const Real &capacitance, const RealVector &loads, double length,
                     const std::vector<double> &positions, double frequency)
{
    Eigen::Index n = resistance.rows();
    Complex s(0.0, 2 * pi * frequency);
    Matrix z = resistance.cast<Complex>();
    Matrix y = s * capacitance.cast<Complex>();
    Matrix load = (s * loads.cast<Complex>()).asDiagonal();
    Eigen::ComplexEigenSolver<Matrix> solver(z * y, true);
    if (solver.info() != Eigen::Success) {
        fail("the modes of Z Y at " + number(frequency) + " Hz did not converge");
    }
    Vector gamma = solver.eigenvalues().cwiseSqrt();
    for (Eigen::Index k = 0; k < n; k++) {
        if (gamma(k).real() < 0) {
            gamma(k) = -gamma(k);
        }
    }
    Matrix p = solver.eigenvectors();
    Matrix q = factor(z, "Z").solve(p * gamma.asDiagonal());
    auto decay = [&](double x) { return Vector((-gamma * x).array().exp()).asDiagonal().toDenseMatrix(); };
    Matrix far = decay(length);
    Matrix k = factor(q + load * p, "the far-end match at " + number(frequency) + " Hz").solve((q - load * p) * far);
    Matrix identity = Matrix::Identity(n, n);
    Eigen::PartialPivLU<Matrix> near = factor(p * (identity + far * k), "the near-end wave at " + number(frequency) + " Hz");
    Matrix result(n + positions.size() + 1, n);
    result.topRows(n) = q * (identity - far * k) * near.solve(identity);
    for (std::size_t index = 0; index < positions.size(); index++) {
        double x = positions[index];
        Matrix current = q * (decay(x) - decay(length - x) * k) * near.solve(identity);
        result.row(n + index) = current.row(0);
    }
    Matrix voltage = p * (far + k) * near.solve(identity);
    result.row(n + positions.size()) = voltage.row(0);
    return result;
}

// the surrogate transient

// a current-source driver: I(v_g, v_out) on a grid, held linear past its
// edges, with output and Miller capacitance and the gate voltage at each
// time point
struct Driver {
    bool held = false;
    double initial = 0.0;
    std::vector<double> gates;
    std::vector<double> outputs;
    Real table;
    double output_capacitance = 0.0;
    double miller = 0.0;
    std::vector<double> wave;
};

// the cell of a sorted grid that holds x, the first or last past the ends
std::size_t cell_of(const std::vector<double> &grid, double x)
{
    std::size_t index = std::upper_bound(grid.begin(), grid.end(), x) - grid.begin();
    if (index == 0) {
        return 0;
    }
    return std::min(index - 1, grid.size() - 2);
}

// bilinear value and slope in v_out
std::pair<double, double> driver_current(const Driver &driver, double gate, double output)
{
    std::size_t i = cell_of(driver.gates, gate);
    std::size_t j = cell_of(driver.outputs, output);
    double g0 = driver.gates[i], g1 = driver.gates[i + 1];
    double o0 = driver.outputs[j], o1 = driver.outputs[j + 1];
    double u = (gate - g0) / (g1 - g0);
    double w = (output - o0) / (o1 - o0);
    double a = driver.table(i, j), b = driver.table(i, j + 1);
    double c = driver.table(i + 1, j), d = driver.table(i + 1, j + 1);
    double value = (1 - u) * ((1 - w) * a + w * b) + u * ((1 - w) * c + w * d);
    double slope = ((1 - u) * (b - a) + u * (d - c)) / (o1 - o0);
    return {value, slope};
}

// peak, RMS and the charge carried each way of a current that is linear
// between its time points, over [from, to]
struct Waveform {
    double peak = 0.0;
    double rms = 0.0;
    double forward = 0.0;
    double backward = 0.0;
};

Waveform waveform_figures(const std::vector<double> &times, const std::vector<double> &current, double from, double to)
{
    if (times.size() != current.size() || times.size() < 2) {
        fail(std::to_string(times.size()) + " time points for " + std::to_string(current.size()) + " currents");
    }
    if (!(to > from) || from < times.front() || to > times.back()) {
        fail("the window " + number(from) + " to " + number(to) + " s does not lie within the time points");
    }
    Waveform result;
    double square = 0.0;
    for (std::size_t n = 1; n < times.size(); n++) {
        double h = times[n] - times[n - 1];
        if (!(h > 0)) {
            fail("the time points are not ascending at " + number(times[n]) + " s");
        }
        double start = std::max(times[n - 1], from), stop = std::min(times[n], to);
        if (!(stop > start)) {
            continue;
        }
        double slope = (current[n] - current[n - 1]) / h;
        double a = current[n - 1] + slope * (start - times[n - 1]);
        double b = current[n - 1] + slope * (stop - times[n - 1]);
        double span = stop - start;
        square += span * (a * a + a * b + b * b) / 3.0;
        result.peak = std::max(result.peak, std::max(std::abs(a), std::abs(b)));
        if (a >= 0 && b >= 0) {
            result.forward += span * (a + b) / 2.0;
        } else if (a <= 0 && b <= 0) {
            result.backward -= span * (a + b) / 2.0;
        } else {
            double cross = span * a / (a - b);
            double first = cross * a / 2.0, second = (span - cross) * b / 2.0;
            if (a > 0) {
                result.forward += first;
                result.backward -= second;
            } else {
                result.backward -= first;
                result.forward += second;
            }
        }
    }
    result.rms = std::sqrt(square / (to - from));
    return result;
}

struct Network {
    std::vector<Complex> poles;
    std::vector<Matrix> residues;
    Real constant;
    Real proportional;
};

// a sampled value, linear between time points
double value_at(const std::vector<double> &times, const std::vector<double> &values, double t)
{
    std::size_t index = std::upper_bound(times.begin(), times.end(), t) - times.begin();
    if (index == 0) {
        return values.front();
    }
    if (index >= times.size()) {
        return values.back();
    }
    double share = (t - times[index - 1]) / (times[index] - times[index - 1]);
    return values[index - 1] + share * (values[index] - values[index - 1]);
}

struct Figures {
    std::vector<Waveform> rows;
    std::vector<double> middle;
    std::vector<double> end;
    std::vector<double> far;
    double low = 0.0, high = 0.0;
    int newton_most = 0;
    std::vector<RealVector> voltages;
};

// both drivers into the near ends of the fitted network, then each row's
// current, with its figures over [from, to]
Figures surrogate(const Network &network, const Network &observer, const std::vector<Driver> &drivers,
                  const std::vector<double> &times, double from, double to, bool keep)
{
    const int nodes = 2;
    Eigen::Index rows = network.constant.rows();
    std::size_t poles = network.poles.size();
    std::size_t steps = times.size();

    auto rational_at_zero = [&]() {
        Matrix value = network.constant.cast<Complex>();
        for (std::size_t j = 0; j < poles; j++) {
            value -= network.residues[j] / network.poles[j];
        }
        return Real(value.real());
    };

    // operating point: the drivers' DC current into the network's DC admittance
    Real y_dc = rational_at_zero();
    Eigen::Vector2d v;
    for (int k = 0; k < nodes; k++) {
        v(k) = drivers[k].wave[0] > 0.5 * (drivers[k].gates.front() + drivers[k].gates.back())
                   ? drivers[k].outputs.front() : drivers[k].outputs.back();
    }
    // a released output starts where it was held, at the rail it leaves
    for (int k = 0; k < nodes; k++) {
        if (drivers[k].held) {
            v(k) = drivers[k].initial;
        }
    }
    for (int iteration = 0; iteration < 100; iteration++) {
        Eigen::Vector2d residual;
        Eigen::Matrix2d jacobian = -y_dc.topRows(nodes);
        for (int k = 0; k < nodes; k++) {
            auto [current, slope] = driver_current(drivers[k], drivers[k].wave[0], v(k));
            residual(k) = current - (y_dc.topRows(nodes).row(k) * v)(0);
            jacobian(k, k) += slope;
            if (drivers[k].held) {
                residual(k) = 0.0;
                jacobian.row(k).setZero();
                jacobian(k, k) = 1.0;
            }
        }
        Eigen::Vector2d change = jacobian.fullPivLu().solve(-residual);
        v += change;
        if (change.cwiseAbs().maxCoeff() < 1e-12) {
            break;
        }
        if (iteration == 99) {
            fail("the operating point did not converge");
        }
    }

    using State = Eigen::Vector2cd;
    std::vector<State> states(poles);
    for (std::size_t j = 0; j < poles; j++) {
        states[j] = -v.cast<Complex>() / network.poles[j];
    }

    // the observer's rows follow the near-end voltages on poles of their own
    std::size_t watched = observer.poles.size();
    Eigen::Index observed = observer.constant.rows();
    std::vector<State> watch(watched);
    for (std::size_t j = 0; j < watched; j++) {
        watch[j] = -v.cast<Complex>() / observer.poles[j];
    }
    std::vector<std::vector<double>> seen(observed, std::vector<double>(steps));
    Vector watched_sum(observed);
    RealVector observed_value(observed);
    auto observe = [&](std::size_t n, const Eigen::Vector2d &voltage, const Eigen::Vector2d &derivative) {
        Vector &sum = watched_sum;
        sum.setZero();
        for (std::size_t j = 0; j < watched; j++) {
            sum.noalias() += observer.residues[j] * watch[j];
        }
        RealVector &value = observed_value;
        value.noalias() = sum.real();
        value.noalias() += observer.constant * voltage;
        value.noalias() += observer.proportional * derivative;
        for (Eigen::Index m = 0; m < observed; m++) {
            seen[m][n] = value(m);
        }
    };
    Eigen::Vector2d slope_v = Eigen::Vector2d::Zero();

    Vector row_sum(rows);
    RealVector row_value(rows);
    auto row_currents = [&](const Eigen::Vector2d &voltage, const Eigen::Vector2d &derivative) -> const RealVector & {
        Vector &sum = row_sum;
        sum.setZero();
        for (std::size_t j = 0; j < poles; j++) {
            sum.noalias() += network.residues[j] * states[j];
        }
        row_value.noalias() = sum.real();
        row_value.noalias() += network.constant * voltage;
        row_value.noalias() += network.proportional * derivative;
        return row_value;
    };

    Figures figures;
    figures.low = v.minCoeff();
    figures.high = v.maxCoeff();
    std::vector<std::vector<double>> currents(rows, std::vector<double>(steps));
    auto record = [&](std::size_t n, const RealVector &current) {
        for (Eigen::Index m = 0; m < rows; m++) {
            currents[m][n] = current(m);
        }
    };
    record(0, row_currents(v, slope_v));
    observe(0, v, slope_v);
    if (keep) {
        figures.voltages.push_back(v);
    }

    // variable-step BDF2, backward Euler on the first step: a0 y(n+1) +
    // a1 y(n) + a2 y(n-1) = h y'(n+1); unlike the trapezoidal rule it does not
    // ring where a slope jumps, which would split charge into both directions
    Eigen::Vector2d v_before = v;
    std::vector<State> states_before = states;
    std::vector<State> watch_before = watch;
    std::vector<Matrix> near_residues(poles);
    for (std::size_t j = 0; j < poles; j++) {
        near_residues[j] = network.residues[j].topRows(nodes);
    }
    Matrix near_constant = network.constant.topRows(nodes).cast<Complex>();
    Matrix near_proportional = network.proportional.topRows(nodes).cast<Complex>();
    std::vector<Complex> gains(poles);
    std::vector<State> rests(poles);
    std::vector<double> gate_before(nodes);
    for (int k = 0; k < nodes; k++) {
        gate_before[k] = drivers[k].wave[0];
    }
    double h_before = 0.0;
    for (std::size_t n = 1; n < steps; n++) {
        double h = times[n] - times[n - 1];
        if (!(h > 0)) {
            fail("the time points are not ascending at " + number(times[n]) + " s");
        }
        double a0 = 1.0, a1 = -1.0, a2 = 0.0;
        if (h_before > 0) {
            double ratio = h / h_before;
            a0 = (1.0 + 2.0 * ratio) / (1.0 + ratio);
            a1 = -(1.0 + ratio);
            a2 = ratio * ratio / (1.0 + ratio);
        }
        auto advanced = [&](Complex p, const State &now, const State &before, Complex &gain) {
            gain = h / (a0 - h * p);
            return State(-(a1 * now + a2 * before) / (a0 - h * p));
        };

        Eigen::Matrix2cd conductance = near_constant + (a0 / h) * near_proportional;
        Eigen::Vector2cd known = near_proportional * ((a1 * v + a2 * v_before) / h).cast<Complex>();
        for (std::size_t j = 0; j < poles; j++) {
            rests[j] = advanced(network.poles[j], states[j], states_before[j], gains[j]);
            conductance.noalias() += near_residues[j] * gains[j];
            known.noalias() += near_residues[j] * rests[j];
        }
        Eigen::Matrix2d g = conductance.real();
        Eigen::Vector2d c = known.real();

        Eigen::Vector2d gate_slope;
        for (int k = 0; k < nodes; k++) {
            gate_slope(k) = (a0 * drivers[k].wave[n] + a1 * drivers[k].wave[n - 1] + a2 * gate_before[k]) / h;
        }
        Eigen::Vector2d next = v;
        int iteration = 0;
        for (;; iteration++) {
            Eigen::Vector2d residual;
            Eigen::Matrix2d jacobian = -g;
            for (int k = 0; k < nodes; k++) {
                const Driver &driver = drivers[k];
                auto [current, slope] = driver_current(driver, driver.wave[n], next(k));
                double rate = (a0 * next(k) + a1 * v(k) + a2 * v_before(k)) / h;
                current += driver.miller * (gate_slope(k) - rate) - driver.output_capacitance * rate;
                residual(k) = current - (g.row(k) * next)(0) - c(k);
                jacobian(k, k) += slope - (driver.miller + driver.output_capacitance) * (a0 / h);
            }
            double determinant = jacobian.determinant();
            if (!(std::abs(determinant) > 0)) {
                fail("the near-end Jacobian is singular at " + number(times[n]) + " s");
            }
            Eigen::Vector2d change = jacobian.inverse() * (-residual);
            next += change;
            if (change.cwiseAbs().maxCoeff() < 1e-9) {
                break;
            }
            if (iteration >= 50) {
                fail("the near-end voltages did not converge at " + number(times[n]) + " s");
            }
        }
        figures.newton_most = std::max(figures.newton_most, iteration + 1);

        states_before = states;
        for (std::size_t j = 0; j < poles; j++) {
            states[j] = rests[j] + gains[j] * next.cast<Complex>();
        }
        for (std::size_t j = 0; j < watched; j++) {
            Complex gain;
            State rest = advanced(observer.poles[j], watch[j], watch_before[j], gain);
            watch_before[j] = watch[j];
            watch[j] = rest + gain * next.cast<Complex>();
        }
        slope_v = (a0 * next + a1 * v + a2 * v_before) / h;
        for (int k = 0; k < nodes; k++) {
            gate_before[k] = drivers[k].wave[n - 1];
        }
        v_before = v;
        v = next;
        h_before = h;
        figures.low = std::min(figures.low, v.minCoeff());
        figures.high = std::max(figures.high, v.maxCoeff());
        if (keep) {
            figures.voltages.push_back(v);
        }

        record(n, row_currents(v, slope_v));
        observe(n, v, slope_v);
    }
    for (Eigen::Index m = 0; m < rows; m++) {
        figures.rows.push_back(waveform_figures(times, currents[m], from, to));
        figures.middle.push_back(value_at(times, currents[m], (from + to) / 2.0));
        figures.end.push_back(value_at(times, currents[m], to));
    }
    for (Eigen::Index m = 0; m < observed; m++) {
        figures.far.push_back(value_at(times, seen[m], (from + to) / 2.0));
        figures.far.push_back(value_at(times, seen[m], to));
    }
    return figures;
}

// commands

template <typename Body>
int guarded(Tcl_Interp *interp, const char *name, Body body)
{
    try {
        Tcl_SetObjResult(interp, body());
        return TCL_OK;
    } catch (const Failure &failure) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("%s: %s", name, failure.message.c_str()));
    } catch (const std::exception &exception) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("%s: %s", name, exception.what()));
    }
    Tcl_SetErrorCode(interp, "MELTCORE", nullptr);
    return TCL_ERROR;
}

int chain_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 2) {
        Tcl_WrongNumArgs(interp, 1, objv, "Y");
        return TCL_ERROR;
    }
    return guarded(interp, "meltcore::chain", [&] {
        return matrix_object(chain(port_matrix(objv[1], "Y")), "H");
    });
}

int admittance_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 2) {
        Tcl_WrongNumArgs(interp, 1, objv, "H");
        return TCL_ERROR;
    }
    return guarded(interp, "meltcore::admittance", [&] {
        return matrix_object(admittance(port_matrix(objv[1], "H")), "Y");
    });
}

int logm_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 3) {
        Tcl_WrongNumArgs(interp, 1, objv, "frequencies matrices");
        return TCL_ERROR;
    }
    return guarded(interp, "meltcore::logm", [&] {
        std::vector<Tcl_Obj *> frequency_list = elements(objv[1], "the frequency list");
        std::vector<Tcl_Obj *> matrix_list = elements(objv[2], "the matrix list");
        if (frequency_list.empty()) {
            fail("the frequency list is empty");
        }
        if (frequency_list.size() != matrix_list.size()) {
            fail(std::to_string(frequency_list.size()) + " frequencies for "
                 + std::to_string(matrix_list.size()) + " matrices");
        }
        Sweep sweep;
        for (std::size_t index = 0; index < frequency_list.size(); index++) {
            double frequency = real_number(frequency_list[index], "frequency " + std::to_string(index + 1));
            if (index > 0 && !(frequency > sweep.frequencies.back())) {
                fail("frequencies are not ascending: " + number(frequency) + " Hz follows "
                     + number(sweep.frequencies.back()) + " Hz");
            }
            sweep.frequencies.push_back(frequency);
        }
        std::size_t size = 0;
        for (std::size_t index = 0; index < matrix_list.size(); index++) {
            Matrix h = port_matrix(matrix_list[index], "H at " + number(sweep.frequencies[index]) + " Hz");
            if (index == 0) {
                size = h.rows();
                first_point(sweep, h);
            } else {
                if (std::size_t(h.rows()) != size) {
                    fail("H at " + number(sweep.frequencies[index]) + " Hz has size " + std::to_string(h.rows())
                         + " after matrices of size " + std::to_string(size));
                }
                next_point(sweep, index, h);
            }
        }
        return sweep_object(sweep);
    });
}

Tcl_Obj *pair(const char *key, Tcl_Obj *value, Tcl_Obj *list)
{
    Tcl_ListObjAppendElement(nullptr, list, Tcl_NewStringObj(key, -1));
    Tcl_ListObjAppendElement(nullptr, list, value);
    return list;
}

int vectfit_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 5 && objc != 6) {
        Tcl_WrongNumArgs(interp, 1, objv, "frequencies matrices order relocations ?references?");
        return TCL_ERROR;
    }
    return guarded(interp, "meltcore::vectfit", [&] {
        std::vector<double> frequencies = frequency_list(objv[1]);
        std::vector<Tcl_Obj *> matrix_list = elements(objv[2], "the matrix list");
        if (frequencies.size() != matrix_list.size()) {
            fail(std::to_string(frequencies.size()) + " frequencies for " + std::to_string(matrix_list.size())
                 + " matrices");
        }
        int order = count_of(objv[3], "the order", 0);
        int relocations = count_of(objv[4], "the relocation count", 0);
        if (frequencies.size() < std::size_t(order) + 2) {
            fail(std::to_string(frequencies.size()) + " frequencies are too few for order " + std::to_string(order)
                 + ", which needs " + std::to_string(order + 2));
        }
        std::vector<Matrix> values;
        for (std::size_t index = 0; index < matrix_list.size(); index++) {
            std::string what = "F at " + number(frequencies[index]) + " Hz";
            values.push_back(any_matrix(matrix_list[index], what));
            if (values[index].rows() != values[0].rows() || values[index].cols() != values[0].cols()) {
                fail(what + " is " + std::to_string(values[index].rows()) + " x " + std::to_string(values[index].cols())
                     + " after matrices of " + std::to_string(values[0].rows()) + " x "
                     + std::to_string(values[0].cols()));
            }
        }

        // the error at each frequency is relative to the largest entry of F
        // there unless reference magnitudes are given
        std::vector<double> references;
        if (objc == 6) {
            std::vector<Tcl_Obj *> items = elements(objv[5], "the reference list");
            if (items.size() != frequencies.size()) {
                fail(std::to_string(frequencies.size()) + " frequencies for " + std::to_string(items.size())
                     + " references");
            }
            for (std::size_t index = 0; index < items.size(); index++) {
                references.push_back(real_number(items[index], "reference " + std::to_string(index + 1)));
            }
        } else {
            for (const Matrix &value : values) {
                references.push_back(value.cwiseAbs().maxCoeff());
            }
        }
        for (std::size_t index = 0; index < references.size(); index++) {
            if (!(references[index] > 0)) {
                fail("the reference magnitude at " + number(frequencies[index]) + " Hz is "
                     + number(references[index]) + ", not above zero");
            }
        }

        Fit fit = vector_fit(frequencies, values, references, order, relocations);
        Tcl_Obj *poles = Tcl_NewListObj(0, nullptr);
        Tcl_Obj *residues = Tcl_NewListObj(0, nullptr);
        for (std::size_t k = 0; k < fit.poles.size(); k++) {
            Tcl_ListObjAppendElement(nullptr, poles, complex_object(fit.poles[k]));
            Tcl_ListObjAppendElement(nullptr, residues, matrix_object(fit.residues[k], "residue " + std::to_string(k + 1)));
        }
        Tcl_Obj *errors = Tcl_NewListObj(0, nullptr);
        for (double error : fit.errors) {
            Tcl_ListObjAppendElement(nullptr, errors, Tcl_NewDoubleObj(error));
        }
        Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
        pair("poles", poles, result);
        pair("residues", residues, result);
        pair("D", matrix_object(fit.constant.cast<Complex>(), "D"), result);
        pair("E", matrix_object(fit.proportional.cast<Complex>(), "E"), result);
        pair("errors", errors, result);
        pair("iterations", Tcl_NewIntObj(fit.iterations), result);
        pair("converged", Tcl_NewBooleanObj(fit.converged), result);
        return result;
    });
}

// the nearest positive semidefinite matrix to a real symmetric one: its
// negative eigenvalues set to zero
int clipped_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 2) {
        Tcl_WrongNumArgs(interp, 1, objv, "matrix");
        return TCL_ERROR;
    }
    return guarded(interp, "meltcore::clipped", [&] {
        Real matrix = real_part(square_matrix(objv[1], "the matrix"), "the matrix");
        if (!(matrix - matrix.transpose()).isZero(0.0)) {
            fail("the matrix is not symmetric");
        }
        Eigen::SelfAdjointEigenSolver<Real> solver(matrix);
        if (solver.info() != Eigen::Success) {
            fail("the eigenvalues did not converge");
        }
        RealVector values = solver.eigenvalues();
        double least = values(0);
        double largest = values.cwiseAbs().maxCoeff();
        Real result = matrix;
        if (least < 0) {
            result = solver.eigenvectors() * values.cwiseMax(0.0).asDiagonal() * solver.eigenvectors().transpose();
            result = (result + result.transpose()) / 2.0;
        }
        Tcl_Obj *out = Tcl_NewListObj(0, nullptr);
        pair("matrix", matrix_object(result.cast<Complex>(), "the clipped matrix"), out);
        pair("least", Tcl_NewDoubleObj(least), out);
        pair("largest", Tcl_NewDoubleObj(largest), out);
        return out;
    });
}

int realised_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 4) {
        Tcl_WrongNumArgs(interp, 1, objv, "model sections frequencies");
        return TCL_ERROR;
    }
    return guarded(interp, "meltcore::realised", [&] {
        Model model = read_model(objv[1]);
        int sections = count_of(objv[2], "the section count", 1);
        std::vector<double> frequencies = frequency_list(objv[3]);
        Exponential delay(model.delay);
        Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
        for (double frequency : frequencies) {
            Tcl_ListObjAppendElement(nullptr, result,
                                     matrix_object(cascade_y(model, delay, sections, frequency), "Y"));
        }
        return result;
    });
}

int modes_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 3) {
        Tcl_WrongNumArgs(interp, 1, objv, "L C");
        return TCL_ERROR;
    }
    return guarded(interp, "meltcore::modes", [&] {
        Real inductance = real_part(square_matrix(objv[1], "L"), "L");
        Real capacitance = real_part(square_matrix(objv[2], "C"), "C");
        if (inductance.rows() != capacitance.rows()) {
            fail("L has size " + std::to_string(inductance.rows()) + " and C " + std::to_string(capacitance.rows()));
        }
        Modes found = modes(inductance, capacitance);
        auto list = [](const RealVector &values) {
            Tcl_Obj *items = Tcl_NewListObj(0, nullptr);
            for (Eigen::Index k = 0; k < values.size(); k++) {
                Tcl_ListObjAppendElement(nullptr, items, Tcl_NewDoubleObj(values(k)));
            }
            return items;
        };
        auto rows = [](const Real &matrix) {
            Tcl_Obj *items = Tcl_NewListObj(0, nullptr);
            for (Eigen::Index row = 0; row < matrix.rows(); row++) {
                Tcl_Obj *entries = Tcl_NewListObj(0, nullptr);
                for (Eigen::Index column = 0; column < matrix.cols(); column++) {
                    Tcl_ListObjAppendElement(nullptr, entries, Tcl_NewDoubleObj(matrix(row, column)));
                }
                Tcl_ListObjAppendElement(nullptr, items, entries);
            }
            return items;
        };
        Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
        pair("delays", list(found.delays), result);
        pair("impedances", list(found.impedances), result);
        pair("voltage", rows(found.voltage), result);
        pair("current", rows(found.current), result);
        return result;
    });
}

Real real_matrix_of(Tcl_Obj *object, const std::string &what)
{
    std::vector<Tcl_Obj *> rows = elements(object, what);
    if (rows.empty()) {
        fail(what + " is empty");
    }
    Real result(rows.size(), rows.size());
    for (std::size_t row = 0; row < rows.size(); row++) {
        std::vector<Tcl_Obj *> entries = elements(rows[row], what + " row " + std::to_string(row + 1));
        if (entries.size() != rows.size()) {
            fail(what + " is not square");
        }
        for (std::size_t column = 0; column < rows.size(); column++) {
            result(row, column) = real_number(entries[column], what + " row " + std::to_string(row + 1)
                                              + " column " + std::to_string(column + 1));
        }
    }
    return result;
}

std::vector<double> real_list(Tcl_Obj *object, const std::string &what)
{
    std::vector<double> result;
    for (Tcl_Obj *item : elements(object, what)) {
        result.push_back(real_number(item, what + " entry " + std::to_string(result.size() + 1)));
    }
    return result;
}

int line_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 7) {
        Tcl_WrongNumArgs(interp, 1, objv, "R C loads length positions frequencies");
        return TCL_ERROR;
    }
    return guarded(interp, "meltcore::line", [&] {
        Real resistance = real_matrix_of(objv[1], "R");
        Real capacitance = real_matrix_of(objv[2], "C");
        std::vector<double> load_list = real_list(objv[3], "the load list");
        double length = real_number(objv[4], "the length");
        std::vector<double> positions = real_list(objv[5], "the position list");
        std::vector<double> frequencies = frequency_list(objv[6]);
        Eigen::Index n = resistance.rows();
        if (capacitance.rows() != n || Eigen::Index(load_list.size()) != n) {
            fail("R, C and the loads are of sizes " + std::to_string(n) + ", " + std::to_string(capacitance.rows())
                 + " and " + std::to_string(load_list.size()));
        }
        if (!(length > 0)) {
            fail("the length " + number(length) + " m is not positive");
        }
        for (double x : positions) {
            if (!(x >= 0 && x <= length)) {
                fail("position " + number(x) + " m lies off the line of " + number(length) + " m");
            }
        }
        for (double load : load_list) {
            if (!(load >= 0)) {
                fail("a load of " + number(load) + " F is negative");
            }
        }
        RealVector loads = Eigen::Map<RealVector>(load_list.data(), n);
        Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
        for (double frequency : frequencies) {
            Tcl_ListObjAppendElement(nullptr, result, matrix_object(
                line_response(resistance, capacitance, loads, length, positions, frequency), "the line response"));
        }
        return result;
    });
}

Tcl_Obj *dict_entry(Tcl_Obj *dictionary, const char *key, const std::string &what)
{
    Tcl_Obj *value = nullptr;
    Tcl_Obj *name = Tcl_NewStringObj(key, -1);
    Tcl_IncrRefCount(name);
    int code = Tcl_DictObjGet(nullptr, dictionary, name, &value);
    Tcl_DecrRefCount(name);
    if (code != TCL_OK) {
        fail(what + " is not a dictionary");
    }
    if (value == nullptr) {
        fail(what + " has no " + key);
    }
    return value;
}

Driver read_driver(Tcl_Obj *object, const std::string &what, std::size_t steps)
{
    Driver driver;
    driver.gates = real_list(dict_entry(object, "gates", what), what + " gate grid");
    driver.outputs = real_list(dict_entry(object, "outputs", what), what + " output grid");
    for (const std::vector<double> *grid : {&driver.gates, &driver.outputs}) {
        if (grid->size() < 2) {
            fail(what + ": a grid holds fewer than two points");
        }
        for (std::size_t k = 1; k < grid->size(); k++) {
            if (!((*grid)[k] > (*grid)[k - 1])) {
                fail(what + ": a grid is not ascending");
            }
        }
    }
    std::vector<Tcl_Obj *> rows = elements(dict_entry(object, "table", what), what + " table");
    if (rows.size() != driver.gates.size()) {
        fail(what + ": the table has " + std::to_string(rows.size()) + " rows for a gate grid of "
             + std::to_string(driver.gates.size()));
    }
    driver.table.resize(rows.size(), driver.outputs.size());
    for (std::size_t row = 0; row < rows.size(); row++) {
        std::vector<double> values = real_list(rows[row], what + " table row " + std::to_string(row + 1));
        if (values.size() != driver.outputs.size()) {
            fail(what + ": table row " + std::to_string(row + 1) + " has " + std::to_string(values.size())
                 + " entries for an output grid of " + std::to_string(driver.outputs.size()));
        }
        for (std::size_t column = 0; column < values.size(); column++) {
            driver.table(row, column) = values[column];
        }
    }
    driver.output_capacitance = real_number(dict_entry(object, "c_out", what), what + " c_out");
    driver.miller = real_number(dict_entry(object, "c_miller", what), what + " c_miller");
    if (driver.miller < 0 || driver.output_capacitance + driver.miller <= 0) {
        fail(what + ": C_m is negative or C_out + C_m is not positive");
    }
    Tcl_Obj *initial = nullptr;
    Tcl_Obj *key = Tcl_NewStringObj("initial", -1);
    Tcl_IncrRefCount(key);
    Tcl_DictObjGet(nullptr, object, key, &initial);
    Tcl_DecrRefCount(key);
    if (initial != nullptr) {
        driver.held = true;
        driver.initial = real_number(initial, what + " initial voltage");
    }
    driver.wave = real_list(dict_entry(object, "wave", what), what + " gate wave");
    if (driver.wave.size() != steps) {
        fail(what + ": " + std::to_string(driver.wave.size()) + " gate voltages for " + std::to_string(steps)
             + " time points");
    }
    return driver;
}

Network read_network(Tcl_Obj *model, const std::string &what, Eigen::Index least)
{
    Network network;
    Matrix constant = any_matrix(dict_entry(model, "D", what), what + " D");
    Matrix proportional = any_matrix(dict_entry(model, "E", what), what + " E");
    if (constant.cols() != 2 || constant.rows() < least || proportional.rows() != constant.rows()
        || proportional.cols() != 2) {
        fail(what + ": D and E must be of the same size, two columns and at least " + std::to_string(least) + " rows");
    }
    network.constant = constant.real();
    network.proportional = proportional.real();
    std::vector<Tcl_Obj *> poles = elements(dict_entry(model, "poles", what), what + " pole list");
    std::vector<Tcl_Obj *> residues = elements(dict_entry(model, "residues", what), what + " residue list");
    if (poles.size() != residues.size()) {
        fail(what + ": " + std::to_string(poles.size()) + " poles for " + std::to_string(residues.size()) + " residues");
    }
    for (std::size_t k = 0; k < poles.size(); k++) {
        Complex pole = complex_number(poles[k], what + " pole " + std::to_string(k + 1));
        if (!(pole.real() < 0)) {
            fail(what + ": pole " + std::to_string(k + 1) + " is not in the left half plane");
        }
        Matrix residue = any_matrix(residues[k], what + " residue " + std::to_string(k + 1));
        if (residue.rows() != constant.rows() || residue.cols() != 2) {
            fail(what + ": residue " + std::to_string(k + 1) + " is not of the size of D");
        }
        network.poles.push_back(pole);
        network.residues.push_back(residue);
    }
    return network;
}

int surrogate_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 6 && objc != 7) {
        Tcl_WrongNumArgs(interp, 1, objv, "network drivers times from to ?keep?");
        return TCL_ERROR;
    }
    return guarded(interp, "meltcore::surrogate", [&] {
        Network network = read_network(objv[1], "the network", 2);
        Network observer;
        Tcl_Obj *far = nullptr;
        Tcl_Obj *key = Tcl_NewStringObj("far", -1);
        Tcl_IncrRefCount(key);
        Tcl_DictObjGet(nullptr, objv[1], key, &far);
        Tcl_DecrRefCount(key);
        if (far != nullptr) {
            observer = read_network(far, "the far-end observer", 1);
        } else {
            observer.constant = Real::Zero(0, 2);
            observer.proportional = Real::Zero(0, 2);
        }
        std::vector<double> times = real_list(objv[3], "the time list");
        if (times.size() < 2) {
            fail("fewer than two time points");
        }
        std::vector<Tcl_Obj *> driver_list = elements(objv[2], "the driver list");
        if (driver_list.size() != 2) {
            fail(std::to_string(driver_list.size()) + " drivers, not two (victim and neighbour)");
        }
        std::vector<Driver> drivers = {read_driver(driver_list[0], "the victim's driver", times.size()),
                                       read_driver(driver_list[1], "the neighbour's driver", times.size())};
        double from = real_number(objv[4], "the window start");
        double to = real_number(objv[5], "the window end");
        if (!(from >= times.front() && to <= times.back() && to > from)) {
            fail("the window " + number(from) + " to " + number(to) + " s does not lie within the time points");
        }
        bool keep = false;
        if (objc == 7) {
            int flag;
            if (Tcl_GetBooleanFromObj(nullptr, objv[6], &flag) != TCL_OK) {
                fail("keep is not a boolean");
            }
            keep = flag;
        }
        Figures figures = surrogate(network, observer, drivers, times, from, to, keep);
        auto list = [](const RealVector &values) {
            Tcl_Obj *items = Tcl_NewListObj(0, nullptr);
            for (Eigen::Index k = 0; k < values.size(); k++) {
                Tcl_ListObjAppendElement(nullptr, items, Tcl_NewDoubleObj(values(k)));
            }
            return items;
        };
        double period = to - from;
        RealVector peak(figures.rows.size()), rms(figures.rows.size()), average(figures.rows.size());
        RealVector forward(figures.rows.size()), backward(figures.rows.size());
        for (std::size_t m = 0; m < figures.rows.size(); m++) {
            peak(m) = figures.rows[m].peak;
            rms(m) = figures.rows[m].rms;
            forward(m) = figures.rows[m].forward;
            backward(m) = figures.rows[m].backward;
            average(m) = std::max(forward(m), backward(m)) / period;
        }
        Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
        pair("peak", list(peak), result);
        pair("rms", list(rms), result);
        pair("average", list(average), result);
        pair("forward", list(forward), result);
        pair("backward", list(backward), result);
        RealVector middle = Eigen::Map<RealVector>(figures.middle.data(), figures.middle.size());
        RealVector end = Eigen::Map<RealVector>(figures.end.data(), figures.end.size());
        pair("middle", list(middle), result);
        pair("end", list(end), result);
        RealVector far_values = Eigen::Map<RealVector>(figures.far.data(), figures.far.size());
        pair("far", list(far_values), result);
        pair("low", Tcl_NewDoubleObj(figures.low), result);
        pair("high", Tcl_NewDoubleObj(figures.high), result);
        pair("newton", Tcl_NewIntObj(figures.newton_most), result);
        if (keep) {
            Tcl_Obj *voltages = Tcl_NewListObj(0, nullptr);
            for (const RealVector &value : figures.voltages) {
                Tcl_ListObjAppendElement(nullptr, voltages, list(value));
            }
            pair("voltages", voltages, result);
        }
        return result;
    });
}

int figures_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 5) {
        Tcl_WrongNumArgs(interp, 1, objv, "times currents from to");
        return TCL_ERROR;
    }
    return guarded(interp, "meltcore::figures", [&] {
        std::vector<double> times = real_list(objv[1], "the time list");
        std::vector<double> current = real_list(objv[2], "the current list");
        double from = real_number(objv[3], "the window start");
        double to = real_number(objv[4], "the window end");
        Waveform found = waveform_figures(times, current, from, to);
        Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
        pair("peak", Tcl_NewDoubleObj(found.peak), result);
        pair("rms", Tcl_NewDoubleObj(found.rms), result);
        pair("average", Tcl_NewDoubleObj(std::max(found.forward, found.backward) / (to - from)), result);
        pair("forward", Tcl_NewDoubleObj(found.forward), result);
        pair("backward", Tcl_NewDoubleObj(found.backward), result);
        return result;
    });
}

int current_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 4) {
        Tcl_WrongNumArgs(interp, 1, objv, "driver gate output");
        return TCL_ERROR;
    }
    return guarded(interp, "meltcore::current", [&] {
        Tcl_Obj *object = Tcl_DuplicateObj(objv[1]);
        Tcl_IncrRefCount(object);
        Tcl_Obj *key = Tcl_NewStringObj("wave", -1);
        Tcl_Obj *wave = Tcl_NewListObj(0, nullptr);
        Tcl_ListObjAppendElement(nullptr, wave, Tcl_NewDoubleObj(0.0));
        Tcl_DictObjPut(nullptr, object, key, wave);
        Driver driver;
        try {
            driver = read_driver(object, "the driver", 1);
        } catch (...) {
            Tcl_DecrRefCount(object);
            throw;
        }
        Tcl_DecrRefCount(object);
        auto [value, slope] = driver_current(driver, real_number(objv[2], "the gate voltage"),
                                             real_number(objv[3], "the output voltage"));
        Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
        pair("current", Tcl_NewDoubleObj(value), result);
        pair("slope", Tcl_NewDoubleObj(slope), result);
        return result;
    });
}

int passivity_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 4) {
        Tcl_WrongNumArgs(interp, 1, objv, "model sections frequencies");
        return TCL_ERROR;
    }
    return guarded(interp, "meltcore::passivity", [&] {
        Model model = read_model(objv[1]);
        int sections = count_of(objv[2], "the section count", 1);
        std::vector<double> frequencies = frequency_list(objv[3]);
        Exponential delay(model.delay);
        Tcl_Obj *margins = Tcl_NewListObj(0, nullptr);
        double worst = std::numeric_limits<double>::infinity();
        double where = 0.0;
        for (double frequency : frequencies) {
            double margin = margin_at(model, delay, sections, frequency);
            Tcl_ListObjAppendElement(nullptr, margins, Tcl_NewDoubleObj(margin));
            if (margin < worst) {
                worst = margin;
                where = frequency;
            }
        }
        Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
        pair("margin", Tcl_NewDoubleObj(worst), result);
        pair("frequency", Tcl_NewDoubleObj(where), result);
        pair("margins", margins, result);
        return result;
    });
}

}

extern "C" int Meltcore_Init(Tcl_Interp *interp)
{
    if (Tcl_InitStubs(interp, "8.6", 0) == nullptr) {
        return TCL_ERROR;
    }
    if (Tcl_FindNamespace(interp, "::meltcore", nullptr, 0) == nullptr
        && Tcl_CreateNamespace(interp, "::meltcore", nullptr, nullptr) == nullptr) {
        return TCL_ERROR;
    }
    Tcl_CreateObjCommand(interp, "::meltcore::chain", chain_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::meltcore::admittance", admittance_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::meltcore::logm", logm_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::meltcore::vectfit", vectfit_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::meltcore::passivity", passivity_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::meltcore::realised", realised_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::meltcore::modes", modes_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::meltcore::clipped", clipped_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::meltcore::line", line_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::meltcore::surrogate", surrogate_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::meltcore::figures", figures_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::meltcore::current", current_command, nullptr, nullptr);
    return Tcl_PkgProvide(interp, "meltcore", "0.1");
}
